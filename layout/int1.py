import json
import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "substrate": (40, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal1": (126, 0), "metal3_pin": (30, 2), "metal3_text": (30, 25),
    "nometfiller": (160, 0), "activ_nofill": (1, 23), "gatpoly_nofill": (5, 23),
}

BUS_PITCH = 0.8
BUS_WIDTH = 0.3
SLOT_PITCH = 1.5
TRACK_WIDTH = 0.4
# half widths of the tap strips and of the plate over the chopper clocks, and the outer slot of the cmfb clocks
HALF = 80.0
PLATE_HALF = 13 * SLOT_PITCH + 0.3
OUTSIDE = HALF + 3.0

# sizes of one finger (w, l), as in spice/ota1.spice and spice/cmfb1.spice
INPUT_CHOPPER = (3.0, 0.13)
OUTPUT_CHOPPER = (4.0, 0.5)
PAIR = (10.0, 1.0)
MIRROR = (20.0, 1.0)
DRIVER_TOP = (80.0, 1.0)
LOAD_TOP = (40.0, 1.0)
BOTTOM = (4.0, 2.0)
CMFB_NMOS = (0.5, 0.5)
CMFB_PMOS = (1.0, 0.5)

# R1 keeps the 1600 um of the schematic: 32 stripes of 49.3 um and 31 bends of the model's 0.727 um each
R1_BENDS = 31
R1_STRIPE = 49.3
RZ = (1.0, 18)
CC_SIDE = 30.5
CL_SIDE = 25.8
BALANCE_SIDE = 22.2
UNIT = 12.86

# p and n twins of every differential net
TWINS = {"inp": "inn", "rpp": "rpn", "rnp": "rnn", "topp": "topn", "bottomp": "bottomn", "vgp": "vgn",
         "outp": "outn", "x1p": "x1n", "a5p": "a5n", "a3p": "a3n", "zp": "zn", "cbp": "cbn", "gp": "gn",
         "d1p": "d1n"}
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


# Fill is kept off the metals by NoMetFiller, which both metal fillers of the kit honour. The metal nofill layers
# would do the same, but Magic reads them as obstructions and then loses the wiring capacitance beneath them.
def no_fill(cell, box):
    for name in ("nometfiller", "activ_nofill", "gatpoly_nofill"):
        rect(cell, name, box.left, box.bottom, box.right, box.top)


# spine
# The cells sit on both sides of one column of metal3 tracks at x = 0, sc1 above the row of pins and ota1 and
# cmfb1 below it. Every net that leaves its gap has a slot there, the p nets to the left and their n twins at the
# mirrored slots, and its buses run straight to it. A slot may serve two nets one above the other.

def slots(left, right):
    table = {"vss": [0.0]}
    for sign, names in ((-1, left), (1, right)):
        for k, entry in enumerate(names, 1):
            for name in entry.split("/"):
                if name:
                    table.setdefault(name, []).append(sign * k * SLOT_PITCH)
    return table


UPPER = slots(["topp", "vgp", "vss", "outp", "vdd", "bottomp", "refn", "inp", "rnp", "rpp", "phi1", "phi1e"],
              ["topn", "vgn", "vss", "outn", "vdd", "bottomn", "refp", "inn", "rnn", "rpn", "phi1b", "phi2e",
               "vcmi"])

# Below the pins the virtual grounds end at the choppers and the outputs step out to the twelfth slots, so the
# inner slots carry only the nets of the choppers, the input pair and its mirror. The chopper clocks come down
# the fourteenth slots with ground on either side.
LOWER = slots(["gp/tail/cms", "vgp/a3p", "vss", "", "vdd", "vss", "a5p", "d1p", "x1p", "vss", "cbp", "outp",
               "vss", "chp", "vss", "ibn", "cmc", "top"],
              ["gn/tail/cms", "vgn/a3n", "vss", "", "vdd", "vss", "a5n", "d1n", "x1n", "vss", "cbn", "outn",
               "vss", "chn", "vss", "ibn", "cmc", "top"])
# outp and outn reach the pins at the fourth slots and run on at the twelfth ones
STEP_OUT = {"outp": (-4 * SLOT_PITCH, -12 * SLOT_PITCH), "outn": (4 * SLOT_PITCH, 12 * SLOT_PITCH)}


def clear_of(table):
    return max(abs(x) for xs in table.values() for x in xs) + SLOT_PITCH


STUB = {"metal1": (0.26, 0.15), "metal4": (0.6, 0.35), "metal5": (0.6, 0.35), "topmetal1": (1.64, 0.82)}


def overlap(one, other):
    return one[0] <= other[1] + 0.8 and other[0] <= one[1] + 0.8


# A block's buses go to the slots of its table, and to the slots of reach, which lie outside the cells. It keeps
# the plates and the cuts in the ground tracks that int1 draws on the spine, the areas kept free of fill, and the
# outlines that picture.py names.
class Block:
    def __init__(self, name, table, bus="metal2", pitch=BUS_PITCH, reach=None):
        self.cell = layout.create_cell(name)
        self.slots = table
        self.reach = reach or {}
        self.bus = bus
        self.pitch = pitch
        self.contacts = []
        self.top = 0.0
        self.plates = []
        self.cuts = []
        self.marks = []
        self.quiet = []
        self.gap_levels = []

    def ends(self, net, local=()):
        return [] if net in local else self.slots.get(net, []) + self.reach.get(net, [])

    def span(self, net, spans, even=(), local=()):
        xs = spans[net] + [x for group in even if net in group for other in group for x in spans.get(other, [])]
        return min(xs + self.ends(net, local)), max(xs + self.ends(net, local))

    # The p nets take the levels nearest the row. A twin shares its level where the two buses stay apart,
    # otherwise it takes the farthest levels in reverse order, so no net lies next to its twin.
    def order(self, terminals):
        spans = {}
        for net, x, *_ in terminals:
            spans.setdefault(net, []).append(x)
        names = list(spans)
        extents = {net: self.span(net, spans) for net in names}
        ps = [name for name in names if name in TWINS]
        ns = [name for name in names if name in P_SIDE]
        levels, apart = [], []
        for name in ps:
            twin = TWINS[name]
            if twin in ns and not overlap(extents[name], extents[twin]):
                levels.append((name, twin))
            else:
                levels.append((name,))
                if twin in ns:
                    apart.append(twin)
        shared = [(name,) for name in names if name not in ps and name not in ns]
        single = [(name,) for name in ns if TWIN[name] not in ps]
        return levels + shared + single + [(name,) for name in reversed(apart)]

    def gap(self, terminals, start, direction, order, even=(), pitch=None, local=(), stubs=()):
        if not order:
            return start
        pitch = pitch or self.pitch
        heights = [start + direction * (0.6 + k * pitch) for k in range(len(order))]
        levels = {}
        for height, entry in zip(heights, order):
            for net in entry:
                levels.setdefault(net, height)
        spans = {}
        for net, x, y, metal, _ in terminals:
            level = levels[net]
            reached = [levels[other] for group in stubs if net in group for other in group if other in levels]
            end = max([level] + reached, key=lambda height: direction * height)
            width, reach = STUB[metal]
            rect(self.cell, metal, x - width / 2, y - direction * 0.1, x + width / 2, end + direction * reach)
            join(self.cell, x, level, metal, self.bus)
            spans.setdefault(net, []).append(x)
        extents = {net: self.span(net, spans, even, local) for net in spans}
        whole = (min(lo for lo, _ in extents.values()), max(hi for _, hi in extents.values()))

        # a net named again, or without terminals here, is a shield across the whole gap
        buses = []
        for height, entry in zip(heights, order):
            for net in entry:
                if net in spans and levels[net] == height:
                    buses.append((net, height, extents[net]))
                else:
                    buses.append((net, height, whole))
        for net, level, (low, high) in buses:
            rect(self.cell, self.bus, low - 0.4, level - BUS_WIDTH / 2, high + 0.4, level + BUS_WIDTH / 2)
            for x in self.ends(net, local):
                if not low - 0.01 <= x <= high + 0.01:
                    continue
                if level != levels[net] or min([abs(x - tap) for tap in spans.get(net, [])] + [1.0]) > 0.01:
                    join(self.cell, x, level, "metal3", self.bus)
                self.contacts.append((net, x, level))
            if net in ("vgp", "vgn"):
                self.quiet.append(db.DBox(low - 1.0, level - 1.0, high + 1.0, level + 1.0))
        self.levels = levels
        self.gap_levels.append(levels)
        return max(heights) + 0.6 if direction > 0 else min(heights) - 0.6

    # A mirrored row is drawn twice, the copy right of the spine with the twin nets, so the two halves are mirror
    # images down to the buses. A centre row sits across the spine and is drawn once.
    def row(self, built, x, mirror=False, flip=False, centre=None, lower=None, upper=None, even=(), local=(),
            stubs=()):
        parts = [(built, x, mirror)] + ([(centre, -centre[0].dbbox().center().x, False)] if centre else [])
        sign = -1 if flip else 1
        terminals, bottom, top = [], 0.0, 0.0
        for (cell, items, low, high), offset, twice in parts:
            low, high = min(sign * low, sign * high), max(sign * low, sign * high)
            bottom, top = min(bottom, low), max(top, high)
            moved = [(net, offset + tx, sign * ty, metal, sign * side) for net, tx, ty, metal, side in items]
            if twice:
                moved += [(TWIN.get(net, net), -tx, ty, metal, side) for net, tx, ty, metal, side in moved]
            terminals += moved
        below = [t for t in terminals if t[4] < 0]
        above = [t for t in terminals if t[4] > 0]
        lower = lower or self.order(below)
        edge = min([bottom] + [t[2] - 0.2 for t in below])
        y = self.top + 1.2 + max(len(lower) - 1, 0) * self.pitch - edge
        for (cell, *_), offset, twice in parts:
            place(self.cell, cell, offset, y, flip=flip)
            if twice:
                place(self.cell, cell, -offset, y, mirror=True, flip=flip)
        below = [(net, tx, ty + y, metal, side) for net, tx, ty, metal, side in below]
        above = [(net, tx, ty + y, metal, side) for net, tx, ty, metal, side in above]
        low_end = self.gap(below, y + edge, -1, lower, even, stubs=stubs)
        self.top = self.gap(above, y + top, 1, upper or self.order(above), even, local=local, stubs=stubs)
        return low_end, y + bottom, y + top

    # substrate ties across the block, joined to every ground slot they pass under
    def strip(self, half, net="vss"):
        y = self.top + 0.3
        place(self.cell, pcell("ptap1", w=um(2 * half), l=um(1.0)), -half, y)
        for x in self.slots[net]:
            if abs(x) < half - 0.6:
                via(self.cell, x, y + 0.5, "Metal1", "Metal3", rows=3)
                self.contacts.append((net, x, y + 0.5))
        self.top = y + 1.3
        return y, y + 1.0

    def mark(self, name, box):
        self.marks.append((name, box))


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
        _, (w, l), drain, gate, source = item
        left, right, g0, g1, width = finger(cell, kind, w, l, x)
        terminals += [(source, left, w, "metal1", 1), (drain, right, w, "metal1", 1),
                      (gate, *gate_pad(cell, g0, g1), "metal1", -1)]
        return width, w
    if kind in ("ptap1", "ntap1"):
        _, net, height, *both = item
        place(cell, pcell(kind, w=um(1.0), l=um(height)), x, 0)
        terminals.append((net, x + 0.5, height - 0.4, "metal1", 1))
        if both:
            terminals.append((net, x + 0.5, 0.4, "metal1", -1))
        return 1.0, height
    if kind == "cmim":
        _, side, plus, minus, *down = item
        capacitor = pcell("cmim", w=um(side), l=um(side))
        place(cell, capacitor, x + 0.6, 0.6)
        plate = shapes_of(capacitor, "topmetal1")[0]
        if down:
            terminals.append((plus, x + 0.6 + side / 4, 0.6 + plate.bottom, "topmetal1", -1))
            terminals.append((minus, x + 0.6 + 3 * side / 4, 0.0, "metal5", -1))
        else:
            terminals.append((plus, x + 0.6 + plate.center().x, 0.6 + plate.top, "topmetal1", 1))
            terminals.append((minus, x + 0.6 + side / 2, 0.0, "metal5", -1))
        return side + 1.2, side + 1.2
    if kind == "plate":
        _, side, net, tap = item
        rect(cell, "metal5", x, 0.0, x + side, side)
        terminals.append((net, x + side / 2 + tap, 0.0, "metal5", -1))
        return side, side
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


def centred(built, low, high):
    half = built[0].dbbox().width() / 2
    return db.DBox(-half - 0.5, low - 0.5, half + 0.5, high + 0.5)


def fingers(kind, size, order, devices):
    return [(kind, size, *devices[letter]) for letter in order]


# capacitor array
# Cs1 (A, B) and Ci1 (C, D) of both sides share a 6 x 6 common centroid inside a ring of dummies. The pattern is
# its own mirror image with p and n exchanged, and so are the channels, which the right half takes from the left
# one with the twin nets. Each column sends its top plates to one channel and its bottom plates to the other, so a
# channel holds at most two pairs, each 4 um apart on metal4. The centre channel carries the top plates of Cs1 on
# the spine's own slots.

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
    n_levels = len(ARRAY_ORDER) + 1
    ring_bottom = base + 1.7 + (n_levels - 1) * COLLECTOR_PITCH
    origin_y = ring_bottom + RING + 0.6
    cell = block.cell

    def unit_at(r, c):
        return columns[c + 1], origin_y + (r + 1) * PITCH_Y

    for r in range(-1, 7):
        for c in range(-1, 7):
            place(cell, pcell("cmim", w=um(UNIT), l=um(UNIT)), *unit_at(r, c))
            x, y = unit_at(r, c)
            label = PATTERN[r][c] if 0 <= r < 6 and 0 <= c < 6 else "dummy"
            block.mark(f"unit {label}", db.DBox(x, y, x + UNIT, y + UNIT))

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
    block.gap(terminals, outer[1] - 0.5, -1, [(net,) for net in ARRAY_ORDER] + [("vss",)], pitch=COLLECTOR_PITCH)
    array = db.DBox(outer[0], block.levels["outn"] - 1.0, outer[2], outer[3])
    block.quiet.append(array)
    block.mark("sc1 array", db.DBox(outer[0], outer[1], outer[2], outer[3]))
    block.top = outer[3]


# cells

def sc1():
    block = Block("sc1", UPPER, reach={"phi1": [-OUTSIDE]})
    pmos = build_row("sc1_pmos", [("ntap1", "vdd", 16), ("pmos", (16, 0.3), "inp", "phi1b", "bottomp"),
                                  ("pmos", (16, 0.13), "refp", "rpp", "bottomp"), ("ntap1", "vdd", 16)])
    nmos = build_row("sc1_nmos", [("ptap1", "vss", 8), ("nmos", (8, 0.3), "inp", "phi1", "bottomp"),
                                  ("nmos", (8, 0.13), "refn", "rnp", "bottomp"),
                                  ("nmos", (4, 0.13), "topp", "phi1e", "vcmi"),
                                  ("nmos", (8, 0.13), "topp", "phi2e", "vgp"), ("ptap1", "vss", 8)])
    start = block.top
    for built in (pmos, nmos):
        block.row(built, right_of(-clear_of(UPPER), built), mirror=True)
    block.mark("sc1 switches", db.DBox(-clear_of(UPPER) - pmos[0].dbbox().width(), start,
                                       clear_of(UPPER) + pmos[0].dbbox().width(), block.top))
    capacitor_array(block, block.top)
    return block


# ota1, drawn from its bottom row up

def dummies(kind, size, rail):
    return (kind, size, rail, rail, rail)


def choppers():
    # The p half holds the switches that share x1p and vgp, so the virtual grounds and the first-stage outputs
    # each leave by one short bus, and gp and gn, and d1p and d1n, cross on the buses instead.
    return build_row("ota1_choppers", [
        ("nmos", OUTPUT_CHOPPER, "x1p", "chp", "d1p"), ("nmos", OUTPUT_CHOPPER, "d1n", "chn", "x1p"), ("gap", 0.6),
        ("nmos", INPUT_CHOPPER, "vgp", "chn", "gp"), ("nmos", INPUT_CHOPPER, "gn", "chp", "vgp")])


def input_pair():
    # Every terminal of the dummies is on tail, like the well, whose taps reach both gaps so that the dummies'
    # gates find tail beside the gate buses. Each finger has its drain on the inner side.
    items = [("ntap1", "tail", PAIR[0], "both"), dummies("pmos", PAIR, "tail"), ("pmos", PAIR, "d1p", "gp", "tail"),
             ("pmos", PAIR, "tail", "gn", "d1n"), ("pmos", PAIR, "d1n", "gn", "tail"),
             ("pmos", PAIR, "tail", "gp", "d1p"), dummies("pmos", PAIR, "tail"), ("ntap1", "tail", PAIR[0], "both")]
    return build_row("ota1_pair", items)


RING_SPACE = 0.6


def ring(block, half, bottom, top):
    # sides of the substrate ring round the pair's well, bridged to the two tap strips
    for sign in (-1, 1):
        x = sign * half - (1.0 if sign > 0 else 0.0)
        place(block.cell, pcell("ptap1", w=um(1.0), l=um(top - bottom - 0.6)), x, bottom + 0.3)
        for y0, y1 in ((bottom - 0.1, bottom + 0.4), (top - 0.4, top + 0.1)):
            rect(block.cell, "activ", x, y0, x + 1.0, y1)
            rect(block.cell, "psd", x - 0.03, y0, x + 1.03, y1)
            rect(block.cell, "substrate", x, y0, x + 1.0, y1)
        rect(block.cell, "metal1", x + 0.17, bottom - 0.2, x + 0.83, bottom + 0.6)
        rect(block.cell, "metal1", x + 0.17, top - 0.6, x + 0.83, top + 0.2)


def ota1():
    block = Block("ota1", LOWER)
    clear = clear_of(LOWER)
    widest = 0.0

    # miller compensation, and the load capacitor across the spine
    # The row is flipped so that x1 and the outputs leave upwards and no track passes under the load capacitor.
    # Magic gives the rim of that capacitor's bottom plate, on outn, and the spine beneath it a capacitance that
    # outp lacks, so a bare metal5 plate on outp below it, sized on the extraction, evens the outputs.
    balance = build_row("ota1_balance", [("plate", BALANCE_SIDE, "outp", -CL_SIDE / 4)])
    _, bottom, _ = block.row(balance, -balance[0].dbbox().center().x, flip=True)
    miller = build_row("ota1_miller", [("rppd", RZ[0], RZ[1], 0, "x1p", "zp"), ("cmim", CC_SIDE, "zp", "outp")])
    load = build_row("ota1_load", [("cmim", CL_SIDE, "outp", "outn", "down")])
    *_, high = block.row(miller, right_of(-clear, miller), mirror=True, flip=True, centre=load)
    block.mark("load", centred(load, bottom, high))
    block.strip(HALF)

    # second-stage bottoms and first-stage load bottoms, each group between dummies
    bottoms = {"A": ("a5p", "x1p", "vss"), "a": ("a3p", "cms", "vss"), "D": ("vss", "vss", "vss")}
    row = build_row("ota1_bottoms", [("ptap1", "vss", BOTTOM[0])]
                    + fingers("nmos", BOTTOM, "DAAAAAaAAAAAD", bottoms) + [("ptap1", "vss", BOTTOM[0])])
    block.row(row, right_of(-clear, row), mirror=True)
    widest = max(widest, row[0].dbbox().width())
    block.strip(HALF)

    # second-stage tops and first-stage load tops beside R1, whose pads share the gates' side
    # The tops sit in weak inversion, so the drivers take fingers twice as wide as their load's.
    tops = {"A": ("outp", "x1p", "a5p"), "D": ("vss", "vss", "vss")}
    items = [("rppd", 0.5, R1_STRIPE, R1_BENDS, "d1p", "cms"), ("ptap1", "vss", DRIVER_TOP[0])]
    items += fingers("nmos", DRIVER_TOP, "DAA", tops) + [("nmos", LOAD_TOP, "d1p", "cms", "a3p")]
    items += fingers("nmos", DRIVER_TOP, "AAAD", tops) + [("ptap1", "vss", DRIVER_TOP[0])]
    row = build_row("ota1_tops", items)
    block.row(row, right_of(-clear, row), mirror=True)
    widest = max(widest, row[0].dbbox().width())
    block.strip(HALF)

    # second-stage pmos, and the tail and bias mirror across the spine, each group between dummies
    outputs = {"P": ("outp", "cmc", "vdd"), "D": ("vdd", "vdd", "vdd")}
    row = build_row("ota1_pmos", [("ntap1", "vdd", MIRROR[0])] + fingers("pmos", MIRROR, "DPPPPPPPPPPD", outputs)
                    + [("ntap1", "vdd", MIRROR[0])])
    bias = build_row("ota1_bias", [("ntap1", "vdd", MIRROR[0]), dummies("pmos", MIRROR, "vdd"),
                                   ("pmos", MIRROR, "tail", "ibn", "vdd"), ("pmos", MIRROR, "ibn", "ibn", "vdd"),
                                   ("pmos", MIRROR, "vdd", "ibn", "tail"), dummies("pmos", MIRROR, "vdd"),
                                   ("ntap1", "vdd", MIRROR[0])])
    _, low, high = block.row(row, right_of(-clear, row), mirror=True, centre=bias)
    block.mark("bias", centred(bias, low, high))
    for name, sign in (("ota1 p", -1), ("ota1 n", 1)):
        block.mark(name, db.DBox(sign * (clear - 0.5), bottom, sign * (clear + widest), high))

    # input pair in its own well inside a ring of substrate ties, gates up towards the choppers
    # The buses of each twin span the same width, and the twin nearer the pair here is the farther one at the
    # choppers, so gp and gn, and d1p and d1n, end with the same wiring.
    pair = input_pair()
    half = pair[0].dbbox().width() / 2 + RING_SPACE + 1.0
    ring_bottom, _ = block.strip(HALF)
    block.row(pair, -pair[0].dbbox().center().x, flip=True, even=[("gp", "gn"), ("d1p", "d1n")],
              lower=[("tail",), ("vss",), ("d1n",), ("vss",), ("d1p",), ("vss",)],
              upper=[("tail",), ("vss",), ("gn",), ("vss",), ("gp",), ("vss",)],
              local=("tail",), stubs=[("gp", "gn"), ("d1p", "d1n")])
    ring_top, _ = block.strip(HALF)
    ring(block, half, ring_bottom + 1.0, ring_top)
    block.cuts += [(x, ring_bottom, ring_top + 1.0) for x in (-3 * SLOT_PITCH, 3 * SLOT_PITCH)]
    block.mark("input pair", db.DBox(-half - 0.5, ring_bottom - 0.5, half + 0.5, ring_top + 1.5))

    # both choppers, their clock buses under a ground plate on metal3
    row = choppers()
    block.row(row, -0.3 - row[0].dbbox().right, mirror=True, lower=[("chp",), ("chn",)],
              upper=[("vss",), ("gp",), ("vss",), ("gn",), ("vss",), ("d1p",), ("vss",), ("d1n",), ("vss",),
                     ("x1p", "x1n"), ("vss",), ("vgp", "vgn")],
              stubs=[("gp", "gn"), ("d1p", "d1n")])
    clocks = block.gap_levels[-2].values()
    block.plates.append((min(clocks) - 0.45, max(clocks) + 0.45))
    block.mark("choppers", db.DBox(-row[0].dbbox().right - 1.3, min(clocks) - 1.0, row[0].dbbox().right + 1.3,
                                   block.top))
    block.strip(HALF)
    return block


# cmfb1 below ota1, its halves mirrored like ota1's
# Its clocks and vcm come down outside ota1 and enter its buses from the sides, so no clock runs along the spine.
# phi1 leaves sc1's own phi1 bus for that outer slot.
def cmfb1():
    block = Block("cmfb1", LOWER, reach={"phi1": [-OUTSIDE], "phi2": [OUTSIDE], "vcm": [OUTSIDE + SLOT_PITCH]})
    clear = clear_of(LOWER)
    caps = build_row("cmfb1_caps", [("cmim", UNIT, "top", "cbp"), ("cmim", UNIT, "cmc", "outp")])
    nmos = build_row("cmfb1_nmos", [("ptap1", "vss", 2), ("nmos", CMFB_NMOS, "outp", "phi1", "cbp"),
                                    ("nmos", CMFB_NMOS, "vcm", "phi2", "cbp"), ("ptap1", "vss", 2)])
    middle = build_row("cmfb1_middle", [("ptap1", "vss", 2), ("nmos", CMFB_NMOS, "cmc", "phi1", "top"),
                                        ("nmos", CMFB_NMOS, "top", "phi2", "ibn"), ("ptap1", "vss", 2)])
    pmos = build_row("cmfb1_pmos", [("ntap1", "vdd", 2), ("pmos", CMFB_PMOS, "outp", "phi2", "cbp"),
                                    ("ntap1", "vdd", 2)])
    block.row(pmos, right_of(-clear, pmos), mirror=True)
    block.row(nmos, right_of(-clear, nmos), mirror=True, centre=middle)
    block.row(caps, right_of(-clear, caps), mirror=True)
    return block


# int1

PORTS = ["vdd", "vss", "inp", "inn", "refp", "refn", "vcm", "vcmi", "outp", "outn", "phi1", "phi1b", "phi1e",
         "phi2", "phi2e", "rpp", "rnp", "rpn", "rnn", "ibn", "chp", "chn"]
LABELS = {"vgp": "vgp", "vgn": "vgn", "cmc": "cmc", "x1p": "xota_x1p", "x1n": "xota_x1n"}


def int1():
    top = layout.create_cell("int1")
    tracks, tiers = {}, {}
    upper = sc1()
    lower = ota1()
    feedback = cmfb1()
    placed = [(upper, 1.0), (lower, -2.0 - lower.top), (feedback, -2.0 - lower.top - 1.0 - feedback.top)]
    plates, cuts, marks, quiet = [], [], [], []
    for block, shift in placed:
        place(top, block.cell, 0, shift)
        for net, x, y in block.contacts:
            low, high = tracks.get((net, x), (y + shift, y + shift))
            tracks[(net, x)] = (min(low, y + shift), max(high, y + shift))
            tiers.setdefault(net, set()).add(1 if shift > 0 else -1)
        plates += [(y0 + shift, y1 + shift) for y0, y1 in block.plates]
        cuts += [(x, y0 + shift, y1 + shift) for x, y0, y1 in block.cuts]
        marks += [(name, box.moved(db.DVector(0, shift))) for name, box in block.marks]
        quiet += [box.moved(db.DVector(0, shift)) for box in block.quiet]
    marks.append(("cmfb1", feedback.cell.dbbox().moved(db.DVector(0, placed[2][1]))))

    # outputs step out below the pins
    for net, (inner, outer) in STEP_OUT.items():
        y = -1.2
        rect(top, "metal2", min(inner, outer) - 0.4, y - BUS_WIDTH / 2, max(inner, outer) + 0.4, y + BUS_WIDTH / 2)
        for x in (inner, outer):
            join(top, x, y, "metal2", "metal3")
            low, high = tracks.get((net, x), (y, y))
            tracks[(net, x)] = (min(low, y), max(high, y))

    # supplies run the whole spine as shields, the ports reach the row of pins between the tiers
    bottom = min(low for low, _ in tracks.values())
    ceiling = max(high for (net, _), (_, high) in tracks.items() if net != "vss")
    for (net, x), (low, high) in tracks.items():
        if net in ("vss", "vdd"):
            above, below = x in UPPER[net], x in LOWER[net]
            low = bottom if below else 0.8
            high = max(high, ceiling) if above else -0.8
        elif net in PORTS:
            low, high = min(low, 0.3), max(high, -0.3)
        if high - low < 0.6:
            low, high = low - 0.3, high + 0.3
        tracks[(net, x)] = (low, high)

    # tracks that share a slot must not meet
    by_slot = {}
    for (net, x), span in tracks.items():
        by_slot.setdefault(round(x, 3), []).append((span, net))
    for x, spans in by_slot.items():
        spans.sort()
        for (one, first), (other, second) in zip(spans, spans[1:]):
            if one[1] + 0.4 > other[0]:
                raise ValueError(f"tracks {first} and {second} meet at x = {x}")

    # Under a plate every track but ground climbs to metal4, so the clock buses below cross nothing but ground.
    pieces = []
    for (net, x), (low, high) in tracks.items():
        segments = [(low, high)]
        if net == "vss":
            for cx, y0, y1 in cuts:
                if abs(cx - x) < 0.01:
                    segments = [piece for lo, hi in segments for piece in ((lo, y0), (y1, hi)) if piece[1] > piece[0]]
        else:
            for y0, y1 in plates:
                if abs(x) < PLATE_HALF and low < y0 and high > y1:
                    segments = [(low, y0 - 0.45), (y1 + 0.45, high)]
                    rect(top, "metal4", x - TRACK_WIDTH / 2, y0 - 0.65, x + TRACK_WIDTH / 2, y1 + 0.65)
                    for y in (y0 - 0.45, y1 + 0.45):
                        via(top, x, y, "Metal3", "Metal4")
        for lo, hi in segments:
            rect(top, "metal3", x - TRACK_WIDTH / 2, lo, x + TRACK_WIDTH / 2, hi)
        pieces.append((net, x, segments))
    for y0, y1 in plates:
        rect(top, "metal3", -PLATE_HALF, y0, PLATE_HALF, y1)

    for net in PORTS:
        side = sum(tiers[net])
        y0, y1 = (0.3, 1.3) if side > 0 else (-1.3, -0.3) if side < 0 else (-0.5, 0.5)
        x = min(x for (name, x), (low, high) in tracks.items() if name == net and low <= y0 and high >= y1)
        rect(top, "metal3_pin", x - TRACK_WIDTH / 2, y0, x + TRACK_WIDTH / 2, y1)
        top.shapes(layer("metal3_pin")).insert(db.DText(net, db.DTrans(db.DVector(x, (y0 + y1) / 2))))
    for net, label in LABELS.items():
        x = min(x for name, x in tracks if name == net)
        segments = next(segments for name, at, segments in pieces if name == net and at == x)
        lo, hi = max(segments, key=lambda piece: piece[1] - piece[0])
        top.shapes(layer("metal3_text")).insert(db.DText(label, db.DTrans(db.DVector(x, (lo + hi) / 2))))

    # no fill over the array and the virtual grounds
    for net in ("vgp", "vgn"):
        for (name, x), (low, high) in tracks.items():
            if name == net:
                quiet.append(db.DBox(x - 1.0, low - 1.0, x + 1.0, high + 1.0))
    for box in quiet:
        no_fill(top, db.DBox(*(round(value, 2) for value in (box.left, box.bottom, box.right, box.top))))
    return top, marks


_, marks = int1()
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/int1.gds")
with open("build/layout/int1_marks.json", "w") as stream:
    json.dump([(name, [box.left, box.bottom, box.right, box.top]) for name, box in marks], stream)
