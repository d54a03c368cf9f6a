import sys
from pathlib import Path

import numpy as np

from model import modulator, sinefit
from .model_blocks import blocks, corner, environment
from .model_ideal import BAND_HZ, LENGTH, PHASES, TONE_HZ, read_phases
from .model_sndr import SEED, records
from .waveform import MeasureError, report

LEVELS_DBFS = np.union1d(np.arange(-100, 1, 5), [-3, -1]).astype(float)
# four levels of 32 phases make a stimulus of 270 MB per modulator run
LEVELS_PER_RUN = 4
LEVELS = "levels.txt"
COLUMNS = "level_dbfs sndr_db snr_db"


def sweep(parameters, phases, levels=LEVELS_DBFS, length=LENGTH, seed=SEED):
    """SNDR and SNR of the model (dB) at each input level, from signal, noise and distortion powers averaged
    over the start phases."""
    levels = np.asarray(levels, dtype=float)
    sndr = np.empty(len(levels))
    snr = np.empty(len(levels))
    for start in range(0, len(levels), LEVELS_PER_RUN):
        batch = levels[start : start + LEVELS_PER_RUN]
        volts = records(parameters, batch, phases, length, seed)
        for offset, rows in enumerate(np.split(volts, len(batch))):
            found = sinefit.fit(rows, modulator.SAMPLE_RATE, TONE_HZ, BAND_HZ)
            signal = np.mean(found.signal)
            noise = np.mean(found.noise)
            sndr[start + offset] = 10 * np.log10(signal / (noise + np.mean(found.distortion)))
            snr[start + offset] = 10 * np.log10(signal / noise)
    return sndr, snr


def peak(levels, values):
    """Level and value of the highest point of a curve, the lower level on a tie."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or values.shape != levels.shape:
        raise MeasureError(f"{levels.size} levels and {values.size} values do not make a curve")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasureError("the curve holds a value that is not finite")
    if np.unique(levels).size != levels.size:
        raise MeasureError("the curve holds a level twice")
    order = np.argsort(levels)
    best = order[np.argmax(values[order])]
    return float(levels[best]), float(values[best])


def write_levels(path, source, levels, sndr, snr):
    lines = [f"# {source}", COLUMNS]
    lines += [f"{level:.1f} {first:.2f} {second:.2f}" for level, first, second in zip(levels, sndr, snr)]
    Path(path).write_text("\n".join(lines) + "\n")


def measure(root, where, name):
    parameters, _ = blocks(root, where["folder"], where["header"], where["netlist"], where["kelvin"])
    phases = read_phases(root / PHASES)
    sndr, snr = sweep(parameters, phases)
    source = (f"measure.level_sweep, model at {name} with block parameters from the drawn int1, {TONE_HZ:g} Hz tone, "
              f"means over {len(phases)} start phases, {LENGTH} samples, noise seed {SEED}")
    write_levels(where["folder"] / LEVELS, source, LEVELS_DBFS, sndr, snr)
    level, value = peak(LEVELS_DBFS, sndr)
    return {"peak_sndr_db": value, "peak_level_dbfs": level}


def main():
    try:
        report(measure(Path.cwd(), corner(), environment("SIGNOFF_CORNER")))
    except (MeasureError, ValueError, OSError) as error:
        print(f"level_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
