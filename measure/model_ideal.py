import sys
from pathlib import Path

import numpy as np

from model import modulator, sinefit
from .waveform import MeasureError, report, run_folder

PHASES = Path("tests/cases/start_phases.txt")
PHASE_COUNT = 32
TONE_HZ = 1e3
LENGTH = 2**18
BAND_HZ = modulator.SAMPLE_RATE / (2 * modulator.OVERSAMPLING)
STEP = 2 * modulator.FULL_SCALE
QNOISE_DBFS = -20
KNEE_DBFS = -1
LEVELS_FS = np.round(np.arange(1.0, 2.5 + 0.025, 0.05), 2)
LOSS_DB = 1.0
# four levels of 32 phases make an input array of 270 MB per modulator run
LEVELS_PER_RUN = 4
CURVE = "clip_curve.txt"


def formula():
    """In-band quantization noise of an ideal second-order loop, delta^2 pi^4 / (60 OSR^5), in V^2."""
    return STEP**2 * np.pi**4 / (60 * modulator.OVERSAMPLING**5)


def amplitude(level_dbfs):
    return modulator.FULL_SCALE * 10 ** (level_dbfs / 20)


def read_phases(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    phases = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        try:
            phases.append(float(text))
        except ValueError:
            raise MeasureError(f"{path} line {number} is not one number: {line!r}") from None
    if len(phases) != PHASE_COUNT:
        raise MeasureError(f"{path} holds {len(phases)} phases, not {PHASE_COUNT}")
    if not np.all(np.isfinite(phases)):
        raise MeasureError(f"{path} holds a phase that is not finite")
    return np.array(phases)


def tones(level_dbfs, phases, length):
    time = np.arange(length) / modulator.SAMPLE_RATE
    return amplitude(level_dbfs) * np.sin(2 * np.pi * TONE_HZ * time + np.asarray(phases)[:, None])


def analyse(level_dbfs, phases, clips, length=LENGTH):
    """Signal, in-band noise and distortion (V^2) of the ideal modulator, one row per clipping level
    (V, inf for none) and one column per start phase."""
    stimulus = tones(level_dbfs, phases, length)
    clips = np.asarray(clips, dtype=float)
    signal = np.empty((len(clips), len(phases)))
    noise = np.empty_like(signal)
    distortion = np.empty_like(signal)
    for start in range(0, len(clips), LEVELS_PER_RUN):
        batch = clips[start : start + LEVELS_PER_RUN]
        bits = modulator.ideal(np.tile(stimulus, (len(batch), 1)), clip=np.repeat(batch, len(phases)))
        for offset, rows in enumerate(np.split(bits, len(batch))):
            volts = np.where(rows == 1, modulator.FULL_SCALE, -modulator.FULL_SCALE)
            found = sinefit.fit(volts, modulator.SAMPLE_RATE, TONE_HZ, BAND_HZ)
            signal[start + offset] = found.signal
            noise[start + offset] = found.noise
            distortion[start + offset] = found.distortion
    return signal, noise, distortion


def knee(levels, noise, unclipped):
    """Lowest level at which that level and every higher one has no more than LOSS_DB above the unclipped noise."""
    levels = np.asarray(levels, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or noise.shape != levels.shape:
        raise MeasureError(f"{levels.size} levels and {noise.size} noise powers do not make a curve")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(noise)) and np.isfinite(unclipped)):
        raise MeasureError("the clipping curve holds a value that is not finite")
    if np.any(noise <= 0) or unclipped <= 0:
        raise MeasureError("the clipping curve holds a noise power that is not positive")
    order = np.argsort(levels)
    levels, noise = levels[order], noise[order]
    if np.any(np.diff(levels) == 0):
        raise MeasureError("the clipping curve holds a level twice")

    # The loss is taken one way only. Clipping between 1.5 and 2 full scales lowers the noise by about
    # a dB, and that is no loss.
    within = 10 * np.log10(noise / unclipped) <= LOSS_DB
    if not within[-1]:
        raise MeasureError(f"even {levels[-1]:g} full scales loses over {LOSS_DB:g} dB against the unclipped noise")
    outside = np.nonzero(~within)[0]
    return float(levels[outside[-1] + 1]) if outside.size else float(levels[0])


def write_curve(path, levels, signal, noise, distortion):
    """One line per clipping level, the unclipped run last, with means over the phases."""
    lines = [
        f"# {KNEE_DBFS} dBFS tone at {TONE_HZ:g} Hz, means over {PHASE_COUNT} start phases, inf is unclipped",
        "level_fs noise_v2 snr_db loss_db sndr_db",
    ]
    for level, power, noise_power, distortion_power in zip(levels, signal, noise, distortion):
        snr = 10 * np.log10(power / noise_power)
        loss = 10 * np.log10(noise_power / noise[-1])
        sndr = 10 * np.log10(power / (noise_power + distortion_power))
        lines.append(f"{level:.2f} {noise_power:.4e} {snr:.2f} {loss:.2f} {sndr:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def measure(root, folder):
    phases = read_phases(root / PHASES)

    # quantization noise at -20 dBFS
    signal, noise, _ = analyse(QNOISE_DBFS, phases, [np.inf])
    qnoise = noise.mean()
    errors = 10 * np.log10(noise[0] / formula())

    # clipping sweep at -1 dBFS, the unclipped run last
    levels = np.append(LEVELS_FS, np.inf)
    curves = [values.mean(axis=1) for values in analyse(KNEE_DBFS, phases, levels * modulator.FULL_SCALE)]
    write_curve(folder / CURVE, levels, *curves)
    clipped_signal, clipped_noise, _ = curves

    return {
        "qnoise_v2": qnoise,
        "qnoise_offset_db": 10 * np.log10(qnoise / formula()),
        # the row holds the magnitude of the offset
        "qnoise_error_db": abs(10 * np.log10(qnoise / formula())),
        "qnoise_phase_min_db": errors.min(),
        "qnoise_phase_max_db": errors.max(),
        "qnoise_snr_db": 10 * np.log10(signal.mean() / qnoise),
        "clip_knee_fs": knee(LEVELS_FS, clipped_noise[:-1], clipped_noise[-1]),
        "unclipped_snr_db": 10 * np.log10(clipped_signal[-1] / clipped_noise[-1]),
    }


def main():
    try:
        report(measure(Path.cwd(), run_folder()))
    except (MeasureError, ValueError, OSError) as error:
        print(f"model_ideal failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
