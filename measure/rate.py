import re

from .waveform import MeasureError, main

CLOCK_HZ = 2.56e6
FULL_RUN_CYCLES = 300


def one_number(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} lines '{name} = number', not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"'{name}' in the log is not a number") from None


def transient_seconds(log):
    return one_number(log, "Transient analysis time")


def rate(log):
    """CPU seconds of the transient per modulator clock cycle, from an ngspice log."""
    seconds, stop = transient_seconds(log), one_number(log, "stop_s")
    cycles = stop * CLOCK_HZ
    if cycles < 1 or seconds <= 0:
        raise MeasureError(f"a run of {cycles:.3g} cycles in {seconds:.3g} s gives no rate")
    per_cycle = seconds / cycles
    return {"cycles": round(cycles, 3), "cpu_s": seconds, "cpu_s_per_cycle": per_cycle,
            "projected_300_cycle_min": per_cycle * FULL_RUN_CYCLES / 60}


def measure(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return rate(path.read_text(errors="replace"))


if __name__ == "__main__":
    main(measure)
