#!/usr/bin/env python3
"""Checks a drawn layout for the kit's rule licon.15, which the DRC deck that signoff runs leaves out.

licon.15: nitride poly cut (95/20) encloses every contact on poly (66/44 over 66/20) by 0.1 um or more. The kit's
full KLayout deck states it as the enclosure of licon on poly by npc; here a contact on poly that nitride poly cut
does not cover at all counts too. Exit 0 when no place misses, 1 when any does, 2 when the layout can't be read or
holds no contact on poly to judge."""

import argparse
import sys

import klayout.db as db

LICON, POLY, NPC = (66, 44), (66, 20), (95, 20)
ENCLOSURE_UM = 0.1


class RuleError(RuntimeError):
    pass


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def licon15(gds):
    """returns the count of contacts on poly and the places, in um, where nitride poly cut encloses one by less than
    0.1 um or not at all"""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{gds}: {len(tops)} top cells, one expected")
    top = tops[0]
    on_poly = region(layout, top, LICON) & region(layout, top, POLY)
    npc = region(layout, top, NPC).merged()
    dbu = layout.dbu
    places = []
    for pair in npc.enclosing_check(on_poly, round(ENCLOSURE_UM / dbu)).each():
        centre = pair.bbox().center()
        places.append((centre.x * dbu, centre.y * dbu))
    for piece in (on_poly - npc).each():
        centre = piece.bbox().center()
        places.append((centre.x * dbu, centre.y * dbu))
    return on_poly.count(), sorted(places, key=lambda place: (place[1], place[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        contacts, places = licon15(args.gds)
    except RuleError as error:
        print(f"licon.15: can't check: {error}", file=sys.stderr)
        return 2
    if contacts == 0:
        print(f"licon.15: can't check: {args.gds} holds no contact on poly", file=sys.stderr)
        return 2
    if not places:
        print(f"licon.15: pass, {contacts} contacts on poly, each enclosed by {ENCLOSURE_UM} um of nitride poly cut "
              f"or more")
        return 0
    shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:3])
    more = f" and {len(places) - 3} more" if len(places) > 3 else ""
    print(f"licon.15: fail, {len(places)} places where nitride poly cut encloses a contact on poly by less than "
          f"{ENCLOSURE_UM} um, at {shown}{more} um")
    return 1


if __name__ == "__main__":
    sys.exit(main())
