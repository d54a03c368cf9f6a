import numpy as np

from .waveform import MeasureError, crossings, main, read, time_column, value_at

BAND_V = 0.025
HELD_CYCLES = 5
# The common modes are judged where each phase has settled, just before the clock edge that ends it, because the
# switch edges put spikes of a few ns on both outputs that no amplifier follows.
BEFORE_EDGE_S = 2e-9


def startup_cycles(time, clock, vcm, common_modes):
    """Clock cycles from the start of the run until every settled common mode stays within BAND_V of vcm."""
    supply = clock.max()
    rising = crossings(time, clock, supply / 2, rising=True)
    falling = crossings(time, clock, supply / 2, rising=False)
    if len(rising) < 2:
        raise MeasureError("the clock does not run")
    period = float(np.median(np.diff(rising)))
    instants = np.sort(np.concatenate([rising, falling])) - BEFORE_EDGE_S
    instants = instants[instants > time[0]]
    away = np.zeros(len(instants), dtype=bool)
    reference = value_at(time, vcm, instants)
    for level in common_modes:
        away |= np.abs(value_at(time, level, instants) - reference) > BAND_V
    if not away.any():
        raise MeasureError("the common modes start inside the band, so the run shows no start-up")
    last = np.nonzero(away)[0][-1]
    if len(instants) - 1 - last < 2 * HELD_CYCLES:
        raise MeasureError(f"the common modes do not hold within {BAND_V * 1e3:g} mV for {HELD_CYCLES} cycles before the run ends")
    return {"startup_cycles": float(np.ceil((instants[last + 1] - time[0]) / period))}


def chop_toggle(time, clock, supply, chp, chn):
    """Clock cycle, counted from the start of the run, in which chp and chn first exchange an established state.
    A state is established where they differ by more than half the supply of the moment."""
    rising = crossings(time, clock, clock.max() / 2, rising=True)
    if len(rising) < 2:
        raise MeasureError("the clock does not run")
    period = float(np.median(np.diff(rising)))
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply does not come up")

    # both phases on once the supply is up would short the virtual grounds
    up = time >= time[np.argmax(supply >= 0.9 * final)]
    both = up & (chp > supply / 2) & (chn > supply / 2)
    if both.any():
        raise MeasureError(f"chp and chn are both above half the supply at {time[np.argmax(both)] * 1e9:.3f} ns")

    difference = chp - chn
    established = np.nonzero(np.abs(difference) > supply / 2)[0]
    signs = np.sign(difference[established])
    flips = np.nonzero(signs[1:] != signs[:-1])[0]
    if len(flips) == 0:
        raise MeasureError("the chop phases never toggle")
    before, after = established[flips[0]], established[flips[0] + 1]
    span = slice(before, after + 1)
    toggle = crossings(time[span], signs[flips[0]] * difference[span], 0.0, rising=False)[0]
    return {"chop_toggle_cycles": float(np.ceil((toggle - time[0]) / period))}


# The first integrator is extracted flat, so its first-stage level is read by int1_step, where it is the top
# instance, and not from here.
STAGES = {"stage1_int2_v": "xdut.xint2.xota.x1"}
NAMES = ["time", "v(clk)", "v(vcm)", "v(vdd)", "v(xdut.out1p)", "v(xdut.out1n)", "v(xdut.out2p)", "v(xdut.out2n)",
         "v(xdut.chp)", "v(xdut.chn)", *(f"v({node}{side})" for node in STAGES.values() for side in "pn")]


def measure(folder):
    columns = read(folder / "startup.txt", NAMES)
    time = time_column(columns)
    common = [(columns["v(xdut.out1p)"] + columns["v(xdut.out1n)"]) / 2, (columns["v(xdut.out2p)"] + columns["v(xdut.out2n)"]) / 2]
    figures = startup_cycles(time, columns["v(clk)"], columns["v(vcm)"], common)
    # first-stage output level at the end of the run, which the second-stage gates see
    for name, node in STAGES.items():
        figures[name] = float((columns[f"v({node}p)"][-1] + columns[f"v({node}n)"][-1]) / 2)
    return figures | chop_toggle(time, columns["v(clk)"], columns["v(vdd)"], columns["v(xdut.chp)"],
                                 columns["v(xdut.chn)"])


if __name__ == "__main__":
    main(measure)
