#!/usr/bin/env python3
"""Small layouts for the rule script, written on demand"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def box(x1, y1, x2, y2):
    return db.Box(int(round(x1 * 1000)), int(round(y1 * 1000)), int(round(x2 * 1000)), int(round(y2 * 1000)))


def tie(x, y):
    """A 1 um square substrate tie (p+ active)."""
    return [(ACTIV, box(x, y, x + 1, y + 1)), (PSD, box(x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def pair(layer, width, space, run, other_width=None):
    """Two parallel lines, the first of the given width, facing each other over run."""
    other_width = width if other_width is None else other_width
    return [(layer, box(0, 0, width, run)), (layer, box(width + space, 0, width + space + other_width, run))]


# name: (shapes, the rule each case is about, violations it must give)
CASES = {
    "lub_near": ([*tie(0, 0), (ACTIV, box(10, 0, 12, 2))], "LU.b", 0),
    "lub_far": ([*tie(0, 0), (ACTIV, box(40, 0, 42, 2))], "LU.b", 1),
    "lub_strip_past_reach": ([*tie(0, 0), (ACTIV, box(5, 0, 35, 1))], "LU.b", 1),
    "lub_in_nwell": ([*tie(0, 0), (ACTIV, box(40, 0, 42, 2)), (NWELL, box(38, -2, 44, 4))], "LU.b", 0),
    "lub_no_tie": ([(ACTIV, box(0, 0, 2, 2))], "LU.b", 1),
    "m1_wide_close": (pair(METAL1, 0.5, 0.20, 2.0), "M1.e", 1),
    "m1_wide_clear": (pair(METAL1, 0.5, 0.22, 2.0), "M1.e", 0),
    "m1_wide_short_run": (pair(METAL1, 0.5, 0.20, 0.8), "M1.e", 0),
    "m1_narrow_close": (pair(METAL1, 0.25, 0.20, 2.0), "M1.e", 0),
    "m1_very_wide_close": (pair(METAL1, 12.0, 0.5, 12.0, 0.5), "M1.f", 1),
    "m1_very_wide_clear": (pair(METAL1, 12.0, 0.6, 12.0, 0.5), "M1.f", 0),
    "m3_wide_close": (pair(METAL3, 0.5, 0.23, 2.0), "M3.e", 1),
    "m3_wide_clear": (pair(METAL3, 0.5, 0.24, 2.0), "M3.e", 0),
    "tm2_wide_close": (pair(TOPMETAL2, 6.0, 4.0, 60.0), "TM2.bR", 1),
    "tm2_wide_clear": (pair(TOPMETAL2, 6.0, 5.0, 60.0), "TM2.bR", 0),
    "tm2_wide_short_run": (pair(TOPMETAL2, 6.0, 4.0, 40.0), "TM2.bR", 0),
}


def write(name, folder):
    """Write one case as NAME.gds in folder, and return its path."""
    shapes, _rule, _count = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (number, datatype), shape in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(shape)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path.cwd()
    target.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        print(f"rule_cases: wrote {write(case, target)}")
