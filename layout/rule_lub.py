"""LU.b: every point of N+ active outside NWell lies within 20 um of a substrate tie.

Usage: $PYTHON_EXE layout/rule_lub.py GDS [--top CELL] [--lyp FILE]

The layers are derived as in the kit's DRC deck (ihp-sg13g2.drc, general derivations, and
rule_decks/feol/7_2_latchup.drc):
  pwell    = everything not NWell, not PWell.block and not the 1 nm rim of DigiSub
  N+ area  = Activ not (pSD or nSD.block), and in pwell     (the deck's nact_fet)
  tie      = Activ and pSD, and in pwell                    (the deck's ptap)
The kit sizes the ties by 20 um in 0.5 um octagon steps and flags N+ shapes that touch none of
them, so an N+ shape with one corner near a tie passes there however far its other end lies.
Here the distance of every point of the N+ area to the nearest tie is measured: the part of the
N+ area outside the ties grown by a disc of 20 um is the violation, and the largest distance
is found by bisection on the disc's radius, to the database unit. The disc is a 256-gon drawn around the circle, so
a distance is read up to 0.0015 um short at 20 um off the axes (exact along x and y), and a
point up to that much beyond 20 um on a diagonal is not flagged. Like the kit, a tie is any
P+ active in pwell, with or without contacts.
"""
import math

import klayout.db as db

import kitlayers
from kitlayers import RuleError, box_um

LIMIT_UM = 20.0      # LU_b in the kit's sg13g2_tech_default.json
SIDES = 256
USAGE = "usage: rule_lub.py GDS [--top CELL] [--lyp FILE]"
NAMES = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
         "PWell.block", "DigiSub.drawing"]


def disc(radius_dbu):
    """A polygon around the circle of this radius, centred on the origin."""
    outer = radius_dbu / math.cos(math.pi / SIDES)
    return db.Polygon([db.Point(round(outer * math.cos((k + 0.5) * 2 * math.pi / SIDES)),
                                round(outer * math.sin((k + 0.5) * 2 * math.pi / SIDES)))
                       for k in range(SIDES)])


def beyond(nplus, ties, radius_dbu):
    """The part of nplus farther than radius from every tie."""
    if radius_dbu <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disc(radius_dbu))


def farthest(nplus, ties, dbu):
    """The largest distance (um) from a point of nplus to the nearest tie."""
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    low = 0
    extent = nplus.bbox() + ties.bbox()
    high = extent.width() + extent.height() + 1
    while high - low > 1:
        mid = (low + high) // 2
        if beyond(nplus, ties, mid).is_empty():
            high = mid
        else:
            low = mid
    return high * dbu


def main(argv):
    path, layout, cell, get = kitlayers.load(argv, USAGE, NAMES)
    dbu = layout.dbu

    digisub = get["DigiSub.drawing"]
    rim = digisub - digisub.sized(-1)
    outside = get["NWell.drawing"] + get["PWell.block"] + rim
    activ = get["Activ.drawing"]
    nplus = ((activ - (get["pSD.drawing"] + get["nSD.block"])) - outside).merged()
    ties = ((activ & get["pSD.drawing"]) - outside).merged()
    limit = round(LIMIT_UM / dbu)

    far = beyond(nplus, ties, limit)
    violations = []
    for area in nplus.each():
        piece = db.Region(area)
        part = far & piece
        if part.is_empty():
            continue
        violations.append((area.bbox(), part.bbox(), farthest(piece, ties, dbu)))
    worst = farthest(nplus, ties, dbu)

    print(f"rule_lub: {path}, top cell {cell.name}")
    print(f"lub_nplus_areas = {nplus.count()}")
    print(f"lub_ties = {ties.count()}")
    print(f"lub_violations = {len(violations)}")
    print(f"lub_worst_um = {worst:.3f}")
    if ties.is_empty() and not nplus.is_empty():
        print("no substrate tie in the layout")
    for area, part, dist in violations:
        print(f"LU.b: N+ area {box_um(area, dbu)} um reaches {dist:.3f} um from the nearest tie,"
              f" beyond {LIMIT_UM:g} um in {box_um(part, dbu)} um")
    return len(violations)


if __name__ == "__main__":
    kitlayers.run(main, "rule_lub")
