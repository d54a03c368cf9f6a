import argparse

import numpy as np

from .waveform import MeasureError, crossings, main, read, time_column, value_at

INITIAL_V = -0.2
FINAL_V = 0.2
LEVEL_TOLERANCE_V = 0.02
BAND = 1e-3
FINAL_WINDOW_S = 50e-9
# first-stage outputs, named as in the schematic or as in the flat extraction
STAGE1 = {side: (f"v(xdut.xota.x1{side})", f"v(xdut.xota_x1{side})") for side in "pn"}

# a step of each sign in each chop state, chp high in state a and chn high in state b
CHOP_FILES = {(state, sign): f"chop_{state}_{name}.txt" for state in "ab" for sign, name in ((+1, "pos"), (-1, "neg"))}
CHOP_NAMES = ["time", "v(clk)", "v(outp)", "v(outn)", "v(chp)", "v(chn)"]
CHOP_STEP_V = 0.4
CHOP_STEP_TOLERANCE_V = 0.05
CHOP_WINDOW_S = 100e-9
CHOP_GUARD_S = 50e-9
# the clock's high level is the supply, which lies within 1.08 to 1.32 V at every corner
SUPPLY_RANGE_V = (1.0, 1.4)


def phase2_intervals(time, clock):
    """Each whole phase 2 of the run, from a falling clock edge to the rising edge after it."""
    falling = crossings(time, clock, clock.max() / 2, rising=False)
    rising = crossings(time, clock, clock.max() / 2, rising=True)
    return [(start, rising[rising > start][0]) for start in falling if np.any(rising > start)]


def long_phase(time, clock):
    """Start and end of the longest phase 2, which must last four ordinary ones or more."""
    phases = phase2_intervals(time, clock)
    if not phases:
        raise MeasureError("the run holds no whole phase 2")
    start, end = max(phases, key=lambda phase: phase[1] - phase[0])
    ordinary = sorted(phase[1] - phase[0] for phase in phases)[0]
    if end - start < 4 * ordinary:
        raise MeasureError("no phase 2 is long enough to give a final value")
    return start, end


def settle_time(time, clock, output):
    """Time from the clock falling edge of the longest phase 2 until output stays within BAND of the step of its
    final value, taken over the last FINAL_WINDOW_S of that phase."""
    start, end = long_phase(time, clock)
    final_window = (time >= end - 2 * FINAL_WINDOW_S) & (time <= end - FINAL_WINDOW_S)
    if final_window.sum() < 2:
        raise MeasureError("the final window holds no samples")
    final = float(np.mean(output[final_window]))
    initial = float(value_at(time, output, start))
    step = final - initial
    if abs(initial - INITIAL_V) > LEVEL_TOLERANCE_V or abs(final - FINAL_V) > LEVEL_TOLERANCE_V:
        raise MeasureError(f"the step runs from {initial:.4g} V to {final:.4g} V, not from {INITIAL_V:g} V to {FINAL_V:g} V")
    inside = (time >= start) & (time <= end - FINAL_WINDOW_S)
    outside = np.nonzero(np.abs(output[inside] - final) > BAND * abs(step))[0]
    if len(outside) == 0:
        raise MeasureError("the output is inside the band at the start of the phase")
    last = outside[-1]
    times, values = time[inside], output[inside]
    if last + 1 >= len(times):
        raise MeasureError("the output never enters the band")
    # interpolate the instant of entering the band for good
    edge = final + np.sign(values[last] - final) * BAND * abs(step)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    entered = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return {"settle_ns": (entered - start) * 1e9, "step_v": step, "initial_v": initial, "final_v": final}


def first_stage(columns, path):
    levels = []
    for side, names in STAGE1.items():
        found = [name for name in names if name in columns]
        if len(found) != 1:
            raise MeasureError(f"{path} holds {len(found)} columns of the first-stage output {side}, not one")
        levels.append(columns[found[0]][-1])
    return float(np.mean(levels))


def measure(folder):
    path = folder / "step.txt"
    columns = read(path, ["time", "v(clk)", "v(outp)", "v(outn)"])
    time = time_column(columns)
    figures = settle_time(time, columns["v(clk)"], columns["v(outp)"] - columns["v(outn)"])
    # first-stage output level at the end of the run, which the second-stage gates see
    figures["stage1_v"] = first_stage(columns, path)
    return figures


def window_mean(time, signal, begin, end):
    """Time average of signal from begin to end, so uneven time steps carry their own weight."""
    inside = (time > begin) & (time < end)
    if inside.sum() < 2:
        raise MeasureError("the final window holds no samples")
    times = np.concatenate([[begin], time[inside], [end]])
    values = np.interp(times, time, signal)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - begin))


def chop_step(columns, path, state, sign):
    """Step of the differential output over the long phase 2, held in the given chop state."""
    time = time_column(columns, path)
    clock = columns["v(clk)"]
    start, end = long_phase(time, clock)
    supply = clock.max()
    if not SUPPLY_RANGE_V[0] < supply < SUPPLY_RANGE_V[1]:
        raise MeasureError(f"{path}: the clock's high level of {supply:.4g} V is not a supply of this design")
    half = supply / 2
    inside = (time >= start) & (time <= end)
    high, low = ("v(chp)", "v(chn)") if state == "a" else ("v(chn)", "v(chp)")
    if np.any(columns[high][inside] <= half) or np.any(columns[low][inside] >= half):
        raise MeasureError(f"{path}: the chopper does not hold state {state} ({high} high, {low} low) "
                           f"through the long phase 2")

    output = columns["v(outp)"] - columns["v(outn)"]
    initial = float(value_at(time, output, start))
    final = window_mean(time, output, end - CHOP_GUARD_S - CHOP_WINDOW_S, end - CHOP_GUARD_S)
    step = final - initial
    if abs(step - sign * CHOP_STEP_V) > CHOP_STEP_TOLERANCE_V:
        raise MeasureError(f"{path}: the output steps by {step:.4g} V, not by {sign * CHOP_STEP_V:+g} V")
    return step


def chop_difference(folder):
    """Integrator gain in each chop state from steps of both signs, and the relative difference between them. The
    offset moves both steps of a state alike, so it drops out of the gains."""
    steps = {}
    for (state, sign), name in CHOP_FILES.items():
        path = folder / name
        steps[state, sign] = chop_step(read(path, CHOP_NAMES), path, state, sign)

    gains = {state: (steps[state, +1] - steps[state, -1]) / 2 for state in "ab"}
    offsets = {state: (steps[state, +1] + steps[state, -1]) / 2 for state in "ab"}
    mean = (gains["a"] + gains["b"]) / 2
    return {
        "chop_delta": abs(gains["a"] - gains["b"]) / mean,
        "chop_gain_a": gains["a"] / CHOP_STEP_V,
        "chop_gain_b": gains["b"] / CHOP_STEP_V,
        "chop_offset_a_mv": offsets["a"] * 1e3,
        "chop_offset_b_mv": offsets["b"] * 1e3,
    }


def measure_chop(folder):
    return measure(folder) | chop_difference(folder)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--chop", action="store_true", help="also measure the chop-state difference from the chop runs")
    main(measure_chop if parser.parse_args().chop else measure)
