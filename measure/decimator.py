import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import decimator, modulator
from .waveform import MeasureError, report, run_folder

RTL = Path("rtl/sinc3_decimator.sv")
BENCH = Path("benches/decimator_tb.sv")
RESET_BENCH = Path("benches/decimator_reset_tb.sv")

TONE_HZ = 1e3
TONE_WORDS = 48
HELD_WORDS = 24
# words whose window starts before the first bit
FILLING_WORDS = 3
HELD_ONES = 2097151
HELD_ZEROS = -2097152
LEAST_RESET_WORDS = 2

BENCH_SUMMARY = re.compile(r"^decimator_tb summary: words (\d+) expected (\d+) failures (\d+)$", re.M)
RESET_SUMMARY = re.compile(r"^decimator_reset_tb summary: edges (\d+) words (\d+) unknown (\d+)$", re.M)
ERROR_LINE = re.compile(r"(?im)^.*(error|fatal).*$")


def tone(level_db, seed):
    length = TONE_WORDS * decimator.RATIO
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi)
    time = np.arange(length) / modulator.SAMPLE_RATE
    amplitude = modulator.FULL_SCALE * 10 ** (level_db / 20)
    return modulator.ideal(amplitude * np.sin(2 * np.pi * TONE_HZ * time + phase))[0]


def stimuli():
    held = HELD_WORDS * decimator.RATIO
    return {
        "tone_3dbfs": tone(-3, seed=3),
        "tone_1dbfs": tone(-1, seed=1),
        "ones": np.ones(held, dtype=np.uint8),
        "zeros": np.zeros(held, dtype=np.uint8),
    }


def check_held(name, words, value):
    """The settled words of a held stream must equal value, so a broken reference can't pass."""
    settled = words[FILLING_WORDS:]
    if len(settled) == 0 or np.any(settled != value):
        raise MeasureError(f"the model's {name} stream does not settle at {value}: {list(settled[:4])}")


def parse_bench(text):
    """(words seen, words expected, failures) from a decimator_tb log."""
    if found := ERROR_LINE.search(text):
        raise MeasureError(f"the bench reported '{found.group(0).strip()}'")
    found = BENCH_SUMMARY.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the bench log holds {len(found)} summary lines, not one")
    return tuple(int(value) for value in found[0])


def parse_reset(text):
    """(falling edges sampled, words seen, unknown output bits) from a decimator_reset_tb log."""
    if found := ERROR_LINE.search(text):
        raise MeasureError(f"the reset bench reported '{found.group(0).strip()}'")
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the reset bench log holds {len(found)} summary lines, not one")
    return tuple(int(value) for value in found[0])


def run(command, folder, log):
    with open(folder / log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}; see {folder / log}")
    return text


def compile_bench(root, folder, bench, output):
    text = run(["iverilog", "-g2012", "-o", output, str(root / bench), str(root / RTL)], folder,
               f"{output}.compile.log")
    if found := ERROR_LINE.search(text):
        raise MeasureError(f"iverilog reported '{found.group(0).strip()}'")


def write_stream(folder, name, bits, words):
    (folder / f"{name}.bits").write_text("".join(f"{bit}\n" for bit in bits))
    mask = (1 << decimator.WORD_BITS) - 1
    (folder / f"{name}.words").write_text("".join(f"{int(word) & mask:06x}\n" for word in words))


def measure(root, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the path")

    # reference words, checked before any simulation
    streams = {name: (bits, decimator.decimate(bits)) for name, bits in stimuli().items()}
    check_held("ones", streams["ones"][1], HELD_ONES)
    check_held("zeros", streams["zeros"][1], HELD_ZEROS)

    compile_bench(root, folder, BENCH, "decimator_tb.vvp")
    compile_bench(root, folder, RESET_BENCH, "decimator_reset_tb.vvp")

    failures = 0
    for name, (bits, words) in streams.items():
        write_stream(folder, name, bits, words)
        text = run(["vvp", "-n", "decimator_tb.vvp", f"+stimulus={name}.bits", f"+expected={name}.words",
                    f"+bits={len(bits)}", f"+words={len(words)}"], folder, f"{name}.log")
        seen, expected, found = parse_bench(text)
        if expected != len(words):
            raise MeasureError(f"the {name} run expected {expected} words, not the model's {len(words)}")
        failures += found

    text = run(["vvp", "-n", "decimator_reset_tb.vvp"], folder, "reset.log")
    edges, words, unknown = parse_reset(text)
    if unknown == 0 and words < LEAST_RESET_WORDS:
        raise MeasureError(f"the reset run saw {words} words, fewer than {LEAST_RESET_WORDS}")

    return {"failures": failures, "unknown_outputs": unknown}


def main():
    try:
        report(measure(Path.cwd(), run_folder()))
    except (MeasureError, ValueError, OSError) as error:
        print(f"decimator failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
