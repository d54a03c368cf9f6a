import os
import re
import subprocess
import sys
from pathlib import Path

from . import loop
from .loopbreak import break_cell
from .waveform import MeasureError, report

DECK = Path("benches/ota1_ac.sp")
# the ports of int1 and the drive, control, virtual-ground and first-stage nets that the deck reaches
PORTS = 30
# the two held cycles of the deck, one in each chop state
CYCLES = ("c1", "c2")
ERROR_PATTERN = re.compile(r"(?im)^.*(error|timestep too small|singular matrix|aborted|no such vector).*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, so this is not a signoff run")
    return value


def deck_text(root, header, vicm):
    """The bench deck with its relative includes made absolute and the corner's header ahead of the circuit."""
    lines = (root / DECK).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {(root / DECK.parent / words[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", ".include int1_broken.spice", f".param vicm={vicm}", *body, ""])


def simulate(folder, name="run"):
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log}")
    if found := ERROR_PATTERN.search(text):
        raise MeasureError(f"ngspice reported '{found.group(0).strip()}'; see {log}")


def measure(root, folder, netlist, header, vicm):
    subckt, broken = break_cell(Path(netlist).read_text(errors="replace"))
    if len(broken.ports) != PORTS:
        raise MeasureError(f"the broken first integrator has {len(broken.ports)} ports, not {PORTS}")
    (folder / "int1_broken.spice").write_text(subckt)
    (folder / "run.sp").write_text(deck_text(root, header, vicm))
    simulate(folder)
    figures = loop.measure(folder, CYCLES)
    figures["moved_drains"] = float(broken.moved_drains)
    figures["moved_plates"] = float(broken.moved_plates)
    figures["moved_gates"] = float(broken.moved_gates)
    figures["moved"] = float(broken.moved_drains + broken.moved_plates + broken.moved_gates)
    return figures


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        figures = measure(Path.cwd(), folder, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER"),
                          float(os.environ.get("SIGNOFF_VICM") or 0))
        report(figures)
    except (MeasureError, ValueError, OSError) as error:
        print(f"ota1_ac failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
