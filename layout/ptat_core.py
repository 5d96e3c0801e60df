#!/usr/bin/env python3
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from filter_core import (ACTIV, CONT, M1, M2, M3, M4, M5, POLY, VIA1, VIA2, VIA3, Device, Kit, Pin,  # noqa: E402
                         Router, Row, box, mos, pin_trunks, place_stack, size_name, snap,
                         stack_height, tap, via_array, write)

PSD = (14, 0)
VIA4 = (66, 0)
M5_PIN = (67, 2)
# instance names for scripts/check_matching.py, on a layer that no mask or extraction reads
TEXT = (63, 0)
NPN_LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                           "sg13g2_pr.gds")

# device sizes: w and l in um, and fingers (segments for a resistor)
SIZES = {
    "xm1": (32.0, 4.0, 4),
    "xm2": (32.0, 4.0, 4),
    "xm5": (32.0, 8.0, 8),
    "xm6": (32.0, 8.0, 8),
    "xm9": (8.0, 8.0, 2),
    "xm7": (20.0, 1.0, 4),
    "xm8": (20.0, 1.0, 4),
    "xm10": (5.0, 1.0, 1),
    "xr1": (1.0, 9.0, 4),
    "xrb": (0.5, 16.0, 5),
    "xcy": (24.0, 18.0, 2),
    "xcx": (12.0, 12.0, 1),
    "xmie1": (0.6, 0.45, 1),
    "xmie2": (0.3, 0.45, 1),
    "xmid1": (0.6, 0.45, 1),
    "xmid2": (0.3, 0.45, 1),
    "xmoffy": (0.6, 0.45, 1),
    "xmoffa": (0.3, 0.45, 1),
    "xmsp1": (0.3, 200.0, 1),
    "xmsp2": (0.3, 200.0, 1),
    "xmss": (1.0, 1.0, 1),
    "xmsr": (0.3, 1.0, 1),
    "xmstart": (0.3, 4.0, 1),
}

# common-centroid rows of equal units, D a dummy at each end; each unit's strips and gate
MIRROR = "D A B A B C B A B A D"
MIRROR_UNITS = {"A": ("xm5", "vdd", "pb", "c1"), "B": ("xm6", "vdd", "pb", "c2"), "C": ("xm9", "vdd", "pb", "c3")}
PAIR = "D A B B A D"
PAIR_UNITS = {"A": ("xm1", "vbe1", "a", "a"), "B": ("xm2", "rtop", "a", "pc")}

# npn13G2 units by instance name, top row first
ARRAY = [
    "xq2a xq2b xq2c",
    "xq2d xq1 xq2e",
    "xq2f xq2g xq2h",
]
NPN_PITCH_X = 6.7
NPN_PITCH_Y = 7.11
# collector-base stack of a unit, up to Metal4, beside its emitter
STACK_X = 1.8
STACK_Y = 1.9

# ports labelled on their trunks; vbe1 and vbe2 are labelled where their tracks reach the left edge
TRUNK_PORTS = ["vdd", "vss", "en", "ibias", "pb", "pc"]
TRUNK_ORDER = ["vss", "vbe1", "vbe2", "vdd", "en", "enb", "end", "pb", "pc", "a", "c1", "c2", "c3", "ibias", "rtop",
               "s", "s1"]
TRUNK_WIDTH = {"vss": 2.2, "vdd": 2.2}


def finger_width(name):
    w, _, fingers = SIZES[name]
    return w / fingers


def device(kit, kind, name, strip_a, gate, strip_b):
    w, l, fingers = SIZES[name]
    return mos(kit, kind, w, l, fingers, strip_a, gate, strip_b)


def unit_row(kit, kind, pattern, units):
    # each device split evenly over its letters, the dummies sized as the first device's units and on the rail
    letters = pattern.split()
    sizes = {}
    for letter, (name, *_) in units.items():
        w, l, fingers = SIZES[name]
        count = letters.count(letter)
        sizes[letter] = (w / count, l, fingers // count)
    sizes["D"] = sizes[min(units)]
    rail = "vdd" if kind == "p" else "vss"
    devices = []
    for letter in letters:
        name, *nets = units[letter] if letter != "D" else (None, rail, rail, rail)
        unit = mos(kit, kind, *sizes[letter], *nets)
        unit.name = name
        devices.append(unit)
    return devices


def label_fingers(kit, top, row):
    # each finger of a named unit carries its device's name at the centre of its channel
    for unit, x in row.placed:
        if getattr(unit, "name", None):
            shapes = kit.cells[unit.cell.name][1]
            activ = shapes[ACTIV][0]
            for finger in shapes[POLY]:
                centre = (x + (finger[0] + finger[2]) / 2, row.y0 + (activ[1] + activ[3]) / 2)
                top.add(gdstk.Label(unit.name, (snap(centre[0]), snap(centre[1])), layer=TEXT[0], texttype=TEXT[1]))


class Beside(Row):
    # rows side by side at one height, each with its own well

    def __init__(self, rows, gap=4.0):
        super().__init__(rows, gap=gap)
        self.rows = rows

    def place(self, top, x0, y0):
        self.x0, self.y0 = x0, y0
        x = x0
        for row in self.rows:
            row.place(top, x, y0)
            x += row.width + self.gap

    def nets(self, direction):
        return sorted({net for row in self.rows for net in row.nets(direction)})

    def pins(self, direction):
        return [pin for row in self.rows for pin in row.pins(direction)]


class ResistorRow(Row):
    # rppd segments on the substrate, with no thick oxide around them

    def place(self, top, x0, y0):
        self.place_devices(top, x0, y0)

        # series joints between neighbouring segments, on Metal1 at their heads
        ends = {}
        for pin in self.pins("local"):
            ends.setdefault(pin.net, []).append(pin)
        for net, pins in ends.items():
            if len(pins) != 2:
                raise SystemExit("series joint %s has %d ends" % (net, len(pins)))
            first, second = sorted(pins, key=lambda pin: pin.x0)
            box(top, M1, first.x0, first.y - 0.15, second.x1, first.y + 0.15)


def resistor(kit, w, l, top_net, bottom_net, joints=()):
    # a joint joins its neighbour at the head, every other net goes to the router
    cell, shapes = kit.cell("rppd_w%s_l%s" % (size_name(w), size_name(l)), "rppd", {"w": "%gu" % w, "l": "%gu" % l})
    heads = sorted(shapes[M1], key=lambda head: head[1])
    pins = []
    for head, net, direction in ((heads[0], bottom_net, "down"), (heads[1], top_net, "up")):
        middle = (head[0] + head[2]) / 2
        if net in joints:
            pins.append(Pin(head[0], head[2], (head[1] + head[3]) / 2, net, "local"))
        else:
            pins.append(Pin(middle - 0.15, middle + 0.15, head[1] if direction == "down" else head[3], net, direction))
    return Device(cell, w, heads[1][3], pins)


def resistor_row(kit, name, first, last):
    # equal segments in series from first to last, turned alternately, with a dummy at each end
    w, l, segments = SIZES[name]
    joints = ["%s_%d" % (name, k) for k in range(1, segments)]
    nets = [first] + joints + [last]
    devices = [resistor(kit, w, l, "vss", "vss")]
    for k in range(segments):
        ends = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
        devices.append(resistor(kit, w, l, *ends, joints=joints))
    devices.append(resistor(kit, w, l, "vss", "vss"))
    return devices


def along_tie(kit, dev, net):
    # an ntap strip along the top of a long device, so that every part of it lies within reach of a tie (LU.a)
    name = "%s_tied" % dev.cell.name
    if name not in kit.cells:
        length = dev.width - 2.0
        strip, shapes = kit.cell("ntap1_w%s" % size_name(length), "ntap1", {"w": "%gu" % length, "l": "1u"})
        cell = gdstk.Cell(name)
        cell.add(gdstk.Reference(dev.cell), gdstk.Reference(strip, (1.0, dev.height + 1.0)))
        kit.library.add(cell)
        kit.cells[name] = (cell, shapes)
    cell, shapes = kit.cells[name]
    metal = shapes[M1][0]
    x = 1.0 + (metal[0] + metal[2]) / 2
    pin = Pin(x - 0.15, x + 0.15, dev.height + 1.0 + metal[3], net, "up")
    return Device(cell, dev.width, dev.height + 2.0, dev.pins + [pin])


def tied(groups, tie):
    # a tie before, between and after the groups
    devices = [tie()]
    for group in groups:
        devices += list(group) + [tie()]
    return devices


def split(kit, kind, name, strip_a, gate, strip_b):
    # one device for each finger, for ties between them
    w, l, fingers = SIZES[name]
    return [[mos(kit, kind, w / fingers, l, 1, strip_a, gate, strip_b)] for _ in range(fingers)]


def rows(kit):
    def p(*args):
        return device(kit, "p", *args)

    def n(*args):
        return device(kit, "n", *args)

    def ntaps(height, net):
        return lambda: tap(kit, "ntap", height, net)

    def ptaps(height):
        return lambda: tap(kit, "ptap", height, "vss")

    # start-up pull-up, two long devices in series
    pullup_top = Row([along_tie(kit, p("xmsp1", "vdd", "enb", "s1"), "vdd")], well="vdd")
    pullup_bottom = Row([along_tie(kit, p("xmsp2", "s1", "enb", "s"), "vdd")], well="vdd")

    # pmos mirror
    mirror = Row(tied([[unit] for unit in unit_row(kit, "p", MIRROR, MIRROR_UNITS)],
                      ntaps(finger_width("xm5"), "vdd")), well="vdd")

    # cascodes in wells of their own, then the gate-line capacitors, clamp and enable inverters
    cascodes = [
        Row(tied([[p("xm7", "c1", "pc", "a")]], ntaps(finger_width("xm7"), "c1")), well="c1"),
        Row(tied([[p("xm8", "c2", "pc", "pb")]], ntaps(finger_width("xm8"), "c2")), well="c2"),
        Row(tied([[p("xm10", "c3", "pc", "ibias")]], ntaps(finger_width("xm10"), "c3")), well="c3"),
        Row(tied(split(kit, "p", "xcy", "vdd", "pb", "vdd") + split(kit, "p", "xcx", "vdd", "pc", "vdd")
                 + [[p("xmoffy", "vdd", "end", "pb"), p("xmie1", "vdd", "en", "enb"), p("xmid1", "vdd", "enb", "end")]],
                 ntaps(max(finger_width("xcy"), finger_width("xcx")), "vdd")), well="vdd"),
    ]

    # nmos pair, then clamp, enable inverters and the rest of the start-up leg
    clamp = [n("xmoffa", "vss", "enb", "a"), n("xmie2", "vss", "en", "enb"), n("xmid2", "vss", "enb", "end")]
    startup = [n("xmss", "vss", "vbe1", "s"), n("xmsr", "vss", "enb", "s"), n("xmstart", "vss", "s", "pb")]
    pair = Row(tied([[unit] for unit in unit_row(kit, "n", PAIR, PAIR_UNITS)] + [clamp, startup],
                    ptaps(finger_width("xm1"))))

    # ptat resistor and cascode bias resistor
    resistors = ResistorRow(resistor_row(kit, "xr1", "rtop", "vbe2") + resistor_row(kit, "xrb", "pb", "pc"))
    return [pullup_top, pullup_bottom, mirror, Beside(cascodes + [pair, resistors])]


def npn_unit(library):
    # the kit's fixed npn13G2 with its collector joined to its base and stacked up to Metal4
    kit_cells = gdstk.read_gds(NPN_LIBRARY).cells
    npn = next(cell for cell in kit_cells if cell.name == "npn13G2")
    library.add(npn, *npn.dependencies(True))
    unit = gdstk.Cell("npn13G2_unit")
    unit.add(gdstk.Reference(npn))

    # collector to base on both sides of the emitter strip
    for side in (-1, 1):
        box(unit, M1, side * 0.57, -1.26, side * 0.95, 1.25)

    # collector-base stack
    x, y = STACK_X, STACK_Y
    box(unit, M1, 0.57, 1.01, x + 0.5, y + 0.5)
    for layer in (M2, M3, M4):
        box(unit, layer, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for cut in (VIA1, VIA2, VIA3):
        via_array(unit, cut, x, y, 0.19, 0.22, 2, 2)
    library.add(unit)
    return unit


def tie_ring(top, x0, y0, x1, y1, width=0.78):
    # contacted ptap ring with its inner edge at (x0, y0, x1, y1)
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for left, bottom, right, upper in sides:
        box(top, ACTIV, left, bottom, right, upper)
        box(top, PSD, left - 0.03, bottom - 0.03, right + 0.03, upper + 0.03)
        box(top, M1, left + 0.14, bottom + 0.14, right - 0.14, upper - 0.14)
    half = width / 2
    for y in (y0 - half, y1 + half):
        count = int((x1 - x0 + 2 * width - 0.6) // 0.36)
        via_array(top, CONT, (x0 + x1) / 2, y, 0.16, 0.20, count, 1)
    for x in (x0 - half, x1 + half):
        count = int((y1 - y0 - 0.6) // 0.36)
        via_array(top, CONT, x, (y0 + y1) / 2, 0.16, 0.20, 1, count)


def npn_array(library, top, router, x_centre, y_centre, left_edge):
    # units abutted at the least pitch, a tie ring around them and the vbe tracks out to the left edge
    unit = npn_unit(library)
    names = [row.split() for row in ARRAY]
    emitters = {}
    places = {}
    for r, row in enumerate(names):
        for c, name in enumerate(row):
            x = x_centre + (c - 1) * NPN_PITCH_X
            y = y_centre + (1 - r) * NPN_PITCH_Y
            top.add(gdstk.Reference(unit, (snap(x), snap(y))))
            top.add(gdstk.Label(name, (snap(x), snap(y)), layer=TEXT[0], texttype=TEXT[1]))
            emitters[name] = (x, y)
            places[name] = (r, c)
    stacks = {name: (x + STACK_X, y + STACK_Y) for name, (x, y) in emitters.items()}

    # tie ring 1 um outside the units' Activ
    half_x = 1.5 * NPN_PITCH_X - 0.2
    inner = (x_centre - half_x - 1.0, y_centre - NPN_PITCH_Y - 3.13 - 1.0,
             x_centre + half_x + 1.0, y_centre + NPN_PITCH_Y + 3.58 + 1.0)
    tie_ring(top, *inner)
    ring_bottom = snap(inner[1] - 0.39)
    ring_top = snap(inner[3] + 0.39)

    # vss bus: a Metal3 column over each column of units, tied to the ring and to Metal4 bars at both ends
    right = inner[2] + 0.78 + 3.5
    for c in range(3):
        x = x_centre + (c - 1) * NPN_PITCH_X
        box(top, M3, x - 1.0, ring_bottom - 0.5, x + 1.0, ring_top + 0.5)
    for y in (ring_bottom, ring_top):
        for c in range(3):
            x = x_centre + (c - 1) * NPN_PITCH_X
            box(top, M2, x - 0.5, y - 0.3, x + 0.5, y + 0.3)
            via_array(top, VIA1, x, y, 0.19, 0.22, 2, 1)
            via_array(top, VIA2, x, y, 0.19, 0.22, 2, 1)
            via_array(top, VIA3, x, y, 0.19, 0.22, 2, 2)
        box(top, M4, x_centre - NPN_PITCH_X - 1.0, y - 0.75, right, y + 0.75)
        router.strap("vss", y, right, "m4")

    # each emitter's Metal2 straight up to the column above it
    for name, (x, y) in emitters.items():
        via_array(top, VIA2, x, y, 0.19, 0.22, 2, 2)

    # vbe2 on Metal4 along each row of units, the rows joined outside the ring; q1's row is cut around it
    joiner = inner[2] - x_centre + 0.78 + 1.5
    for row in names:
        y = stacks[row[0]][1]
        spans = [(x_centre - joiner - 0.5, x_centre + joiner + 0.5)]
        if "xq1" in row:
            q1 = stacks["xq1"][0]
            spans = [(spans[0][0], q1 - NPN_PITCH_X + 0.5), (q1 + NPN_PITCH_X - 0.5, spans[0][1])]
        for x0, x1 in spans:
            if x1 > x0:
                box(top, M4, x0, y - 0.5, x1, y + 0.5)
    ys = [stacks[row[0]][1] for row in names]
    for side in (-1, 1):
        x = x_centre + side * joiner
        box(top, M4, x - 0.5, min(ys) - 0.5, x + 0.5, max(ys) + 0.5)

    # vbe1 from q1 and vbe2 from its neighbour in the column, on parallel Metal5 tracks of equal length
    r, c = places["xq1"]
    neighbour = names[r - 1 if r > 0 else r + 1][c]
    end = joiner + 2.0
    for net, (x, y) in (("vbe1", stacks["xq1"]), ("vbe2", stacks[neighbour])):
        box(top, M5, left_edge, y - 0.5, x_centre + end + 0.5, y + 0.5)
        via_array(top, VIA4, x, y, 0.19, 0.22, 2, 2)
        via_array(top, VIA4, x_centre + end, y, 0.19, 0.22, 2, 2)
        box(top, M4, x_centre + end - 0.5, y - 0.75, x_centre + end + 0.5, y + 0.75)
        router.strap(net, y, x_centre + end, "m4")
        box(top, M5_PIN, left_edge, y - 0.5, left_edge + 1.0, y + 0.5)
        top.add(gdstk.Label(net, (snap(left_edge + 0.5), snap(y)), layer=M5_PIN[0], texttype=M5_PIN[1]))
    return x_centre + end + 1.5


def build(gds_path):
    library = gdstk.Library("ptat_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("ptat_core")
    library.add(top)
    kit = Kit(library)
    router = Router(top)

    # rows from the top down, with the channels between them
    stack = rows(kit)
    height = stack_height(stack)

    # array on the left, vertically centred on the rows, with room for the vbe2 joiner and the pins beside it
    x_centre = 1.5 * NPN_PITCH_X + 6.0
    y_centre = snap(height / 2)
    array_right = npn_array(library, top, router, x_centre, y_centre, 0.0)
    trunk_x = array_right + 2.0
    rows_x = trunk_x + sum(TRUNK_WIDTH.get(net, 1.0) + 1.4 for net in TRUNK_ORDER) + 4.0

    place_stack(top, router, stack, rows_x, height)
    for row in stack:
        for part in getattr(row, "rows", [row]):
            label_fingers(kit, top, part)

    pin_trunks(top, router.trunks(TRUNK_ORDER, trunk_x, TRUNK_WIDTH), TRUNK_PORTS, 0.9)
    write(library, top, gds_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ptat_core.gds")
