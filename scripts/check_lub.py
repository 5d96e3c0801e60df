#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

from gds_layout import fail, load, owner, region

# SG13G2 layer table (sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# LU.b, 7.2 Latch-up: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie
LU_B_UM = 20.0

# the reach of a tie is its Minkowski sum with a polygon inscribed in the circle of radius LU.b;
# 256 points leave it at most 1.5 nm short of the circle, and exact along the axes and diagonals
CIRCLE_POINTS = 256


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def check(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        fail(f"no Activ ({ACTIV[0]}/{ACTIV[1]}) in {top.name}")
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    # wells and diffusions, as in the kit's deck
    digisub = region(layout, top, DIGISUB)
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - nwell - (digisub - digisub.sized(-max(1, round(0.001 / dbu))))
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell

    # only a tie with a contact holds the substrate, as in the kit's extra rules for the ntap of LU.a,
    # while its main deck takes every P+ Activ in PWell
    ties = ptap.covering(cont & ptap)

    # every part of an N+ area out of reach is flagged, as the rule reads; the kit's deck flags only
    # areas of which no part is in reach
    reach = ties.minkowski_sum(circle(LU_B_UM / dbu)).merged()
    uncovered = nplus - reach
    print(f"{top.name}: {nplus.count()} N+ areas in PWell, {ties.count()} contacted substrate ties")
    for part in uncovered.each():
        box = part.bbox()
        cell = owner(layout, top, ACTIV, box)
        print(f"LU.b violation: cell {cell}, layer Activ {ACTIV[0]}/{ACTIV[1]} (N+ in PWell), "
              f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um "
              f"in {top.name}, farther than {LU_B_UM:g} um from a substrate tie")
    return uncovered.count()


def main():
    parser = argparse.ArgumentParser(description="LU.b substrate tie distance on an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file holds several")
    args = parser.parse_args()
    layout, top = load(args.gds, args.top)
    violations = check(layout, top)
    print(f"LU.b: {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
