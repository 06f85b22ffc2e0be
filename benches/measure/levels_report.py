#!/usr/bin/env python3
"""DC level tables from the levels runs"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = "benches/levels.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
EXTREME = re.compile(r"^levels: (largest|smallest) (\w+) Vce (\S+) V Ic (\S+) mA at (\S+) \(([^)]*)\)$")

# s of the headroom budget: 2 Vbe is 1.76 V at 27 C and moves -1.8 mV/K
TWO_VBE = 1.76
TWO_VBE_SLOPE = -1.8e-3
S_SPAN = 1.54
VBE_SLOPE = -0.9

# key nodes: figure, block, net, and the architecture's level as (supply, multiple of s), volts at tt or a range at tt
NODES = (
    ("vcc", "supplies", "vcc", None),
    ("vcclo", "supplies", "vcclo", None),
    ("vcc_core", "supplies", "vcc_core (switched)", None),
    ("vcclo_sw", "supplies", "vcclo_sw (switched)", None),
    ("mirror", "bias", "mirror", None),
    ("vlq", "bias", "vlq", None),
    ("vlo_bias", "bias", "vlo_bias", None),
    ("vuq", "bias", "vuq", None),
    ("vgm", "bias", "vgm", None),
    ("vdump", "bias", "vdump", None),
    ("uq_sink", "bias", "uq_c (vuq sink)", None),
    ("gm_base", "transconductor", "base_p", 1.63),
    ("gm_tail", "transconductor", "tail", (0.71, 0.81)),
    ("gm_col", "transconductor", "gm_col_p", ("vcc", 1.6)),
    ("lq_emitter", "lower quad", "lq_p", (0.71, 0.81)),
    ("lq_base", "lower quad", "lo_ip", 1.63),
    ("uq_emitter", "upper quad", "mid_a (lower-quad collector)", 1.73),
    ("uq_base", "upper quad", "lo_qp", ("vcc", 0.65)),
    ("if_node", "IF output", "out_p", ("vcc", 0.45)),
    ("ef_col", "IF output", "ef_col_p", ("vcc", 0.3)),
    ("if_out", "IF output", "if_p", 2.01),
    ("lo_base", "LO buffer", "bp (pair base)", None),
    ("lo_tail", "LO buffer", "i_lo (pair tail)", (0.71, 0.81)),
    ("lo_pair_col", "LO buffer", "kp (pair collector)", 1.45),
    ("lo_cascode_base", "LO buffer", "g (cascode base)", None),
    ("lo_cascode_col", "LO buffer", "tp (cascode collector)", None),
    ("lo_load_top", "LO buffer", "h (load top)", None),
    ("lo_ef_col", "LO buffer", "f (follower collector)", 2.36),
    ("lo_out", "LO buffer", "lo_p (follower emitter)", None),
    ("split_in", "splitter", "xp (input)", None),
)

# device groups with the architecture's DC Vce range over the four crossings
GROUPS = (
    ("gm_pair", "transconductor pair", (0.85, 0.89)),
    ("lower_quad", "lower quad", (0.69, 1.14)),
    ("upper_quad", "upper quad", (0.88, 1.04)),
    ("if_followers", "IF followers", (0.87, 1.05)),
    ("sinks", "current sinks", (0.40, 0.70)),
    ("lo_pair", "LO pair", (0.48, 0.80)),
    ("lo_cascodes", "LO cascodes", (0.82, 0.92)),
    ("lo_followers", "LO followers", (0.82, 0.98)),
    ("bias", "reference and level generators", None),
    ("dump", "dump devices", None),
)
DC_RULE = 1.3
SPEC_MAX = 1.5
SUPPLIES = (("i_vcc_ma", "vcc", "mA"), ("i_vcclo_ma", "vcclo", "mA"), ("i_vddl_ua", "vddl", "uA"))


class ReportError(Exception):
    pass


def scale(vdd, temp):
    """s of the headroom budget at a supply and temperature."""
    return (vdd - TWO_VBE - TWO_VBE_SLOPE * (temp - 27)) / S_SPAN


def expected(rule, corner):
    _supply, multiple = rule
    return corner["vdd"] - multiple * scale(corner["vdd"], corner["temp"])


def corners(path, seen=()):
    """Every corner of a configuration and of the files that it includes, by name."""
    path = ROOT / path
    if path in seen:
        raise ReportError(f"{path.name} includes itself")
    data = tomllib.loads(path.read_text())
    found = {}
    includes = data.get("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        found.update(corners(other, (*seen, path)))
    found.update({corner["name"]: corner for corner in data.get("corner", [])})
    return found


def read_run(folder, name):
    """Figures and Vce extremes of one run, with the command from the first line of its log.
    A run without figures gives None and what stopped it."""
    log = Path(folder) / f"{name}.log"
    lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
    command = lines[0] if lines and lines[0].startswith("signoff sim") else None
    post = Path(folder) / name / "spec" / "levels" / name / "post.log"
    if not post.is_file():
        return command, None, stopped(lines, name, f"no post.log in {post.parent}")
    figures, extremes = {}, {"largest": {}, "smallest": {}}
    for line in post.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ReportError(f"{post}: unreadable figure line '{line}'")
        elif match := EXTREME.match(line):
            extremes[match[1]][match[2]] = (float(match[3]), match[5].removeprefix("xdut."), match[6])
    needed = [f"{node}_v" for node, *_rest in NODES] + [key for key, *_rest in SUPPLIES] + ["vce_max_v", "vbe_ref_v"]
    missing = [key for key in needed if key not in figures]
    if missing or not extremes["largest"]:
        return command, None, stopped(lines, name, f"post.log lacks {', '.join(missing[:3]) or 'the Vce extremes'}")
    figures.update(extremes)
    return command, figures, None


def stopped(lines, name, fallback):
    """What the sim log says about a run that gave no figures."""
    for line in lines:
        if line.startswith(f"levels {name}"):
            return line.split(": ", 1)[-1]
    return fallback


def join(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def cell(figures, key, text):
    if not figures:
        return "no run"
    return text(figures[key]) if key in figures else "none above 10 uA"


def scaled(rule):
    """A level given as a supply less a multiple of s."""
    return isinstance(rule, tuple) and isinstance(rule[0], str)


def node_rows(runs, names, table):
    out = []
    for key, block, net, rule in NODES:
        if rule is None:
            architecture = ""
        elif scaled(rule):
            architecture = f"{rule[0]} - {rule[1]} s"
        elif isinstance(rule, tuple):
            architecture = f"{rule[0]:.2f} to {rule[1]:.2f} at tt"
        else:
            architecture = f"{rule:.2f} at tt"
        cells = []
        for name in names:
            figures = runs[name][1]
            if not figures:
                cells.append("no run")
                continue
            text = f"{figures[f'{key}_v']:.3f}"
            if scaled(rule):
                text += f" ({expected(rule, table[name]):.3f})"
            cells.append(text)
        out.append(f"| {block} | {net} | {architecture} | " + " | ".join(cells) + " |")
    return out


def vce_rows(runs, names, label):
    """One row a group of the largest or smallest Vce, with the device at the extreme over every run."""
    done = [name for name in names if runs[name][1]]
    keys = [key for key, *_rest in GROUPS]
    found = {group for name in done for group in runs[name][1][label]}
    groups = [*GROUPS, *((group, group, None) for group in sorted(found - set(keys)))]
    out = []
    for key, text, span in groups:
        values = [(runs[name][1][label][key], name) for name in done if key in runs[name][1][label]]
        cells = [cell(runs[name][1] and runs[name][1][label], key, lambda entry: f"{entry[0]:.3f}") for name in names]
        if values:
            pick = max if label == "largest" else min
            (vce, device, nets), where = pick(values, key=lambda entry: entry[0][0])
            at = f"{device} ({nets}), {where}"
        else:
            at = ""
        architecture = f"{span[0]:.2f} to {span[1]:.2f}" if span else ""
        out.append(f"| {text} | {architecture} | " + " | ".join(cells) + f" | {at} |")
    return out


def findings(runs, names, table):
    """Sentences on the figures against the architecture and the specification."""
    done = [name for name in names if runs[name][1]]
    crossings = [name for name in done if table[name]["process"] == "tt" and table[name]["vdd"] in (3.0, 3.6)
                 and table[name]["temp"] in (-40, 85)]
    sentences = []
    inside, outside = [], []
    for key, label, span in GROUPS:
        if not span or not crossings:
            continue
        high = [runs[name][1]["largest"][key][0] for name in crossings if key in runs[name][1]["largest"]]
        low = [runs[name][1]["smallest"][key][0] for name in crossings if key in runs[name][1]["smallest"]]
        if not high:
            outside.append(f"the {label} (no device above 10 uA)")
            continue
        text = f"the {label} ({min(low):.2f} to {max(high):.2f} V against {span[0]:.2f} to {span[1]:.2f} V)"
        (inside if span[0] <= min(low) and max(high) <= span[1] else outside).append(text)
    if inside:
        sentences.append(f"Over the four crossings the DC Vce stays inside the architecture's range for {join(inside)}.")
    if outside:
        sentences.append(f"Over the four crossings the DC Vce leaves the architecture's range for {join(outside)}.")
    for name in crossings:
        if table[name]["vdd"] == 3.6 and table[name]["temp"] == -40:
            worst = runs[name][1]["vce_max_v"]
            verdict = "meets" if worst <= DC_RULE else "misses"
            sentences.append(f"At 3.6 V and -40 C the largest DC Vce of any npn is {worst:.3f} V, which {verdict} "
                             f"the {DC_RULE} V rule of the headroom budget.")
    worst = max((runs[name][1]["vce_max_v"], name) for name in done) if done else None
    if worst:
        verdict = "within" if worst[0] <= SPEC_MAX else "above"
        sentences.append(f"The largest DC Vce of any run is {worst[0]:.3f} V ({worst[1]}), {verdict} the "
                         f"specification's {SPEC_MAX} V.")
    departures = []
    for key, _block, net, rule in NODES:
        if scaled(rule) and done:
            step = max(((runs[name][1][f"{key}_v"] - expected(rule, table[name]), name) for name in done),
                       key=lambda entry: abs(entry[0]))
            departures.append(f"{net.split()[0]} {1e3 * step[0]:+.0f} mV ({step[1]})")
    if departures:
        sentences.append(f"The largest departures of the s-scaled levels from the architecture are {join(departures)}.")
    slopes = []
    for vdd in sorted({table[name]["vdd"] for name in crossings}):
        ends = sorted((table[name]["temp"], runs[name][1]["vbe_ref_v"]) for name in crossings
                      if table[name]["vdd"] == vdd)
        if len(ends) >= 2 and ends[-1][0] != ends[0][0]:
            slope = 1e3 * (ends[-1][1] - ends[0][1]) / (ends[-1][0] - ends[0][0])
            slopes.append(f"{slope:.2f} mV/K at {vdd} V")
    if slopes:
        sentences.append(f"Between -40 and 85 C the Vbe of the lower vlq diode (xbias.xq_lqd2) moves {join(slopes)}, "
                         f"against {VBE_SLOPE} mV/K in the architecture. Its current also follows vcc.")
    if done:
        drift = max(runs[name][1].get("drift_mv", 0.0) for name in done)
        amount = f"{drift:.3f} mV" if drift >= 1e-3 else "0.001 mV"
        sentences.append(f"No key node moves more than {amount} over the 20 ns of any record.")
    return sentences


def report(folder, names):
    table = corners(CONFIGURATION)
    missing = [name for name in names if name not in table]
    if missing:
        raise ReportError(f"{CONFIGURATION} has no corner {', '.join(missing)}")
    runs = {}
    for name in names:
        print(f"levels_report: reading {name}", file=sys.stderr)
        runs[name] = read_run(folder, name)
    done = [name for name in names if runs[name][1]]
    lines = []
    out = lines.append

    out("# DC levels")
    out("")
    out(f"This file is generated by `benches/measure/levels_report.py` from the runs of `make levels`. "
        "Edit the generator, not this file.")
    out("")
    out("Every current of bhamix is a mirror of one reference, so its DC levels move with the supply and with Vbe, "
        "and every resistor drop scales with s = (vcc - 2 Vbe) / 1.54 V. The `levels` testbench holds the whole "
        "circuit in normal mode with the RF terminated and the LO silent, and each level is the last point of a "
        "20 ns transient after the operating point. The extracted core is simulated with the schematics of the "
        "other blocks. You can rerun every column with `make levels`.")
    out("")
    out("## Runs")
    out("")
    out("The four crossings of 3.0 and 3.6 V with -40 and 85 C are at typical process and passives. The three "
        "sign-off corners follow them. The last column is the command that made each run.")
    out("")
    out("| Run | Process | Supply | Temperature | vddl | s | Command |")
    out("|---|---|---|---|---|---|---|")
    for name in names:
        corner = table[name]
        command = f"`{runs[name][0]}`" if runs[name][0] else "no command in the log"
        out(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
            f"{corner.get('params', {}).get('vddl', '')} V | {scale(corner['vdd'], corner['temp']):.3f} | {command} |")
    out("")

    out("## Node levels")
    out("")
    out("Levels are in V. Differential nodes are given on their p side. Where the architecture places a node a "
        "multiple of s below a supply, its prediction for each run is in parentheses. Its other levels are given "
        "at tt only.")
    out("")
    out("| Block | Net | Architecture | " + " | ".join(names) + " |")
    out("|---|---|---|" + "---|" * len(names))
    lines.extend(node_rows(runs, names, table))
    out("")

    out("## Supply currents")
    out("")
    out("| Run | " + " | ".join(f"{supply} ({unit})" for _key, supply, unit in SUPPLIES) + " | vcc and vcclo (mA) |")
    out("|---|" + "---|" * (len(SUPPLIES) + 1))
    for name in done:
        figures = runs[name][1]
        out(f"| {name} | " + " | ".join(f"{figures[key]:.3f}" for key, _supply, _unit in SUPPLIES)
            + f" | {figures['i_vcc_ma'] + figures['i_vcclo_ma']:.3f} |")
    out("")

    out("## Vce by block")
    out("")
    out("Only npns that carry more than 10 uA count. The architecture gives the DC range of each group over the "
        "four crossings. The last column names the device at the extreme over every run, with its collector, base "
        "and emitter nets. The extracted core numbers its merged units.")
    for label in ("largest", "smallest"):
        out("")
        out(f"| {label.capitalize()} Vce (V) | Architecture | " + " | ".join(names) + " | Device |")
        out("|---|---|" + "---|" * (len(names) + 1))
        lines.extend(vce_rows(runs, names, label))
    out("")

    out("## Against the architecture")
    out("")
    sentences = findings(runs, names, table)
    out(" ".join(sentences) if sentences else "No run finished, so nothing is compared.")
    out("")
    failed = [name for name in names if not runs[name][1]]
    if failed:
        out("## Runs that failed")
        out("")
        out("| Run | What stopped it |")
        out("|---|---|")
        for name in failed:
            out(f"| {name} | {runs[name][2].replace('|', '/')} |")
        out("")
    return "\n".join(lines), failed


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: levels_report.py RUN_FOLDER RUN ...")
    try:
        text, failed = report(argv[0], argv[1:])
    except (OSError, ReportError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"levels_report: {error}")
    print(text)
    if failed:
        print(f"levels_report: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
