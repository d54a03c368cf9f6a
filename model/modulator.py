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


@dataclass
class Noise:
    """Input-referred noise variance of each integrator per sample (V^2, differential)."""
    first: float = 0.0
    second: float = 0.0

    @staticmethod
    def switched(capacitance, kelvin):
        """kT/C of one sampling capacitor pair, both phases and both sides."""
        return 4 * BOLTZMANN * kelvin / capacitance


def simulate(inputs, first, second, comparator, noise=None, seed=1, states=False):
    """Bitstream of the modulator with real integrators, comparator and noise (one row per run).

    y[n] = decide(V2[n]), V1[n+1] = I1(V1[n], x[n] + n1[n] - y[n] Vref), V2[n+1] = I2(V2[n], V1[n] + n2[n] - y[n] Vref).
    Returns the bits (1 for y = +1), and with states the integrator outputs ahead of each decision.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    runs, length = inputs.shape
    generator = np.random.default_rng(seed)
    first_noise = second_noise = np.zeros(runs)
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
        reference = decision * FULL_SCALE
        v1, v2 = (first.update(v1, inputs[:, n] + first_noise - reference),
                  second.update(v2, v1 + second_noise - reference))
    if states:
        return bits, record1, record2
    return bits
