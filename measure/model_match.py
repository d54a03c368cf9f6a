import re
import sys
from pathlib import Path

import numpy as np

from model.modulator import simulate as model_bits
from . import modulator
from .model_blocks import KIT, circuit, corner, deck, environment, parameters, shared_blocks, simulate, statements, used
from .waveform import MeasureError, read, report

CYCLES = 300
STANDARD_CELLS = KIT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def judged_run(folder, text, header, netlist, standard_cells=STANDARD_CELLS):
    """The record of sdm_dc's nominal run at this corner and input in the same sign-off run, where it has ended,
    its post script has judged it, and it simulated the circuit of this run's deck text with the corner's header:
    the same top-level lines but for .param lines, the same value of every parameter, and the same definition of
    every subcircuit that it uses, taken from this deck, this run's netlist or the standard cells. None where there
    is no such run."""
    folder = Path(folder)
    other = folder.parent.parent / "sdm_dc" / folder.name
    try:
        theirs = (other / "run.sp").read_text(errors="replace").split("\n", 1)[-1]
        theirs += "\n" + (other / "cells.spice").read_text(errors="replace")
        judged = (other / "post.log").read_text(errors="replace")
    except OSError:
        return None
    if not re.search(r"(?m)^density = \S", judged) or not (other / "sdm.txt").is_file():
        return None
    try:
        ours = Path(header).read_text(errors="replace") + "\n" + text.split("\n", 1)[-1]
        ours += "\n" + Path(netlist).read_text(errors="replace")
        library = circuit(Path(standard_cells).read_text(errors="replace"))[1]
    except OSError as error:
        raise MeasureError(f"the run's own header, cells or standard cells can't be read: {error}") from None
    their_top, their_cells = circuit(theirs)
    our_top, our_cells = circuit(ours)
    values = parameters(their_top)
    if statements(their_top) != statements(our_top) or None in values.values() or values != parameters(our_top):
        return None
    for name in used(their_top, their_cells):
        # the kit's devices come from the libraries of the header, which both runs share
        if name in their_cells or name in our_cells:
            if our_cells.get(name, library.get(name)) != their_cells.get(name):
                return None
    return other / "sdm.txt"


def transistors(root, folder, header, netlist, vin):
    """The 300-cycle run of sdm2 as benches/sdm_dc.sp makes it, with the drawn first integrator. Where sdm_dc has
    already made and judged the same nominal run in this sign-off run (at tt, whose density_tt and power rows run
    it), its record is read instead of simulating it again."""
    if not STANDARD_CELLS.is_file():
        raise MeasureError(f"{STANDARD_CELLS} is missing")
    text = deck(root / "benches/sdm_dc.sp", header, netlist, [(r"^\.param vin=\S+$", f".param vin={vin!r}")])
    text = text.replace(f".include {header}", f".include {header}\n.include {STANDARD_CELLS}", 1)
    record = judged_run(folder, text, header, netlist)
    if record is not None:
        (Path(folder) / "transistors_from.txt").write_text(f"transistor run of this corner made by sdm_dc in {record.parent}\n")
        return modulator.figures(read(record, modulator.NAMES))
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
