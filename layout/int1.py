import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal1": (126, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
}

BUS_PITCH = 0.8
BUS_WIDTH = 0.3
SLOT_PITCH = 1.5
TRACK_WIDTH = 0.4

# p and n twins of every differential net
TWINS = {"inp": "inn", "rpp": "rpn", "rnp": "rnn", "topp": "topn", "bottomp": "bottomn", "vgp": "vgn",
         "outp": "outn", "x1p": "x1n", "a5p": "a5n", "a3p": "a3n", "zp": "zn", "cbp": "cbn"}
P_SIDE = {n: p for p, n in TWINS.items()}
TWIN = {**TWINS, **P_SIDE}


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def um(value):
    return f"{round(value, 3):g}u"


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(parent, child, x, y, mirror=False, flip=False):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(2 if mirror else 0, mirror != flip, x, y)))


def shapes_of(child, name):
    return [item.shape().dbbox().transformed(item.dtrans())
            for item in child.begin_shapes_rec(layer(name)).each()]


def via(parent, x, y, bottom, top, size=1, rows=None):
    place(parent, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=size, vn_rows=rows or size), x, y)


METALS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
          "topmetal1": "TopMetal1"}


# A single column of three vias keeps the pads of a stack from metal1 above the minimum area without widening
# them beyond the metal1 stub.
def join(parent, x, y, one, other):
    low, high = sorted((one, other), key=list(METALS).index)
    if low == "metal1":
        via(parent, x, y, "Metal1", METALS[high], rows=1 if high == "metal2" else 3)
    else:
        via(parent, x, y, METALS[low], METALS[high], size=2)


# spine
# The cells sit on both sides of one column of metal3 tracks at x = 0, sc1 above the row of pins and ota1 and
# cmfb1 below it. Every net that leaves its gap has a slot there, the p nets to the left and their n twins at the
# mirrored slots, and its buses run straight to it. The supplies separate the virtual grounds from the outputs and
# the clocks keep to the outer slots.

def slots(left, right):
    table = {"vss": [0.0]}
    for sign, names in ((-1, left), (1, right)):
        for k, name in enumerate(names, 1):
            if name:
                table.setdefault(name, []).append(sign * k * SLOT_PITCH)
    return table


UPPER = slots(["topp", "vgp", "vss", "outp", "vdd", "bottomp", "refn", "inp", "rnp", "rpp", "phi1", "phi1e"],
              ["topn", "vgn", "vss", "outn", "vdd", "bottomn", "refp", "inn", "rnn", "rpn", "phi1b", "phi2e",
               "vcmi"])
LOWER = slots(["", "vgp", "vss", "outp", "vdd", "x1p", "a5p", "a3p", "cms", "cbp", "phi1"],
              ["", "vgn", "vss", "outn", "vdd", "x1n", "a5n", "a3n", "cmc", "cbn", "ibn", "ctop", "vcm", "phi2"])


def clear_of(table):
    return max(abs(x) for xs in table.values() for x in xs) + SLOT_PITCH


STUB = {"metal1": (0.26, 0.15), "metal4": (0.6, 0.35), "metal5": (0.6, 0.35), "topmetal1": (1.64, 0.82)}


# The p nets take the levels nearest the row and their twins the farthest, in reverse order, so no net lies next
# to its twin.
def level_order(terminals, group):
    names = []
    for net, *_ in terminals:
        if group(net) not in names:
            names.append(group(net))
    ps = [name for name in names if name in TWINS]
    ns = [TWINS[name] for name in reversed(ps) if TWINS[name] in names]
    shared = [name for name in names if name not in ps and name not in ns]
    return ps + (shared or ([""] if ps and ns else [])) + ns


class Block:
    def __init__(self, name, table, bus="metal2", pitch=BUS_PITCH):
        self.cell = layout.create_cell(name)
        self.slots = table
        self.bus = bus
        self.pitch = pitch
        self.contacts = []
        self.top = 0.0

    def gap(self, terminals, start, direction, order, group, pitch=None):
        if not order:
            return start
        pitch = pitch or self.pitch
        levels = {name: start + direction * (0.6 + k * pitch) for k, name in enumerate(order)}
        spans = {}
        for net, x, y, metal, _ in terminals:
            level = levels[group(net)]
            width, reach = STUB[metal]
            rect(self.cell, metal, x - width / 2, y - direction * 0.1, x + width / 2, level + direction * reach)
            join(self.cell, x, level, metal, self.bus)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            level = levels[group(net)]
            slots = self.slots.get(net, [])
            rect(self.cell, self.bus, min(xs + slots) - 0.4, level - BUS_WIDTH / 2, max(xs + slots) + 0.4,
                 level + BUS_WIDTH / 2)
            for x in slots:
                if min(abs(x - tap) for tap in xs) > 0.01:
                    join(self.cell, x, level, "metal3", self.bus)
                self.contacts.append((net, x, level))
        return levels[order[-1]] + direction * 0.6

    # A mirrored row is drawn twice, the copy right of the spine with the twin nets, and each net shares its
    # level with its twin, so the two halves are mirror images down to the buses.
    def row(self, built, x, mirror=False, flip=False):
        cell, terminals, bottom, top = built
        sign = -1 if flip else 1
        bottom, top = min(sign * bottom, sign * top), max(sign * bottom, sign * top)
        terminals = [(net, x + tx, sign * ty, metal, sign * side) for net, tx, ty, metal, side in terminals]
        if mirror:
            terminals += [(TWIN.get(net, net), -tx, ty, metal, side) for net, tx, ty, metal, side in terminals]
        group = (lambda net: P_SIDE.get(net, net)) if mirror else (lambda net: net)
        lower = [t for t in terminals if t[4] < 0]
        order = level_order(lower, group)
        edge = min([bottom] + [t[2] - 0.2 for t in lower])
        y = self.top + 1.2 + max(len(order) - 1, 0) * self.pitch - edge
        place(self.cell, cell, x, y, flip=flip)
        if mirror:
            place(self.cell, cell, -x, y, mirror=True, flip=flip)
        terminals = [(net, tx, ty + y, metal, side) for net, tx, ty, metal, side in terminals]
        self.gap([t for t in terminals if t[4] < 0], y + edge, -1, order, group)
        upper = [t for t in terminals if t[4] > 0]
        self.top = self.gap(upper, y + top, 1, level_order(upper, group), group)


# devices

def finger(cell, kind, w, l, x):
    device = pcell(kind, w=um(w), l=um(l), ng="1")
    place(cell, device, x, 0)
    columns = sorted(shapes_of(device, "metal1"), key=lambda b: b.left)
    gate = shapes_of(device, "gatpoly")[0]
    active = max(shapes_of(device, "activ"), key=lambda b: b.area())
    return x + columns[0].center().x, x + columns[-1].center().x, x + gate.left, x + gate.right, active.width()


def gate_pad(cell, g0, g1):
    centre = (g0 + g1) / 2
    half = max(g1 - g0, 0.36) / 2
    rect(cell, "gatpoly", g0, -0.6, g1, -0.1)
    rect(cell, "gatpoly", centre - half, -0.96, centre + half, -0.6)
    rect(cell, "cont", centre - 0.08, -0.86, centre + 0.08, -0.7)
    rect(cell, "metal1", centre - 0.13, -0.91, centre + 0.13, -0.65)
    return centre, -0.78


def place_item(cell, item, x, terminals):
    kind = item[0]
    if kind in ("nmos", "pmos"):
        _, w, l, drain, gate, source = item
        left, right, g0, g1, width = finger(cell, kind, w, l, x)
        terminals += [(source, left, w, "metal1", 1), (drain, right, w, "metal1", 1),
                      (gate, *gate_pad(cell, g0, g1), "metal1", -1)]
        return width, w
    if kind in ("ptap1", "ntap1"):
        _, net, height = item
        place(cell, pcell(kind, w=um(1.0), l=um(height)), x, 0)
        terminals.append((net, x + 0.5, height - 0.4, "metal1", 1))
        return 1.0, height
    if kind == "cmim":
        _, side, plus, minus, *down = item
        capacitor = pcell("cmim", w=um(side), l=um(side))
        place(cell, capacitor, x + 0.6, 0.6)
        plate = shapes_of(capacitor, "topmetal1")[0]
        if down:
            terminals.append((plus, x + 0.6 + side / 4, 0.6 + plate.bottom, "topmetal1", -1))
        else:
            terminals.append((plus, x + 0.6 + plate.center().x, 0.6 + plate.top, "topmetal1", 1))
        terminals.append((minus, x + 0.6 + side / 2, 0.0, "metal5", -1))
        return side + 1.2, side + 1.2
    if kind == "rppd":
        _, w, l, bends, plus, minus = item
        device = pcell("rppd", w=um(w), l=um(l), b=str(bends))
        box = device.dbbox()
        place(cell, device, x - box.left, -box.bottom)
        pads = sorted(shapes_of(device, "metal1"), key=lambda b: (b.bottom, b.left))
        for net, pad in zip((plus, minus), pads):
            side = -1 if pad.bottom < box.center().y else 1
            terminals.append((net, x - box.left + pad.center().x, pad.center().y - box.bottom, "metal1", side))
        return box.width(), box.height()
    raise ValueError(kind)


def build_row(name, items, space=1.0):
    cell = layout.create_cell(name)
    terminals, wells = [], []
    x, well = 0.0, None
    for item in items:
        if item[0] == "gap":
            x += item[1]
            well = None
            continue
        width, tall = place_item(cell, item, x, terminals)
        if item[0] in ("pmos", "ntap1"):
            if well is None:
                well = [x, x, 0.0]
                wells.append(well)
            well[1] = x + width
            well[2] = max(well[2], tall)
        else:
            well = None
        x += width + space
    for left, right, tall in wells:
        rect(cell, "nwell", left - 0.31, -0.31, right + 0.31, tall + 0.31)
    box = cell.dbbox()
    return cell, terminals, box.bottom, box.top


def right_of(edge, built):
    return edge - built[0].dbbox().right


def fingers(kind, w, l, order, devices):
    return [(kind, w, l, *devices[letter]) for letter in order]


# capacitor array
# Cs1 (A, B) and Ci1 (C, D) of both sides share a 6 x 6 common centroid inside a ring of dummies. The pattern is
# its own mirror image with p and n exchanged, and so are the channels, which the right half takes from the left
# one with the twin nets. Each column sends its top plates to one channel and its bottom plates to the other, so a
# channel holds at most two pairs, each 4 um apart on metal4. The centre channel carries the top plates of Cs1 on
# the spine's own slots.

UNIT = 12.86
PLATE = UNIT + 1.2
PITCH_Y = PLATE + 2.0
RING = 3.0
KINDS = {"A": ("topp", "bottomp"), "B": ("topn", "bottomn"), "C": ("vgp", "outp"), "D": ("vgn", "outn")}
PATTERN = ["CDABCD", "DCBADC", "CDABCD", "DCBADC", "CDABCD", "DCBADC"]
PLUS_SIDE = [1, -1, 1, -1, 1, -1]
# left half channels and the centre one, metal5 gap and track offsets from its left edge
CHANNELS = [(6.0, {"outp": 1.0, "outn": 5.0}), (7.6, {"vgp": 1.8, "vgn": 5.8}),
            (11.0, {"outn": 1.0, "outp": 5.0, "bottomp": 7.0, "bottomn": 10.0}),
            (6.6, {"topp": 3.3 - SLOT_PITCH, "topn": 3.3 + SLOT_PITCH})]
ARRAY_ORDER = ["outp", "vgp", "bottomp", "topp", "topn", "bottomn", "vgn", "outn"]
COLLECTOR_PITCH = 1.6
ARRAY_TRACK = 0.4

# Top-plate stubs run on TopMetal1, which needs 1.64 um to the next plate, so stubs that leave a column to the
# right and stubs that leave one to the left sit at different heights and never meet in a shared channel.
PLUS_Y = {1: 3.6, -1: 9.2}
MINUS_Y = 2.0


def channel_edges():
    left_half = [width for width, _ in CHANNELS[:3]]
    centre = CHANNELS[3][0]
    edges, x = [], -centre / 2
    for width in reversed(left_half):
        x -= PLATE
        edges.insert(0, x - width)
        x -= width
    edges.append(-centre / 2)
    edges += [-(edge + width) for edge, width in zip(reversed(edges[:3]), reversed(left_half))]
    return edges


def track_x(channel, net):
    edges = channel_edges()
    if channel <= 3:
        return edges[channel] + CHANNELS[channel][1][net]
    return -track_x(6 - channel, TWIN[net])


def capacitor_array(block, base):
    edges = channel_edges()
    widths = [width for width, _ in CHANNELS] + [width for width, _ in reversed(CHANNELS[:3])]
    columns = [edges[0] - PLATE + 0.6] + [edge + width + 0.6 for edge, width in zip(edges, widths)]
    n_levels = len(ARRAY_ORDER)
    ring_bottom = base + 1.7 + (n_levels - 1) * COLLECTOR_PITCH
    origin_y = ring_bottom + RING + 0.6
    cell = block.cell

    def unit_at(r, c):
        return columns[c + 1], origin_y + (r + 1) * PITCH_Y

    for r in range(-1, 7):
        for c in range(-1, 7):
            place(cell, pcell("cmim", w=um(UNIT), l=um(UNIT)), *unit_at(r, c))

    # dummy ring, both plates on one metal5 loop
    left, bottom = unit_at(-1, -1)
    right, top = unit_at(6, 6)
    outer = (left - 0.6 - RING, bottom - 0.6 - RING, right + UNIT + 0.6 + RING, top + UNIT + 0.6 + RING)
    inner = (left - 1.6, bottom - 1.6, right + UNIT + 1.6, top + UNIT + 1.6)
    rect(cell, "metal5", outer[0], outer[1], outer[2], inner[1])
    rect(cell, "metal5", outer[0], inner[3], outer[2], outer[3])
    rect(cell, "metal5", outer[0], outer[1], inner[0], outer[3])
    rect(cell, "metal5", inner[2], outer[1], outer[2], outer[3])
    line = {"bottom": (outer[1] + inner[1]) / 2, "top": (outer[3] + inner[3]) / 2,
            "left": (outer[0] + inner[0]) / 2, "right": (outer[2] + inner[2]) / 2}
    for r in range(-1, 7):
        for c in range(-1, 7):
            if 0 <= r < 6 and 0 <= c < 6:
                continue
            ux, uy = unit_at(r, c)
            cx, cy = ux + UNIT / 2, uy + UNIT / 2
            if r in (-1, 6):
                ly = line["bottom"] if r < 0 else line["top"]
                rect(cell, "metal5", cx - 1.0, cy, cx + 1.0, ly)
                rect(cell, "topmetal1", cx - 0.82, cy, cx + 0.82, ly)
                via(cell, cx, ly, "Metal5", "TopMetal1")
            else:
                lx = line["left"] if c < 0 else line["right"]
                rect(cell, "metal5", cx, cy - 1.0, lx, cy + 1.0)
                rect(cell, "topmetal1", cx, cy - 0.82, lx, cy + 0.82)
                via(cell, lx, cy, "Metal5", "TopMetal1")

    # ring to the spine's vss track
    via(cell, 0.0, line["bottom"], "Metal3", "Metal5", size=2)
    block.contacts.append(("vss", 0.0, line["bottom"]))

    # plates of the core to the channel tracks
    reach = {}
    for r in range(6):
        for c in range(6):
            ux, uy = unit_at(r, c)
            plus, minus = KINDS[PATTERN[r][c]]
            side = PLUS_SIDE[c]
            plus_x = track_x(c + (side > 0), plus)
            minus_x = track_x(c + (side < 0), minus)
            plus_y = uy + PLUS_Y[side]
            start = ux + UNIT - 1.0 if side > 0 else ux + 1.0
            rect(cell, "topmetal1", start, plus_y - 0.82, plus_x, plus_y + 0.82)
            via(cell, plus_x, plus_y, "Metal4", "TopMetal1")
            edge = ux - 0.6 if side > 0 else ux + UNIT + 0.6
            rect(cell, "metal5", edge + side * 0.5, uy + MINUS_Y - 0.5, minus_x - side * 0.35, uy + MINUS_Y + 0.5)
            via(cell, minus_x, uy + MINUS_Y, "Metal4", "Metal5", size=2)
            for net, x, y in ((plus, plus_x, plus_y), (minus, minus_x, uy + MINUS_Y)):
                reach[(net, x)] = max(reach.get((net, x), y), y)
    terminals = []
    for (net, x), y in sorted(reach.items(), key=lambda item: item[0][1]):
        rect(cell, "metal4", x - ARRAY_TRACK / 2, outer[1] - 0.4, x + ARRAY_TRACK / 2, y + 0.35)
        terminals.append((net, x, outer[1] - 0.3, "metal4", -1))
    block.gap(terminals, outer[1] - 0.5, -1, ARRAY_ORDER, lambda net: net, COLLECTOR_PITCH)
    block.top = outer[3]


# cells

# finger orders, p and n sides interleaved about the middle of each group
TOPS = "BABAA", "ab", "BBABA"
BOTTOMS = "BABABABAAAa", "bBBBABABABA"
SECOND = "PNNPPNNPPN", "NPPNNPPNNP"

# R1 keeps the 1600 um of the schematic: 32 stripes of 49.3 um and 31 bends of the model's 0.727 um each
R1_BENDS = 31
R1_STRIPE = 49.3


def sc1():
    block = Block("sc1", UPPER)
    pmos = build_row("sc1_pmos", [("ntap1", "vdd", 16), ("pmos", 16, 0.3, "inp", "phi1b", "bottomp"),
                                  ("pmos", 16, 0.13, "refp", "rpp", "bottomp"), ("ntap1", "vdd", 16)])
    nmos = build_row("sc1_nmos", [("ptap1", "vss", 8), ("nmos", 8, 0.3, "inp", "phi1", "bottomp"),
                                  ("nmos", 8, 0.13, "refn", "rnp", "bottomp"),
                                  ("nmos", 4, 0.13, "topp", "phi1e", "vcmi"),
                                  ("nmos", 8, 0.13, "topp", "phi2e", "vgp"), ("ptap1", "vss", 8)])
    for built in (pmos, nmos):
        block.row(built, right_of(-clear_of(UPPER), built), mirror=True)
    capacitor_array(block, block.top)
    return block


def ota1():
    block = Block("ota1", LOWER)

    # second-stage drivers around the first-stage loads they copy, tops and bottoms
    # The bottoms repeat the finger of their load ten times, so the copy stays exact in width. The tops sit in
    # weak inversion and take fingers twice as wide as their load's.
    tops = {"A": ("outp", "x1p", "a5p"), "B": ("outn", "x1n", "a5n"), "a": ("x1p", "cms", "a3p"),
            "b": ("x1n", "cms", "a3n")}
    bottoms = {"A": ("a5p", "x1p", "vss"), "B": ("a5n", "x1n", "vss"), "a": ("a3p", "cms", "vss"),
               "b": ("a3n", "cms", "vss")}
    copies = build_row("ota1_bottoms", [("ptap1", "vss", 4)] + fingers("nmos", 4, 2, BOTTOMS[0], bottoms)
                       + [("ptap1", "vss", 4)] + fingers("nmos", 4, 2, BOTTOMS[1], bottoms) + [("ptap1", "vss", 4)])

    # first-stage resistors beside the tops, whose gates share their nets
    drivers = build_row("ota1_tops", [("rppd", 0.5, R1_STRIPE, R1_BENDS, "x1p", "cms"),
                                      ("rppd", 0.5, R1_STRIPE, R1_BENDS, "x1n", "cms"), ("ptap1", "vss", 80)]
                        + fingers("nmos", 80, 1, TOPS[0], tops) + fingers("nmos", 40, 1, TOPS[1], tops)
                        + fingers("nmos", 80, 1, TOPS[2], tops) + [("ptap1", "vss", 80)])

    # miller compensation and the load capacitor, whose top plate leaves downwards to meet the outputs
    miller = build_row("ota1_miller", [("rppd", 1.0, 17.4, 0, "x1p", "zp"), ("rppd", 1.0, 17.4, 0, "x1n", "zn"),
                                       ("cmim", 28.25, "zp", "outp"), ("gap", 2),
                                       ("cmim", 25.8, "outp", "outn", "down"), ("gap", 2),
                                       ("cmim", 28.25, "zn", "outn")])

    # pmos mirror at the density of the diode in the middle of its copies, the input pair in its own well
    # The row is flipped so that the pair's gates face the spine's short virtual-ground tracks.
    mirror = {"T": ("tail", "ibn", "vdd"), "B": ("ibn", "ibn", "vdd"), "P": ("outp", "cmc", "vdd"),
              "N": ("outn", "cmc", "vdd")}
    pair = {"A": ("x1p", "vgn", "tail"), "B": ("x1n", "vgp", "tail")}
    loads = build_row("ota1_pmos", [("ntap1", "vdd", 20)] + fingers("pmos", 20, 1, SECOND[0], mirror)
                      + [("ntap1", "vdd", 20)] + fingers("pmos", 20, 1, "TBT", mirror) + [("ntap1", "vdd", 20)]
                      + fingers("pmos", 20, 1, SECOND[1], mirror) + [("ntap1", "vdd", 20)]
                      + [("gap", 2), ("ntap1", "tail", 10)]
                      + fingers("pmos", 10, 1, "ABBA", pair) + [("ntap1", "tail", 10)])
    for built, flip in ((copies, False), (drivers, False), (miller, False), (loads, True)):
        block.row(built, right_of(-clear_of(LOWER), built), flip=flip)
    return block


# cmfb1 sits beside the top of ota1 and its buses cross ota1's on the way to the spine, so they run on metal4 at a
# pitch that clears the tall via stacks from metal1.
def cmfb1():
    block = Block("cmfb1", LOWER, "metal4", 1.2)
    switches = [("outp", "phi1", "cbp"), ("outn", "phi1", "cbn"), ("cmc", "phi1", "ctop"),
                ("vcm", "phi2", "cbp"), ("vcm", "phi2", "cbn"), ("ibn", "phi2", "ctop")]
    rows = [build_row("cmfb1_nmos", [("ptap1", "vss", 2)] + [("nmos", 0.5, 0.5, *s) for s in switches]
                      + [("ptap1", "vss", 2)]),
            build_row("cmfb1_pmos", [("ntap1", "vdd", 2), ("pmos", 1, 0.5, "outp", "phi2", "cbp"),
                                     ("pmos", 1, 0.5, "outn", "phi2", "cbn"), ("ntap1", "vdd", 2)]),
            build_row("cmfb1_caps", [("cmim", 12.86, "cmc", "outp"), ("cmim", 12.86, "ctop", "cbp"),
                                     ("cmim", 12.86, "ctop", "cbn"), ("cmim", 12.86, "cmc", "outn")])]
    for built in rows:
        block.row(built, clear_of(LOWER))
    return block


# int1

PORTS = ["vdd", "vss", "inp", "inn", "refp", "refn", "vcm", "vcmi", "outp", "outn", "phi1", "phi1b", "phi1e",
         "phi2", "phi2e", "rpp", "rnp", "rpn", "rnn", "ibn"]
LABELS = {"vgp": "vgp", "vgn": "vgn", "cmc": "cmc", "x1p": "xota_x1p", "x1n": "xota_x1n"}


def int1():
    top = layout.create_cell("int1")
    tracks = {}
    tiers = {}
    for block, shift in [(sc1(), 1.0)] + [(block, -1.0 - block.top) for block in (ota1(), cmfb1())]:
        place(top, block.cell, 0, shift)
        for net, x, y in block.contacts:
            low, high = tracks.get((net, x), (y + shift, y + shift))
            tracks[(net, x)] = (min(low, y + shift), max(high, y + shift))
            tiers.setdefault(net, set()).add(1 if shift > 0 else -1)

    # supplies run the whole spine as shields, the ports reach the row of pins between the tiers
    bottom = min(low for low, _ in tracks.values())
    ceiling = max(high for (net, _), (_, high) in tracks.items() if net != "vss")
    for (net, x), (low, high) in tracks.items():
        if net in ("vss", "vdd"):
            low, high = bottom, max(high, ceiling)
        elif net in PORTS:
            low, high = min(low, 0.3), max(high, -0.3)
        if high - low < 0.6:
            low, high = low - 0.3, high + 0.3
        tracks[(net, x)] = (low, high)
        rect(top, "metal3", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)

    for net in PORTS:
        x = min(x for name, x in tracks if name == net)
        side = sum(tiers[net])
        y0, y1 = (0.3, 1.3) if side > 0 else (-1.3, -0.3) if side < 0 else (-0.5, 0.5)
        rect(top, "metal3_pin", x - TRACK_WIDTH / 2, y0, x + TRACK_WIDTH / 2, y1)
        top.shapes(layer("metal3_pin")).insert(db.DText(net, db.DTrans(db.DVector(x, (y0 + y1) / 2))))
    for net, label in LABELS.items():
        x = min(x for name, x in tracks if name == net)
        low, high = tracks[(net, x)]
        top.shapes(layer("metal3_text")).insert(db.DText(label, db.DTrans(db.DVector(x, (low + high) / 2))))
    return top


int1()
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/int1.gds")
