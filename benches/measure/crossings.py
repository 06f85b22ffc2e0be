#!/usr/bin/env python3
"""Table of the crossing runs, from their run folders and logs"""

import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$")


def run_table(folder):
    """One line for each bench and crossing: its figures, or what stopped it, and its rows' status."""
    lines = []
    for log in sorted(Path(folder).glob("*.log")):
        bench, corner = log.stem.rsplit("-", 1)
        text = log.read_text(errors="replace").splitlines()
        # one line for each run, with the swept parameters after the corner
        matches = [FIGURES.match(line) for line in text]
        printed = [f"{match[3].strip()}: {match[4]}" if match[3] else match[4]
                   for match in matches if match and match[1] == bench and match[2] == corner]
        if not printed:
            lines.append((bench, corner, "no output", ""))
            continue
        figures = "; ".join(printed)
        table = Path(folder) / f"{bench}-{corner}" / "spec" / "table.md"
        status = []
        if table.is_file():
            for row in table.read_text().splitlines()[2:]:
                cells = [cell.strip() for cell in row.strip("|").split("|")]
                if len(cells) == 8:
                    status.append(f"{cells[2]} {cells[3]} ({cells[1]}): {cells[7]}")
        missed = [line for line in text if line.startswith("row ") and ("missed" in line or "not measured" in line)]
        lines.append((bench, corner, figures, "; ".join(status) or ("; ".join(missed) or "no rows")))
    return lines


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: crossings.py RUN_FOLDER")
    lines = run_table(argv[0])
    if not lines:
        sys.exit(f"crossings: no logs in {argv[0]}")
    print("| Bench | Crossing | Figures | Rows |")
    print("|---|---|---|---|")
    for bench, corner, figures, rows in lines:
        print(f"| {bench} | {corner} | {figures.replace('|', '/')} | {rows.replace('|', '/')} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
