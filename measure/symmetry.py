import os
import re
import sys
from pathlib import Path

from .loopbreak import read_subckts
from .waveform import MeasureError, report

CELL = "int1"
TWINS = {"x1": ("xota_x1p", "xota_x1n"), "out": ("outp", "outn"), "a3": ("xota_a3p", "xota_a3n"),
         "a5": ("xota_a5p", "xota_a5n"), "z": ("xota_zp", "xota_zn"), "vg": ("vgp", "vgn"),
         "d1": ("xota_d1p", "xota_d1n"), "g": ("xota_gp", "xota_gn")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)f?$")


def farads(text):
    found = NUMBER.match(text)
    if not found:
        raise MeasureError(f"'{text}' is not a capacitance")
    return float(found.group(1)) * SCALE[found.group(2)]


def wiring(text):
    """Magic's wiring capacitance on each net of the cell, summed over every C element that touches it.

    Devices, the cap_cmim instances among them, are left out."""
    subckts = read_subckts(text)
    if CELL not in subckts:
        raise MeasureError(f"the netlist holds no .subckt {CELL}")
    totals = {}
    for line in subckts[CELL][1]:
        if not line.startswith("c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise MeasureError(f"capacitor line without two nodes and one value: {line}")
        value = farads(words[3])
        if value < 0:
            raise MeasureError(f"negative capacitance: {line}")
        for net in set(words[1:3]):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def asymmetry(totals):
    figures = {}
    for name, (p, n) in TWINS.items():
        for net in (p, n):
            if not totals.get(net):
                raise MeasureError(f"net {net} has no wiring capacitance in the netlist")
        one, other = totals[p], totals[n]
        figures[f"asymmetry_{name}_pct"] = 100 * abs(one - other) / ((one + other) / 2)
    figures["asymmetry_pct"] = max(figures.values())
    return figures


def main():
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise MeasureError("SIGNOFF_NETLIST is not set, so this is not a signoff run")
        path = Path(netlist)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        report(asymmetry(wiring(path.read_text(errors="replace"))))
    except (MeasureError, OSError) as error:
        print(f"symmetry failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
