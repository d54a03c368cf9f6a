import numpy as np

from .waveform import MeasureError, crossings, main, read, time_column, value_at

INITIAL_V = -0.2
FINAL_V = 0.2
LEVEL_TOLERANCE_V = 0.02
BAND = 1e-3
FINAL_WINDOW_S = 50e-9
# first-stage outputs, named as in the schematic or as in the flat extraction
STAGE1 = {side: (f"v(xdut.xota.x1{side})", f"v(xdut.xota_x1{side})") for side in "pn"}


def phase2_intervals(time, clock):
    """Each whole phase 2 of the run, from a falling clock edge to the rising edge after it."""
    falling = crossings(time, clock, clock.max() / 2, rising=False)
    rising = crossings(time, clock, clock.max() / 2, rising=True)
    return [(start, rising[rising > start][0]) for start in falling if np.any(rising > start)]


def settle_time(time, clock, output):
    """Time from the clock falling edge of the longest phase 2 until output stays within BAND of the step of its
    final value, taken over the last FINAL_WINDOW_S of that phase."""
    phases = phase2_intervals(time, clock)
    if not phases:
        raise MeasureError("the run holds no whole phase 2")
    start, end = max(phases, key=lambda phase: phase[1] - phase[0])
    ordinary = sorted(phase[1] - phase[0] for phase in phases)[0]
    if end - start < 4 * ordinary:
        raise MeasureError("no phase 2 is long enough to give a final value")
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


if __name__ == "__main__":
    main(measure)
