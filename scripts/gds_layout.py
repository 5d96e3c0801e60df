import sys

import klayout.db as db


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(2)


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: {error}")
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path}: no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def owner(layout, top, layer, box):
    """Name of the deepest cell whose shapes on layer touch box."""
    index = layout.find_layer(*layer)
    best, depth = top.name, -1
    shapes = top.begin_shapes_rec_touching(index, box)
    while not shapes.at_end():
        level = len(shapes.path())
        if level > depth:
            best, depth = layout.cell(shapes.cell_index()).name, level
        shapes.next()
    return best
