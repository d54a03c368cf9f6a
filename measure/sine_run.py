import os
import sys
from pathlib import Path

import numpy as np

from model import decimator
from model.modulator import FULL_SCALE, SAMPLE_RATE, simulate as model_bits
from model.sinefit import hann
from .model_blocks import blocks, corner, deck, simulate
from .model_match import STANDARD_CELLS
from .modulator import clock_cycles, decisions
from .rate import transient_seconds
from .waveform import MeasureError, crossings, read, report, time_column, value_at

CYCLES = 2560
PERIODS = 2
BAND_HZ = 10e3
# words 0 to 2 still hold taps from before the first bit
FIRST_FILLED_WORD = 3
NAMES = ["time", "v(clk)", "v(bs)", "v(inp_source)", "v(inn_source)", "v(xdut.phi1e)"]


def cycle_count(text):
    """Cycles of the run from SINE_CYCLES, enough to put a tone of PERIODS periods inside the band (and so to fill
    a decimated word)."""
    if text is None:
        return CYCLES
    try:
        cycles = int(text)
    except ValueError:
        raise MeasureError(f"SINE_CYCLES is '{text}', not a whole number") from None
    if cycles <= PERIODS * SAMPLE_RATE / BAND_HZ:
        raise MeasureError(f"{cycles} cycles put a tone of {PERIODS} periods at or above the {BAND_HZ:g} Hz band edge")
    return cycles


def bitstream(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("a bitstream must be one non-empty row")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds values other than 0 and 1")
    return bits.astype(np.uint8)


def pair(bits, model):
    bits, model = bitstream(bits), bitstream(model)
    if bits.size != model.size:
        raise ValueError(f"the bitstreams hold {bits.size} and {model.size} bits")
    return bits, model


def agreement(bits, model):
    """Fraction of cycles in which both bitstreams decide alike."""
    bits, model = pair(bits, model)
    return float(np.mean(bits == model))


def words(bits, model):
    """Decimated words of both bitstreams, the filter filled."""
    bits, model = pair(bits, model)
    first, second = decimator.decimate(bits), decimator.decimate(model)
    if first.size <= FIRST_FILLED_WORD:
        raise ValueError(f"{bits.size} bits fill no word of the decimator")
    return first[FIRST_FILLED_WORD:], second[FIRST_FILLED_WORD:]


def word_difference(bits, model):
    """Largest difference of the filled decimated words, in percent of full scale (2^21)."""
    first, second = words(bits, model)
    return float(np.max(np.abs(first - second))) / 2 ** (decimator.WORD_BITS - 1) * 100


def amplitude(record, cycles_per_sample):
    """Amplitude of the tone over the whole periods of the record, from a Hann-weighted least-squares fit of
    the tone and an offset.

    model.sinefit needs 64 bins in the band (16,384 samples), far more than a transistor run holds, so this
    plain fit is used. The window keeps the shaped noise near half the sample rate out of the fit.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ValueError("the record must be one row of finite values")
    if not 0 < cycles_per_sample < 0.5:
        raise ValueError(f"a tone at {cycles_per_sample} of the sample rate can't be fitted")
    periods = np.floor(record.size * cycles_per_sample + 1e-9)
    if periods < 1:
        raise ValueError(f"{record.size} samples hold no whole period of the tone")
    length = int(round(periods / cycles_per_sample))
    record = record[:length]
    theta = 2 * np.pi * cycles_per_sample * np.arange(length)
    columns = np.stack([np.ones(length), np.sin(theta), np.cos(theta)], axis=1)
    window = hann(length)
    coefficients = np.linalg.lstsq(window[:, None] * columns, window * record, rcond=None)[0]
    return float(np.hypot(coefficients[1], coefficients[2]))


def volts(bits):
    return np.where(bitstream(bits) == 1, FULL_SCALE, -FULL_SCALE)


def sampled_inputs(time, clock, phase, differential, edges):
    """Differential input at the end of each phase 1, where phi1e opens the sampling switches."""
    falling = crossings(time, phase, clock.max() / 2, rising=False)
    instants = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise MeasureError(f"the cycle from {start:.4g} s has {len(inside)} falling edges of phi1e")
        instants.append(inside[0])
    return value_at(time, differential, np.array(instants))


def circuit(columns, cycles):
    """Bits of the transistor run and the inputs it sampled, cycle by cycle from the first rising clock edge."""
    time = time_column(columns)
    clock = columns["v(clk)"]
    edges = clock_cycles(time, clock, cycles)
    if len(crossings(time, clock, clock.max() / 2, rising=True)) != cycles + 1:
        raise MeasureError(f"the run holds more than {cycles} cycles, so its bits would not start at the first")
    bits = decisions(time, clock, columns["v(bs)"], edges).astype(np.uint8)
    inputs = sampled_inputs(time, clock, columns["v(xdut.phi1e)"],
                            columns["v(inp_source)"] - columns["v(inn_source)"], edges)
    return bits, inputs


def figures(bits, inputs, model, cycles):
    tone = PERIODS / cycles
    found = words(bits, model)
    return {
        "cycles": cycles,
        "tone_hz": tone * SAMPLE_RATE,
        "agreement": agreement(bits, model),
        "density": float(bits.mean()),
        "model_density": float(model.mean()),
        "filled_words": len(found[0]),
        "word_delta_pct": word_difference(bits, model),
        "input_amplitude_v": amplitude(inputs, tone),
        "amplitude_v": amplitude(volts(bits), tone),
        "model_amplitude_v": amplitude(volts(model), tone),
    }


def transistors(root, folder, header, netlist, cycles):
    """The sine run of sdm2 with the drawn first integrator, and its transient CPU time in seconds."""
    if not STANDARD_CELLS.is_file():
        raise MeasureError(f"{STANDARD_CELLS} is missing")
    text = deck(root / "benches/sdm_sine.sp", header, netlist,
                [(r"^\.param cycles=\S+ periods=\S+$", f".param cycles={cycles} periods={PERIODS}")])
    text = text.replace(f".include {header}", f".include {header}\n.include {STANDARD_CELLS}", 1)
    simulate(folder / "sine", "sine", text)
    columns = read(folder / "sine/sine.txt", NAMES)
    return columns, transient_seconds((folder / "sine/sine.log").read_text(errors="replace"))


def measure(root, where, cycles):
    parameters, _ = blocks(root, where["folder"], where["header"], where["netlist"], where["kelvin"])
    columns, seconds = transistors(root, where["folder"], where["header"], where["netlist"], cycles)
    bits, inputs = circuit(columns, cycles)

    # the transistor run holds no noise, so neither does the model
    first, second, quantizer, *_ = parameters
    model = model_bits(inputs[None, :], first, second, quantizer)[0]

    result = figures(bits, inputs, model, cycles)
    result["cpu_min"] = seconds / 60

    folder = Path(where["folder"])
    np.savetxt(folder / "bits.txt", np.column_stack([inputs, bits, model]), fmt=["%.9e", "%d", "%d"],
               header="input_v circuit model")
    filled = words(bits, model)
    index = np.arange(FIRST_FILLED_WORD, FIRST_FILLED_WORD + len(filled[0]))
    np.savetxt(folder / "words.txt", np.column_stack([index, *filled]), fmt="%d", header="word circuit model")
    return result


def main():
    try:
        report(measure(Path.cwd(), corner(), cycle_count(os.environ.get("SINE_CYCLES"))))
    except (MeasureError, ValueError, OSError) as error:
        print(f"sine_run failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
