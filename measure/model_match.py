import os
import sys
from pathlib import Path

import numpy as np

from model.modulator import simulate as model_bits
from . import modulator
from .model_blocks import corner, deck, environment, shared_blocks, simulate
from .waveform import MeasureError, read, report

CYCLES = 300
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def transistors(root, folder, header, netlist, vin):
    """The 300-cycle run of sdm2 as benches/sdm_dc.sp makes it, with the drawn first integrator."""
    if not STANDARD_CELLS.is_file():
        raise MeasureError(f"{STANDARD_CELLS} is missing")
    text = deck(root / "benches/sdm_dc.sp", header, netlist, [(r"^\.param vin=\S+$", f".param vin={vin!r}")])
    text = text.replace(f".include {header}", f".include {header}\n.include {STANDARD_CELLS}", 1)
    simulate(folder / "sdm", "sdm", text)
    return modulator.figures(read(folder / "sdm/sdm.txt", modulator.NAMES))


def model(parameters, vin):
    """Ones density and state peaks of the model over the same cycles, noise left out as in the transistor run."""
    first, second, quantizer, *_ = parameters
    bits, state1, state2 = model_bits(np.full((1, CYCLES), vin), first, second, quantizer, states=True)
    judged = slice(CYCLES - modulator.JUDGED_CYCLES, CYCLES)
    return {
        "model_density": float(bits[0, judged].mean()),
        "model_swing1_state_v": float(np.abs(state1[0, judged]).max()),
        "model_swing2_state_v": float(np.abs(state2[0, judged]).max()),
    }


def measure(root, where, vin):
    # The two inputs of a corner start side by side. The negative one runs its transistors first, so that it finds
    # the corner's block runs made by the other instead of waiting for them.
    if vin < 0:
        circuit = transistors(root, where["folder"], where["header"], where["netlist"], vin)
        parameters, figures = shared_blocks(root, where)
    else:
        parameters, figures = shared_blocks(root, where)
        circuit = transistors(root, where["folder"], where["header"], where["netlist"], vin)
    predicted = model(parameters, vin)
    figures.update(predicted)
    figures["density"] = circuit["density"]
    figures["swing1_state_v"] = circuit["swing1_state_v"]
    figures["swing2_state_v"] = circuit["swing2_state_v"]
    figures["density_delta"] = abs(predicted["model_density"] - circuit["density"])
    return figures


def main():
    try:
        vin = float(environment("SIGNOFF_VIN"))
        report(measure(Path.cwd(), corner(), vin))
    except (MeasureError, ValueError, OSError) as error:
        print(f"model_match failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
