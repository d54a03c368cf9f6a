import numpy as np

from .rate import transient_seconds
from .waveform import MeasureError, crossings, main, read, time_column, value_at

FULL_SCALE = 0.4
JUDGED_CYCLES = 256
# integrator states are read this long before each clock edge, where the phase has settled
STATE_BEFORE_EDGE_S = 2e-9
SUPPLIES = ("vdd", "ibias", "refp", "refn", "vcm")


def clock_cycles(time, clock, cycles):
    """The rising clock edges that bound the last whole cycles of the run."""
    if clock.max() - clock.min() < 0.5:
        raise MeasureError("the clock does not switch")
    rising = crossings(time, clock, clock.max() / 2, rising=True)
    if len(rising) < cycles + 1:
        raise MeasureError(f"the run holds {max(len(rising) - 1, 0)} whole clock cycles, fewer than {cycles}")
    return rising[-cycles - 1:]


def phase1_ends(time, clock, edges):
    """The falling clock edge inside each cycle, which ends its phase 1."""
    falling = crossings(time, clock, clock.max() / 2, rising=False)
    ends = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise MeasureError(f"the cycle from {start:.4g} s has {len(inside)} falling clock edges")
        ends.append(inside[0])
    return np.array(ends)


def decisions(time, clock, bitstream, edges):
    """Bitstream samples on the falling clock edge inside each cycle, as the decimator takes them."""
    supply = clock.max()
    values = value_at(time, bitstream, phase1_ends(time, clock, edges))
    if np.any(np.abs(values - supply / 2) < 0.3 * supply):
        raise MeasureError("a bitstream sample lies between the logic levels")
    return (values > supply / 2).astype(float)


def state_peak(time, clock, signal, start, end):
    """Largest magnitude of signal at the end of each phase from start to end, read just before the clock edges."""
    supply = clock.max()
    edges = np.concatenate([crossings(time, clock, supply / 2, rising=True), crossings(time, clock, supply / 2, rising=False)])
    instants = np.sort(edges[(edges > start + STATE_BEFORE_EDGE_S) & (edges <= end)]) - STATE_BEFORE_EDGE_S
    if len(instants) < 2:
        raise MeasureError("the judged window holds no phase ends")
    return float(np.abs(value_at(time, signal, instants)).max())


def fit_coefficient(change, drive):
    """Least-squares slope and intercept of change against drive, and the standard error of the slope."""
    design = np.column_stack([drive, np.ones(len(drive))])
    solution, _, rank, _ = np.linalg.lstsq(design, change, rcond=None)
    if rank < 2:
        raise MeasureError("the integrator's drive takes a single value, so its coefficient can't be fitted")
    residuals = change - design @ solution
    variance = residuals @ residuals / (len(change) - 2)
    covariance = variance * np.linalg.inv(design.T @ design)
    return float(solution[0]), float(np.sqrt(covariance[0, 0]))


def coefficients(state1, state2, bits, vin):
    """Coefficients of both integrators from the states held at the end of each phase 1, where the comparator has
    decided on V2 and int2 has sampled V1, against the decision of the same cycle."""
    feedback = (2 * bits[:-1] - 1) * FULL_SCALE
    coefficient1, error1 = fit_coefficient(np.diff(state1), vin - feedback)
    coefficient2, error2 = fit_coefficient(np.diff(state2), state1[:-1] - feedback)
    return {"coefficient1": coefficient1, "coefficient2": coefficient2,
            "coefficient1_error": error1, "coefficient2_error": error2}


def decisions_against(state2, bits):
    """Decisions that disagree with the sign of the V2 they were made on, and the largest magnitude of V2 among
    them. The comparator's own offset counts as well, so only runs without mismatch should find none."""
    against = (state2 > 0) != (bits > 0.5)
    largest = float(np.abs(state2[against]).max()) if against.any() else 0.0
    return {"decisions_against_v2": float(against.sum()), "decision_against_v2_max_mv": largest * 1e3}


def mean_power(time, volts, amperes, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("the power window holds no samples")
    return np.trapezoid(volts[inside] * amperes[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def chop_missed(time, clock, chopper, edges):
    """Cycles in the judged window in which the chop phase did not change once, as the divider must while chop is
    high."""
    supply = clock.max()
    changes = np.sort(np.concatenate([crossings(time, chopper, supply / 2, rising=True),
                                      crossings(time, chopper, supply / 2, rising=False)]))
    counts = np.histogram(changes, bins=edges)[0]
    return int(np.count_nonzero(counts != 1))


def figures(columns):
    time = time_column(columns)
    edges = clock_cycles(time, columns["v(clk)"], JUDGED_CYCLES)
    bits = decisions(time, columns["v(clk)"], columns["v(bs)"], edges)
    vin = float(np.mean(columns["v(inp_source)"] - columns["v(inn_source)"]))
    density = float(bits.mean())
    inside = (time >= edges[0]) & (time <= edges[-1])
    first = columns["v(xdut.out1p)"] - columns["v(xdut.out1n)"]
    second = columns["v(xdut.out2p)"] - columns["v(xdut.out2n)"]
    power = sum(mean_power(time, columns[f"v({name})"], columns[f"i(vmeter_{name})"], edges[0], edges[-1]) for name in SUPPLIES)
    found = {
        "density": density,
        "density_error": abs(density - (1 + vin / FULL_SCALE) / 2),
        "swing1_v": float(np.abs(first[inside]).max()),
        "swing2_v": float(np.abs(second[inside]).max()),
        "swing1_state_v": state_peak(time, columns["v(clk)"], first, edges[0], edges[-1]),
        "swing2_state_v": state_peak(time, columns["v(clk)"], second, edges[0], edges[-1]),
        "power_mw": float(power) * 1e3,
        "chop_missed": float(chop_missed(time, columns["v(clk)"], columns["v(xdut.chp)"], edges)),
    }

    instants = phase1_ends(time, columns["v(clk)"], edges) - STATE_BEFORE_EDGE_S
    state1, state2 = value_at(time, first, instants), value_at(time, second, instants)
    return found | coefficients(state1, state2, bits, vin) | decisions_against(state2, bits)


NAMES = ["time", "v(clk)", "v(bs)", "v(xdut.chp)", "v(inp_source)", "v(inn_source)", "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)", "v(xdut.out2n)",
         *(f"v({name})" for name in SUPPLIES), *(f"i(vmeter_{name})" for name in SUPPLIES)]


def measure(folder):
    found = figures(read(folder / "sdm.txt", NAMES))
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    found["cpu_min"] = transient_seconds(log.read_text(errors="replace")) / 60
    return found


if __name__ == "__main__":
    main(measure)
