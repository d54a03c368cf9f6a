import fcntl
import hashlib
import math
import os
import pickle
import re
import shutil
from pathlib import Path

import numpy as np

from model.modulator import Chopper, Comparator, Integrator, Noise, Spectrum
from . import comparator, settle
from .device_noise import COMMANDS as NOISE_COMMANDS
from .device_noise import device_powers, ota1_devices
from .loopbreak import break_cell
from .ota1_ac import PORTS, environment
from .ota1_ac import simulate as run_deck
from .waveform import MeasureError, read, time_column, value_at

INCLUDE = re.compile(r"(?i)^\s*\.include\s+(\S+)")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DRAWN = {"int1.spice"}
# capacitor ratios and sampling capacitors of the two integrators
RATIO = 0.5
SAMPLING_FARAD = (1.5e-12, 0.25e-12)
# amplifier outputs held in the clocked run, released for the static sweeps
OUTPUTS = ("outp", "outn", "out2p", "out2n")
# common-mode controls of the amplifiers, servoed during the sweeps
CONTROLS = ("cmc_gate", "cmc2")
# A PMOS second stage on each control pulls the common mode down as the control rises, so the servo adds the
# common-mode error with a positive gain.
SERVOS = """
vservo1_cm servo1_cm 0 dc 0
vservo1_control servo1_control 0 dc 0
bservo1 servo1 0 v = v(servo1_control) + 10*((v(outp)+v(outn))/2 - v(servo1_cm))
rservo1 servo1 cmc_gate 1e15
vservo2_cm servo2_cm 0 dc 0
vservo2_control servo2_control 0 dc 0
bservo2 servo2 0 v = v(servo2_control) + 10*((v(out2p)+v(out2n))/2 - v(servo2_cm))
rservo2 servo2 cmc2 1e15
"""
# differential input sweeps of the amplifiers, wide enough to drive both outputs into their rails
SWEEP_V = {1: (20e-3, 20e-6), 2: (30e-3, 50e-6)}
# The comparator's trip points for the model come from a staircase of 20 mV steps across +-410 mV, so that a
# comparator whose memory spans hundreds of millivolts is still characterised. The steps fall on odd multiples of
# 10 mV, so a comparator without offset or memory reads zero. In the model at tt, 50 mV of hysteresis cost
# 1.3 dB of SNDR (8 start phases).
# The staircase takes the long runs' charge tolerance of 100 fC, which took a third off its Newton iterations at tt
# and moved its offset and hysteresis by 1e-4 and 1e-3 mV.
WIDE_STAIRCASE = [(r"^\.param span=0\.5125m$", ".param span=410m"),
                  (r"^\.tran 1n \{stop\} 0 4n$", ".option chgtol=1e-13\n.tran 1n {stop} 0 4n")]
# settling error bands of the step, for the time constant
BANDS = (0.1, 0.001)
# The .noise sweep starts where the held extraction is free of leakage doublets (see benches/ota1_ac.sp), and
# the model extends it below as K/f.
NOISE_FROM_HZ = 100.0
NOISE_TO_HZ = 1e9
NOISE_RAW = "noise.raw"
# three sigma of OTA1's unchopped offset, 1.51 mV in the last recorded mismatch run (30 samples at tt)
OTA1_OFFSET_V = 3 * 1.51e-3
# the bound of the chop_leak row, the largest coefficient difference between chop states that sign-off admits
CHOP_MISMATCH = 1.8e-4


def circuit(text):
    """Top-level lines and subcircuits of a deck as the simulator reads them: continuations joined, comment lines,
    blank lines, .include lines and inline '$' comments outside the .control section left out, blanks squeezed."""
    top, subcircuits, name, control = [], {}, None, False
    for line in re.sub(r"\n[ \t]*\+", " ", text).splitlines():
        if not control:
            line = re.sub(r"\s\$.*$", "", line)
        line = " ".join(line.split())
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        control = (control or word == ".control") and word != ".endc"
        if word == ".include":
            continue
        if word == ".subckt":
            name = line.split()[1].lower()
            subcircuits[name] = [line]
        elif word == ".ends" and name:
            subcircuits[name].append(".ends")
            name = None
        elif name:
            subcircuits[name].append(line)
        else:
            top.append(line)
    return top, subcircuits


def statements(top):
    """The top-level lines other than .param."""
    return [line for line in top if not line.lower().startswith(".param ")]


def parameters(top):
    """The value of each top-level parameter, signoff's unused spare parameters left out. A name defined more than
    once stands only where its first and last definitions agree, so that either rule of precedence gives it; where
    they differ its value is None, and no other run is taken as this one."""
    first, last = {}, {}
    for line in top:
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[7:]):
                first.setdefault(name.lower(), value)
                last[name.lower()] = value
    return {name: value if first[name] == value else None for name, value in last.items()
            if not name.startswith("signoff_spare")}


def used(top, subcircuits):
    """Names of the subcircuits that the top level instantiates, directly or through others."""
    def called(lines):
        names = set()
        for line in lines:
            words = line.split()
            if words[0][0] in "xX":
                names.add([word for word in words[1:] if "=" not in word][-1].lower())
        return names
    found, waiting = set(), called(top)
    while waiting:
        name = waiting.pop()
        if name not in found:
            found.add(name)
            waiting |= called(subcircuits.get(name, [])[1:-1])
    return found


def corner():
    """Header, drawn netlist, run folder and temperature of the signoff run."""
    folder = Path(environment("SIGNOFF_DIR"))
    return {"folder": folder, "header": environment("SIGNOFF_HEADER"), "netlist": environment("SIGNOFF_NETLIST"),
            "kelvin": float(environment("SIGNOFF_TEMP")) + 273.15}


def expand(path, netlist, seen):
    """Lines of a project file with its project includes inlined once each, and the drawn cell's schematic
    replaced by the signed-off netlist."""
    path = path.resolve()
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found.group(1)).resolve()
        if target in seen:
            continue
        seen.add(target)
        if target.name in DRAWN:
            lines.append(f".include {netlist}")
        elif target.is_file() and Path.cwd().resolve() in target.parents:
            lines.extend(expand(target, netlist, seen))
        else:
            lines.append(f".include {target}")
    return lines


def deck(path, header, netlist, replace=()):
    """A project deck ready to run: title, corner header, then the body with includes resolved. replace maps a
    line pattern to its substitute, and every pattern must match."""
    title, *body = expand(Path(path), netlist, set())
    text = "\n".join(body)
    for pattern, substitute in replace:
        text, count = re.subn(pattern, substitute, text, flags=re.M | re.S)
        if count == 0:
            raise MeasureError(f"{path} no longer holds '{pattern}'")
    return "\n".join([title, f".include {header}", text, ""])


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run_deck(folder, name)


def inline(text, folder, kit, depth=0):
    """The lines of a deck with every include outside the kit read in, those of the kit listed in kit."""
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1).strip("'\""))
        path = path if path.is_absolute() else Path(folder) / path
        if KIT in path.parents:
            kit.append(str(path))
            continue
        if depth > 8:
            raise MeasureError(f"{path} is included more than eight deep")
        try:
            lines.extend(inline(path.read_text(errors="replace"), path.parent, kit, depth + 1))
        except OSError as error:
            raise MeasureError(f"{path}, which a block deck includes, can't be read: {error}") from None
    return lines


def circuit_key(text, folder, kelvin):
    """What a block run depends on: its deck's top-level lines and the parameters that some line reads, with every
    include outside the kit read in, the subcircuits that it uses, the kit's includes by name and the temperature.
    The title line is left out."""
    kit = []
    top, subcircuits = circuit("\n".join(inline(text.split("\n", 1)[-1], folder, kit)))
    cells = {name: subcircuits[name] for name in sorted(used(top, subcircuits)) if name in subcircuits}
    words = set(re.findall(r"\w+", "\n".join([*statements(top), *(" ".join(lines) for lines in cells.values())])))
    values = parameters(top)
    for _ in range(len(values)):
        words |= {word for name, value in values.items() if name in words for word in re.findall(r"\w+", str(value))}
    read = {name: value for name, value in values.items() if name in words}
    digest = hashlib.sha256(repr((statements(top), sorted(read.items()), cells, kit, float(kelvin))).encode())
    return digest.hexdigest()[:20]


def record_stores(folder):
    """Where the block runs of a sign-off run are recorded, its own first: the spec folder of the run, then that
    of every run whose output folder holds it, as a planted fault's run lies in the run that plants it."""
    spec = Path(folder).parent.parent
    stores = [spec / "blocks"]
    for above in spec.parents:
        if above / "spec" != spec and (above / "spec" / "blocks").is_dir():
            stores.append(above / "spec" / "blocks")
    return stores


def run_block(folder, name, text, kelvin):
    """simulate() of one block deck in folder/name, unless a run with the same circuit_key was made in this
    sign-off run or in one that holds it. That run's folder is then copied, and made_in.txt names it."""
    target = Path(folder) / name
    target.mkdir(parents=True, exist_ok=True)
    key = circuit_key(text, target, kelvin)
    own, *others = record_stores(folder)
    for store in (own, *others):
        record = store / f"{name}-{key}.folder"
        if record.is_file():
            source = Path(record.read_text().strip())
            if source.is_dir() and source.resolve() != target.resolve():
                shutil.copytree(source, target, dirs_exist_ok=True)
                (target / "made_in.txt").write_text(f"{source}\n")
                return
    simulate(target, name, text)
    own.mkdir(parents=True, exist_ok=True)
    part = own / f"{name}-{key}.part"
    part.write_text(f"{target}\n")
    part.replace(own / f"{name}-{key}.folder")


CURVES_CONTROL = """
.control
set wr_singlescale
set wr_vecnames
run

* hold every floating node at its level at the end of a phase 2
alter vclk_hold dc = 0
let late = time gt 6443n
let sample = length(time) - length(time)*mean(late)
foreach node vgp vgn outp outn cmc_gate vg2p vg2n out2p out2n cmc2 chp chn
  let held = v($node)[sample]
  alter vh_$node dc = $&held
  set held_$node = $&held
end
foreach node straight crossed next nextf
  let held = v(xclock.$node)[sample]
  alter vh_$node dc = $&held
end

* noise at the virtual grounds, which follow the amplifier's input noise inside the loop bandwidth
{noise}

* static curve of each amplifier: its outputs released, their common mode servoed to the held level in place of
* the switched-capacitor cmfb, which does nothing at DC, and its input swept about zero difference
let cm = ($held_outp + $held_outn)/2
alter vservo1_cm dc = $&cm
alter vservo1_control dc = $held_cmc_gate
alter rh_outp = 1e15
alter rh_outn = 1e15
alter rh_cmc_gate = 1e15
alter rservo1 = 1m
let low = $held_vgn - {span1}
let high = $held_vgn + {span1}
dc vh_vgp $&low $&high {step1}
wrdata curve1.txt v(outp) v(outn) v(vgp) v(vgn)
alter rh_outp = 1m
alter rh_outn = 1m
alter rh_cmc_gate = 1m
alter rservo1 = 1e15

let cm = ($held_out2p + $held_out2n)/2
alter vservo2_cm dc = $&cm
alter vservo2_control dc = $held_cmc2
alter rh_out2p = 1e15
alter rh_out2n = 1e15
alter rh_cmc2 = 1e15
alter rservo2 = 1m
let low = $held_vg2n - {span2}
let high = $held_vg2n + {span2}
dc vh_vg2p $&low $&high {step2}
wrdata curve2.txt v(out2p) v(out2n) v(vg2p) v(vg2n)
.endc
.end
"""

STEP_CONTROL = """
.save v(clk) v(outp) v(outn)
.tran 0.2n {10*period+long+100n} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(clk) v(outp) v(outn)
.endc
.end
"""


def curves_deck(root, header, netlist, folder):
    """benches/ota1_ac.sp with its analyses replaced: each amplifier's output held through a resistor that the
    sweeps open. Returns the deck and the broken first integrator."""
    subckt, broken = break_cell(Path(netlist).read_text(errors="replace"))
    if len(broken.ports) != PORTS:
        raise MeasureError(f"the broken first integrator has {len(broken.ports)} ports, not {PORTS}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "int1_broken.spice").write_text(subckt)
    replace = [(rf"^lh_{node} {node} h_{node} 1e12$", f"lh_{node} {node} r_{node} 1e12\nrh_{node} r_{node} h_{node} 1m")
               for node in (*OUTPUTS, *CONTROLS)]
    # The sweeps take a shunt of 1e11 Ohm: at 1e12 the sweep of OTA2 found no operating point at ss_cold once
    # clkgen held the chop divider. It loads the held nodes by 10 pA/V.
    replace.append((r"^\.option rshunt=1e12$", ".option rshunt=1e11\n" + SERVOS))
    # the noise analysis writes nothing while a .save list stands
    replace.append((r"^\.save [^\n]*(\n\+[^\n]*)*", ""))
    noise = NOISE_COMMANDS.format(output="v(vgp,vgn)", source="vinjp", start=NOISE_FROM_HZ, stop=NOISE_TO_HZ,
                                  raw=NOISE_RAW)
    replace.append((r"^\.control$.*", CURVES_CONTROL.format(
        noise=noise, span1=SWEEP_V[1][0], step1=SWEEP_V[1][1], span2=SWEEP_V[2][0], step2=SWEEP_V[2][1])))
    text = deck(root / "benches/ota1_ac.sp", header, netlist, replace)
    text = text.replace(f".include {header}", f".include {header}\n.include int1_broken.spice\n.param vicm=0", 1)
    return text, broken


def static_curve(columns, outputs, inputs):
    """Output levels and the input error that holds each, from an open-loop DC sweep; the error is zero at zero
    output, and only the part where the output still rises with the input is kept."""
    vout = columns[f"v({outputs[0]})"] - columns[f"v({outputs[1]})"]
    vin = columns[f"v({inputs[1]})"] - columns[f"v({inputs[0]})"]
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if vout[0] > 0 or vout[-1] < 0:
        raise MeasureError(f"the sweep of {outputs[0]} does not cross zero output ({vout[0]:.3g} to {vout[-1]:.3g} V)")
    slope = np.diff(vout)
    # the rails, where the output no longer moves by a thousandth of its steepest step
    rising = slope > 1e-3 * slope.max()
    centre = int(np.searchsorted(vout, 0.0))
    first = centre - 1
    while first > 0 and rising[first - 1]:
        first -= 1
    last = centre
    while last < len(rising) and rising[last - 1]:
        last += 1
    vin, vout = vin[first:last], vout[first:last]
    if len(vout) < 10 or np.any(np.diff(vout) <= 0):
        raise MeasureError(f"the sweep of {outputs[0]} holds no rising range around zero output")
    offset = float(np.interp(0.0, vout, vin))
    return vout, vin - offset


def ota1_spectrum(path, devices):
    """OTA1's noise at the virtual grounds of the held integrator (V^2/Hz), its own devices only: the switches'
    noise is the kT/C term."""
    frequency, powers = device_powers(path, ota1_devices(devices), "xint1")
    if frequency[0] > NOISE_FROM_HZ * 1.01 or frequency[-1] < NOISE_TO_HZ * 0.99:
        raise MeasureError("the noise spectrum does not span its sweep")
    return Spectrum(frequency, np.sum(list(powers.values()), axis=0))


def step_response(columns):
    """Settling time constant and slew rate of the first integrator from its step in a long phase 2."""
    time = time_column(columns)
    output = columns["v(outp)"] - columns["v(outn)"]
    figures = settle.settle_time(time, columns["v(clk)"], output)
    start = max(settle.phase2_intervals(time, columns["v(clk)"]), key=lambda phase: phase[1] - phase[0])[0]
    inside = (time >= start) & (time <= start + 300e-9)
    window_time, window = time[inside], output[inside]
    error = np.abs(window - figures["final_v"])
    step = abs(figures["step_v"])
    entered = []
    for band in BANDS:
        outside = np.nonzero(error > band * step)[0]
        if len(outside) == 0 or outside[-1] + 1 >= len(window_time):
            raise MeasureError(f"the step does not settle into {band:g} of its size")
        entered.append(window_time[outside[-1] + 1])
    tau = (entered[1] - entered[0]) / math.log(BANDS[0] / BANDS[1])
    slew = float(np.max(np.abs(np.gradient(window, window_time))))
    if tau <= 0 or slew <= 0:
        raise MeasureError("the step gives no time constant or slew rate")
    return {"tau_ns": tau * 1e9, "slew_v_per_us": slew * 1e-6, "settle_ns": figures["settle_ns"]}


def trip(inputs, decided, before):
    """Input midway between the last step that kept the decision before and the first that changed it."""
    changes = np.nonzero(np.diff(decided))[0]
    if decided[0] != before or len(changes) != 1:
        raise MeasureError(f"the staircase after {before} decisions has no single trip point within its span")
    return (inputs[changes[0]] + inputs[changes[0] + 1]) / 2


def trip_points(columns):
    """Offset and hysteresis (V) of the comparator from the staircase that follows its resolve tests."""
    time = time_column(columns)
    supply = float(np.median(columns["v(vdd)"]))
    rising, ends = comparator.clock_phases(time, columns["v(phi1e)"], supply)
    inputs = value_at(time, columns["v(srcp)"] - columns["v(srcn)"], rising)
    decided = comparator.decisions(time, columns["v(q)"], columns["v(qb)"], supply, rising, ends)
    first = max(comparator.resolve_tests(inputs).values()) + 1
    inputs, decided = inputs[first:], decided[first:]
    top = int(np.argmax(inputs))
    if top < 2 or len(inputs) - top < 3:
        raise MeasureError("the staircase does not rise and then fall")
    up = trip(inputs[: top + 1], decided[: top + 1], 0)
    down = trip(inputs[top:], decided[top:], 1)
    return {"offset_mv": (up + down) / 2 * 1e3, "hysteresis_mv": (up - down) * 1e3}


def block_key(header, netlist, kelvin):
    """What the block runs of a corner depend on: the corner's header, less the DC input that no block deck reads,
    the netlist of the cells and the temperature, each without its comment lines."""
    digest = hashlib.sha256()
    for path in (header, netlist):
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"{path} can't be read: {error}") from None
        digest.update(re.sub(r"(?m)^(\*.*|\.param vin=\S+)\n?", "", text).encode())
    digest.update(repr(float(kelvin)).encode())
    return digest.hexdigest()[:20]


def shared_blocks(root, where, make=None):
    """blocks() of the corner, made once for the model benches of one sign-off run. Each bench's run folder lies
    two levels under the run's spec folder, which holds the records. The first bench to take a record's lock makes
    the block runs in its own folder, and the others wait for it and read the record."""
    make = make or blocks
    folder = Path(where["folder"])
    store = folder.parent.parent / "blocks"
    store.mkdir(parents=True, exist_ok=True)
    key = block_key(where["header"], where["netlist"], where["kelvin"])
    record = store / f"{key}.pickle"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.is_file():
            try:
                made = pickle.loads(record.read_bytes())
                origin = (store / f"{key}.folder").read_text()
            except (OSError, pickle.UnpicklingError, EOFError, ValueError) as error:
                raise MeasureError(f"the block record {record} can't be read: {error}") from None
            (folder / "blocks_from.txt").write_text(f"block runs of this corner made in {origin}\n")
            return made
        made = make(root, folder, where["header"], where["netlist"], where["kelvin"])
        (store / f"{key}.folder").write_text(str(folder))
        part = record.with_suffix(".part")
        part.write_bytes(pickle.dumps(made))
        part.replace(record)
        return made


def blocks(root, folder, header, netlist, kelvin):
    """Model parameters of the corner from its own block runs: the amplifiers' static curves and OTA1's noise,
    the first integrator's step, and the comparator. OTA1's offset and chop mismatch are the bounds above."""
    folder = Path(folder)
    text, broken = curves_deck(root, header, netlist, folder / "curves")
    run_block(folder, "curves", text, kelvin)
    curve1 = static_curve(read(folder / "curves/curve1.txt"), ("outp", "outn"), ("vgp", "vgn"))
    curve2 = static_curve(read(folder / "curves/curve2.txt"), ("out2p", "out2n"), ("vg2p", "vg2n"))
    amplifier = ota1_spectrum(folder / "curves" / NOISE_RAW, broken.devices)

    run_block(folder, "step", deck(root / "benches/int1_step.sp", header, netlist, [(r"^\.save .*", STEP_CONTROL)]),
              kelvin)
    step = step_response(read(folder / "step/step.txt"))

    run_block(folder, "comp", deck(root / "benches/comp.sp", header, netlist, WIDE_STAIRCASE), kelvin)
    decision = trip_points(read(folder / "comp/comp.txt", comparator.NAMES))

    first = Integrator(RATIO, *curve1, SAMPLING_FARAD[0], step["tau_ns"] * 1e-9, step["slew_v_per_us"] * 1e6)
    second = Integrator(RATIO, *curve2, SAMPLING_FARAD[1])
    quantizer = Comparator(decision["offset_mv"] * 1e-3, decision["hysteresis_mv"] * 1e-3)
    noise = Noise(Noise.switched(SAMPLING_FARAD[0], kelvin), Noise.switched(SAMPLING_FARAD[1], kelvin), amplifier)
    chopper = Chopper(OTA1_OFFSET_V, CHOP_MISMATCH)
    figures = {
        "ota1_gain_db": 20 * math.log10(float(np.interp(0.0, curve1[0], first.gain()))),
        "ota2_gain_db": 20 * math.log10(float(np.interp(0.0, curve2[0], second.gain()))),
        "ota1_gain_at_06_db": 20 * math.log10(float(np.interp(0.6, curve1[0], first.gain()))),
        "ota2_gain_at_06_db": 20 * math.log10(float(np.interp(0.6, curve2[0], second.gain()))),
        "clip1_v": first.clip,
        "clip2_v": second.clip,
        "tau1_ns": step["tau_ns"],
        "slew1_v_per_us": step["slew_v_per_us"],
        "comp_offset_mv": decision["offset_mv"],
        "comp_hysteresis_mv": decision["hysteresis_mv"],
        "ota1_kf_below_hz": NOISE_FROM_HZ,
        "ota1_kf_v2": amplifier.flicker,
        "chop_offset_mv": chopper.offset * 1e3,
        "chop_mismatch": chopper.mismatch,
    }
    return (first, second, quantizer, noise, chopper), figures
