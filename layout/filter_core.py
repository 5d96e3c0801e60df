#!/usr/bin/env python3
import os
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
TGO = (44, 0)
M1 = (8, 0)
VIA1 = (19, 0)
M2 = (10, 0)
VIA2 = (29, 0)
M3 = (30, 0)
VIA3 = (49, 0)
M4 = (50, 0)
VIA4 = (66, 0)
M5 = (67, 0)
TOPVIA1 = (125, 0)
TM1 = (126, 0)
TOPVIA2 = (133, 0)
TM2 = (134, 0)
M3_PIN = (30, 2)

GRID = 0.005
UNIT = 57.68
PORTS = ["vdd", "vss", "en", "vbe1", "vbe2", "vcm", "ibias", "p1", "p1e", "p2", "p2e", "rst", "out", "outfb", "vg"]


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via_array(cell, layer, x_centre, y_centre, size, space, columns, rows):
    x0 = x_centre - (columns * size + (columns - 1) * space) / 2
    y0 = y_centre - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def size_name(value):
    return ("%g" % value).replace(".", "p")


class Kit:
    # the kit's pcells, each generated once and copied into a gdstk cell

    def __init__(self, library):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.library = library
        self.cells = {}

    def cell(self, name, pcell, params):
        if name in self.cells:
            return self.cells[name]
        source = self.layout.create_cell(pcell, "SG13_dev", params)
        target = gdstk.Cell(name)
        shapes = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            region = kdb.Region(source.begin_shapes_rec(index))
            if region.is_empty():
                continue
            for polygon in region.each():
                points = [(p.x * 0.001, p.y * 0.001) for p in polygon.to_simple_polygon().each_point()]
                target.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            if info.datatype == 0:
                shapes[(info.layer, 0)] = [(b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
                                           for b in (p.bbox() for p in region.merged().each())]
        self.library.add(target)
        self.cells[name] = (target, shapes)
        return self.cells[name]


class Pin:
    def __init__(self, x0, x1, y, net, direction):
        self.x0, self.x1, self.y, self.net, self.direction = x0, x1, y, net, direction

    def moved(self, dx, dy):
        return Pin(self.x0 + dx, self.x1 + dx, self.y + dy, self.net, self.direction)


class Device:
    def __init__(self, cell, width, height, pins):
        self.cell, self.width, self.height, self.pins = cell, width, height, pins


def mos(kit, kind, w, l, ng, strip_a, gate, strip_b):
    # even diffusion strips go to strip_a, odd ones to strip_b, the gate to a poly strap under the fingers
    pcell = "nmosHV" if kind == "n" else "pmosHV"
    name = "%s_w%s_l%s_ng%d" % (pcell.lower(), size_name(w), size_name(l), ng)
    pcell_cell, shapes = kit.cell(name, pcell, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng})
    strips = sorted(shapes[M1])
    fingers = sorted(shapes[POLY])
    centres = [(f[0] + f[2]) / 2 for f in fingers]

    strapped = name + "_strap"
    if strapped in kit.cells:
        cell = kit.cells[strapped][0]
    else:
        cell = gdstk.Cell(strapped)
        cell.add(gdstk.Reference(pcell_cell))

        # gate strap
        box(cell, POLY, fingers[0][0], -0.80, fingers[-1][2], -0.15)
        contacts = min(4, max(1, int((fingers[0][2] - fingers[0][0] + 0.06) // 0.36)))
        for x in centres:
            via_array(cell, CONT, x, -0.56, 0.16, 0.20, contacts, 1)
        reach = max(0.2, (contacts * 0.36 - 0.20) / 2 + 0.07)
        box(cell, M1, min(centres) - reach, -0.71, max(centres) + reach, -0.41)
        kit.library.add(cell)
        kit.cells[strapped] = (cell, shapes)

    pins = [Pin(s[0], s[2], s[3], strip_a if i % 2 == 0 else strip_b, "up") for i, s in enumerate(strips)]
    middle = centres[len(centres) // 2]
    pins.append(Pin(middle - 0.08, middle + 0.08, -0.71, gate, "down"))
    return Device(cell, shapes[ACTIV][0][2], max(s[3] for s in strips), pins)


def tap(kit, kind, height, net):
    # a ptap1 or ntap1 strip as tall as its row; ntap1 is 1 um wide for NBL.a
    if kind == "ptap":
        cell, shapes = kit.cell("ptap1_l%s" % size_name(height), "ptap1", {"w": "0.78u", "l": "%gu" % height})
    else:
        cell, shapes = kit.cell("ntap1_l%s" % size_name(height), "ntap1", {"w": "1u", "l": "%gu" % height})
    metal = shapes[M1][0]
    x = (metal[0] + metal[2]) / 2
    return Device(cell, shapes[ACTIV][0][2], height, [Pin(x - 0.15, x + 0.15, metal[3], net, "up")])


class Row:
    def __init__(self, devices, well=None, gap=1.2):
        self.devices, self.well, self.gap = devices, well, gap
        self.placed = []
        self.x0 = self.y0 = 0.0

    @property
    def height(self):
        return max(d.height for d in self.devices)

    @property
    def width(self):
        return sum(d.width for d in self.devices) + self.gap * (len(self.devices) - 1)

    @property
    def top_edge(self):
        return self.y0 + self.height

    @property
    def bottom_edge(self):
        return self.y0 - 0.71

    def place_devices(self, top, x0, y0):
        self.x0, self.y0 = x0, y0
        x = x0
        for device in self.devices:
            top.add(gdstk.Reference(device.cell, (snap(x), snap(y0))))
            self.placed.append((device, x))
            x += device.width + self.gap

    def place(self, top, x0, y0):
        self.place_devices(top, x0, y0)
        if self.well is not None:
            box(top, NWELL, x0 - 0.62, y0 - 0.62, x0 + self.width + 0.62, y0 + self.height + 0.62)
        box(top, TGO, x0 - 0.7, y0 - 1.2, x0 + self.width + 0.7, y0 + self.height + 0.7)

    def nets(self, direction):
        return sorted({pin.net for device in self.devices for pin in device.pins if pin.direction == direction})

    def pins(self, direction):
        return [pin.moved(x, self.y0) for device, x in self.placed for pin in device.pins
                if pin.direction == direction]


TRACK_PITCH = 0.9
TRACK_WIDTH = 0.5


def channel_nets(row_above, row_below):
    return (row_above.nets("down") if row_above else []), (row_below.nets("up") if row_below else [])


def channel_height(row_above, row_below):
    upper, lower = channel_nets(row_above, row_below)
    return 0.8 + len(upper) * TRACK_PITCH + 1.0 + len(lower) * TRACK_PITCH + 0.8


def stack_height(rows):
    # rows one under another with a routing channel above, between and below them
    height, above = 0.0, None
    for row in rows:
        height += channel_height(above, row) + row.height + 0.71
        above = row
    return height + channel_height(above, None)


def place_stack(top, router, rows, x, y):
    # from y down: each row under the channel that joins it to the row above
    above = None
    for row in rows:
        y -= channel_height(above, row) + row.height
        row.place(top, x, y)
        router.channel(above, row)
        above = row
        y = row.bottom_edge
    router.channel(above, None)


def pin_trunks(top, trunks, nets, length):
    # a Metal3 pin with its label at the top end of each port's trunk
    for net in nets:
        x, _, y1, width = trunks[net]
        box(top, M3_PIN, x - width / 2, y1 - length, x + width / 2, y1)
        top.add(gdstk.Label(net, (snap(x), snap(y1 - length / 2)), layer=M3_PIN[0], texttype=M3_PIN[1]))


def write(library, top, gds_path):
    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    library.write_gds(gds_path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print("%s area = %.0f um2 (%.1f x %.1f um)" % (top.name, (x1 - x0) * (y1 - y0), x1 - x0, y1 - y0))


class Router:
    # horizontal buses in the channels between rows, joined by vertical Metal3 trunks left of the rows

    def __init__(self, top):
        self.top = top
        self.buses = []

    def channel(self, row_above, row_below):
        # gates of the row above on the upper tracks, drains and sources of the row below on the lower ones
        upper, lower = channel_nets(row_above, row_below)
        for index, net in enumerate(upper):
            y = row_above.bottom_edge - 0.8 - TRACK_PITCH / 2 - index * TRACK_PITCH
            self.stubs([p for p in row_above.pins("down") if p.net == net], y)
        for index, net in enumerate(lower):
            y = row_below.top_edge + 0.8 + TRACK_PITCH / 2 + index * TRACK_PITCH
            self.stubs([p for p in row_below.pins("up") if p.net == net], y)

    def stubs(self, pins, y):
        for pin in pins:
            x = (pin.x0 + pin.x1) / 2
            half = max((pin.x1 - pin.x0) / 2, 0.08)
            box(self.top, M1, x - half, pin.y, x + half, y + (0.15 if pin.y < y else -0.15))
            box(self.top, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            box(self.top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.buses.append((pins[0].net, y, max(p.x1 for p in pins) + 0.3, "m2"))

    def strap(self, net, y, x_end, kind):
        self.buses.append((net, y, x_end, kind))

    def trunks(self, order, x_start, widths):
        nets = {}
        for net, y, x_end, kind in self.buses:
            nets.setdefault(net, []).append((y, x_end, kind))
        missing = set(nets) - set(order)
        if missing:
            raise SystemExit("nets without a trunk: %s" % ", ".join(sorted(missing)))
        placed = {}
        x = x_start
        for net in order:
            width = widths.get(net, 1.0)
            if net in nets:
                x_centre = x + width / 2
                ys = [y for y, _, _ in nets[net]]
                y0, y1 = min(ys) - 1.2, max(ys) + 1.2 + (4.0 if net in PORTS else 0.0)
                box(self.top, M3, x_centre - width / 2, y0, x_centre + width / 2, y1)
                placed[net] = (x_centre, y0, y1, width)
                for y, x_end, kind in nets[net]:
                    self.drop(x_centre, y, x_end, kind, width)
            x += width + 1.4
        return placed

    def drop(self, x, y, x_end, kind, width):
        if kind == "m2":
            box(self.top, M2, x - 0.3, y - TRACK_WIDTH / 2, x_end, y + TRACK_WIDTH / 2)
            box(self.top, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        elif kind == "m1":
            box(self.top, M1, x - 0.3, y - 0.25, x_end, y + 0.25)
            box(self.top, M2, x - 0.3, y - 0.25, x + 0.3, y + 0.25)
            box(self.top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(self.top, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        elif kind == "m4":
            box(self.top, M4, x_end, y - 0.75, x + width / 2, y + 0.75)
            via_array(self.top, VIA3, x, y, 0.19, 0.22, 2, 3)
        elif kind == "tm2":
            box(self.top, TM2, x_end, y - 1.2, x + 1.2, y + 1.2)
            for layer in (TM1, M5, M4):
                box(self.top, layer, x - 1.1, y - 1.1, x + 1.1, y + 1.1)
            box(self.top, TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            via_array(self.top, TOPVIA1, x, y, 0.42, 0.42, 2, 2)
            via_array(self.top, VIA4, x, y, 0.19, 0.22, 3, 3)
            via_array(self.top, VIA3, x, y, 0.19, 0.22, 2, 3)


# capacitor array, top row first
ARRAY = [
    "D C D D C D",
    "C C C C C C",
    "C 1 2 1 2 C",
    "C 2 1 2 1 C",
    "C C C C C C",
    "D C D D C D",
]
TOP_NET = {"1": "c1t", "2": "c2t", "C": "vg", "D": None}
BOTTOM_NET = {"1": "c1b", "2": "c2b", "C": "outfb", "D": "vss"}
TM2_PITCH = 5.0
M4_PITCH = 2.5


def mim_array(kit, top, router, x0, y0):
    cell, _ = kit.cell("cmim_57p68", "cmim", {"w": "57.68u", "l": "57.68u"})
    rows = [r.split() for r in reversed(ARRAY)]
    pitch = UNIT + 1.2 + 2.0

    # channel k lies under unit row k and holds its top-plate buses above the bottom-plate buses of row k - 1
    tops = [sorted({TOP_NET[c] for c in row if TOP_NET[c]}) for row in rows] + [[]]
    bottoms = [[]] + [sorted({BOTTOM_NET[c] for c in row}) for row in rows]
    heights = [3.0 + len(tops[k]) * TM2_PITCH + 3.0 + len(bottoms[k]) * M4_PITCH + 1.5 for k in range(7)]
    # channels are mirrored about the centre so that the units keep a common centroid
    heights = [max(heights[k], heights[6 - k]) for k in range(7)]

    channel_y = []
    row_y = []
    y = y0
    for k in range(7):
        channel_y.append(y)
        y += heights[k]
        if k < 6:
            row_y.append(y + 0.6)
            y += UNIT + 1.2
    array_top = y
    array_right = x0 + 6 * pitch - 2.0

    def top_track(k, net):
        return channel_y[k] + heights[k] - 3.0 - TM2_PITCH / 2 - tops[k].index(net) * TM2_PITCH

    def bottom_track(k, net):
        return channel_y[k] + 1.5 + M4_PITCH / 2 + bottoms[k].index(net) * M4_PITCH

    for r, row in enumerate(rows):
        for c, kind in enumerate(row):
            unit_x = x0 + 0.6 + c * pitch
            unit_y = row_y[r]
            x = unit_x + UNIT / 2
            top.add(gdstk.Reference(cell, (snap(unit_x), snap(unit_y))))

            if TOP_NET[kind]:
                y = top_track(r, TOP_NET[kind])
                box(top, TM1, x - 1.1, y - 1.1, x + 1.1, unit_y + 2.0)
                box(top, TOPVIA2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            else:
                # a dummy's top plate is tied to its own bottom plate outside the MIM
                box(top, TM1, x - 1.1, unit_y - 3.4, x + 1.1, unit_y + 2.0)
                box(top, M5, x - 1.1, unit_y - 3.4, x + 1.1, unit_y)
                via_array(top, TOPVIA1, x, unit_y - 2.5, 0.42, 0.42, 2, 1)

            y = bottom_track(r + 1, BOTTOM_NET[kind])
            box(top, M5, x - 1.0, unit_y + UNIT, x + 1.0, y + 0.75)
            via_array(top, VIA4, x, y, 0.19, 0.22, 3, 3)

    first = x0 + 0.6 + UNIT / 2
    for k in range(7):
        for net in tops[k]:
            y = top_track(k, net)
            box(top, TM2, first - 1.2, y - 1.2, array_right, y + 1.2)
            router.strap(net, y, array_right, "tm2")
        for net in bottoms[k]:
            y = bottom_track(k, net)
            box(top, M4, first - 1.0, y - 0.75, array_right, y + 0.75)
            router.strap(net, y, array_right, "m4")
    return array_right, array_top


# sampling switches: name, w, drain, gate, source
SWITCHES = [
    ("xs1", 2.0, "vbe1", "p1", "c1b"),
    ("xs2", 2.0, "vbe2", "p2", "c1b"),
    ("xsr4", 0.3, "vcm", "rst", "c1b"),
    ("xs3", 2.2, "vcm", "p1e", "c1t"),
    ("xs4", 2.2, "vg", "p2e", "c1t"),
    ("xd1", 0.6, "c1t", "p2", "c1t"),
    ("xsr3", 0.3, "vcm", "rst", "c1t"),
    ("xsr1", 1.0, "vcm", "rst", "vg"),
    ("xsr2", 1.0, "vcm", "rst", "outfb"),
    ("xsr5", 0.3, "vcm", "rst", "c2t"),
    ("xd2", 1.0, "c2t", "p2", "c2t"),
    ("xs5", 2.2, "vcm", "p1e", "c2t"),
    ("xs6", 2.2, "vg", "p2e", "c2t"),
    ("xs7", 2.2, "c2t", "p1", "c2b"),
    ("xs8", 2.2, "outfb", "p2", "c2b"),
    ("xsr6", 0.3, "vcm", "rst", "c2b"),
]


def switch_row(kit):
    return Row([mos(kit, "n", w, 0.45, 1, drain, gate, source) for _, w, drain, gate, source in SWITCHES], gap=1.4)


def switch_tie_row(kit, top, router, row, y):
    # the only substrate ties within 20 um of the switches (LU.b)
    cell, shapes = kit.cell("ptap1_switch_ties", "ptap1", {"w": "%gu" % (row.width + 2.0), "l": "0.78u"})
    x = row.x0 - 1.0
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))
    metal = shapes[M1][0]
    router.strap("vss", y + (metal[1] + metal[3]) / 2, x + metal[2], "m1")


def ota_rows(kit):
    def n(*args):
        return mos(kit, "n", *args)

    def p(*args):
        return mos(kit, "p", *args)

    def ntap(height, net):
        return tap(kit, "ntap", height, net)

    def ptap(height):
        return tap(kit, "ptap", height, "vss")

    # input pair in A B | A B | B A | B A, in its own well at the tail
    def a():
        return p(160.0, 1.0, 8, "tail", "vcm", "fold1")

    def b():
        return p(160.0, 1.0, 8, "tail", "vg", "fold2")

    pair_dummy = p(40.0, 1.0, 2, "tail", "tail", "tail")
    pair = Row([ntap(20.0, "tail"), pair_dummy, a(), b(), ntap(20.0, "tail"), a(), b(), ntap(20.0, "tail"),
                b(), a(), ntap(20.0, "tail"), b(), a(), pair_dummy, ntap(20.0, "tail")], well="tail")

    # tail, output branch sources and bias
    source_dummy = p(2.0, 8.0, 1, "vdd", "vdd", "vdd")
    sources = Row([
        ntap(11.0, "vdd"), p(33.0, 8.0, 3, "vdd", "pb", "tail"), ntap(11.0, "vdd"), p(33.0, 8.0, 3, "vdd", "pb", "tail"),
        ntap(11.0, "vdd"), source_dummy, p(2.0, 8.0, 1, "vdd", "pb", "ptop1"), p(2.0, 8.0, 1, "vdd", "pb", "ptop2"),
        ntap(11.0, "vdd"), p(2.0, 8.0, 1, "vdd", "pb", "ptop2"), p(2.0, 8.0, 1, "vdd", "pb", "ptop1"), source_dummy,
        ntap(11.0, "vdd"), p(1.2, 8.0, 1, "vdd", "pb", "pb"), p(1.2, 8.0, 1, "vdd", "pb", "legc"), ntap(11.0, "vdd")],
        well="vdd")

    # pmos cascodes and power-down
    cascode_dummy = p(1.85, 1.0, 1, "vdd", "vdd", "vdd")
    cascodes = Row([
        ntap(2.0, "vdd"), cascode_dummy, p(1.85, 1.0, 1, "ptop1", "pc", "mirror"),
        p(1.85, 1.0, 1, "ptop2", "pc", "out"), p(1.85, 1.0, 1, "ptop2", "pc", "out"),
        p(1.85, 1.0, 1, "ptop1", "pc", "mirror"), cascode_dummy, ntap(2.0, "vdd"),
        p(1.1, 1.0, 1, "pb", "pc", "pc"), p(1.1, 1.0, 1, "legc", "pc", "nc"), p(1.0, 0.45, 1, "vdd", "en", "enb"),
        p(1.0, 0.45, 1, "vdd", "en", "pb"), p(1.0, 0.45, 1, "vdd", "en", "pc"), ntap(2.0, "vdd")], well="vdd")

    # nmos cascodes, cascode bias and power-down
    fold_dummy = n(1.9, 1.0, 1, "vss", "vss", "vss")
    folding_cascodes = Row([
        ptap(1.9), fold_dummy, n(1.9, 1.0, 1, "fold1", "nc", "mirror"), n(1.9, 1.0, 1, "fold2", "nc", "out"),
        n(1.9, 1.0, 1, "fold2", "nc", "out"), n(1.9, 1.0, 1, "fold1", "nc", "mirror"), fold_dummy, ptap(1.9),
        n(0.3, 20.0, 1, "vss", "nc", "nc"), ptap(1.9), n(1.0, 0.45, 1, "vss", "en", "enb"),
        n(1.0, 0.45, 1, "vss", "enb", "ibias"), n(1.0, 0.45, 1, "vss", "enb", "nc"),
        n(1.0, 0.45, 1, "vss", "enb", "mirror"), ptap(1.9)])

    # folding mirror and bias input
    mirror_dummy = n(4.3, 8.0, 1, "vss", "vss", "vss")
    folding = Row([
        ptap(4.3), mirror_dummy, n(4.3, 8.0, 1, "vss", "mirror", "fold1"), n(4.3, 8.0, 1, "vss", "mirror", "fold2"),
        ptap(4.3), n(4.3, 8.0, 1, "vss", "mirror", "fold2"), n(4.3, 8.0, 1, "vss", "mirror", "fold1"), mirror_dummy,
        ptap(4.3), n(9.4, 8.0, 1, "vss", "ibias", "ibias"), n(2.0, 8.0, 1, "vss", "ibias", "pc"), ptap(9.4)])
    return [pair, sources, cascodes, folding_cascodes, folding]


TRUNK_ORDER = ["vss", "vg", "outfb", "c1t", "c1b", "c2t", "c2b", "vcm", "vbe1", "vbe2", "p1", "p1e", "p2", "p2e",
               "rst", "vdd", "en", "ibias", "out", "enb", "pb", "pc", "legc", "nc", "tail", "fold1", "fold2",
               "mirror", "ptop1", "ptop2"]
TRUNK_WIDTH = {"vss": 2.2, "vdd": 2.2, "vg": 2.2, "outfb": 2.2, "c1t": 2.2, "c1b": 2.2, "c2t": 2.2, "c2b": 2.2}
# clearance between the switch row and the amplifier
AMPLIFIER_GAP = 40.0


def build(gds_path):
    library = gdstk.Library("filter_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("filter_core")
    library.add(top)
    kit = Kit(library)
    router = Router(top)

    array_right, array_top = mim_array(kit, top, router, 0.0, 0.0)
    trunk_x = array_right + 4.0
    rows_x = trunk_x + sum(TRUNK_WIDTH.get(net, 1.0) + 1.4 for net in TRUNK_ORDER) + 4.0

    # switch row, gate channel, tie row, then the amplifier rows, centred on the array
    switches = switch_row(kit)
    rows = ota_rows(kit)
    gate_channel = 0.8 + len(switches.nets("down")) * TRACK_PITCH + 0.8
    stack = [channel_height(None, switches), switches.height, 0.71 + gate_channel + AMPLIFIER_GAP]
    y = (array_top + sum(stack) + stack_height(rows)) / 2

    y -= channel_height(None, switches) + switches.height
    switches.place(top, rows_x, y)
    router.channel(None, switches)
    router.channel(switches, None)
    switch_tie_row(kit, top, router, switches, switches.bottom_edge - gate_channel - 0.78)

    place_stack(top, router, rows, rows_x, switches.bottom_edge - gate_channel - AMPLIFIER_GAP)
    pin_trunks(top, router.trunks(TRUNK_ORDER, trunk_x, TRUNK_WIDTH), PORTS, 3.0)
    write(library, top, gds_path)
    print("filter_core mim_area = %.0f um2 (36 units)" % (36 * UNIT * UNIT))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/filter_core.gds")
