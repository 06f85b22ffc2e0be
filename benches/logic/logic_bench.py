#!/usr/bin/env python3
"""Test-mode register bench in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic" / "tb_bhamix_tm.sv"
RTL = ROOT / "rtl" / "bhamix_tm.sv"
FIGURES = ("failures", "reset_unknown")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def stdcell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the stdcell models cannot be found")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"missing stdcell model {model}")
    return models


def parse_figures(text):
    """Read the bench's closing figures, which must each appear exactly once as a count."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench did not finish: no {', '.join(missing)} in its output")
    return found


def run(sources, folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_bhamix_tm.vvp"
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")

    # Compile
    print(f"compiling {len(sources)} sources into {image}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stderr)
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    # Simulate
    print("simulating", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder)
    (folder / "simulation.log").write_text(simulated.stdout + simulated.stderr)
    for line in simulated.stdout.splitlines():
        if line.startswith("running"):
            print(line, flush=True)
        elif line.startswith(("mismatch", "unknown")):
            sys.stderr.write(line + "\n")
    if simulated.returncode != 0:
        sys.stderr.write(simulated.stderr)
        raise BenchError(f"vvp exited with {simulated.returncode}")
    return parse_figures(simulated.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path,
                        help="gate-level netlist of bhamix_tm, simulated with the kit's stdcell models")
    parser.add_argument("--prefix", default="", help="put before every figure name")
    parser.add_argument("--out", type=Path, help="work folder, by default SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        parser.error("give --out or set SIGNOFF_DIR")
    try:
        if args.netlist:
            sources = [BENCH, args.netlist, *stdcell_models()]
        else:
            sources = [BENCH, RTL]
        figures = run(sources, folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{args.prefix}{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
