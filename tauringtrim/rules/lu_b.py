import math
import sys

import klayout.db as db

from tauringtrim.rules.layout import RuleInputError, microns, run, shapes

# Own check of LU.b, with the derivations of the kit's KLayout DRC deck (7.2 Latch-up). An N+ area is Activ
# outside pSD and nSD.block in the p-well, which is the layout's extent less NWell, PWell.block and the border
# of DigiSub, so isolated p-wells count as substrate. A substrate tie is Activ under pSD in the p-well, with or
# without a contact. Every point of the N+ areas is measured, by growing the ties with a 256-sided polygon
# whose corners lie on the circle, so a distance reads high by at most 0.01% and a nanometre. LU.a is not
# checked.

LIMIT_UM = 20.0
CIRCLE_SIDES = 256

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


def substrate_areas(layout, cell):
    """The N+ areas and the substrate ties in the p-well, as in the kit's deck."""
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleInputError(f"{cell.name}: no Activ {ACTIV[0]}/{ACTIV[1]} shapes")
    psd = shapes(layout, cell, PSD)

    digisub = shapes(layout, cell, DIGISUB)
    digisub_border = digisub - digisub.sized(-microns(layout, 0.001))
    pwell = (db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK)
             - shapes(layout, cell, NWELL) - digisub_border)

    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell
    return n_plus, ties


def circle(radius):
    steps = [2 * math.pi * k / CIRCLE_SIDES for k in range(CIRCLE_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in steps])


def beyond(n_plus, ties, radius):
    """The parts of n_plus farther than radius (dbu) from every tie."""
    reach = ties.minkowski_sum(circle(radius)) if radius > 0 else ties
    return n_plus - reach


def largest_distance(n_plus, ties, limit):
    """Smallest radius in dbu within which every N+ point has a tie, by bisection."""
    if beyond(n_plus, ties, limit).is_empty():
        outside, inside = 0, limit
    else:
        box = (n_plus + ties).bbox()
        outside, inside = limit, math.isqrt(box.width() ** 2 + box.height() ** 2) + 1
    while inside - outside > 1:
        middle = (inside + outside) // 2
        if beyond(n_plus, ties, middle).is_empty():
            inside = middle
        else:
            outside = middle
    return inside


def check(layout, cell):
    n_plus, ties = substrate_areas(layout, cell)
    if n_plus.is_empty():
        raise RuleInputError(f"{cell.name}: no N+ Activ outside a well")
    if ties.is_empty():
        print(f"lu_b_violations = {n_plus.count()}")
        print(f"{cell.name}: no substrate tie", file=sys.stderr)
        return True

    limit = microns(layout, LIMIT_UM)
    distance = largest_distance(n_plus, ties, limit) * layout.dbu
    far = n_plus.interacting(beyond(n_plus, ties, limit))
    print(f"lu_b_max_distance_um = {distance:.3f}")
    print(f"lu_b_violations = {far.count()}")
    for polygon in far.each():
        print(f"LU.b: N+ area at {polygon.bbox().to_dtype(layout.dbu)} is more than {LIMIT_UM} um "
              "from a substrate tie", file=sys.stderr)
    return far.count() > 0


if __name__ == "__main__":
    sys.exit(run(check, "LU.b: largest distance from N+ outside a well to a substrate tie"))
