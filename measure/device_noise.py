from pathlib import Path

import numpy as np

from .loopbreak import CLOCKS, RESISTORS, TRANSISTORS
from .waveform import MeasureError

TOTAL = "onoise_spectrum"
PREFIX = "onoise_"
# relative error allowed when the instances' powers are added back up to the total
CLOSURE = 1e-6

# noise at an output with the share of every device, written by the .control section of a deck; the generator
# names of the osdi models hold spaces, which wrdata cannot carry, so the plot goes out as an ascii rawfile
COMMANDS = """noise {output} {source} dec 20 {start} {stop} 1
setplot noise1
set filetype=ascii
write {raw}"""


def read_raw(path):
    """Names and columns (points by variables) of the one real plot of an ascii rawfile; a name may repeat."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path} has no list of variables")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} does not give its number of variables and points") from None
    if header.get("flags") != "real":
        raise MeasureError(f"{path} is not a real plot")

    names = []
    for line in lines[number + 1 : number + 1 + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"{path}: variable {len(names)} is garbled: {line!r}")
        names.append(fields[1].lower())
    values_at = number + 1 + count
    if len(names) != count or values_at >= len(lines) or not lines[values_at].startswith("Values:"):
        raise MeasureError(f"{path} lists fewer than {count} variables")

    words = " ".join(lines[values_at + 1 :]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(words)} values, not {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the points are not numbered in order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return names, table[:, 1:]


def instance_powers(names, table):
    """Frequency, total output noise power density (V^2/Hz) and the share of each device instance.

    ngspice writes each instance's density (V/sqrt(Hz)) beside those of its generators, whose names extend the
    instance's with an underscore and a suffix. The instances' powers must add up to the total."""
    if "frequency" not in names or TOTAL not in names:
        raise MeasureError(f"the noise plot lacks frequency or {TOTAL}")
    frequency = table[:, names.index("frequency")]
    total = table[:, names.index(TOTAL)] ** 2
    devices = {name for name in names if name.startswith(PREFIX) and name != TOTAL}
    instances = {}
    for column, name in enumerate(names):
        if name not in devices:
            continue
        stems = [name[:position] for position, letter in enumerate(name) if letter == "_"]
        if any(stem in devices for stem in stems):
            continue
        instance = name[len(PREFIX):]
        if instance in instances:
            raise MeasureError(f"the noise plot names the instance {instance} twice")
        instances[instance] = table[:, column] ** 2
    if not instances:
        raise MeasureError("the noise plot gives no device's share; run it with a summary")
    summed = np.sum(list(instances.values()), axis=0)
    if np.any(np.abs(summed - total) > CLOSURE * total):
        raise MeasureError("the devices' noise does not add up to the total; an instance was not recognised")
    return frequency, total, instances


def cell_device(instance, cell):
    """The device of cell that an ngspice instance belongs to (n.xint1.x12.nsg13_lv_nmos: x12), or None."""
    parts = instance.split(".")
    if len(parts) > 2 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) >= 2 and parts[0] == cell:
        return parts[1]
    return None


def ota1_devices(devices):
    """Names of the first integrator's devices that count as OTA1: its transistors and resistors, less the
    switches gated by a phase clock or a DAC drive. The chopper switches, gated by chp and chn, count."""
    return {device.name for device in devices
            if device.model in RESISTORS or (device.model in TRANSISTORS and device.nodes[1] not in CLOCKS)}


def device_powers(path, wanted, cell):
    """Frequency and output noise power density (V^2/Hz) of each wanted device of the instance cell, from a
    noise rawfile with a summary. Every wanted device must have a share."""
    frequency, _, instances = instance_powers(*read_raw(path))
    found = {}
    for instance, power in instances.items():
        device = cell_device(instance, cell)
        if device in wanted:
            found[device] = found.get(device, 0.0) + power
    if missing := sorted(set(wanted) - set(found)):
        raise MeasureError(f"{path} gives no noise for {', '.join(missing)} of {cell}")
    return frequency, found
