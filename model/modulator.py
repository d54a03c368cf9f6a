from dataclasses import dataclass

import numpy as np

FULL_SCALE = 0.4
SAMPLE_RATE = 2.56e6
OVERSAMPLING = 128
BOLTZMANN = 1.380649e-23
# charge transfer time of each phase 2: half the clock period less the non-overlap and edges
TRANSFER_S = 190e-9


def ideal(inputs, clip=None):
    """Bitstream of the ideal Boser-Wooley loop for the differential inputs (V, one row per run).

    V1[n+1] = V1[n] + 0.5 (x[n] - y[n] Vref), V2[n+1] = V2[n] + 0.5 (V1[n] - y[n] Vref), y[n] = sign(V2[n]).
    clip, in volts, limits both integrator outputs. Returns bits (1 for y = +1) with the shape of inputs.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, length = inputs.shape
    first = np.zeros(runs)
    second = np.zeros(runs)
    bits = np.empty((runs, length), dtype=np.uint8)
    for n in range(length):
        decision = np.where(second > 0, FULL_SCALE, -FULL_SCALE)
        bits[:, n] = decision > 0
        first, second = first + 0.5 * (inputs[:, n] - decision), second + 0.5 * (first - decision)
        if clip is not None:
            first = np.clip(first, -clip, clip)
            second = np.clip(second, -clip, clip)
    return bits


@dataclass
class Integrator:
    """One delaying switched-capacitor integrator with a real amplifier.

    The amplifier holds an output V only with an error e(V) across its inputs (the static curve, from a DC sweep
    of the amplifier in its integrator). Charge conservation at the virtual ground in phase 2 gives

        V[n+1] + (1 + Cs/Ci) e(V[n+1]) = V[n] + e(V[n]) + (Cs/Ci) u[n],

    which holds the finite-gain leak (for e = V/A it is the pole (1 + 1/A) / (1 + (1 + Cs/Ci)/A)), the gain that
    falls with swing, and clipping at the ends of the curve. The transfer then stops short of its target by the
    settling error of a slewing, single-pole loop (time constant tau, slew rate slew) after TRANSFER_S.
    """
    ratio: float
    output: np.ndarray
    error: np.ndarray
    sampling_farad: float
    tau: float = 0.0
    slew: float = np.inf

    def __post_init__(self):
        self.output = np.asarray(self.output, dtype=float)
        self.error = np.asarray(self.error, dtype=float)
        if self.output.ndim != 1 or self.output.shape != self.error.shape or len(self.output) < 3:
            raise ValueError("the static curve needs matching output and error arrays of three points or more")
        if np.any(np.diff(self.output) <= 0):
            raise ValueError("the static curve's outputs must rise")
        self.balance = self.output + (1 + self.ratio) * self.error
        if np.any(np.diff(self.balance) <= 0):
            raise ValueError("the static curve is not monotonic, so the charge balance has no single solution")

    @property
    def clip(self):
        return float(min(-self.output[0], self.output[-1]))

    def gain(self):
        """Incremental amplifier gain along the curve."""
        return np.gradient(self.output, self.error)

    def settling_error(self, step):
        if self.tau <= 0:
            return np.zeros_like(step)
        size = np.abs(step)
        linear = self.slew * self.tau
        slewing = np.maximum(size - linear, 0) / self.slew
        remaining = np.where(slewing < TRANSFER_S,
                             np.minimum(size, linear) * np.exp(-(TRANSFER_S - slewing) / self.tau),
                             size - self.slew * TRANSFER_S)
        return np.sign(step) * remaining

    def update(self, state, charge):
        """Output after one phase 2 from state, for the input charge u in volts across Cs."""
        balance = state + np.interp(state, self.output, self.error) + self.ratio * charge
        target = np.interp(balance, self.balance, self.output)
        return target - self.settling_error(target - state)


@dataclass
class Comparator:
    """Decision on V2 with an input offset and hysteresis (trip point rising less trip point falling)."""
    offset: float = 0.0
    hysteresis: float = 0.0

    def decide(self, value, previous):
        return np.where(value > self.offset - 0.5 * self.hysteresis * previous, 1.0, -1.0)


def growth(x):
    """(e^x - 1) / x, which is 1 at x = 0."""
    x = np.asarray(x, dtype=float)
    small = np.abs(x) < 1e-9
    safe = np.where(small, 1.0, x)
    return np.where(small, 1 + x / 2, np.expm1(safe) / safe)


@dataclass
class Spectrum:
    """One-sided density S(f) of a noise voltage (V^2/Hz) from frequency[0] to frequency[-1].

    Between the points S follows a power law, a straight line in log-log, so its integral is exact. Below the
    first point it is K/f, with K fitted over the lowest decade, and above the last point it is zero.
    """
    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        if self.frequency.ndim != 1 or self.frequency.shape != self.density.shape:
            raise ValueError("the spectrum needs matching frequency and density arrays")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.density))):
            raise ValueError("the spectrum holds a value that is not finite")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise ValueError("the spectrum's frequencies must be positive and rise")
        if np.any(self.density <= 0):
            raise ValueError("the spectrum holds a density that is not positive")
        decade = self.frequency <= 10 * self.frequency[0] * (1 + 1e-9)
        if np.count_nonzero(decade) < 3 or self.frequency[-1] < 10 * self.frequency[0]:
            raise ValueError("the spectrum needs three points or more in its lowest decade")

        # log S = log K - log f over the lowest decade
        self.flicker = float(np.exp(np.mean(np.log(self.density[decade] * self.frequency[decade]))))

        self.slope = np.diff(np.log(self.density)) / np.diff(np.log(self.frequency))
        segments = self.segment(np.arange(len(self.slope)), self.frequency[1:])
        self.cumulative = np.concatenate([[0.0], np.cumsum(segments)])

    def segment(self, index, upper):
        """Integral of S from the point index to upper, along the power law that starts there."""
        start, density = self.frequency[index], self.density[index]
        ratio = np.log(upper / start)
        return density * start * ratio * growth((self.slope[index] + 1) * ratio)

    def integral(self, frequency):
        """Integral of S from frequency[0] to each frequency given, negative below frequency[0]."""
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency <= 0):
            raise ValueError("K/f has no integral down to zero frequency")
        inside = np.clip(frequency, self.frequency[0], self.frequency[-1])
        index = np.clip(np.searchsorted(self.frequency, inside, side="right") - 1, 0, len(self.slope) - 1)
        below = self.flicker * np.log(np.minimum(frequency, self.frequency[0]) / self.frequency[0])
        return self.cumulative[index] + self.segment(index, inside) + below

    def power(self, low, high):
        return float(self.integral(high) - self.integral(low))

    def folded(self, rate):
        """Density (V^2/Hz) that the power above rate/2 adds as white noise below rate/2 once sampled at rate."""
        return (self.cumulative[-1] - float(self.integral(rate / 2))) / (rate / 2)

    def band(self, low, high, rate, chopped=False):
        """Power of the sampled noise between low and high, with or without the chop sign (+1, -1, ...).

        The sign moves the sampled spectrum by rate/2, so the band then takes S from its mirror below rate/2.
        """
        if not 0 < low < high < rate / 2:
            raise ValueError(f"the band {low} to {high} Hz does not lie between 0 and {rate / 2} Hz")
        if chopped:
            low, high = rate / 2 - high, rate / 2 - low
        return self.power(low, high) + self.folded(rate) * (high - low)

    def sequence(self, runs, length, rate, generator):
        """Samples at rate, one row per run, whose variance is the integral of S from half a bin up.

        Below rate/2 each bin k of width df = rate/length keeps the power P[k] of S between its edges, so the
        flicker keeps its shape, and bin 0 carries none. The power above rate/2 folds in as white noise.

            v[n] = irfft(X)[n] + w[n],   E|X[k]|^2 = length^2 P[k] / 2,   var(w) = folded(rate) rate/2
        """
        if length % 2:
            raise ValueError("the sequence needs an even length")
        step = rate / length
        edges = np.append((np.arange(1, length // 2 + 1) - 0.5) * step, rate / 2)
        bins = np.diff(self.integral(edges))

        # irfft counts each inner bin twice, with its conjugate, and the real bin at rate/2 once
        amplitude = length * np.sqrt(bins) / 2
        amplitude[-1] *= 2
        white = np.sqrt(self.folded(rate) * rate / 2)
        samples = np.empty((runs, length))
        spectrum = np.zeros(length // 2 + 1, dtype=complex)
        for row in samples:
            spectrum[1:] = amplitude * (generator.normal(size=length // 2) + 1j * generator.normal(size=length // 2))
            row[:] = np.fft.irfft(spectrum, length) + generator.normal(0.0, white, length)
        return samples


@dataclass
class Noise:
    """Input-referred noise of each integrator: white variances per sample (V^2, differential), and OTA1's own
    spectrum at the virtual grounds, which the end of phase 2 samples onto Ci1 with a weight of one."""
    first: float = 0.0
    second: float = 0.0
    amplifier: Spectrum | None = None

    @staticmethod
    def switched(capacitance, kelvin):
        """kT/C of one sampling capacitor pair, both phases and both sides."""
        return 4 * BOLTZMANN * kelvin / capacitance


@dataclass
class Chopper:
    """OTA1 chopped at fs/2 (on) or held in its straight state (off).

    On, the chop sign s[n] = +1, -1, +1, ... multiplies OTA1's noise and offset at the first integrator's input,
    and the first integrator's coefficient is a (1 + s[n] d/2). Off, the offset is a DC input and d is zero.
    """
    offset: float = 0.0
    mismatch: float = 0.0
    on: bool = True

    def sign(self, n):
        return 1.0 - 2.0 * (n % 2) if self.on else 1.0

    def gain(self, n):
        return 1.0 + self.sign(n) * self.mismatch / 2 if self.on else 1.0


def simulate(inputs, first, second, comparator, noise=None, seed=1, states=False, chopper=None):
    """Bitstream of the modulator with real integrators, comparator, noise and chopper (one row per run).

    y[n] = decide(V2[n])
    V1[n+1] = I1(V1[n], g[n] (x[n] + n1[n] + s[n] (a1[n] + Vos) - y[n] Vref))
    V2[n+1] = I2(V2[n], V1[n] + n2[n] - y[n] Vref)
    with OTA1's noise a1, its offset Vos, the chop sign s and the chop gain g of the chopper.
    Returns the bits (1 for y = +1), and with states the integrator outputs ahead of each decision.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, length = inputs.shape
    chopper = chopper or Chopper(on=False)
    generator = np.random.default_rng(seed)
    amplifier = None
    if noise is not None and noise.amplifier is not None:
        amplifier = noise.amplifier.sequence(runs, length, SAMPLE_RATE, generator)
    first_noise = second_noise = amplifier_noise = np.zeros(runs)
    v1 = np.zeros(runs)
    v2 = np.zeros(runs)
    decision = -np.ones(runs)
    bits = np.empty((runs, length), dtype=np.uint8)
    if states:
        record1 = np.empty((runs, length))
        record2 = np.empty((runs, length))
    for n in range(length):
        decision = comparator.decide(v2, decision)
        bits[:, n] = decision > 0
        if states:
            record1[:, n] = v1
            record2[:, n] = v2
        if noise is not None:
            first_noise = generator.normal(0.0, np.sqrt(noise.first), runs)
            second_noise = generator.normal(0.0, np.sqrt(noise.second), runs)
        if amplifier is not None:
            amplifier_noise = amplifier[:, n]
        reference = decision * FULL_SCALE
        amplifier_input = chopper.sign(n) * (amplifier_noise + chopper.offset)
        charge = chopper.gain(n) * (inputs[:, n] + first_noise + amplifier_input - reference)
        v1, v2 = first.update(v1, charge), second.update(v2, v1 + second_noise - reference)
    if states:
        return bits, record1, record2
    return bits
