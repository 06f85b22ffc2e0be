#!/usr/bin/env python3
"""Latch-up and wide-line spacing rules"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

UM = 1000  # database units per um at 1 nm

# layers (number, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# rule, layer, wider than, run above, least space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, top=None):
    """The name of one top cell, its merged shapes by layer, and its extent."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from error
    if abs(layout.dbu - 1 / UM) > 1e-12:
        raise RuleError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        cell = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        found = db.Region(cell.begin_shapes_rec(index))
        found.merge()
        return found

    return cell.name, region, db.Region(cell.bbox().enlarged(1, 1))


def latchup(region, extent):
    """Parts of N+ active outside every well that lie more than 20 um from a substrate tie (LU.b)."""
    active = region(ACTIV)
    outside = extent - region(NWELL) - region(PWELL_BLOCK)
    n_active = (active - region(PSD) - region(NSD_BLOCK)) & outside
    ties = (active & region(PSD)) & outside
    # Size in half-um steps with octagon corners, as the kit's deck does, so the reach is never more than 20 um.
    reach = ties.dup()
    for _step in range(int(TIE_REACH / 0.5)):
        reach = reach.sized(int(0.5 * UM), int(0.5 * UM), 2)
    return n_active - reach


def spacing(region, layer, wider, run, space):
    """Edge pairs closer than space beside a line wider than wider over a parallel run above run."""
    metal = region(METALS[layer])
    half = int(round(wider / 2 * UM))
    wide = metal.sized(-half).sized(half)
    # Leave shielding off, because every wide line is also in metal and would shield itself.
    return metal.separation_check(wide, int(round(space * UM)), False, db.Metrics.Euclidian, 90,
                                  int(round(run * UM)) + 1, None, False)


def check(path, top=None):
    """Violations of each rule, by rule name, with the places."""
    name, region, extent = load(path, top)
    found = {"LU.b": latchup(region, extent)}
    for rule, layer, wider, run, space in SPACING:
        found[rule] = spacing(region, layer, wider, run, space)
    return name, found


def places(result):
    """Lower-left corners in um of the separate places of one result."""
    # Join the two mirrored edge pairs of one gap into one marker.
    markers = result.dup() if isinstance(result, db.Region) else result.polygons(1)
    markers.merge()
    return [(polygon.bbox().left / UM, polygon.bbox().bottom / UM) for polygon in markers.each()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any violation")
    args = parser.parse_args(argv)
    try:
        name, found = check(args.gds, args.top)
    except RuleError as error:
        print(f"rules: cannot check: {error}", file=sys.stderr)
        return 2
    print(f"rules: checked {name} in {args.gds}")
    total = spacing_total = 0
    for rule, result in found.items():
        where = places(result)
        total += len(where)
        spacing_total += 0 if rule == "LU.b" else len(where)
        for x, y in where[:5]:
            print(f"rules: {rule} at ({x:.3f}, {y:.3f}) um")
        figure = rule.lower().replace(".", "_")
        print(f"{figure}_violations = {len(where)}")
    print(f"spacing_violations = {spacing_total}")
    print(f"violations = {total}")
    return 1 if args.strict and total else 0


if __name__ == "__main__":
    sys.exit(main())
