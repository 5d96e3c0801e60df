#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

from gds_layout import fail, load, owner, region

# SG13G2 layer table (sg13g2.lyp)
METAL1 = ("Metal1", (8, 0))
METALN = [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]
TOPMETAL2 = ("TopMetal2", (134, 0))
IND = (27, 0)

# wide-metal spacing of the layout rules (5.16 Metal1, 5.17 Metal(n), 5.25 TopMetal2) as
# (rule, layer, line wider than, parallel run more than, min. space) in um
# TM2.bR is a recommended rule, run by the kit's deck only on request, and not checked inside IND
RULES = [("M1.e", *METAL1, 0.3, 1.0, 0.22), ("M1.f", *METAL1, 10.0, 10.0, 0.6)]
for number, (name, layer) in enumerate(METALN, start=2):
    RULES += [(f"M{number}.e", name, layer, 0.39, 1.0, 0.24), (f"M{number}.f", name, layer, 10.0, 10.0, 0.6)]
RULES.append(("TM2.bR", *TOPMETAL2, 5.0, 50.0, 5.0))


def check_rule(layout, top, rule, name, layer, width, run, space):
    """Edge pairs of metal closer than space to the parts of a line wider than width."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = round(width / 2 / dbu)

    # opening by half the width leaves the parts wider than width, as the kit's deck does
    candidates = metal - region(layout, top, IND) if rule == "TM2.bR" else metal
    wide = candidates.sized(-half).sized(half)

    # the parallel run must exceed run: the kit's projection limit of run + 1 nm
    # shielding stays off, because the wide part coincides with its own line and shields every pair
    # of two wide lines; with it on, as in the kit's deck, two 0.5 um Metal1 lines 0.2 um apart pass
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + max(1, round(0.001 / dbu)), None, False)
    found = {}
    for pair in pairs.each():
        first, second = sorted([(pair.first.p1.x, pair.first.p1.y, pair.first.p2.x, pair.first.p2.y),
                                (pair.second.p1.x, pair.second.p1.y, pair.second.p2.x, pair.second.p2.y)])
        found.setdefault((first, second), pair)
    lines = []
    for pair in found.values():
        box = pair.bbox()
        cell = owner(layout, top, layer, box)
        lines.append(f"{rule} violation: cell {cell}, layer {name} {layer[0]}/{layer[1]}, "
                     f"space {pair.distance() * dbu:.3f} um (at least {space:g} um beside a line wider than "
                     f"{width:g} um over a run above {run:g} um), ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                     f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um in {top.name}")
    return metal.is_empty(), wide.count(), lines


def main():
    parser = argparse.ArgumentParser(description="wide-metal spacing rules on an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file holds several")
    args = parser.parse_args()
    layout, top = load(args.gds, args.top)
    violations = 0
    drawn = 0
    for rule in RULES:
        empty, wide, lines = check_rule(layout, top, *rule)
        drawn += not empty
        for line in lines:
            print(line)
        print(f"{rule[0]}: {wide} parts of {rule[1]} wider than {rule[3]:g} um, {len(lines)} violations")
        violations += len(lines)
    if not drawn:
        fail(f"no Metal1 to Metal5 or TopMetal2 in {top.name}")
    print(f"wide-metal spacing: {violations} violations in {top.name}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
