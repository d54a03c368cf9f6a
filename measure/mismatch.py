import numpy as np

from .comparator import clock_phases, decisions
from .waveform import MeasureError, crossings, main, read, time_column, value_at

NAMES = ["time", "v(clk)", "v(vdd)", "v(dac)", "v(outp)", "v(outn)", "v(xdut.vgp)", "v(xdut.vgn)", "v(phi1e)", "v(q)",
         "v(qb)", "v(srcp)", "v(srcn)", "v(chp)", "v(chn)"]

NOMINAL_RATIO = 0.5
FULL_SCALE = 0.4
# states are read this long before the clock edge that ends their phase
BEFORE_EDGE_S = 2e-9
# held states left out while the integrator recovers from the operating point
SETTLE_CYCLES = 3
LEAST_TRANSFERS = 6
# a transfer further than this from its nominal step means a wrong dac sign or lost charge
STEP_TOLERANCE_V = 0.03
LEAST_GAIN = 100
# the trip point must be bracketed this finely, and decisions may contradict by the hysteresis limit
STEP_LIMIT_V = 0.05e-3
HYSTERESIS_LIMIT_V = 0.3e-3


def transfer_instants(time, clock):
    """For each transfer, the ends of the phase 1 before it and after it and of the phase 2 between them."""
    supply = clock.max()
    if supply - clock.min() < 0.5:
        raise MeasureError("the clock does not switch")
    rising = crossings(time, clock, supply / 2, rising=True)
    falling = crossings(time, clock, supply / 2, rising=False)
    held = falling[falling - BEFORE_EDGE_S > time[0]][SETTLE_CYCLES:]
    instants = []
    for start, end in zip(held[:-1], held[1:]):
        inside = rising[(rising > start) & (rising < end)]
        if len(inside) != 1:
            raise MeasureError(f"the cycle from {start:.6g} s holds {len(inside)} rising clock edges")
        instants.append((start - BEFORE_EDGE_S, end - BEFORE_EDGE_S, inside[0] - BEFORE_EDGE_S))
    if len(instants) < LEAST_TRANSFERS:
        raise MeasureError(f"the run holds {len(instants)} settled transfers, fewer than {LEAST_TRANSFERS}")
    return np.array(instants)


def integrator_states(time, instants, signals):
    """For each transfer, the signals held at the end of the phase 1 before it and after it, and at the end of the
    phase 2 between them."""
    return np.array([[float(value_at(time, signal, when)) for when in row for signal in signals] for row in instants])


def chop_segments(time, instants, chp, chn, supply):
    """Transfers wholly before chn first rises, where the chopper must hold its straight state, and transfers after
    it, where chp and chn must each change once a cycle. The chopped ones leave out the first after the change of
    mode and end on a whole chop period."""
    half = supply / 2
    first_rise = crossings(time, chn, half, rising=True)
    if len(first_rise) == 0:
        raise MeasureError("chn never rises, so the run holds no chopped segment")
    change = first_rise[0]
    begins, ends = instants[:, 0], instants[:, 1]

    straight = np.nonzero(ends < change)[0]
    if len(straight) < LEAST_TRANSFERS:
        raise MeasureError(f"the run holds {len(straight)} settled transfers before chopping starts, "
                           f"fewer than {LEAST_TRANSFERS}")
    held = (time >= begins[straight[0]]) & (time <= ends[straight[-1]])
    if np.any(chp[held] <= half) or np.any(chn[held] >= half):
        raise MeasureError("the chopper leaves its straight state (chp high, chn low) before chopping starts")

    # one edge of each phase in every cycle from the change of mode on
    for name, signal in (("chp", chp), ("chn", chn)):
        edges = np.concatenate([crossings(time, signal, half, rising=True), crossings(time, signal, half, rising=False)])
        for begin, end in zip(begins[ends >= change], ends[ends >= change]):
            count = np.count_nonzero((edges > begin) & (edges <= end))
            if count != 1:
                raise MeasureError(f"{name} changes {count} times in the chopped cycle from {begin:.6g} s, not once")

    chopped = np.nonzero(begins > change)[0][1:]
    chopped = chopped[:len(chopped) - len(chopped) % 2]
    if len(chopped) < LEAST_TRANSFERS:
        raise MeasureError(f"the run holds {len(chopped)} chopped transfers in whole chop periods, "
                           f"fewer than {LEAST_TRANSFERS}")
    return straight, chopped


def integrator(time, clock, dac, output, ground, chp, chn, supply):
    """Offsets, Cs to Ci ratio and amplifier gain of the first integrator at zero input with an alternating dac, from
    a run that holds the chopper straight and then chops.

    Charge on the virtual ground gives, from held state k to k+1,
        H[k+1] - H[k] - (G[k+1] - G[k]) = r (G2[k] - 0.4 y[k]) + b
    where H and G are the output and the virtual ground held in phase 1, G2 the virtual ground at the end of
    phase 2, y = +1 where the p side takes refp, and b the switch charge over Ci. G2 is the amplifier offset less
    V2/A, so its fit against the phase 2 output V2 removes the finite-gain leak from the offset, and b/r counts
    as offset. Note that r keeps the part of the S4 charge that depends on which S2 holds the bottom plate, about
    -0.044 % at tt and the same within 0.002 % in every sample.

    The straight transfers give r, b, A and the unchopped offset. A chop edge in phase 1 moves G and H alike, so
    the balance holds across it, and each chopped transfer gives its own input-referred offset from r and A of the
    straight fit. Over whole chop periods the square wave cancels and leaves the residual offset."""
    instants = transfer_instants(time, clock)
    states = integrator_states(time, instants, (output, ground, dac))
    before_v, before_g, after_v, after_g = states[:, 0], states[:, 1], states[:, 3], states[:, 4]
    output_2, ground_2, level = states[:, 6], states[:, 7], states[:, 8]
    if np.any(np.abs(level - supply / 2) < 0.3 * supply):
        raise MeasureError("the dac input lies between the logic levels at the end of a phase 2")
    sign = np.where(level > supply / 2, 1.0, -1.0)
    if np.any(sign[1:] == sign[:-1]):
        raise MeasureError("the dac does not alternate from cycle to cycle")
    step = after_v - before_v
    if np.any(np.abs(step + NOMINAL_RATIO * FULL_SCALE * sign) > STEP_TOLERANCE_V):
        raise MeasureError("a transfer lies far from its nominal step of 0.2 V against the dac")
    transferred = step - (after_g - before_g)
    straight, chopped = chop_segments(time, instants, chp, chn, supply)

    # straight segment
    drive = ground_2[straight] - FULL_SCALE * sign[straight]
    (ratio, charge), *_ = np.linalg.lstsq(np.column_stack([drive, np.ones(len(drive))]), transferred[straight],
                                         rcond=None)
    slope, offset = np.polyfit(output_2[straight], ground_2[straight], 1)
    if slope >= 0 or -1 / slope < LEAST_GAIN:
        raise MeasureError(f"the virtual ground follows the output with a slope of {slope:.3g}, not as an amplifier input")

    # chopped segment
    offsets = transferred[chopped] / ratio + FULL_SCALE * sign[chopped] - slope * output_2[chopped]
    residual = float(np.mean(offsets))
    return {
        "ota1_offset_unchopped_mv": float(offset + charge / ratio) * 1e3,
        "ota1_offset_mv": residual * 1e3,
        "ota1_chop_square_mv": float(np.mean(np.abs(offsets - residual))) * 1e3,
        "cap_ratio_pct": float(ratio / NOMINAL_RATIO - 1) * 100,
        "ota1_gain_db": float(20 * np.log10(-1 / slope)),
    }


def trip_point(inputs, decided):
    """Input midway between the highest input decided 0 and the lowest decided 1."""
    zeros, ones = inputs[decided == 0], inputs[decided == 1]
    if len(ones) == 0:
        raise MeasureError("every decision is 0, so the trip point lies above the search range")
    if len(zeros) == 0:
        raise MeasureError("every decision is 1, so the trip point lies below the search range")
    low, high = zeros.max(), ones.min()
    if high - low > STEP_LIMIT_V * (1 + 1e-6):
        raise MeasureError(f"the search brackets the trip point only within {(high - low) * 1e3:.3g} mV")
    if low - high > HYSTERESIS_LIMIT_V:
        raise MeasureError(f"decisions contradict each other over {(low - high) * 1e3:.3g} mV")
    return float((low + high) / 2)


def comparator_offset(time, columns, supply):
    clock = columns["v(phi1e)"]
    if clock.max() - clock.min() < 0.5 * supply:
        raise MeasureError("the comparator clock does not switch")
    rising, ends = clock_phases(time, clock, supply)
    decided = decisions(time, columns["v(q)"], columns["v(qb)"], supply, rising, ends)
    inputs = value_at(time, columns["v(srcp)"] - columns["v(srcn)"], rising)
    return {"comp_offset_mv": trip_point(inputs, decided) * 1e3}


def analyse(columns):
    time = time_column(columns)
    supply = float(np.median(columns["v(vdd)"]))
    if supply <= 0:
        raise MeasureError("vdd is not positive")
    figures = integrator(time, columns["v(clk)"], columns["v(dac)"], columns["v(outp)"] - columns["v(outn)"],
                         columns["v(xdut.vgp)"] - columns["v(xdut.vgn)"], columns["v(chp)"], columns["v(chn)"], supply)
    return figures | comparator_offset(time, columns, supply)


def measure(folder):
    return analyse(read(folder / "mismatch.txt", NAMES))


if __name__ == "__main__":
    main(measure)
