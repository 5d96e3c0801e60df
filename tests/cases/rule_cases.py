import math

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}

# least widths of the neighbour lines (M1.a, Mn.a, TM2.a)
NARROW_UM = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


class Drawing:
    def __init__(self, top="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))
        return path


def nplus(drawing, x, y, width=2.0, height=1.0):
    """N+ area with its nSD, lower left corner at (x, y)."""
    drawing.box(ACTIV, x, y, x + width, y + height)
    drawing.box(NSD, x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)


def ptap(drawing, x, y, size=1.0, contact=True):
    """Substrate tie in pSD, lower left corner at (x, y)."""
    drawing.box(ACTIV, x, y, x + size, y + size)
    drawing.box(PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    if contact:
        middle = size / 2
        drawing.box(CONT, x + middle - 0.08, y + middle - 0.08, x + middle + 0.08, y + middle + 0.08)


def tie_distance(path, distance, direction="x"):
    """An N+ area (2 x 1 um) whose farthest part lies distance from a tie, along x, -x, y or the diagonal."""
    drawing = Drawing()
    nplus(drawing, 0, 0)
    if direction == "x":
        ptap(drawing, distance, 0)
    elif direction == "-x":
        ptap(drawing, 2.0 - distance - 1.0, 0)
    elif direction == "y":
        ptap(drawing, 0, distance)
    elif direction == "diagonal":
        step = round(distance / math.sqrt(2), 3)
        ptap(drawing, step, step)
    else:
        raise ValueError(direction)
    return drawing.write(path)


def tie_without_contact(path):
    drawing = Drawing()
    nplus(drawing, 0, 0)
    ptap(drawing, 5.0, 0, contact=False)
    return drawing.write(path)


def tie_in_nwell(path):
    """A contacted P+ area inside an NWell is no substrate tie."""
    drawing = Drawing()
    nplus(drawing, 0, 0)
    ptap(drawing, 5.0, 0)
    drawing.box(NWELL, 4.0, -1.0, 7.0, 2.0)
    return drawing.write(path)


def nplus_in_nwell(path):
    """N+ inside an NWell (a well tie) is outside LU.b, however far the nearest substrate tie."""
    drawing = Drawing()
    nplus(drawing, 0, 0)
    ptap(drawing, 3.0, 0)
    nplus(drawing, 100.0, 0)
    drawing.box(NWELL, 99.0, -1.0, 103.0, 2.0)
    return drawing.write(path)


def long_nplus(path, length):
    """A tie 1 um left of an N+ strip of the given length, so the strip beyond 19 um is out of reach."""
    drawing = Drawing()
    ptap(drawing, -2.0, 0)
    nplus(drawing, 0, 0, width=length)
    return drawing.write(path)


def tie_row_in_subcell(path, distance):
    """The N+ area sits in a placed subcell, as in a drawn block, its farthest part distance from the tie."""
    drawing = Drawing("block")
    device = drawing.layout.create_cell("switch")
    drawing.box(ACTIV, 0, 0, 2.0, 1.0, cell=device)
    drawing.box(NSD, -0.2, -0.2, 2.2, 1.2, cell=device)
    drawing.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(10.0, 5.0))))
    ptap(drawing, 10.0 + distance, 5.0)
    return drawing.write(path)


def guard_ring(path, inner):
    """An N+ area centred in a contacted ring tie whose inner edges are inner from the centre."""
    drawing = Drawing()
    nplus(drawing, -1.0, -0.5)
    outer = inner + 1.0
    for box in [(-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
                (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)]:
        drawing.box(ACTIV, *box)
        drawing.box(PSD, *box)
    drawing.box(CONT, -0.08, inner + 0.42, 0.08, inner + 0.58)
    return drawing.write(path)


def two_tops(path):
    drawing = Drawing("first")
    nplus(drawing, 0, 0)
    ptap(drawing, 3.0, 0)
    second = drawing.layout.create_cell("second")
    drawing.box(ACTIV, 0, 0, 1.0, 1.0, cell=second)
    return drawing.write(path)


def empty(path):
    layout = db.Layout()
    layout.write(str(path))
    return path


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02not a stream file at all")
    return path


def wide_pair(path, layer, wide_width, run, space, order, narrow_width=None, ind=False):
    """A wide line and a narrow neighbour at space over a parallel run of run.

    order is where the wide line sits against its neighbour: left, right, below or above.
    """
    drawing = Drawing()
    narrow_width = NARROW_UM[layer] if narrow_width is None else narrow_width
    number = METAL[layer]

    # lines along y for left and right, along x for below and above
    first, second = (wide_width, narrow_width) if order in ("left", "below") else (narrow_width, wide_width)
    spans = [(0.0, first), (first + space, first + space + second)]
    for low, high in spans:
        if order in ("left", "right"):
            drawing.box(number, low, 0.0, high, run)
        else:
            drawing.box(number, 0.0, low, run, high)
    if ind:
        drawing.box(IND, -10.0, -10.0, run + 10.0, first + space + second + 10.0)
    return drawing.write(path)


def notched_wide_line(path):
    """A wide Metal1 line alone, with a narrow stub on it: nothing to flag."""
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0.0, 0.0, 5.0, 20.0)
    drawing.box(METAL["Metal1"], 5.0, 9.0, 8.0, 9.16)
    return drawing.write(path)
