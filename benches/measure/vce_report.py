#!/usr/bin/env python3
"""Vce over mismatch and LO level"""

import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import samples as samples_module  # noqa: E402

BENCH = "downconvert"
FIGURES = ("gain_db", "vce_max_v", "vce_min_v")
DEVICE = re.compile(r"^downconvert: (worst|lowest) device (\S+)$")
RUN = re.compile(r"^(\w+?)_lo_emf_([0-9.e+-]+)_sample_(\d+)$")
CEILING, FLOOR = 1.5, 0.3
TARGET_CEILING, TARGET_FLOOR = 1.45, 0.35
SOURCE_OHMS = 50
ReportError = samples_module.SampleError


def record_settings(config):
    """The LO levels (peak EMF, rising) and the sample count that the downconvert rows of config ask for."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{config}: {error}") from None
    rows = [row for row in rows if row.get("figure", "").startswith(f"{BENCH}.")]
    settings = set()
    for row in rows:
        levels = row.get("at", {}).get("lo_emf")
        levels = levels if isinstance(levels, list) else [levels]
        if None in levels or not row.get("samples"):
            raise ReportError(f"{config}: row {row.get('name')} sets no lo_emf or no samples")
        settings.add((tuple(sorted(float(level) for level in levels)), int(row["samples"])))
    if len(settings) != 1:
        raise ReportError(f"{config}: the {BENCH} rows must share one list of lo_emf and one sample count")
    return settings.pop()


def lo_dbm(emf):
    """Available power of a peak EMF behind the LO source resistance."""
    return 10 * math.log10((emf / 2) ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def level_of(name, levels):
    """The level among levels that a folder name gives, or None."""
    try:
        value = float(name)
    except ValueError:
        return None
    return next((level for level in levels if math.isclose(level, value)), None)


def sample_figures(run):
    """Figures with the worst and the lowest device of one sample folder, or the reason it gave none."""
    log = run / "post.log"
    lines = samples_module.log_lines(log)
    if lines is None:
        return None, "no post log"
    try:
        printed = samples_module.printed_figures(lines, FIGURES, log)
    except ReportError:
        return None, "garbled figure"
    for line in lines:
        if device := DEVICE.match(line):
            printed[device[1]] = device[2]
    if not set(FIGURES) | {"worst", "lowest"} <= printed.keys():
        return None, "no figures"
    return printed, None


def cases(folder, corner, levels, count):
    """{lo_emf: (figures of each sample, reason of each sample that gave none)} of one corner's run folder."""
    runs = Path(folder) / "spec" / BENCH
    if not runs.is_dir():
        raise ReportError(f"{runs} is missing")

    # Map the sample folders to their level and number
    folders = {}
    for run in runs.iterdir():
        match = RUN.match(run.name)
        level = level_of(match[2], levels) if match and match[1] == corner else None
        if level is None or not 1 <= int(match[3]) <= count:
            raise ReportError(f"{run} is no sample of {corner} in this record")
        folders[level, int(match[3])] = run

    # Read every expected sample, present or not
    found = {}
    for level in levels:
        figures, failed = {}, {}
        for number in range(1, count + 1):
            run = folders.get((level, number))
            printed, reason = sample_figures(run) if run else (None, "no run folder")
            if printed:
                figures[number] = printed
            else:
                failed[number] = reason
        found[level] = figures, failed
    return found


def extremes(figures):
    """The sample with the largest Vce, the one with the smallest, and the one with the lowest gain."""
    if not figures:
        raise ReportError("no sample gave figures")
    high = max(figures, key=lambda sample: figures[sample]["vce_max_v"])
    low = min(figures, key=lambda sample: figures[sample]["vce_min_v"])
    gain = min(figures, key=lambda sample: figures[sample]["gain_db"])
    return high, low, gain


def outside(figures, ceiling, floor):
    """Samples whose largest Vce is above ceiling or whose smallest is below floor."""
    return [sample for sample, printed in sorted(figures.items())
            if printed["vce_max_v"] > ceiling or printed["vce_min_v"] < floor]


def listing(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def sample_list(numbers):
    return f"sample {numbers[0]}" if len(numbers) == 1 else f"samples {listing(numbers)}"


def silent_samples(failed):
    """Samples without figures grouped by their reason, for a table cell."""
    reasons = {}
    for sample, reason in sorted(failed.items()):
        reasons.setdefault(reason, []).append(sample)
    return ", ".join(f"{listing(numbers)} ({reason})" for reason, numbers in reasons.items()) or "none"


def write(config, levels, count, columns, out):
    """The report of every corner and LO level."""
    dbm = {level: f"{lo_dbm(level):.0f} dBm" for level in levels}
    emfs = listing(f"{level:g}" for level in levels)
    print("# Vce over mismatch and LO level", file=out)
    print(file=out)
    print("This file is generated by `benches/measure/vce_report.py` from the runs of `make vce-mismatch`. "
          "Edit the generator, not this file.", file=out)
    print(file=out)
    print(f"No sign-off row samples mismatch for the Vce limits, so `make vce-mismatch` runs the `{BENCH}` testbench "
          f"over {count} fixed-seed mismatch samples at each LO level and corner "
          f"(`signoff sim {config} {BENCH} --corner CORNER --samples {count}`). The LO is at "
          f"{listing(dbm[level] for level in levels)} (`lo_emf` of {emfs} V peak EMF) and the RF at -30 dBm. "
          "A sample number stands for the same seed at every LO level. Each sample simulates the extracted core "
          "with the schematics of the other blocks. The largest Vce counts every npn13G2 above 10 uA and the "
          "smallest every one above 100 uA, as in the sign-off rows. The run folders are "
          f"{listing(f'`{folder}`' for _corner, folder, _found in columns)}.", file=out)
    print(file=out)
    print(f"The limits are {FLOOR} to {CEILING} V. The design target of the LO chain is {TARGET_FLOOR} to "
          f"{TARGET_CEILING} V, and the last column of the second table marks each case against it for information.",
          file=out)
    print(file=out)

    # List the worst figures of each case
    print("| Corner | LO | Largest Vce | Device | Smallest Vce | Device | Lowest gain |", file=out)
    print("|---|---|---|---|---|---|---|", file=out)
    for corner, _folder, found in columns:
        for level in levels:
            figures, _failed = found[level]
            if not figures:
                print(f"| {corner} | {dbm[level]} | no figures | | | | |", file=out)
                continue
            high, low, gain = extremes(figures)
            print(f"| {corner} | {dbm[level]} | {figures[high]['vce_max_v']:.3f} V (sample {high}) | "
                  f"`{figures[high]['worst']}` | {figures[low]['vce_min_v']:.3f} V (sample {low}) | "
                  f"`{figures[low]['lowest']}` | {figures[gain]['gain_db']:.2f} dB (sample {gain}) |", file=out)
    print(file=out)

    # Count the samples and judge each case
    print(f"| Corner | LO | Samples with figures | Samples without figures | {FLOOR} to {CEILING} V | "
          f"Target {TARGET_FLOOR} to {TARGET_CEILING} V |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    misses = []
    for corner, _folder, found in columns:
        for level in levels:
            figures, failed = found[level]
            silent = silent_samples(failed)
            beyond = outside(figures, CEILING, FLOOR)
            verdict = "fails" if beyond or failed else "met"
            if not figures:
                target = "no figures"
            else:
                target = "outside" if outside(figures, TARGET_CEILING, TARGET_FLOOR) else "within"
            print(f"| {corner} | {dbm[level]} | {len(figures)} of {count} | {silent} | {verdict} | {target} |",
                  file=out)
            if beyond or failed:
                misses.append((corner, dbm[level], figures, beyond, failed))
    print(file=out)

    # Name every failing case
    if not misses:
        print(f"Every sample of every case gave figures and stays within {FLOOR} to {CEILING} V.", file=out)
        return misses
    print(f"These cases fail the {FLOOR} to {CEILING} V limits or lack figures:", file=out)
    print(file=out)
    for corner, lo, figures, beyond, failed in misses:
        parts = []
        above = [sample for sample in beyond if figures[sample]["vce_max_v"] > CEILING]
        below = [sample for sample in beyond if figures[sample]["vce_min_v"] < FLOOR]
        if above:
            parts.append(f"{sample_list(above)} rose above {CEILING} V")
        if below:
            parts.append(f"{sample_list(below)} fell below {FLOOR} V")
        if failed:
            parts.append(f"{sample_list(sorted(failed))} gave no figures")
        print(f"- At {corner} with the LO at {lo}, {listing(parts)}.", file=out)
    return misses


def main(argv):
    if len(argv) < 2 or any("=" not in argument for argument in argv[1:]):
        sys.exit("usage: vce_report.py CONFIG CORNER=RUN_FOLDER ...")
    config, pairs = argv[0], [argument.split("=", 1) for argument in argv[1:]]
    try:
        levels, count = record_settings(config)
        columns = []
        for corner, folder in pairs:
            print(f"vce_report: reading {folder} for {corner}", file=sys.stderr)
            columns.append((corner, folder, cases(folder, corner, levels, count)))
    except ReportError as error:
        sys.exit(f"vce_report: {error}")

    misses = write(config, levels, count, columns, sys.stdout)
    silent = sum(len(failed) for _corner, _folder, found in columns for _figures, failed in found.values())
    if silent:
        print(f"vce_report: {silent} of {len(columns) * len(levels) * count} samples gave no figures", file=sys.stderr)
        return 1
    print(f"vce_report: {len(misses)} of {len(columns) * len(levels)} cases fail the limits", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
