# Offset at the outer corners

The offset rows of the specification are judged at typical over 30 fixed-seed mismatch samples. `make offset-corners` runs the same `offset` bench over the same 30 seeds at slow_cold and fast_hot, and the table below holds its figures. The run was made on 2026-12-24 with the extracted core and the schematics of the other blocks, on the design as committed with the trimmed splitter, and its folders are `build/offset-slow_cold` and `build/offset-fast_hot`.

| Figure | slow_cold | fast_hot | Limit at typical |
|---|---|---|---|
| Sigma of the IF offset, LO on | 1.37 mV | 2.22 mV | at most 10 mV |
| Sigma of the IF offset, LO off | 2.26 mV | 3.49 mV | none |
| Worst change when the LO is enabled | 3.22 mV (seed 21) | 4.00 mV (seed 18) | at most 10 mV |
| Worst 2LO at the RF port | -44.99 dBc (seed 19) | -42.45 dBc (seed 19) | at most -35 dBc (stretch) |

No figure misses the typical limits at either corner.

The offset sigma of the extracted core is lower than that of the schematic. At typical over the same 30 seeds, the schematic gave 3.10 mV with the LO on and a worst LO-enable shift of 4.92 mV (`signoff sim ... offset --schematic`, run folder `/work/runs/lead/sch-offset-tt`), while the extracted core gave 1.78 mV and 4.83 mV before the LO chain and splitter changes were merged (`/work/runs/lead/ext-offset-tt`). The two netlists draw their mismatch for differently named devices, so each seed gives a different sample, but a factor near 1.7 on 30 samples is larger than sampling alone explains. The cause was not found. The sign-off figure is the extracted one.
