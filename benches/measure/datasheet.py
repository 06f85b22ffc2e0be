#!/usr/bin/env python3
"""Datasheet table and curves from a sign-off run and the model records"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import samples  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- characteristics: written by benches/measure/datasheet.py -->"
END = "<!-- end of characteristics -->"
SWEEP_RUN = re.compile(r"^(\w+?)_flo_([0-9.e+]+)$")

# RF levels of the downconvert variants, as source EMF in volts
RF_LEVELS = {"": 0.02828, "_rf_emf_0.1591": 0.1591, "_rf_emf_0.2829": 0.2829}


class DatasheetError(Exception):
    pass


def available_dbm(emf):
    """Available power of a 100 ohm source with the given peak EMF."""
    if emf <= 0:
        raise DatasheetError(f"source EMF {emf} V has no power")
    return 10 * math.log10(emf**2 / (8 * 100) / 1e-3)


def run_figures(folder):
    """Figures that a run folder's logs print as 'name = value'."""
    folder = Path(folder)
    figures = {}
    for name in ("run.log", "post.log"):
        log = folder / name
        if log.is_file():
            try:
                figures.update(samples.printed_figures(log.read_text(errors="replace").splitlines(), None, log))
            except samples.SampleError as error:
                raise DatasheetError(str(error)) from None
    if not figures:
        raise DatasheetError(f"{folder} printed no figure")
    return figures


def gain_points(spec):
    """{corner: [(RF dBm, transistor gain dB)]} from the downconvert runs of a sign-off run."""
    points = {}
    for corner in CORNERS:
        for suffix, emf in RF_LEVELS.items():
            figures = run_figures(Path(spec) / "downconvert" / f"{corner}{suffix}")
            if "gain_db" not in figures:
                raise DatasheetError(f"downconvert {corner}{suffix} printed no gain_db")
            points.setdefault(corner, []).append((available_dbm(emf), figures["gain_db"]))
    return points


def offset_samples(spec):
    """IF offset of every mismatch sample at tt, in mV."""
    found = []
    for number, lines, log in samples.post_logs(Path(spec) / "offset"):
        figures = samples.printed_figures(lines, ("vos_mv",), log)
        if "vos_mv" not in figures:
            raise DatasheetError(f"{log} printed no vos_mv")
        found.append((number, figures["vos_mv"]))
    return [value for _, value in sorted(found)]


def lo_phase_points(sweep):
    """{corner: [(flo GHz, phase error deg)]} from a lo_phase run over several frequencies."""
    points = {}
    folder = Path(sweep) / "spec" / "lo_phase"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    for run in sorted(folder.iterdir()):
        if match := SWEEP_RUN.match(run.name):
            figures = run_figures(run)
            if "error_deg" not in figures:
                raise DatasheetError(f"{run} printed no error_deg")
            points.setdefault(match[1], []).append((float(match[2]) / 1e9, figures["error_deg"]))
    if not points:
        raise DatasheetError(f"{folder} holds no lo_phase run")
    return {corner: sorted(values) for corner, values in points.items()}


def model_curve(path, x_name, y_name):
    """Two columns of a model record CSV."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not reader.fieldnames or not {x_name, y_name} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no {x_name} and {y_name} columns")
        try:
            curve = [(float(line[x_name]), float(line[y_name])) for line in reader]
        except (TypeError, ValueError):
            raise DatasheetError(f"{path} holds a value that is not a number") from None
    if not curve:
        raise DatasheetError(f"{path} holds no point")
    return curve


def rows(configuration):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    return crossings.spec_rows(configuration)[1]


def values(path):
    """{row: [(where, value)]} of a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {line['row']} has the value {line['value']!r}") from None
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def number(value):
    if value == 0:
        return "0"
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def characteristics(configuration, values_csv, pending):
    """Markdown table of every row: least, typical and greatest figure, limit and status."""
    judged = values(values_csv)
    lines = [
        "| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows(configuration):
        name = row["name"]
        limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        source = "model" if row["figure"].startswith("model.") else "transistors"
        if row["figure"].split(".")[0] in ("logic", "flow"):
            source = "logic"
        found = judged.get(name)
        if not found:
            status = "pending" if f"bhamix:spec:{name}" in pending else "not measured"
            lines.append(f"| {row.get('about', name)} | | | | {row.get('unit', '')} | {limit} | {source} | {status} |")
            continue
        figures = [value for _, value in found]
        typical = [value for where, value in found if where.split()[0].rstrip(",") == "tt"]
        worst = max(figures) if "max" in row else min(figures)
        met = worst <= row["max"] if "max" in row else worst >= row["min"]
        status = "met" if met else "unmet"
        if row.get("stretch"):
            status += " (stretch)"
        typ = number(max(typical) if "max" in row else min(typical)) if typical else ""
        lines.append(
            f"| {row.get('about', name)} | {number(min(figures))} | {typ} | {number(max(figures))} "
            f"| {row.get('unit', '')} | {limit} | {source} | {status} |"
        )
    return "\n".join(lines) + "\n"


def replace_table(path, table):
    """Put the table between the datasheet's two marker lines."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{path} needs one '{BEGIN}' line before one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    path.write_text(f"{head}{BEGIN}\n{table}{END}{tail}")


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def finish(plt, figure, axis, xlabel, ylabel, path):
    """Label, grid and write one plot."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    if axis.get_legend_handles_labels()[0]:
        axis.legend(fontsize=7, ncol=2 if len(axis.get_legend_handles_labels()[0]) > 4 else 1)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"datasheet: wrote {Path(path).name}")


def plots(args):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
    out = Path(args.out)

    # gain against RF power, model curves with transistor points
    points = gain_points(args.spec)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        curve = model_curve(Path(args.model) / f"gain_vs_power_{corner}.csv", "pin_dbm", "gain_db")
        axis.plot(*zip(*curve), color=colours[corner], label=f"model {corner}")
        axis.plot(*zip(*points[corner]), "o", color=colours[corner], label=f"transistors {corner}")
    finish(plt, figure, axis, "RF input power (dBm)", "conversion gain (dB)", out / "gain_vs_power.png")

    # gain across the band, model
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner in CORNERS:
        curve = model_curve(Path(args.model) / f"gain_vs_frequency_{corner}.csv", "frf_ghz", "gain_db")
        axis.plot(*zip(*curve), color=colours[corner], label=f"model {corner}")
    finish(plt, figure, axis, "RF frequency (GHz), LO at half", "conversion gain (dB)", out / "gain_vs_frequency.png")

    # offset histogram at tt
    offsets = offset_samples(args.spec)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axis.hist(offsets, bins=12, color="tab:blue", edgecolor="black")
    finish(plt, figure, axis, f"differential IF offset (mV), tt, {len(offsets)} seeds", "seeds", out / "offset_histogram.png")

    # LO phase error against frequency
    sweep = lo_phase_points(args.lo_sweep)
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, curve in sweep.items():
        axis.plot(*zip(*curve), "o-", color=colours.get(corner, "black"), label=corner)
    finish(plt, figure, axis, "LO frequency (GHz)", "I/Q phase error (deg)", out / "lo_phase_error.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/bhamix", help="sign-off run folder")
    parser.add_argument("--lo-sweep", default="build/lo-phase-sweep", help="lo_phase run over frequency")
    parser.add_argument("--model", default="build/model-records", help="model record CSVs")
    parser.add_argument("--out", default="doc", help="folder for the plots")
    parser.add_argument("--datasheet", help="datasheet whose characteristics table is rewritten")
    args = parser.parse_args(argv)
    args.spec = Path(args.run) / "spec"
    try:
        if args.datasheet:
            table = characteristics(ROOT / "signoff" / "bhamix.toml", args.spec / "values.csv", pending_keys(ROOT / "signoff" / "pending"))
            replace_table(args.datasheet, table)
            print(f"datasheet: rewrote the characteristics table of {args.datasheet}")
        plots(args)
    except (DatasheetError, samples.SampleError, crossings.CrossingError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
