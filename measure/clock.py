import numpy as np

from measure.waveform import MeasureError, crossings, main, read, time_column

DATA = "clock.txt"

# activity polarity: +1 when the switch conducts with its gate high, -1 with it low
PHASE1_LATE = {"phi1": +1, "phi1b": -1}
PHASE1_EARLY = {"phi1e": +1}
PHASE2_LATE = {"phi2": +1, "phi2b": -1}
PHASE2_EARLY = {"phi2e": +1}
DRIVE = {"rpp": -1, "rnp": +1, "rpn": -1, "rnn": +1}
CLOCKS = {**PHASE1_LATE, **PHASE1_EARLY, **PHASE2_LATE, **PHASE2_EARLY}
GATES = {**CLOCKS, **DRIVE}
CHOP = {"chp": +1, "chn": +1}


def column(columns, name, path):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise MeasureError(f"{path} lacks {name}")


def activity(signal, polarity, vdd):
    return signal if polarity > 0 else vdd - signal


def cycle_edges(time, active, level, starts, name, drive):
    """Start and end of activity in each cycle [starts[k], starts[k+1]), as lists of arrays."""
    begin = crossings(time, active, level, rising=True)
    end = crossings(time, active, level, rising=False)
    begins, ends = [], []
    for k in range(len(starts) - 1):
        inside = lambda edges: edges[(edges >= starts[k]) & (edges < starts[k + 1])]
        begins.append(inside(begin))
        ends.append(inside(end))
        if drive:
            if len(begins[-1]) > 1 or len(ends[-1]) > 1:
                raise MeasureError(f"{name} switches more than once a phase in cycle {k}")
        elif len(begins[-1]) != 1 or len(ends[-1]) != 1:
            raise MeasureError(
                f"{name} has {len(begins[-1])} rising and {len(ends[-1])} falling edges of activity "
                f"in cycle {k}, not one each")
    if drive and (not any(len(b) for b in begins) or not any(len(e) for e in ends)):
        raise MeasureError(f"{name} never switches in the judged cycles")
    return begins, ends


def intervals(time, active, level):
    """Active intervals of a signal over the whole record, open ends at the record's ends."""
    on = active > level
    begin = list(crossings(time, active, level, rising=True))
    end = list(crossings(time, active, level, rising=False))
    if on[0]:
        begin.insert(0, time[0])
    if on[-1]:
        end.append(time[-1])
    if len(begin) != len(end):
        raise MeasureError("activity edges do not pair up")
    return list(zip(begin, end))


def check_overlap(time, waves, first, second, window, vdd):
    for name_a, polarity_a in first.items():
        spans_a = intervals(time, activity(waves[name_a], polarity_a, vdd), vdd / 2)
        for name_b, polarity_b in second.items():
            spans_b = intervals(time, activity(waves[name_b], polarity_b, vdd), vdd / 2)
            for begin_a, end_a in spans_a:
                for begin_b, end_b in spans_b:
                    low, high = max(begin_a, begin_b, window[0]), min(end_a, end_b, window[1])
                    if high > low:
                        raise MeasureError(
                            f"{name_a} and {name_b} are both active for {(high - low) * 1e9:.3f} ns "
                            f"from {low * 1e9:.3f} ns")


def edge_times(time, signal, vdd, window):
    """10-90 % rise and fall times of every edge whose middle lies in the window."""
    low, middle, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    result = []
    for rising in (True, False):
        centres = crossings(time, signal, middle, rising)
        near = crossings(time, signal, low, rising)
        far = crossings(time, signal, high, rising)
        before, after = (near, far) if rising else (far, near)
        for centre in centres[(centres >= window[0]) & (centres <= window[1])]:
            start, stop = before[before <= centre], after[after >= centre]
            if not len(start) or not len(stop):
                raise MeasureError(f"an edge at {centre * 1e9:.3f} ns does not reach 10 % and 90 %")
            result.append(stop[0] - start[-1])
    return result


def chop_edges(time, waves, vdd, starts, window):
    """Delays of the chop edges after S4 opens and after phase 1 starts, and the gap between the chop phases.

    Every chop edge must fall in phase 1, from phi1e rising to the next phi2e rising, and each chop phase must
    change once a cycle."""
    half = vdd / 2
    phase1_begins = crossings(time, waves["phi1e"], half, rising=True)
    phase2_begins = crossings(time, waves["phi2e"], half, rising=True)
    s4_opens = crossings(time, waves["phi2e"], half, rising=False)

    edges = {}
    for name in CHOP:
        rises = crossings(time, waves[name], half, rising=True)
        falls = crossings(time, waves[name], half, rising=False)
        edges[name] = []
        for k in range(len(starts) - 1):
            inside = lambda found: found[(found >= starts[k]) & (found < starts[k + 1])]
            rise, fall = inside(rises), inside(falls)
            if len(rise) + len(fall) != 1:
                raise MeasureError(f"{name} changes {len(rise) + len(fall)} times in cycle {k}, not once")
            edges[name].append((rise[0], True) if len(rise) else (fall[0], False))

    after_s4, after_phase1 = [], []
    for name in CHOP:
        for edge, _ in edges[name]:
            phase1 = phase1_begins[phase1_begins <= edge]
            opened = s4_opens[s4_opens <= edge]
            if not len(phase1) or not len(opened):
                raise MeasureError(f"the {name} edge at {edge * 1e9:.3f} ns has no phase 1 or S4 opening before it")
            if np.any((phase2_begins > phase1[-1]) & (phase2_begins <= edge)):
                raise MeasureError(f"the {name} edge at {edge * 1e9:.3f} ns lies outside phase 1")
            after_s4.append(edge - opened[-1])
            after_phase1.append(edge - phase1[-1])

    # break before make at every change of chop state
    check_overlap(time, waves, {"chp": +1}, {"chn": +1}, window, vdd)
    gaps = []
    for (edge_p, _), (edge_n, rising_n) in zip(edges["chp"], edges["chn"]):
        gaps.append(edge_n - edge_p if rising_n else edge_p - edge_n)

    return {
        "chop_delay_min_ns": min(after_s4) * 1e9,
        "chop_delay_max_ns": max(after_s4) * 1e9,
        "chop_after_phase1_min_ns": min(after_phase1) * 1e9,
        "chop_gap_ns": min(gaps) * 1e9,
    }


def measure(folder):
    path = folder / DATA
    columns = read(path)
    time = time_column(columns, path)
    clock = column(columns, "clk", path)
    vdd = float(np.median(column(columns, "vdd", path)))
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply of {vdd} V is not a plausible vdd")
    waves = {name: column(columns, name, path) for name in {**GATES, **CHOP}}
    supply = column(columns, "supply", path)

    starts = crossings(time, clock, vdd / 2, rising=True)
    if len(starts) < 4:
        raise MeasureError(f"clk rises {len(starts)} times, at least 4 are needed")
    starts = starts[1:]
    window = (starts[0], starts[-1])

    check_overlap(time, waves, {**PHASE1_LATE, **PHASE1_EARLY}, {**PHASE2_LATE, **PHASE2_EARLY, **DRIVE},
                  window, vdd)

    begins, ends = {}, {}
    for name, polarity in GATES.items():
        begins[name], ends[name] = cycle_edges(
            time, activity(waves[name], polarity, vdd), vdd / 2, starts, name, name in DRIVE)

    cycles = len(starts) - 1
    nonoverlap, early, available = [], [], []
    for k in range(cycles):
        phase2_ends = [ends[name][k][0] for name in {**PHASE2_LATE, **DRIVE} if len(ends[name][k])]
        phase1_ends = [ends[name][k][0] for name in PHASE1_LATE]
        nonoverlap.append(begins["phi1e"][k][0] - max(phase2_ends))
        nonoverlap.append(begins["phi2e"][k][0] - max(phase1_ends))
        early.append(min(phase1_ends) - ends["phi1e"][k][0])
        early.append(min(phase2_ends) - ends["phi2e"][k][0])
        if k + 1 < cycles:
            phase2_begin = max(begins["phi2"][k][0], begins["phi2e"][k][0])
            phase2_end = min(ends["phi2"][k + 1][0], ends["phi2e"][k + 1][0])
            available.append(phase2_end - phase2_begin)
    if min(early) <= 0:
        raise MeasureError(f"an early phase falls {-min(early) * 1e9:.3f} ns after its late phase")

    # the dac gates are late phase 2 switches, so none may close before phi2 rises
    for k in range(cycles):
        for name in DRIVE:
            if len(begins[name][k]) and begins[name][k][0] < begins["phi2"][k][0]:
                raise MeasureError(f"{name} closes {(begins['phi2'][k][0] - begins[name][k][0]) * 1e9:.3f} ns "
                                   f"before phi2 rises in cycle {k}")

    chop = chop_edges(time, waves, vdd, starts, window)

    edges = []
    for name in {**GATES, **CHOP}:
        edges += edge_times(time, waves[name], vdd, window)

    drawn = column(columns, "vdd", path) * supply
    energy = np.concatenate([[0.0], np.cumsum(np.diff(time) * (drawn[1:] + drawn[:-1]) / 2)])
    start, stop = np.interp(window, time, energy)
    power = (stop - start) / (window[1] - window[0])

    return {
        "nonoverlap_ns": min(nonoverlap) * 1e9,
        "early_ns": min(early) * 1e9,
        "edge_ns": max(edges) * 1e9,
        "phase2_ns": min(available) * 1e9,
        "clock_power_uw": power * 1e6,
    } | chop


if __name__ == "__main__":
    main(measure)
