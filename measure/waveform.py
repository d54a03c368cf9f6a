import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def read(path, names=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not numbers ({error})") from None
    if any(len(line) != len(header) for line in lines[1:]):
        raise MeasureError(f"{path}: a line has another number of columns than its header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: table[:, column] for column, name in enumerate(header)}
    if missing := [name for name in names if name.lower() not in columns]:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return columns


def time_column(columns, path="the data"):
    time = columns.get("time")
    if time is None:
        raise MeasureError(f"{path} has no time column")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not rise")
    return time


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in the given sense, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    return np.interp(when, time, signal)


def report(figures):
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} is {value!r}, not a finite number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure(folder) -> figures as a post script: print them, or fail with the reason."""
    try:
        report(measure(run_folder()))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
