# Model records

The Python model in `model/bhamix_model.py` builds the conversion gain from the effective transconductance at the RF frequency, 2/pi, each quad's commutation efficiency at its LO amplitude, the switching core's transfer into the load, the load and the follower. Compression comes from a tanh fit of the transconductor's large-signal current, the lower-quad emitters cutting off against their sink current with the LO-driven 2LO current on top, and a tanh fit of the switching core's large-signal transfer. The `model` bench takes every parameter from its own block simulations at the corner it runs at, with the drawn core extracted, and compares the model's gain with one whole-circuit transient at -30 dBm.

| Block bench | Parameters |
|---|---|
| bias (transient operating point, LO and RF silent) | tail and lower-quad sink currents |
| transconductor (RF stepped from -30 to -10 dBm, quads parked; AC sweep across the band) | transconductance at -30 and -12 dBm, transconductance from 5.25 to 5.775 GHz |
| load (AC at 20 MHz, quads frozen) | load transimpedance, follower gain into the IF load |
| switching (LO running, test current into the lower-quad emitters at 0.25 and 1.3 mA) | LO amplitude and phase at the quads, 2LO current into the lower quad, IF at the loads per RF current, 2LO at the RF pads |
| noise (.noise with the quads frozen) | RF-side density and its source, transconductor and switching shares, IF-side density |

## Figures

| Corner | Model gain (dB) | Transistor gain (dB) | Difference (dB) | Model P1dB (dBm) | Model compression at -15 dBm (dB) | Model offset sigma (mV) | Model 2LO (dBc) | Model NF estimate (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.03 | 10.05 | 0.02 | -11.1 | 0.44 | 3.24 | -44.2 | 7.7 |
| slow_cold | 11.32 | 11.31 | 0.01 | -15.7 | 1.16 | 2.34 | -45.7 | 7.9 |
| fast_hot | 8.34 | 8.44 | 0.11 | -8.3 | 0.23 | 4.33 | -43.1 | 8.2 |

The offset sigma is the model's sum of the upper-quad duty-cycle error, the follower Vbe and the load resistors for the kit's unit spread, and the 2LO figure is the balanced leakage that the switching bench finds at the RF pads, without mismatch. The noise figure is an estimate from .noise with the quads frozen, because ngspice has no periodic noise analysis.

## Sweeps

The sweeps are written to `build/model-records/gain_vs_power_CORNER.csv` (columns pin_dbm, gain_db, compression_db, RF from -40 to -5 dBm) and `build/model-records/gain_vs_frequency_CORNER.csv` (columns frf_ghz, flo_ghz, gain_db, RF from 5.25 to 5.775 GHz at -30 dBm). Across the band only the transconductance follows the frequency, from the transconductor bench's AC sweep, while the switching core keeps its figures at the 5.26 GHz test point.

Every figure here was made by `signoff sim signoff/bhamix.toml model --corner CORNER --out build/model-records/CORNER -j 1` at each corner, then `python3 benches/model/records.py build/model-records`. `make model-records` runs the same into `build/model-records`.
