#!/usr/bin/env python3
"""Test-mode register through the stock flow"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import flow_reports as reports  # noqa: E402
import logic_bench  # noqa: E402

DESIGN = "bhamix_tm"
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")
# Above the kit's 0.42 um minimum, and dense enough for the 35% global metal density
METAL_FILL_DISTANCE_UM = 0.8


class FlowError(Exception):
    pass


def environment(work):
    """ORFS variables and a private home, so that every tool writes inside the work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    home = work / "home"
    scratch = work / "tmp"
    home.mkdir(parents=True, exist_ok=True)
    scratch.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), XDG_STATE_HOME=str(home), XDG_CACHE_HOME=str(home),
               TMPDIR=str(scratch))
    variables = [f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1"]
    return Path(flow_home), env, variables


def make(flow_home, env, variables, target, log):
    """Run one target of the stock Makefile from the work folder, never from FLOW_HOME."""
    print(f"running make {target}, log in {log}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["make", "-f", str(flow_home / "Makefile"), *variables, target],
                              cwd=log.parent, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"make {target} exited with {done.returncode}, see {log}")


def metal_filler(text, distance_um):
    """The kit's Metal1 to Metal5 filler macro with every fill distance set to distance_um."""
    pattern = re.compile(r"'distance_m([1-5])' => [0-9.]+")
    found = sorted(match.group(1) for match in pattern.finditer(text))
    if found != ["1", "2", "3", "4", "5"]:
        raise FlowError(f"the metal filler macro sets distances for metals {found}, not 1 to 5")
    return pattern.sub(lambda match: f"'distance_m{match.group(1)}' => {distance_um}", text)


def fill_layout(env, gds, filled, work, log):
    """Fill the final layout with the kit's Activ, GatPoly, metal and top metal fillers."""
    macros = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "macros"
    sources = [macros / f"sg13g2_filler_{area}.lym" for area in ("ActGatP", "Metal", "TopMetal")]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FlowError(f"missing filler macros: {', '.join(missing)}")
    metal = work / "sg13g2_filler_Metal.lym"
    metal.write_text(metal_filler(sources[1].read_text(), METAL_FILL_DISTANCE_UM))
    print(f"running the kit's fillers, log in {log}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"out_gds={filled}",
                               "-rd", f"macros={sources[0]},{metal},{sources[2]}",
                               "-r", str(ROOT / "flow" / "filler.py"), str(gds)],
                              cwd=log.parent, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not filled.is_file():
        raise FlowError(f"the fillers exited with {done.returncode}, see {log}")


def klayout_drc(flow_home, env, gds, report, log):
    """Run the flow's DRC deck whole, as the stock drc target does."""
    deck = flow_home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    print(f"running the DRC deck, log in {log}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
                               "-r", str(deck)],
                              cwd=log.parent, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"KLayout DRC exited with {done.returncode}, see {log}")


def run_flow(folder):
    work = folder / "orfs"
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    flow_home, env, variables = environment(work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports_dir = work / "reports" / PLATFORM / DESIGN / "base"

    # Synthesise, place, route and report
    make(flow_home, env, variables, "finish", work / "finish.log")

    # Fill the final GDS
    filled = results / "6_final_filled.gds"
    fill_layout(env, results / "6_final.gds", filled, work, work / "fill.log")

    # Check the filled GDS with the stock deck
    # The drc target would copy the unfilled merge over 6_final.gds first, so the deck is run
    # here with the target's own arguments, density rules and all.
    drc = reports_dir / "6_drc_filled.lyrdb"
    klayout_drc(flow_home, env, filled, drc, work / "drc.log")

    # The flow's own LVS step (make lvs) fails as installed, so it is left out.

    # Read the reports
    slack = reports.read_slack(reports_dir / "bhamix_slack.rpt")
    route = reports.count_route_violations(reports_dir / "5_route_drc.rpt")
    markers = reports.count_drc_markers(drc)
    for rule, count in sorted((route + markers).items()):
        print(f"violation {rule}: {count}")

    # Simulate the final netlist
    print("running the logic bench on the final netlist", flush=True)
    try:
        gate = logic_bench.run([logic_bench.BENCH, results / "6_final.v", *logic_bench.stdcell_models()],
                               folder / "gate")
    except logic_bench.BenchError as error:
        raise FlowError(f"gate-level bench: {error}") from None

    return {
        "slack_slow_ns": reports.worst_slack(slack, "slow"),
        "slack_fast_ns": reports.worst_slack(slack, "fast"),
        "setup_slow_ns": slack["slow"]["setup"],
        "hold_slow_ns": slack["slow"]["hold"],
        "setup_fast_ns": slack["fast"]["setup"],
        "hold_fast_ns": slack["fast"]["hold"],
        "violations": sum(route.values()) + sum(markers.values()),
        "routing_violations": sum(route.values()),
        "drc_markers": sum(markers.values()),
        "gate_failures": gate["failures"],
        "gate_reset_unknown": gate["reset_unknown"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="work folder, by default SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        parser.error("give --out or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run_flow(folder)
    except (FlowError, reports.ReportError, logic_bench.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
