from dataclasses import dataclass

import numpy as np

HARMONICS = 9
# The fit takes up the noise along its 19 columns. White noise reads 1.4 dB low in a band of 64 bins
# and 0.06 dB low in 1024 bins, so shorter records are refused.
LEAST_BAND_BINS = 64
LEAST_PERIODS = 2
LEAST_PART_BINS = 4
# half width of the Hann main lobe, in bins
LOBE = 2


@dataclass
class Fit:
    """Per-record results, in volts and V^2, one entry per row of the records."""

    amplitude: np.ndarray
    phase: np.ndarray
    dc: np.ndarray
    harmonics: np.ndarray
    harmonic_in_band: np.ndarray
    noise: np.ndarray
    line: np.ndarray
    residual: np.ndarray
    bin_hz: float

    @property
    def signal(self):
        return self.amplitude**2 / 2

    @property
    def distortion(self):
        return np.sum(self.harmonics[:, self.harmonic_in_band], axis=1)

    @property
    def spur(self):
        """Largest in-band spur: the largest in-band harmonic or the largest residual line."""
        largest = np.max(self.harmonics[:, self.harmonic_in_band], axis=1, initial=0.0)
        return np.maximum(largest, self.line)

    def noise_between(self, low_hz, high_hz):
        """Residual power of each row in the bins whose centres lie from low_hz to high_hz, which must stay clear
        of the DC fit's main lobe and inside the band."""
        if not np.isfinite(low_hz) or not np.isfinite(high_hz) or low_hz >= high_hz:
            raise ValueError(f"{low_hz} to {high_hz} Hz is no band")
        first = int(np.ceil(low_hz / self.bin_hz))
        last = int(np.floor(high_hz / self.bin_hz))
        if first < LOBE:
            raise ValueError(f"{low_hz} Hz lies in the main lobe of DC, below {LOBE * self.bin_hz:g} Hz")
        if last >= self.residual.shape[1]:
            raise ValueError(f"{high_hz} Hz lies above the band of the fit")
        if last - first + 1 < LEAST_PART_BINS:
            raise ValueError(f"{low_hz} to {high_hz} Hz holds fewer than {LEAST_PART_BINS} bins")
        return np.sum(self.residual[:, first : last + 1], axis=1)

    @property
    def sndr_db(self):
        return 10 * np.log10(self.signal / (self.noise + self.distortion))

    @property
    def snr_db(self):
        return 10 * np.log10(self.signal / self.noise)

    @property
    def sfdr_db(self):
        return 10 * np.log10(self.signal / self.spur)


def hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def design(length, cycles_per_sample):
    """Columns 1, sin(k theta), cos(k theta) for k = 1 to HARMONICS, theta = 2 pi f n / fs."""
    theta = 2 * np.pi * cycles_per_sample * np.arange(length)
    columns = [np.ones(length)]
    for order in range(1, HARMONICS + 1):
        columns += [np.sin(order * theta), np.cos(order * theta)]
    return np.stack(columns, axis=1)


def check(records, sample_rate, tone_hz, band_hz):
    records = np.asarray(records, dtype=float)
    if records.ndim not in (1, 2):
        raise ValueError(f"records must be one record or rows of records, not {records.ndim}-dimensional")
    records = np.atleast_2d(records)
    if records.size == 0:
        raise ValueError("the record is empty")
    if not np.all(np.isfinite(records)):
        raise ValueError("the record holds a value that is not finite")
    if not 0 < band_hz < sample_rate / 2:
        raise ValueError(f"a band of {band_hz} Hz does not fit below half the sample rate {sample_rate} Hz")
    if not 0 < tone_hz < band_hz:
        raise ValueError(f"the tone at {tone_hz} Hz lies outside the band 0 to {band_hz} Hz")
    if HARMONICS * tone_hz >= sample_rate / 2:
        raise ValueError(f"harmonic {HARMONICS} of {tone_hz} Hz folds about half the sample rate")
    length = records.shape[1]
    if band_hz * length / sample_rate < LEAST_BAND_BINS:
        raise ValueError(f"{length} samples give fewer than {LEAST_BAND_BINS} bins in the band")
    if tone_hz * length / sample_rate < LEAST_PERIODS:
        raise ValueError(f"{length} samples hold fewer than {LEAST_PERIODS} periods of the tone")
    return records


def fit(records, sample_rate, tone_hz, band_hz):
    """Sine fit with harmonics and DC to each row, and the in-band residual from a Hann periodogram.

    The tone is amplitude sin(2 pi tone_hz n / sample_rate + phase).
    """
    records = check(records, sample_rate, tone_hz, band_hz)
    length = records.shape[1]
    window = hann(length)
    columns = design(length, tone_hz / sample_rate)

    # The fit is weighted by the window as well. An unweighted fit takes up the shaped noise near
    # fs/2 through the rectangular sidelobes and puts it back into the band at the tone and its harmonics.
    coefficients = np.linalg.lstsq(window[:, None] * columns, (window * records).T, rcond=None)[0]
    residual = records - (columns @ coefficients).T

    # one-sided periodogram of the residual, V^2 per bin
    band_bins = int(np.floor(band_hz * length / sample_rate))
    spectrum = np.abs(np.fft.rfft(window * residual, axis=1)[:, : band_bins + 1]) ** 2
    spectrum /= length * np.sum(window**2)
    spectrum[:, 1:] *= 2

    # a line is the power in its main lobe
    lobe = np.ones(2 * LOBE + 1)
    lines = np.array([np.convolve(row, lobe, mode="same") for row in spectrum])

    sines = coefficients[1::2]
    cosines = coefficients[2::2]
    powers = (sines**2 + cosines**2).T / 2
    orders = np.arange(2, HARMONICS + 1)
    return Fit(
        amplitude=np.hypot(sines[0], cosines[0]),
        phase=np.arctan2(cosines[0], sines[0]),
        dc=coefficients[0],
        harmonics=powers[:, 1:],
        harmonic_in_band=orders * tone_hz < band_hz,
        noise=np.sum(spectrum, axis=1),
        line=np.max(lines, axis=1),
        residual=spectrum,
        bin_hz=sample_rate / length,
    )
