#!/usr/bin/env python3
"""Centroid offsets of the PTAT core's matched devices, read from its GDS.

Devices are named by the instance labels that layout/ptat_core.py writes on the TEXT layer, which no mask or
extraction reads, and a label counts only where it sits on a drawn emitter window or gate channel, whose centre is
what is measured, so a label can name a device but never stand in for its geometry.
"""
import argparse
import math
import sys

import klayout.db as db

from gds_layout import fail, load, region

# SG13G2 layer table (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
EMWIND = (33, 0)
TEXT = (63, 0)

Q1 = "xq1"
Q2_PREFIX = "xq2"
Q2_UNITS = 8
BRANCHES = ("xm5", "xm6")
LIMIT_UM = 0.5


def labels(layout, top):
    index = layout.find_layer(*TEXT)
    if index is None:
        return []
    found = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
            found.append((shape.text_string, point))
        shapes.next()
    return found


def centre_under(shapes, name, point, dbu):
    """Centre of the one shape of shapes that holds point, in um."""
    probe = db.Region(db.Box(point, point).enlarged(1, 1))
    hits = shapes.interacting(probe)
    if hits.count() != 1:
        fail(f"label {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um sits on {hits.count()} device shapes, "
             "expected one")
    box = hits.bbox()
    return (box.center().x * dbu, box.center().y * dbu), (box.left, box.bottom, box.right, box.top)


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


def measure(layout, top):
    dbu = layout.dbu
    emitters = region(layout, top, EMWIND).merged()
    channels = (region(layout, top, ACTIV) & region(layout, top, GATPOLY)).merged()
    found = {}
    used = set()
    for name, point in labels(layout, top):
        if name == Q1 or name.startswith(Q2_PREFIX):
            shapes = emitters
        elif name in BRANCHES:
            shapes = channels
        else:
            continue
        centre, key = centre_under(shapes, name, point, dbu)
        if key in used:
            fail(f"label {name} names a device shape that another label names too")
        used.add(key)
        found.setdefault(name, []).append(centre)

    # every device present, and the npn units one each
    q2_names = sorted(name for name in found if name.startswith(Q2_PREFIX))
    if len(found.get(Q1, [])) != 1:
        fail(f"expected one emitter labelled {Q1}, found {len(found.get(Q1, []))}")
    if len(q2_names) != Q2_UNITS or any(len(found[name]) != 1 for name in q2_names):
        fail(f"expected {Q2_UNITS} emitters labelled {Q2_PREFIX}*, one each, found {len(q2_names)} names "
             f"on {sum(len(found[name]) for name in q2_names)} emitters")
    for name in BRANCHES:
        if name not in found:
            fail(f"no gate channel labelled {name}")

    q2 = centroid([found[name][0] for name in q2_names])
    return {
        "q1_offset_um": distance(found[Q1][0], q2),
        "mirror_offset_um": distance(centroid(found[BRANCHES[0]]), centroid(found[BRANCHES[1]])),
    }


def main():
    parser = argparse.ArgumentParser(description="centroid offsets of the PTAT core's npn array and mirror")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file holds several")
    args = parser.parse_args()
    layout, top = load(args.gds, args.top)
    figures = measure(layout, top)
    violations = 0
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in figures.items():
        if value > LIMIT_UM:
            print(f"matching violation: {name} is {value:.4f} um, over the limit of {LIMIT_UM:g} um")
            violations += 1
    print(f"matching: {violations} violations in {top.name}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
