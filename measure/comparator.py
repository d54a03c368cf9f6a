import numpy as np

from .waveform import MeasureError, crossings, main, read, time_column, value_at

NAMES = ["time", "v(phi1e)", "v(q)", "v(qb)", "v(vdd)", "v(srcp)", "v(srcn)", "i(vsense)", "i(vsensedac)"]

# a resolve test is a small input right after a large one of the other sign
LARGE_V = 0.1
SMALL_V = 2e-3
# the trip points must be bracketed this finely
STEP_LIMIT_V = 0.05e-3
# the held decision is read again this long before the next decision
HOLD_GUARD_S = 1e-9
LOGIC_MARGIN = 0.2


def clock_phases(time, clock, supply):
    """Each rising clock edge with the falling edge that ends its phase."""
    rising = crossings(time, clock, supply / 2, rising=True)
    falling = crossings(time, clock, supply / 2, rising=False)
    if len(rising) == 0:
        raise MeasureError("the clock has no rising edge")
    ends = []
    for edge in rising:
        later = falling[falling > edge]
        if len(later) == 0:
            raise MeasureError(f"the phase that starts at {edge:.6g} s does not end within the run")
        ends.append(later[0])
    return rising, np.array(ends)


def logic_level(value, supply, what):
    if value > (1 - LOGIC_MARGIN) * supply:
        return 1
    if value < LOGIC_MARGIN * supply:
        return 0
    raise MeasureError(f"{what} is {value:.4g} V, between the logic levels")


def decisions(time, q, qb, supply, rising, ends):
    """The decision of each edge, read at the end of its phase and again just before the next edge."""
    decided = []
    for index, (edge, end) in enumerate(zip(rising, ends)):
        reads = [end]
        if index + 1 < len(rising):
            reads.append(rising[index + 1] - HOLD_GUARD_S)
        levels = set()
        for when in reads:
            level = logic_level(float(value_at(time, q, when)), supply, f"q at {when:.6g} s")
            if logic_level(float(value_at(time, qb, when)), supply, f"qb at {when:.6g} s") == level:
                raise MeasureError(f"q and qb agree at {when:.6g} s")
            levels.add(level)
        if len(levels) != 1:
            raise MeasureError(f"the decision of the edge at {edge:.6g} s is not held through the reset")
        decided.append(levels.pop())
    return np.array(decided)


def resolve_time(time, q, supply, edge, end, expected):
    """Time from the clock edge to the last crossing of vdd/2 by q before the phase ends, in the expected sense."""
    before = logic_level(float(value_at(time, q, edge)), supply, f"q at the edge {edge:.6g} s")
    if before == expected:
        raise MeasureError(f"q already holds {expected} at the edge {edge:.6g} s, so the decision before was wrong")
    found = crossings(time, q, supply / 2, rising=bool(expected))
    found = found[(found > edge) & (found < end)]
    if len(found) == 0:
        raise MeasureError(f"q does not cross vdd/2 after the edge at {edge:.6g} s")
    return float(found[-1] - edge)


def resolve_tests(inputs):
    """Indices of the small inputs that follow a large input of the other sign, one of each sign."""
    tests = {}
    for index in range(1, len(inputs)):
        small, last = inputs[index], inputs[index - 1]
        if 0 < abs(small) <= SMALL_V and abs(last) >= LARGE_V and np.sign(small) != np.sign(last):
            sign = int(np.sign(small))
            if sign in tests:
                raise MeasureError("the run holds more than one resolve test of a sign")
            tests[sign] = index
    if set(tests) != {1, -1}:
        raise MeasureError("the run lacks a resolve test of each sign")
    return tests


def trip_point(inputs, decided, before):
    """Input midway between the last edge that kept the decision before and the first that changed it."""
    changes = np.nonzero(np.diff(decided))[0]
    if decided[0] != before or len(changes) == 0 or decided[-1] == before:
        raise MeasureError(f"the staircase after a run of {before} decisions has no trip point")
    low, high = inputs[changes[0]], inputs[changes[0] + 1]
    if abs(high - low) > STEP_LIMIT_V * (1 + 1e-6):
        raise MeasureError(f"the staircase steps by {abs(high - low) * 1e3:.3g} mV at the trip point, too coarse")
    return (low + high) / 2


def staircase(inputs, decided):
    """Trip points after a run of 0 decisions (input rising) and after a run of 1 decisions (input falling)."""
    if len(inputs) < 6:
        raise MeasureError("the run holds no staircase")
    top = int(np.argmax(inputs))
    rising, falling = slice(0, top + 1), slice(top, len(inputs))
    if top < 2 or len(inputs) - top < 3:
        raise MeasureError("the staircase does not rise and then fall")
    if np.any(np.diff(inputs[rising]) <= 0) or np.any(np.diff(inputs[falling]) >= 0):
        raise MeasureError("the staircase does not rise and then fall")
    up = trip_point(inputs[rising], decided[rising], 0)
    down = trip_point(inputs[falling], decided[falling], 1)

    # Decisions may alternate between the two trip points when the hysteresis is negative, and nowhere else.
    above, below = inputs > max(up, down), inputs < min(up, down)
    if np.any(decided[above] != 1) or np.any(decided[below] != 0):
        raise MeasureError("the staircase decisions change away from the trip points")
    return up, down


def mean_current(time, current, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError("the current window holds no samples")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def analyse(columns):
    time = time_column(columns)
    supply = float(np.median(columns["v(vdd)"]))
    if supply <= 0:
        raise MeasureError("vdd is not positive")
    clock, q, qb = columns["v(phi1e)"], columns["v(q)"], columns["v(qb)"]
    if clock.max() - clock.min() < 0.5 * supply:
        raise MeasureError("the clock does not switch")
    rising, ends = clock_phases(time, clock, supply)
    inputs = value_at(time, columns["v(srcp)"] - columns["v(srcn)"], rising)
    decided = decisions(time, q, qb, supply, rising, ends)

    large = np.abs(inputs) >= LARGE_V
    if np.any(decided[large] != (inputs[large] > 0)):
        raise MeasureError("a large input is decided with the wrong sign")

    tests = resolve_tests(inputs)
    delays = []
    for sign, index in tests.items():
        expected = 1 if sign > 0 else 0
        if decided[index] != expected:
            raise MeasureError(f"the {inputs[index] * 1e3:+.3g} mV test is decided with the wrong sign")
        delays.append(resolve_time(time, q, supply, rising[index], ends[index], expected))

    first = max(tests.values()) + 1
    up, down = staircase(inputs[first:], decided[first:])
    current = mean_current(time, columns["i(vsense)"], rising[first], rising[-1])
    dac_current = mean_current(time, columns["i(vsensedac)"], rising[first], rising[-1])
    if current <= 0 or dac_current <= 0:
        raise MeasureError("the comparator or the dac drive draws no current from vdd")
    return {
        "resolve_ns": max(delays) * 1e9,
        "hysteresis_mv": (up - down) * 1e3,
        "offset_mv": (up + down) / 2 * 1e3,
        "supply_ua": current * 1e6,
        "dac_supply_ua": dac_current * 1e6,
    }


def measure(folder):
    return analyse(read(folder / "comp.txt", NAMES))


if __name__ == "__main__":
    main(measure)
