from dataclasses import dataclass, field

from .waveform import MeasureError

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
MIM = "cap_cmim"
RESISTORS = {"rppd", "rhigh", "rsil"}
CLOCKS = {"phi1", "phi1b", "phi1e", "phi2", "phi2b", "phi2e", "rpp", "rnp", "rpn", "rnn"}
TWO_TERMINALS = "crl"


@dataclass
class Device:
    name: str
    nodes: list
    model: str = ""
    parameters: list = field(default_factory=list)

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.parameters])


@dataclass
class Broken:
    ports: list
    devices: list
    moved_drains: int
    moved_plates: int
    moved_gates: int
    stage1: dict


def logical_lines(text):
    """Lines of a SPICE netlist in lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Every .subckt of a netlist: name -> (ports, body lines)."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {words[1]} starts inside .subckt {current}")
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subckts


def parse_device(line):
    words = line.split()
    name = words[0]
    if name[0] == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise MeasureError(f"instance line without nodes and model: {line}")
        return Device(name, positional[:-1], positional[-1], [word for word in words[1:] if "=" in word])
    if name[0] in TWO_TERMINALS:
        if len(words) < 4:
            raise MeasureError(f"element line without two nodes and a value: {line}")
        return Device(name, words[1:3], "", words[3:])
    raise MeasureError(f"element {name} is neither an instance nor a capacitor, resistor or inductor")


def flatten(subckts, cell):
    """Ports of cell and its devices down to the kit's own, with inner nodes named as the extraction names them
    (instance xota, node x1p: xota_x1p)."""
    if cell not in subckts:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    ports, body = subckts[cell]

    def expand(lines, mapping, prefix):
        devices = []
        for line in lines:
            device = parse_device(line)
            nodes = [node if node == "0" else mapping.get(node, prefix + node) for node in device.nodes]
            name = device.name[0] + prefix + device.name[1:] if prefix else device.name
            if device.model in subckts:
                child_ports, child_body = subckts[device.model]
                if len(child_ports) != len(nodes):
                    raise MeasureError(f"{device.name} gives {len(nodes)} nodes to {device.model}, "
                                       f"which has {len(child_ports)} ports")
                devices += expand(child_body, dict(zip(child_ports, nodes)), f"{prefix}{device.name}_")
            else:
                devices.append(Device(name, nodes, device.model, device.parameters))
        return devices

    return ports, expand(body, {port: port for port in ports}, "")


def break_loops(ports, devices, outputs=("outp", "outn"), drives=("drivep", "driven"),
                control="cmc", control_gate="cmc_gate", keep=("vgp", "vgn")):
    """Open the differential loop at the amplifier outputs and the common-mode loop at its control node.

    The output devices are the transistors with a diffusion on an output and a gate that is no clock; their
    output terminals move to the drive node of that side. The Miller capacitors are the MIM capacitors between an
    output and a resistor's terminal; their output plates move too. The transistors that take control on their
    gate and have a diffusion on an output get control_gate on their gate instead."""
    nets = {node for device in devices for node in device.nodes} | set(ports)
    for name in (*outputs, control, *keep):
        if name not in nets:
            raise MeasureError(f"the netlist has no net {name}")
    resistor_nets = {node for device in devices if device.model in RESISTORS for node in device.nodes[:2]}

    drains = plates = gates = 0
    stage1 = {}
    broken = []
    for device in devices:
        nodes = list(device.nodes)
        for output, drive in zip(outputs, drives):
            if device.model in TRANSISTORS:
                drain, gate, source = nodes[:3]
                if output not in (drain, source) or gate in CLOCKS:
                    continue
                if gate == control:
                    nodes[1] = control_gate
                    gates += 1
                else:
                    stage1.setdefault(output, set()).add(gate)
                nodes[0 if drain == output else 2] = drive
                drains += 1
            elif device.model == MIM and output in nodes[:2]:
                other = nodes[1] if nodes[0] == output else nodes[0]
                if other in resistor_nets:
                    nodes[nodes.index(output)] = drive
                    plates += 1
        broken.append(Device(device.name, nodes, device.model, device.parameters))

    for output in outputs:
        if len(stage1.get(output, ())) != 1:
            raise MeasureError(f"the output devices on {output} have gates {sorted(stage1.get(output, ()))}, "
                               f"not one first-stage net beside {control}")
    if drains == 0 or plates == 0 or gates == 0:
        raise MeasureError(f"the break moved {drains} drains, {plates} capacitor plates and {gates} gates; "
                           "the loops would stay closed")
    if plates % 2 or gates % 2:
        raise MeasureError(f"the break moved {plates} capacitor plates and {gates} gates, not the same on both sides")
    first = {output: next(iter(stage1[output])) for output in outputs}
    exposed = [net for net in (*drives, control_gate, control, *keep, *first.values()) if net not in ports]
    return Broken([*ports, *exposed], broken, drains, plates, gates, first)


def write_subckt(name, broken):
    body = "\n".join(device.line() for device in broken.devices)
    return f".subckt {name} {' '.join(broken.ports)}\n{body}\n.ends {name}\n"


def break_cell(text, cell="int1", name="int1_broken"):
    """The netlist of cell with both amplifier loops open, as a flat .subckt called name, and the break."""
    ports, devices = flatten(read_subckts(text), cell)
    broken = break_loops(ports, devices)
    return write_subckt(name, broken), broken
