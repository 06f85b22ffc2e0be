#!/usr/bin/env python3
"""Tables of the crossing runs, from their run folders and logs"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "benches" / "crossings.toml"
FIGURES = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$")

# figures of the block benches worth a column, in order
BLOCK_FIGURES = {
    "core_op": ("gain_db", "vce_max_v", "vce_min_v"),
    "lo_phase": ("i_amp_mv", "q_amp_mv"),
    "bias_modes": ("normal_i_tail_ma", "normal_vuq_v"),
}


class CrossingError(Exception):
    pass


def spec_rows(path):
    """The top table of a configuration, and every row of it and the files it includes, in order."""
    rows, seen = [], set()

    def read(file):
        if file in seen:
            raise CrossingError(f"{file} is included twice")
        seen.add(file)
        try:
            table = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {file}: {error}") from None
        if "include" in table:
            read(ROOT / table["include"])
        rows.extend(table.get("spec", []))
        return table

    return read(Path(path)), rows


def configuration(path=CONFIGURATION):
    """The crossings' own corners, and every row of the configurations that it includes."""
    top, rows = spec_rows(path)
    corners = top.get("corner")
    if not corners:
        raise CrossingError(f"{path} names no crossing")
    return corners, rows


def logged_figures(folder, bench, corner):
    """Figures that the run printed, one string a variant, or what stopped it."""
    log = Path(folder) / f"{bench}-{corner}.log"
    if not log.is_file():
        return None
    printed = []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURES.match(line)
        if match and match[1] == bench and match[2] == corner:
            printed.append((match[3].strip(), match[4]))
    return printed


def judged_values(folder, bench, corner):
    """{row: [values]} from the run's values.csv, or None where the run left none."""
    path = Path(folder) / f"{bench}-{corner}" / "spec" / "values.csv"
    if not path.is_file():
        return None
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not reader.fieldnames or not {"row", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} has no row and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}: {line['row']} has the value {line['value']!r}") from None
            values.setdefault(line["row"], []).append(value)
    return values


def worst(row, values):
    return max(values) if "max" in row else min(values)


def margin(row, value):
    return row["max"] - value if "max" in row else value - row["min"]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"at most {row['max']:g}{unit}" if "max" in row else f"at least {row['min']:g}{unit}"


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def row_table(folder, corners, rows):
    """One line a row: the worst figure at each crossing, the worst of all, its margin and the status."""
    names = [corner["name"] for corner in corners]
    benches = {path.name.rsplit("-", 1)[0] for path in Path(folder).glob("*.log")}
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        # A row that sets its own supply or temperature is a crossing of its own.
        if bench not in benches or {"vdd", "temp"} & set(row.get("at", {})):
            continue
        cells, found, missing = [], [], []
        for corner in names:
            values = judged_values(folder, bench, corner)
            picked = (values or {}).get(row["name"])
            if not picked:
                cells.append("not run")
                missing.append(corner)
                continue
            value = worst(row, picked)
            cells.append(number(value))
            found.append((value, corner))
        if found:
            value, corner = min(found, key=lambda pair: margin(row, pair[0]))
            left = margin(row, value)
            missed = [name for figure, name in found if margin(row, figure) < 0]
        else:
            value, corner, left, missed = math.nan, "", math.nan, []
        if missed:
            status = "missed at " + ", ".join(missed)
        elif missing:
            status = "not run at " + ", ".join(missing)
        else:
            status = "met"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append((row["name"], limit_text(row), cells, f"{number(value)} ({corner})" if found else "none",
                      number(left) if found else "none", status))
    return lines


def block_table(folder, corners):
    """Chosen figures of the block benches at each crossing."""
    lines = []
    for bench, figures in BLOCK_FIGURES.items():
        runs = [logged_figures(folder, bench, corner["name"]) for corner in corners]
        if all(run is None for run in runs):
            continue
        for figure in figures:
            cells = []
            for run in runs:
                if not run:
                    cells.append("not run" if run is None else "no output")
                    continue
                found = []
                for _variant, text in run:
                    match = re.search(rf"(?:^|, ){figure}=([^,]+)", text)
                    if match:
                        found.append(number(float(match[1])))
                cells.append(" / ".join(found) if found else "not printed")
            lines.append((bench, figure, cells))
    return lines


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: crossings.py RUN_FOLDER")
    folder = argv[0]
    if not list(Path(folder).glob("*.log")):
        sys.exit(f"crossings: no logs in {folder}")
    try:
        corners, rows = configuration()
        lines = row_table(folder, corners, rows)
        blocks = block_table(folder, corners)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    names = [corner["name"] for corner in corners]

    print("# Crossing runs")
    print()
    print(f"This file is generated by `benches/measure/crossings.py` from the run folders in `{folder}` of "
          "`make crossings`. Edit the generator, not this file.")
    print()
    print("The benches are run at crossings of the supply, temperature and process ranges that the three sign-off "
          "corners do not reach. The whole-circuit benches simulate the extracted core and the schematics of the "
          "other blocks. Every figure of a run stays in its folder and its log, `build/crossings/BENCH-CROSSING`.")
    print()
    print("| Crossing | Process | Supply | Temperature | Resistors, capacitors, HBT |")
    print("|---|---|---|---|---|")
    for corner in corners:
        passives = ", ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
        print(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    print()
    print("## Rows")
    print()
    print("Each cell is the worst figure of the row at that crossing, over every level that the row sets. "
          "Margin is the distance from the worst figure of all to the limit. Rows that set their own supply and "
          "temperature are crossings of their own and are left out.")
    print()
    print(f"| Row | Limit | {' | '.join(names)} | Worst | Margin | Status |")
    print("|---|---|" + "---|" * len(names) + "---|---|---|")
    for name, limit, cells, worst_text, left, status in lines:
        print(f"| {name} | {limit} | {' | '.join(cells)} | {worst_text} | {left} | {status} |")
    if blocks:
        print()
        print("## Block benches")
        print()
        print("`core_op` drives the extracted core and the bias block with an ideal LO, and `bias_modes` walks the bias "
              "block through the modes. The LO amplitudes at the quad bases come from `lo_phase`, at 2.625 and "
              "2.8875 GHz. No row uses these figures.")
        print()
        print(f"| Bench | Figure | {' | '.join(names)} |")
        print("|---|---|" + "---|" * len(names))
        for bench, figure, cells in blocks:
            print(f"| {bench} | {figure} | {' | '.join(cells)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
