# Offset at the outer corners

The offset rows of the specification are judged at typical over 30 fixed-seed mismatch samples. `make offset-corners` runs the same `offset` bench over the same 30 seeds at slow_cold and fast_hot, and the table below holds its figures. The run was made with the extracted core and the schematics of the other blocks on the design of commit 04cbad7, before the power-down latch, the LO buffer window and the 2.25 mA lower-quad sinks, and it has not been rerun on the present design. `make offset-corners` now writes this file with `benches/measure/offset_report.py`, which gives each sigma with its 90 % chi-square confidence interval. For the earlier run the intervals are written in below by hand, at 0.83 to 1.28 times each sigma for 30 samples.

| Figure | slow_cold | fast_hot | Limit at typical |
|---|---|---|---|
| Sigma of the IF offset, LO on | 1.37 mV (1.13 to 1.75) | 2.22 mV (1.83 to 2.84) | at most 10 mV |
| Sigma of the IF offset, LO off | 2.26 mV (1.87 to 2.89) | 3.49 mV (2.88 to 4.47) | none |
| Worst change when the LO is enabled | 3.22 mV (seed 21) | 4.00 mV (seed 18) | at most 10 mV |
| Worst 2LO at the RF port | -44.99 dBc (seed 19) | -42.45 dBc (seed 19) | at most -35 dBc (stretch) |

No figure misses the typical limits at either corner.
