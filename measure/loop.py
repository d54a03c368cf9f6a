import numpy as np

from measure.waveform import MeasureError, main, read

PHASES = (1, 2)
CM_LIMIT = 0.010
PEAK_PHASE_LIMIT = 60.0


def loop_gain(vx, vy, ix, iy):
    """Loop gain at a break from a voltage and a current injection (Middlebrook's double injection).

    vx and ix are taken on the side that returns the loop signal (the driver), vy and iy on the side
    that it drives, with vy - vx the injected voltage and ix the current into the driver."""
    tv = -vx / vy
    ti = ix / iy
    return (tv * ti - 1) / (tv + ti + 2)


def complex_column(columns, name):
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def read_break(folder, loop, phase, cycle=""):
    """Frequency, loop gain and, for the differential loop, the amplifier gain under its load."""
    voltage_names = ["frequency", "vx_re", "vx_im", "vy_re", "vy_im"]
    if loop == "dm":
        voltage_names += ["vin_re", "vin_im"]
    voltage_path = folder / f"{loop}_p{phase}{cycle}_v.txt"
    current_path = folder / f"{loop}_p{phase}{cycle}_i.txt"
    voltage = read(voltage_path, voltage_names)
    current = read(current_path, ["frequency", "ix_re", "ix_im", "iy_re", "iy_im"])

    frequency = voltage["frequency"]
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{voltage_path}: frequency does not rise from above zero")
    if len(current["frequency"]) != len(frequency) or not np.allclose(current["frequency"], frequency, rtol=1e-9):
        raise MeasureError(f"{current_path} has another frequency grid than {voltage_path}")

    vx, vy = complex_column(voltage, "vx"), complex_column(voltage, "vy")
    ix, iy = complex_column(current, "ix"), complex_column(current, "iy")
    if np.any(vy == 0) or np.any(iy == 0):
        raise MeasureError(f"{loop} loop, phase {phase}: a side of the break carries no signal")
    with np.errstate(all="raise"):
        try:
            gain = loop_gain(vx, vy, ix, iy)
        except FloatingPointError:
            raise MeasureError(f"{loop} loop, phase {phase}: the injections give no finite loop gain") from None
    amplifier = None
    if loop == "dm":
        vin = complex_column(voltage, "vin")
        if np.any(vin == 0):
            raise MeasureError(f"{voltage_path}: the amplifier input carries no signal")
        amplifier = vx / vin
    return frequency, gain, amplifier


def unity_crossing(frequency, gain, what="loop"):
    """Unity-gain frequency and phase margin of a loop gain with negative feedback at its peak.

    Above the peak of the loop gain exactly one crossing of unity is accepted. Below the peak the gain
    may fall again, because leakage into a held node (switch channels, gate tunnelling), which the clocked
    circuit refreshes every phase, is a DC path in the held phase. A rising crossing there counts with
    its own margin."""
    magnitude_db = 20 * np.log10(np.abs(gain))
    peak = int(np.argmax(magnitude_db))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[peak] / 360)
    if magnitude_db[peak] <= 0:
        raise MeasureError(f"{what}: the loop gain stays below unity from {frequency[0]:.3g} "
                           f"to {frequency[-1]:.3g} Hz")
    if abs(phase[peak]) > PEAK_PHASE_LIMIT:
        raise MeasureError(f"{what}: the loop gain has {phase[peak]:.0f} deg at its peak "
                           f"({frequency[peak]:.3g} Hz), so the feedback is not negative there")

    above = magnitude_db > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    falling = index[index >= peak]
    if len(falling) == 0:
        raise MeasureError(f"{what}: the loop gain does not fall through unity by {frequency[-1]:.3g} Hz")
    if len(falling) > 1:
        places = ", ".join(f"{frequency[k]:.3g}" for k in falling)
        raise MeasureError(f"{what}: the loop gain crosses unity {len(falling)} times above its peak "
                           f"(near {places} Hz)")

    margins = []
    for k in index:
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        margins.append(180 - abs(crossing_phase))
        if k == falling[0]:
            log_f = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    return 10 ** log_f, min(margins)


def operating_point(folder, phase, cycle=""):
    """Output common-mode error, first-stage level and supply current of the held phase."""
    path = folder / f"op_p{phase}{cycle}.txt"
    columns = read(path, ["outcm", "vcmv", "stage1", "supply_current"])
    if len(columns["outcm"]) != 1:
        raise MeasureError(f"{path} holds {len(columns['outcm'])} rows, not one operating point")
    error = float(columns["outcm"][0] - columns["vcmv"][0])
    if abs(error) > CM_LIMIT:
        raise MeasureError(f"phase {phase}: the output common mode lies {1e3 * error:.1f} mV from vcm, "
                           f"more than {1e3 * CM_LIMIT:.0f} mV")
    return error, float(columns["stage1"][0]), float(columns["supply_current"][0])


def chop_state(folder, phase, cycle):
    """Chop state of a held phase from its operating point: a with chp high and chn low, b the reverse."""
    path = folder / f"op_p{phase}{cycle}.txt"
    columns = read(path, ["chpv", "chnv", "supplyv"])
    supply = float(columns["supplyv"][0])
    if not 0.5 < supply < 2.0:
        raise MeasureError(f"{path}: a supply of {supply:.3g} V is not a plausible vdd")
    high = [float(columns[name][0]) > supply / 2 for name in ("chpv", "chnv")]
    low = [float(columns[name][0]) < 0.1 * supply for name in ("chpv", "chnv")]
    if high[0] and low[1]:
        return "a"
    if high[1] and low[0]:
        return "b"
    raise MeasureError(f"{path}: the chop phases stand at {columns['chpv'][0]:.3g} and {columns['chnv'][0]:.3g} V, "
                       "which is no chop state")


def held_cases(folder, cycles):
    """(phase, file suffix, name suffix) of every held case; with cycles, the two chop states in each phase."""
    if not cycles:
        return [(phase, "", "") for phase in PHASES]
    cases = []
    for phase in PHASES:
        states = [chop_state(folder, phase, f"_{cycle}") for cycle in cycles]
        if sorted(states) != ["a", "b"]:
            raise MeasureError(f"phase {phase}: the held cycles stand in chop states {states}, not in both")
        cases += [(phase, f"_{cycle}", f"_{state}") for cycle, state in zip(cycles, states)]
    return cases


def measure(folder, cycles=()):
    """Gain and margins of both loops, the lowest over the held phases and, with cycles, over both chop states."""
    figures = {}
    gains, margins, cm_margins, errors, stage1, currents = [], [], [], [], [], []
    for phase, cycle, state in held_cases(folder, cycles):
        error, level, current = operating_point(folder, phase, cycle)
        errors.append(error)
        stage1.append(level)
        currents.append(current)

        frequency, gain, amplifier = read_break(folder, "dm", phase, cycle)
        unity, margin = unity_crossing(frequency, gain, f"differential loop, phase {phase}{state}")
        gains.append(20 * np.log10(abs(amplifier[0])))
        margins.append(margin)
        figures[f"unity_p{phase}{state}_mhz"] = unity / 1e6
        figures[f"pm_p{phase}{state}_deg"] = margin

        frequency, gain, _ = read_break(folder, "cm", phase, cycle)
        unity, margin = unity_crossing(frequency, gain, f"common-mode loop, phase {phase}{state}")
        cm_margins.append(margin)
        figures[f"cm_unity_p{phase}{state}_mhz"] = unity / 1e6
        figures[f"cm_pm_p{phase}{state}_deg"] = margin

    figures["gain_db"] = min(gains)
    figures["pm_deg"] = min(margins)
    figures["cm_pm_deg"] = min(cm_margins)
    figures["cm_error_mv"] = 1e3 * max(errors, key=abs)
    figures["stage1_v"] = min(stage1)
    figures["current_ua"] = 1e6 * max(currents)
    return {name: float(value) for name, value in figures.items()}


if __name__ == "__main__":
    main(measure)
