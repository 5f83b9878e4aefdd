"""Latch-up tie distances of a drawn block, rules LU.a and LU.b.

The SG13G2 layout rules, section 7.2 Latch-up, allow at most 20 um from any part of N+Activ
inside PWell to a pSD-PWell substrate tie (LU.b), and from any part of P+Activ inside NWell to
an nSD-NWell tie (LU.a, one of the kit's extra rules). The kit's KLayout deck keeps a whole
N+Activ shape that reaches a grown tie anywhere, so a long shape can pass with a far end; this
check takes the rules as written and reports every part of Activ that no tie reaches.

Layers as the kit's deck derives them:
    PWell      = cell extent - NWell - PWell:block - edge of DigiSub
    N+Activ    = Activ - (pSD + nSD:block)        P+Activ = Activ & pSD
    LU.b: N+Activ inside PWell against the ties P+Activ inside PWell
    LU.a: P+Activ inside NWell against the ties N+Activ inside NWell, counted inside NWell
A tie is grown by the distance with a 64-sided polygon whose corners lie on the circle, so that
from a point it reaches no further than the distance in any direction.

Usage (with the klayout module, $PYTHON_EXE):
    latchup.py [--distance UM] GDS [GDS ...]
Prints "CELL.lu_a_parts = N" and "CELL.lu_b_parts = N" for each file, and one line per part with
its box in um; exits 1 on any part, and 2 on a file that can't be read, holds other than one top
cell or has no Activ.
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grow(shapes, distance_um, dbu):
    """Grow by the distance: the sum with a 64-sided polygon whose corners lie on the circle, so that
    a point reaches no further than the distance, and at most 0.12% short of it, in any direction."""
    radius = distance_um / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                  round(radius * math.sin(2 * math.pi * k / 64))) for k in range(64)])
    return shapes.merged().minkowski_sum(circle).merged()


def far_parts(path, distance_um):
    """Return the top cell's name, the database unit and the far parts under "LU.a" and "LU.b"."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise ValueError(f"{path}: no Activ shapes")
    chip = db.Region(top.bbox())
    digisub = region(layout, top, DIGISUB)
    nwell = region(layout, top, NWELL)
    pwell = chip - nwell - region(layout, top, PWELL_BLOCK) - (digisub - digisub.sized(-1))
    psd = region(layout, top, PSD)
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    pactiv = activ & psd
    parts = {
        "LU.a": ((pactiv & nwell) - (grow(nactiv & nwell, distance_um, layout.dbu) & nwell)).merged(),
        "LU.b": ((nactiv & pwell) - grow(pactiv & pwell, distance_um, layout.dbu)).merged(),
    }
    return top.name, layout.dbu, parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--distance", type=float, default=20.0, help="largest distance to a tie, um, for both rules")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    if not args.distance > 0:
        parser.error("--distance must be positive")
    failed = False
    for path in args.gds:
        try:
            name, dbu, parts = far_parts(path, args.distance)
        except ValueError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        for rule, what in (("LU.a", "P+Activ in NWell beyond {} um of an NWell tie"),
                           ("LU.b", "N+Activ in PWell beyond {} um of a substrate tie")):
            found = parts[rule]
            print(f"{name}.{rule.lower().replace('.', '_')}_parts = {found.count()}")
            for polygon in found.each():
                box = polygon.bbox()
                print(f"  {name}: {rule}: {what.format(f'{args.distance:g}')}, "
                      f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f})")
            failed = failed or found.count() > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
