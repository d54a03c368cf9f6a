import sys
from pathlib import Path

import numpy as np

from model import modulator, sinefit
from .model_blocks import blocks, corner
from .model_ideal import BAND_HZ, LENGTH, PHASES, TONE_HZ, amplitude, read_phases
from .waveform import MeasureError, report

PEAK_DBFS = -3
# dynamic range as AES17 measures it: the noise under a -60 dBFS tone, against a full-scale sine
SMALL_DBFS = -60
FULL_SCALE_POWER = modulator.FULL_SCALE**2 / 2
SEED = 7
SPECTRUM = "spectrum.txt"
SPECTRUM_TO_HZ = 200e3


def records(parameters, levels, phases, length=LENGTH, seed=SEED):
    """Bitstreams of the model with the corner's parameters, in volts: one row per start phase, levels after
    each other."""
    first, second, quantizer, noise = parameters
    time = np.arange(length) / modulator.SAMPLE_RATE
    stimulus = np.concatenate([amplitude(level) * np.sin(2 * np.pi * TONE_HZ * time + phases[:, None])
                               for level in levels])
    bits = modulator.simulate(stimulus, first, second, quantizer, noise, seed=seed)
    return np.where(bits == 1, modulator.FULL_SCALE, -modulator.FULL_SCALE)


def spectrum(record):
    """Hann periodogram of one record in dBFS per bin, up to SPECTRUM_TO_HZ."""
    window = sinefit.hann(len(record))
    power = np.abs(np.fft.rfft(window * record)) ** 2 * 2 / (len(record) * np.sum(window**2))
    frequency = np.fft.rfftfreq(len(record), 1 / modulator.SAMPLE_RATE)
    keep = frequency <= SPECTRUM_TO_HZ
    return frequency[keep], 10 * np.log10(np.maximum(power[keep], 1e-30) / FULL_SCALE_POWER)


def figures(parameters, phases, length=LENGTH, folder=None):
    volts = records(parameters, (PEAK_DBFS, SMALL_DBFS), phases, length)
    peak = sinefit.fit(volts[: len(phases)], modulator.SAMPLE_RATE, TONE_HZ, BAND_HZ)
    small = sinefit.fit(volts[len(phases):], modulator.SAMPLE_RATE, TONE_HZ, BAND_HZ)
    signal = np.mean(peak.signal)
    result = {
        "sndr_db": 10 * np.log10(signal / np.mean(peak.noise + peak.distortion)),
        "snr_db": 10 * np.log10(signal / np.mean(peak.noise)),
        "sfdr_db": 10 * np.log10(signal / np.mean(peak.spur)),
        "dr_db": 10 * np.log10(FULL_SCALE_POWER / np.mean(small.noise)),
        "noise_peak_v2": float(np.mean(peak.noise)),
        "noise_small_v2": float(np.mean(small.noise)),
    }
    if folder is not None:
        frequency, level = spectrum(volts[0])
        np.savetxt(Path(folder) / SPECTRUM, np.column_stack([frequency, level]), fmt="%.6g",
                   header=f"model bitstream, {PEAK_DBFS} dBFS {TONE_HZ:g} Hz, Hann periodogram: frequency_hz level_dbfs")
    return {name: float(value) for name, value in result.items()}


def measure(root, where):
    parameters, result = blocks(root, where["folder"], where["header"], where["netlist"], where["kelvin"])
    result["input_noise_v2"] = parameters[3].first / modulator.OVERSAMPLING
    result.update(figures(parameters, read_phases(root / PHASES), folder=where["folder"]))
    return result


def main():
    try:
        report(measure(Path.cwd(), corner()))
    except (MeasureError, ValueError, OSError) as error:
        print(f"model_sndr failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
