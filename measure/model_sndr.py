import sys
from pathlib import Path

import numpy as np

from model import modulator, sinefit
from .model_blocks import corner, shared_blocks
from .model_ideal import BAND_HZ, LENGTH, PHASES, TONE_HZ, amplitude, read_phases
from .waveform import MeasureError, report

PEAK_DBFS = -3
# dynamic range as AES17 measures it: the noise under a -60 dBFS tone, against a full-scale sine
SMALL_DBFS = -60
FULL_SCALE_POWER = modulator.FULL_SCALE**2 / 2
SEED = 7
SPECTRUM = "spectrum.txt"
SPECTRUM_TO_HZ = 200e3
HEART_HZ = (20.0, 500.0)
# K/f has no integral down to DC, so the device figures of the band start at 20 Hz, as the heart band does
IN_BAND_HZ = (20.0, BAND_HZ)


def records(parameters, levels, phases, length=LENGTH, seed=SEED):
    """Bitstreams of the model with the corner's parameters, in volts: one row per start phase, levels after
    each other."""
    first, second, quantizer, noise, chopper = parameters
    time = np.arange(length) / modulator.SAMPLE_RATE
    stimulus = np.concatenate([amplitude(level) * np.sin(2 * np.pi * TONE_HZ * time + phases[:, None])
                               for level in levels])
    bits = modulator.simulate(stimulus, first, second, quantizer, noise, seed=seed, chopper=chopper)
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
    heart = np.mean(peak.noise_between(*HEART_HZ))
    result = {
        "sndr_db": 10 * np.log10(signal / np.mean(peak.noise + peak.distortion)),
        "snr_db": 10 * np.log10(signal / np.mean(peak.noise)),
        "sfdr_db": 10 * np.log10(signal / np.mean(peak.spur)),
        "dr_db": 10 * np.log10(FULL_SCALE_POWER / np.mean(small.noise)),
        "noise_peak_v2": float(np.mean(peak.noise)),
        "noise_small_v2": float(np.mean(small.noise)),
        "heart_noise_uv": np.sqrt(heart) * 1e6,
    }
    if folder is not None:
        frequency, level = spectrum(volts[0])
        np.savetxt(Path(folder) / SPECTRUM, np.column_stack([frequency, level]), fmt="%.6g",
                   header=f"model bitstream, {PEAK_DBFS} dBFS {TONE_HZ:g} Hz, Hann periodogram: frequency_hz level_dbfs")
    return {name: float(value) for name, value in result.items()}


def device_noise(noise, length=LENGTH):
    """Input-referred noise (uV rms) of OTA1, chopped and not, and of the kT/C of Cs1, in the band and in the
    heart band, from the spectra that the model injects.

    These are estimates, since ngspice has no periodic noise analysis: OTA1's spectrum is that of the held phase
    2 integrator, and the kT/C term is white.
    """
    rate = modulator.SAMPLE_RATE
    half = rate / 2
    figures = {"ota1_sampled_uv": np.sqrt(noise.amplifier.power(rate / length / 2, np.inf)) * 1e6}
    for name, (low, high) in {"inband": IN_BAND_HZ, "heart": HEART_HZ}.items():
        figures[f"ota1_{name}_uv"] = np.sqrt(noise.amplifier.band(low, high, rate, chopped=True)) * 1e6
        figures[f"ota1_{name}_unchopped_uv"] = np.sqrt(noise.amplifier.band(low, high, rate)) * 1e6
        figures[f"ktc_{name}_uv"] = np.sqrt(noise.first * (high - low) / half) * 1e6
    return {name: float(value) for name, value in figures.items()}


def measure(root, where):
    parameters, result = shared_blocks(root, where)
    result.update(device_noise(parameters[3]))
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
