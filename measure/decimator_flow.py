import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .waveform import MeasureError, report

FLOW = Path("flow")
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
DESIGN = Path("results/ihp-sg13g2/decimator/base")
ROUTE_METRICS = Path("logs/ihp-sg13g2/decimator/base/5_2_route.json")
ROUTE_ERRORS = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+)(?: \(\S+\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
KINDS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}
# the tables print four decimals
ROUNDING = 2e-4


def number(text, line):
    if not NUMBER.match(text):
        raise MeasureError(f"'{text}' is no number in '{line}'")
    return float(text)


def slacks(text):
    """Worst setup and hold slack (ns) over every row of the endpoint tables of report_checks -format end."""
    worst = {}
    lines = iter(text.splitlines())
    for line in lines:
        found = SECTION.match(line.strip())
        if not found:
            continue
        kind = KINDS[found.group(1)]

        for line in lines:
            if line.startswith("---"):
                break
            if line.strip() and line.split()[0] not in ("Required", "Endpoint"):
                raise MeasureError(f"unread line '{line.strip()}' ahead of the {kind} table")
        else:
            raise MeasureError(f"the {kind} table ends before its first row")

        rows = 0
        for line in lines:
            if not line.strip():
                break
            found = ENDPOINT.match(line.strip())
            if not found:
                raise MeasureError(f"unread line '{line.strip()}' in the {kind} table")
            required, actual, slack = (number(value, line.strip()) for value in found.group(2, 3, 4))
            margin = required - actual if kind == "setup" else actual - required
            if abs(margin - slack) > ROUNDING:
                raise MeasureError(f"slack is not the {kind} margin in '{line.strip()}'")
            met = found.group(5) == "MET"
            if (met and slack < 0) or (not met and slack > 0):
                raise MeasureError(f"slack and verdict disagree in '{line.strip()}'")
            worst[kind] = min(slack, worst.get(kind, slack))
            rows += 1
        if not rows:
            raise MeasureError(f"the {kind} table lists no endpoint")

    for kind in KINDS.values():
        if kind not in worst:
            raise MeasureError(f"no {kind} table in the report")
    return worst


def field(text, name):
    """The value of the single line 'name value'."""
    values = [line.split(None, 1)[1].strip() for line in text.splitlines()
              if line.startswith(name + " ") and len(line.split()) > 1]
    if len(values) != 1:
        raise MeasureError(f"expected one '{name}' line, found {len(values)}")
    return values[0]


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"route metrics are no JSON: {error}") from None
    value = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"route metrics hold {ROUTE_ERRORS} = {value!r}, not a count")
    return value


def run(command, folder, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}; see {log}")
    return log.read_text(errors="replace")


def measure(root, folder, cores):
    for tool in TOOLS:
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not on the path")
    if not os.environ.get("FLOW_HOME"):
        raise MeasureError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if not (flow_home / "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME ({flow_home}) holds no OpenROAD-flow-scripts Makefile")

    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp", NUM_CORES=str(cores))
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={root / FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"], folder, folder / "flow.log", environment)
    print(f"flow finished in {time.monotonic() - start:.0f} s on {cores} cores")

    figures = {}
    environment.update(DECIMATOR_RESULTS=str(work / DESIGN), DECIMATOR_SDC=str(root / FLOW / "constraint.sdc"))
    for corner in CORNERS:
        environment["DECIMATOR_CORNER"] = corner
        text = run(["openroad", "-exit", "-no_init", str(root / FLOW / "slack.tcl")], folder,
                   folder / f"slack_{corner}.log", environment)
        if field(text, "corner") != corner:
            raise MeasureError(f"slack_{corner}.log reports another corner")
        worst = slacks(text)
        figures[f"setup_slack_{corner}_ns"] = worst["setup"]
        figures[f"hold_slack_{corner}_ns"] = worst["hold"]
    print(f"parasitics from {field(text, 'parasitics')}, {field(text, 'cells')} cells, "
          f"core area {field(text, 'core_area_um2')} um2")

    metrics = work / ROUTE_METRICS
    if not metrics.is_file():
        raise MeasureError(f"the flow left no route metrics at {metrics}")
    figures["route_violations"] = route_violations(metrics.read_text())
    return figures


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set, so this is not a signoff run")
        cores = int(os.environ.get("FLOW_CORES") or 2)
        report(measure(Path.cwd().resolve(), Path(folder).resolve(), cores))
    except (MeasureError, ValueError, OSError) as error:
        print(f"decimator_flow failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
