import sys
from pathlib import Path

import numpy as np

from .model_ideal import LENGTH, PHASES, analyse, formula, read_phases
from .waveform import MeasureError, report

LEVELS_DBFS = (-40, -20, -6, -3)


def offsets(noise):
    """In-band noise against delta^2 pi^4 / (60 OSR^5) in dB: the mean power over the start phases, and the
    lowest and highest single phase."""
    noise = np.asarray(noise, dtype=float)
    if noise.ndim != 1 or noise.size == 0:
        raise MeasureError(f"{noise.size} noise powers in {noise.ndim} dimensions are not one per start phase")
    if not np.all(np.isfinite(noise)) or np.any(noise <= 0):
        raise MeasureError("a noise power is not finite and positive")
    each = 10 * np.log10(noise / formula())
    return float(10 * np.log10(noise.mean() / formula())), float(each.min()), float(each.max())


def measure(root, levels=LEVELS_DBFS, length=LENGTH):
    phases = read_phases(root / PHASES)
    figures = {}
    for level in levels:
        _, noise, _ = analyse(level, phases, [np.inf], length)
        name = f"qnoise_m{abs(level)}"
        figures[f"{name}_db"], figures[f"{name}_min_db"], figures[f"{name}_max_db"] = offsets(noise[0])
    return figures


def main():
    try:
        report(measure(Path.cwd()))
    except (MeasureError, ValueError, OSError) as error:
        print(f"qnoise_levels failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
