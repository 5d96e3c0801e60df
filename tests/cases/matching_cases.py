import math

import klayout.db as db

from tests.cases.rule_cases import ACTIV, Drawing

GATPOLY = (5, 0)
EMWIND = (33, 0)
TEXT = (63, 0)

PITCH_X = 6.7
PITCH_Y = 7.11
GRID = ["xq2a xq2b xq2c", "xq2d xq1 xq2e", "xq2f xq2g xq2h"]
# the corner unit's distance from the centre, times 9/8: where q1 lands against the centroid of the rest
CORNER_SWAP_UM = 9 / 8 * math.hypot(PITCH_X, PITCH_Y)


def label(drawing, name, x, y):
    drawing.top.shapes(drawing.layout.layer(*TEXT)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def emitter(drawing, name, x, y, labelled=True):
    drawing.box(EMWIND, x - 0.035, y - 0.45, x + 0.035, y + 0.45)
    if labelled:
        label(drawing, name, x, y)


def finger(drawing, name, x, y):
    """A gate channel 0.4 um long and 4 um wide, centred at (x, y)."""
    drawing.box(ACTIV, x - 0.2, y - 2.0, x + 0.2, y + 2.0)
    drawing.box(GATPOLY, x - 0.2, y - 2.2, x + 0.2, y + 2.2)
    label(drawing, name, x, y)


def npn_places(grid=GRID, moves=None):
    """Emitter centres of the 3 x 3 array, each unit moved by moves[name] = (dx, dy)."""
    moves = moves or {}
    places = {}
    for row, names in enumerate(grid):
        for column, name in enumerate(names.split()):
            dx, dy = moves.get(name, (0.0, 0.0))
            places[name] = ((column - 1) * PITCH_X + dx, (1 - row) * PITCH_Y + dy)
    return places


def mirror_places(pattern="A B B A B A A B", pitch=8.4, y=-20.0, lift=None):
    """Finger centres of xm5 (A) and xm6 (B) along a row; lift[letter] raises that branch's fingers."""
    names = {"A": "xm5", "B": "xm6"}
    lift = lift or {}
    return [(names[letter], k * pitch, y + lift.get(letter, 0.0)) for k, letter in enumerate(pattern.split())]


def core(path, npn=None, fingers=None, unlabelled=()):
    drawing = Drawing("ptat_core")
    for name, (x, y) in (npn_places() if npn is None else npn).items():
        emitter(drawing, name, x, y, labelled=name not in unlabelled)
    for name, x, y in mirror_places() if fingers is None else fingers:
        finger(drawing, name, x, y)
    return drawing.write(path)


def stray_label(path):
    """The array and mirror as drawn, with a second xq2c label beside its emitter on no device."""
    drawing = Drawing("ptat_core")
    for name, (x, y) in npn_places().items():
        emitter(drawing, name, x, y)
    for name, x, y in mirror_places():
        finger(drawing, name, x, y)
    label(drawing, "xq2c", 30.0, 30.0)
    return drawing.write(path)
