#!/usr/bin/env python3
"""Model sweeps of gain against RF power and across the band"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import samples  # noqa: E402
from model import bhamix_model as model  # noqa: E402

POWERS = np.arange(-40.0, -4.5, 0.5)
FREQUENCIES = np.linspace(5.25e9, 5.775e9, 22)


class RecordError(Exception):
    pass


def run_folder(records, corner):
    folder = Path(records) / corner / "spec" / "model" / corner
    if not (folder / "model_parameters.json").is_file():
        raise RecordError(f"{folder} holds no model_parameters.json; run the model bench at {corner} first")
    return folder


def printed_figures(folder):
    """The figures that the bench printed as 'name = value' in its command log."""
    log = folder / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    try:
        figures = samples.printed_figures(log.read_text(errors="replace").splitlines(), None, log)
    except samples.SampleError as error:
        raise RecordError(str(error)) from None
    for name in ("gain_model_db", "gain_transistors_db", "gain_error_db", "p1db_dbm"):
        if name not in figures:
            raise RecordError(f"{log} printed no {name}")
    return figures


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def sweep(records, corner):
    """Write gain_vs_power_CORNER.csv and gain_vs_frequency_CORNER.csv; return the run's figures."""
    folder = run_folder(records, corner)
    params = model.load(folder / "model_parameters.json")
    print(f"records: sweeping the model at {corner}")
    small = 20 * np.log10(model.conversion_gain(params))
    write_csv(Path(records) / f"gain_vs_power_{corner}.csv", ["pin_dbm", "gain_db", "compression_db"],
              [(f"{dbm:.1f}", f"{small - model.compression_db(dbm, params):.4f}", f"{model.compression_db(dbm, params):.4f}")
               for dbm in POWERS])
    gains = model.gain_across_band(params, FREQUENCIES)
    write_csv(Path(records) / f"gain_vs_frequency_{corner}.csv", ["frf_ghz", "flo_ghz", "gain_db"],
              [(f"{frf / 1e9:.4f}", f"{(frf - 20e6) / 2e9:.4f}", f"{gain:.4f}") for frf, gain in zip(FREQUENCIES, gains)])
    return printed_figures(folder)


def markdown(figures, corners, records):
    lines = ["# Model records", "",
             "The Python model in `model/bhamix_model.py` builds the conversion gain from the effective transconductance "
             "at the RF frequency, 2/pi, each quad's commutation efficiency at its LO amplitude, the switching core's "
             "transfer into the load, the load and the follower. Compression comes from a tanh fit of the transconductor's "
             "large-signal current, the lower-quad emitters cutting off against their sink current with the LO-driven "
             "2LO current on top, and a tanh fit of the switching core's large-signal transfer. The `model` bench takes "
             "every parameter from its own block simulations at the corner it runs at, with the drawn core extracted, "
             "and compares the model's gain with one whole-circuit transient at -30 dBm.", "",
             "| Block bench | Parameters |",
             "|---|---|",
             "| bias (transient operating point, LO and RF silent) | tail and lower-quad sink currents |",
             "| transconductor (RF stepped from -30 to -10 dBm, quads parked; AC sweep across the band) | "
             "transconductance at -30 and -12 dBm, transconductance from 5.25 to 5.775 GHz |",
             "| load (AC at 20 MHz, quads frozen) | load transimpedance, follower gain into the IF load |",
             "| switching (LO running, test current into the lower-quad emitters at 0.25 and 1.3 mA) | "
             "LO amplitude and phase at the quads, 2LO current into the lower quad, IF at the loads per RF current, 2LO at the RF pads |",
             "| noise (.noise with the quads frozen) | RF-side density and its source, transconductor and switching shares, IF-side density |",
             "",
             "## Figures", "",
             "| Corner | Model gain (dB) | Transistor gain (dB) | Difference (dB) | Model P1dB (dBm) | "
             "Model compression at -15 dBm (dB) | Model offset sigma (mV) | Model 2LO (dBc) | Model NF estimate (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        row = figures[corner]
        lines.append(f"| {corner} | {row['gain_model_db']:.2f} | {row['gain_transistors_db']:.2f} | {row['gain_error_db']:.2f} | "
                     f"{row['p1db_dbm']:.1f} | {row['compression_m15_db']:.2f} | {row['vos_sigma_mv']:.2f} | "
                     f"{row['lo2_dbc']:.1f} | {row['nf_dsb_db']:.1f} |")
    lines += ["", "The offset sigma is the model's sum of the upper-quad duty-cycle error, the follower Vbe and the load "
              "resistors for the kit's unit spread, and the 2LO figure is the balanced leakage that the switching bench "
              "finds at the RF pads, without mismatch. The noise figure is an estimate from .noise with the quads frozen, "
              "because ngspice has no periodic noise analysis.", "",
              "## Sweeps", "",
              f"The sweeps are written to `{records}/gain_vs_power_CORNER.csv` (columns pin_dbm, gain_db, "
              f"compression_db, RF from -40 to -5 dBm) and `{records}/gain_vs_frequency_CORNER.csv` (columns "
              "frf_ghz, flo_ghz, gain_db, RF from 5.25 to 5.775 GHz at -30 dBm). Across the band only the transconductance "
              "follows the frequency, from the transconductor bench's AC sweep, while the switching core keeps its "
              "figures at the 5.26 GHz test point.", "",
              "Every figure here was made by "
              f"`signoff sim signoff/bhamix.toml model --corner CORNER --out {records}/CORNER -j 1` at each corner, "
              f"then `python3 benches/model/records.py {records}`. `make model-records` runs the same into "
              "`build/model-records`.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", help="folder of the model bench runs, one a corner")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    parser.add_argument("--doc", default="doc/model_records.md")
    args = parser.parse_args(argv)
    try:
        figures = {corner: sweep(args.records, corner) for corner in args.corners}
    except (RecordError, model.ParameterError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(markdown(figures, args.corners, Path(args.records).as_posix().rstrip("/")))
    print(f"records: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
