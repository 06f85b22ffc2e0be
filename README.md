# bhamix

bhamix is an x2 sub-harmonic downconversion mixer hard macro in IHP SG13G2. It is the I channel of a direct-conversion receiver for 5 GHz WLAN, covering 5.25 to 5.775 GHz RF with the LO at half the RF frequency. An RF transconductor with inductive emitter degeneration is AC-coupled into two stacked Gilbert switching quads, which are driven in quadrature at LO/2. The RF current is therefore commutated at 2LO, and no strong LO product lands on the RF frequency to mix itself down to DC. A resistor load and emitter followers deliver the baseband.

```
            vcc                                   vcclo
             |                                      |
 rf_p ---+-[gm pair]--CC--+                 lo_in --[LO buffer]--[RC-CR]--+-- I  (lower quad)
 rf_n ---+   |  LE (Q=10) |                          50 ohm, S-to-D, EF    +-- Q  (upper quad)
             |            v
           tail      [lower quad]--[upper quad]--RL--[IF followers]-- if_p, if_n
             |            |
 [bias: vcc-referenced mirrors, level generators, hv switches, level shifters] -- ibias_out
             ^
 pd, lo_only, readout (vddl)
```

The circuit is hand-written SPICE on the kit's npn13G2, rppd, cap_cmim and sg13_hv devices. Every npn is sized from the device tables in `tables/`, and each block has its reasons beside its devices.

## Results

The figures below come from one `.ci/run` on a clean clone of commit 87d8be6 on 2026-12-25, which ran `signoff run` on both configurations side by side (log in `build/ci/` of the clone). Every whole-circuit row simulates the drawn core as extracted from its layout (capacitance only) with the LO buffer, splitter and bias from their schematics. Sign-off labels such a run "on the schematic" because those blocks are not drawn. Each row is held at tt, slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C) unless the row says otherwise, and offset rows use 30 fixed-seed mismatch samples at tt. Margin is the distance from the worst figure to the limit.

| Row | Bench | Limit | tt | slow_cold | fast_hot | Margin | Status |
|---|---|---|---|---|---|---|---|
| function_tt | downconvert | at least 6 dB | 10.06 dB | | | 4.06 dB | met |
| conversion_gain | downconvert | at least 6 dB | 10.06 dB | 11.31 dB | 8.44 dB | 2.44 dB | met |
| lo_phase_error, worst of 2.625 and 2.8875 GHz | lo_phase | at most 3 deg | 0.44 deg | 0.27 deg | 0.67 deg | 2.33 deg | met |
| offset_sigma (90 % interval) | offset | at most 10 mV | 2.17 mV (1.80 to 2.78) | | | 7.83 mV | met |
| lo_offset_shift, worst of 30 | offset | at most 10 mV | 3.41 mV (sample 25) | | | 6.59 mV | met |
| readout_error | readout | at most 5 % | 0.47 % | 0.45 % | 0.51 % | 4.49 % | met |
| supply_current | downconvert | at most 20 mA at tt | 15.13 mA | | | 4.87 mA | met |
| vce_max | downconvert | at most 1.5 V | 1.30 V | 1.26 V | 1.35 V | 0.15 V | met |
| p1db | model | at least -18 dBm | -11.14 dBm | -15.71 dBm | -8.27 dBm | 2.29 dB | met (model) |
| model_gain_agreement | model | at most 0.5 dB | 0.02 dB | 0.01 dB | 0.11 dB | 0.39 dB | met |
| lo2_leakage (stretch), worst of 30 | offset | at most -35 dBc | -43.61 dBc (sample 19) | | | 8.61 dB | met |
| nf_dsb (stretch, estimate from .noise) | noise | at most 14 dB | 7.72 dB | 7.89 dB | 8.14 dB | 5.86 dB | met |
| logic_bench, logic_reset | logic | at most 0 | 0 failures, 0 unknown | | | 0 | met |
| flow_slack_slow, flow_slack_fast | flow | at least 0 ns | 0.90 ns slow, 0.26 ns fast | | | 0.26 ns | met |
| flow_violations | flow | at most 0 | 0 | | | 0 | met |
| gate_bench, gate_reset (project, final netlist) | flow | at most 0 | 0 failures, 0 unknown | | | 0 | met |
| mode_settle (project) | modes | at most 1000 ns | 209 ns | 249 ns | 185 ns | 751 ns | met |
| mode_walk (project) | modes | at most 0 | 0 | 0 | 0 | 0 | met |
| mode_readout_error (project) | modes | at most 5 % | 0.47 % | 0.45 % | 0.51 % | 4.49 % | met |
| vddl_absent_supply, _if_cm, _gm_bias, _readout (project, vddl at 0 V) | modes | 1 %, 10 mV, 10 mV, 1 uA | 0.010 % | 0.012 % | 0.009 % | 0.99 % | met, every level within 1e-8 mV of normal mode |
| vce_min (project) | downconvert | at least 0.3 V | 0.446 V | 0.447 V | 0.334 V | 34 mV | met |
| vce_max_m15, vce_min_m15 (project, RF -15 dBm) | downconvert | 0.3 to 1.5 V | 0.440 to 1.305 V | 0.388 to 1.265 V | 0.334 to 1.355 V | 34 mV | met |
| vce_max_m10, vce_min_m10 (project, RF -10 dBm) | downconvert | 0.3 to 1.5 V | 0.366 to 1.395 V | 0.335 to 1.341 V | 0.332 to 1.436 V | 32 mV | met |
| vce_max_m10_hot, vce_min_m10_hot (project, RF -10 dBm, tt at 3.6 V and 85 C) | downconvert | 0.3 to 1.5 V | 0.335 to 1.464 V | | | 35 mV | met |
| compression_m15 (project) | compression | at most 1 dB | 0.40 dB | 0.91 dB | 0.24 dB | 0.09 dB | met |
| vce_min_lo, vce_max_lo (project, LO -8 and -2 dBm) | downconvert | 0.3 to 1.5 V | 0.319 to 1.430 V | 0.369 to 1.342 V | 0.309 to 1.476 V | 9 mV | met |
| gain_lo (project, LO -8 and -2 dBm) | downconvert | at least 6 dB | 8.26 dB | 10.01 dB | 6.16 dB | 0.16 dB | met |
| transition_vce (project, LO silent) | transitions | at most 1.5 V | 1.31 V | 1.36 V | 1.29 V | 0.14 V | met |
| powerdown_current (project, LO silent) | transitions | at most 10 uA | 2.50 uA | 1.88 uA | 3.47 uA | 6.53 uA | met, from the power-down run below the table |
| pd_pulse_vce (project, pd pulses of 2, 10, 30, 60 and 120 ns, LO running) | pd_edges | at most 1.5 V | 1.33 V | 1.46 V | 1.45 V | 36 mV | met |
| pd_edge_vce (project, the 120 ns pulse) | pd_edges | at most 1.5 V | 1.33 V | 1.33 V | 1.41 V | 91 mV | met |
| powerdown_lo_current (project, LO running) | powerdown | at most 10 uA | 2.50 uA | 1.88 uA | 3.47 uA | 6.53 uA | met, from the power-down run below the table |
| powerdown_vbe (project, LO running) | powerdown | at most 0.3 V | 0.177 V | 0.288 V | 0.161 V | 12 mV | met |
| if_follower_ringdown, lo_follower_ringdown (project) | stability | at most 1 % | 0.22 %, 0.15 % | 0.70 %, 0.12 % | 0.21 %, 0.18 % | 0.30 % | met |
| core_gain (`signoff/core.toml`, project) | core_gain | at least 6 dB | 10.92 dB | 12.17 dB | 9.21 dB | 3.21 dB | met, SIGNOFF PASS |

A clean-clone `.ci/run` of commit 1ed535e on 2026-12-26 took 2750 s (1606 s of rows and 1094 s of faults for `signoff/bhamix.toml`, 122 s for `signoff/core.toml` beside it) and gave again every figure that the run of 87d8be6 gave. `signoff/bhamix.toml` ended SIGNOFF OPEN there, because its new row `lo_skew` (zero-crossing skew at most 3 deg at both band edges and at -8, -5 and -2 dBm of LO) misses on the linear LO buffer at -2 dBm: 3.78 deg at slow_cold and 3.03 deg at tt at 2.625 GHz, and at most 2.76 deg at fast_hot. The row stands in `signoff/pending` until the limiting chain is in. `signoff/core.toml` ended SIGNOFF PASS, and all five faults of `signoff/bhamix.toml` were caught.

The two power-down current rows come from `signoff sim signoff/bhamix.toml transitions powerdown --corner tt,slow_cold,fast_hot --out build/sim/powerdown -j 6` on this design, with the extracted core and the other blocks from their schematics. They include the 0.6 to 1.7 uA of the power-on detector, and with the LO silent all but 0.02 uA of the current comes from vcc.

A clean-clone `.ci/run` of commit bd6d032 on 2026-12-27, which changed the solver and the operating-point search of the benches but no row, simulated the extracted core with the other blocks from their schematics and took 4168 s on this machine (3430 s of rows and 676 s of faults for `signoff/bhamix.toml`, 230 s for `signoff/core.toml` beside it), against 7145 s for commit 56a39f4 (`doc/failures.md`, section "CI over its 120-minute stop with the power-on detector in"). It ended as that run did, SIGNOFF OPEN on `lo_skew` alone with all six faults caught and `signoff/core.toml` at SIGNOFF PASS, and no figure moved by more than 1.3 mV, 0.23 ns, 0.002 dB or 0.0002 deg.

The offset interval is the two-sided 90 % chi-square confidence interval of a sigma from 30 samples, 0.83 to 1.28 times the sample sigma (`benches/measure/confidence.py`).

The stability deck finds its operating point by a 700 ns transient with both IF outputs and both LO follower outputs damped until its first nanosecond, and the IF figure is given before the LO figure in each cell. `signoff/bhamix.toml` ended SIGNOFF PASS with all 43 rows met, and all five of its planted faults were caught: the readout copy fault at 556 to 564 %, the IF follower base fault at 32.6 to 36.9 %, the LO follower base fault at 98.7 to 99.9 %, the degeneration inductors typed a decade low at -18.5 to -22.3 dBm of model P1dB, and the register key compared on five bits at 1180 logic failures. `signoff/core.toml` ended SIGNOFF PASS (DRC, LVS, extraction, the core gain row and the planted LVS fault) in 215 s. The open items left in `signoff/pending` are findings that no row gates.

The run took 4639 s in all, over the 30-minute aim: 3092 s for the rows of `signoff/bhamix.toml` and 1502 s for its faults, side by side with the 215 s of `signoff/core.toml`. The 15 `pd_edges` runs spent 10 300 CPU-seconds, the 16 `downconvert` runs 4700, the 30 offset samples 3300, the three `model` runs 2200 and the three `modes` runs 520. The faults phase is long because the degeneration fault reruns the `model` bench at every corner, some 8 to 13 minutes each. The earlier run of commit 30140c2, without the model, the register and the mode walk, took 3684 s, and every figure common to both runs is equal to every printed digit except the noise estimate, whose bench changed. Why the 30-minute aim is out of reach with the drawn-core review's rows in is set out in `doc/failures.md`, section "A fault copy over the 30-minute limit of a run, and the floor of CI time".

The model (`model/bhamix_model.py`, `doc/model_records.md`) prints its own estimates beside the transistor figures. Its gain lies within 0.11 dB of the transistors at every corner, and its compression at -15 dBm is 0.44, 1.16 and 0.23 dB at tt, slow_cold and fast_hot against 0.40, 0.91 and 0.24 dB from the `compression` bench, so it is 0.25 dB pessimistic at slow_cold. Its offset sigma, summed from the unit spread of the upper quad, the followers and the load resistors, is 3.24 mV at tt against the 2.17 mV that 30 seeds give the transistors, about 50 % high. Its 2LO leakage, the balanced figure at the RF pads without mismatch, is -44.2 dBc at tt against -43.6 dBc for the worst of 30 seeds. Its noise figure is 7.7, 7.9 and 8.2 dB. The `noise` bench gives 7.72, 7.89 and 8.14 dB, since it freezes the upper quad fully; before that it read 8.36, 9.75 and 11.15 dB with the quad half-steered (`doc/failures.md`, section "Upper quad half-steered in the noise bench"). At tt the model's figure splits into noise-factor shares of 1.0 for the source, 2.44 for the transconductor, 0.27 for the switching quads, 0.99 for the sinks and bias and 1.22 for the IF side.

The gain spreads 2.87 dB over the three corners. The narrowest margins are the gain at fast_hot with the LO at -8 dBm (6.16 dB against 6 dB), the LO pair sink `xbias.xq_ilo1` at fast_hot with the LO at -2 dBm (0.309 V against 0.3 V), the largest Vbe in power-down at slow_cold (0.288 V against 0.3 V) and the compression at slow_cold (0.91 dB against 1 dB).

Every record in `doc/` was remade on this design, each by its make target on 8 cores shared among the targets, and every whole-circuit run in them simulates the extracted core with the schematics of the other blocks. `make levels` (`doc/levels.md`): every npn stays at or below 1.14 V of DC Vce, and 1.065 V at 3.6 V and -40 C. `make vce-mismatch` (`doc/vce_mismatch.md`): over 30 seeds the Vce stays within 0.423 to 1.282 V at slow_cold and 0.315 to 1.443 V at fast_hot, the floor set by the LO pair sink `xbias.xq_ilo2`. `make offset-corners` (`doc/offset_corners.md`): the offset sigma is 1.64 mV (1.35 to 2.09) at slow_cold and 2.77 mV (2.29 to 3.55) at fast_hot, and the worst change when the LO is enabled 2.97 and 3.70 mV. `make self-mixing` (`doc/self_mixing.md`): at tt the self-mixing share of the IF offset is 0.193 mV on average over 30 seeds, sigma 0.094 mV, largest 0.332 mV (seed 3). `make crossings` (`doc/crossings.md`) misses seven figures at three of the five crossings, all at the largest allowed RF or LO input or in power-down: at ss, 3.6 V and -40 C the IF followers reach 1.581 V at -10 dBm RF, the LO cascode 1.549 V at -2 dBm LO, and a stack diode 0.301 V of Vbe in power-down; with ss transistors and fast passives the gain is 5.27 dB at -8 dBm LO; with ff transistors and slow passives the LO cascode falls to 0.259 V at -2 dBm LO, and at -10 dBm RF the upper quad falls to 0.265 V and the IF followers reach 1.502 V. No change has been tried for them yet, so they stand in `signoff/pending` as `crossing_misses`, and `doc/failures.md` gives what was read of their causes. `doc/crossings.md` predates the power-on detector. The power-up benches at the same five crossings (`signoff sim benches/crossings.toml power_on powerup --corner ss_cold_hv,ff_hot_lv,tt_hot_hv,ss_passives_fast,ff_passives_slow --out build/crossings-powerup -j 8`) meet every `powerup` row, with 1.32 V at most with the LO silent and 1.40 V with it running, both at ss, 3.6 V and -40 C. The detector's rising trip point there runs from 2.14 V (ff transistors, slow passives) to 2.75 V (ss transistors, fast passives), because its load current follows the rhigh corner, so `power_on_trip` misses its 2.2 V floor at the first of them and stands in `crossing_misses` too.

## Blocks

| Block | File | Contents |
|---|---|---|
| Switching core (drawn) | `ip/core.spice` | every drawn device: the transconductor pair of 4 units a side, the lower quad of 4 units a device on LO I, the upper quad of 8 units a device on LO Q with a 1.2 kohm emitter resistor a unit and 0.5 pF bypass capacitors across each unit pair, the 300 ohm load resistors in two halves a side, and the IF followers of 4 units a side |
| Transconductor | `ip/gm.spice` | schematic parts around the drawn pair: input coupling and termination, base bias resistors, collector resistors, coupling capacitors into the lower quad, dump devices for LO-only mode |
| IF output | `ip/if_out.spice` | schematic parts around the drawn loads and followers: 1 pF feedthrough capacitors, bypassed follower collector resistors that drop about 0.6 V x s, switched emitter loads |
| LO buffer | `ip/lo_buffer.spice` | 50 ohm termination, single-ended-to-differential pair with a cascode biased mostly from its collector common mode and a fifth from a three-Vbe stack, Nx=3 emitter followers that return part of their current over a switched diode, hold switches that tie each follower base to its collector while the supply moves |
| RC-CR splitter | `ip/rc_cr.spice` | DC-blocked quadrature splitter biased at the two quad levels |
| Bias | `ip/bias.spice`, `ip/level_shifter.spice` | reference, degenerated npn mirrors (4 mA tail, 2.25 mA in each lower-quad sink, 1.5 mA LO pair), level generators with vuq at vcc - 0.685 V x s, 1:50 readout mirror, hv mode switches behind level shifters |
| Power-down sequencer | `ip/sequencer.spice` | a latch that stretches pd until the chain has finished, and three RC delay stages that order the sinks, vuq, the load supplies and the LO hold, all of which come up set |
| Power-on detector | `ip/power_on.spice` | an rhigh divider hung from a PMOS diode into an NMOS detector with a mirrored load, hysteresis at the divider's foot and two inverters, which holds the sequencer's latch set while vcc is below about 2.4 V |
| Switched supply | `ip/supply_switch.spice` | hv PMOS header and discharge NMOS that feed the loads of the core and of the LO buffer |
| Degeneration inductor | `ip/ind_q10.spice` | lumped L with series R for Q = 10 at 5.26 GHz, outside the core |
| Top level | `ip/bhamix.spice` | the macro with its decoupling |

The LO buffer and splitter above are the linear chain. A limiting LO chain that splits the LO at the pin and limits each phase is planned and drawn up in `doc/lo_chain.md`, and its last state is commit d587c71. It holds the LO window and drive over every corner and LO level but is not in the macro yet, because the power-down exit still takes the upper quad to 1.49 V at slow_cold with it.

`ip/core.spice` is typed out by `ip/core.py` (`make netlists`), because its units follow one pattern. It is one flat subcircuit, so the extracted layout keeps its device and net names, and `ip/bhamix.spice` places it beside `gm` and `if_out`.

## Layout

`make layout` draws the switching core with KLayout into `build/gds/core.gds` (`layout/core.py`) and plots it to `doc/core_layout.png`. Run it before `signoff run`, which reads the GDS. The npn13G2 units come from the kit's fixed-cell library, and the resistors and MIMs from the kit's PCells. Every array has a dummy unit at each end of each row.

| Part | Placement |
|---|---|
| Transconductor pair | one row, interdigitated p n n p p n n p |
| Lower quad | two rows, a b c d d c b a over c d a b b a d c, common centroid |
| Upper quad | two equal rows of four tiles, ap an an ap at the ends and bp bn bn bp in the middle, common centroid, each emitter resistor in line with its unit |
| Bypass capacitors | four levels of MIMs over the upper quad, each fed by Metal4 straps from its two emitter resistors, and each over straps of its own quad side only |
| Load resistors | p n n p, cross-coupled |
| IF followers | one row, p n n p p n n p |

Terminals reach Metal3 tracks along each row, and nets shared between arrays run on Metal4 spines at the sides. The substrate rings of the units are contacted along every row and tied to one vss spine. `signoff run signoff/core.toml` checks the core alone (DRC, LVS, extraction and its gain row), and `signoff/bhamix.toml` simulates the extracted core in every whole-circuit row.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc, vcclo | supply | 3.0 to 3.6 V, core and bias on vcc, LO buffer on vcclo |
| vss | ground | common ground and substrate |
| vddl | supply | 1.08 to 1.32 V, logic side of the level shifters |
| rf_p, rf_n | in | RF from a 100 ohm differential source, AC-coupled on chip, at most -10 dBm available (the largest input that keeps every npn at or below 1.5 V of Vce at the sign-off corners and at typical process, 3.6 V and 85 C; at ss, 3.6 V and -40 C the IF followers reach 1.58 V at -10 dBm, and with ff transistors and slow passives the upper quad falls to 0.265 V, see below) |
| lo_in | in | LO, single-ended, -5 dBm from 50 ohm (-8 to -2 dBm allowed at the sign-off corners; at ss, 3.6 V and -40 C the LO cascode reaches 1.55 V at -2 dBm, with ff transistors and slow passives it falls to 0.26 V at -2 dBm, and with ss transistors and fast passives the gain is 5.3 dB at -8 dBm, see below), AC-coupled and terminated on chip |
| if_p, if_n | out | baseband from DC-coupled emitter followers |
| pd, lo_only, readout | in | one-hot mode lines at vddl, all low in normal mode |
| ibias_out | out | readout current sink, held at 1.2 V by the tester |

## Modes

| Mode | Line high | Effect |
|---|---|---|
| Normal | none | everything biased |
| LO-only | lo_only | the tail current is steered into the dump devices, so the transconductor is off while its collectors keep their level |
| Bias readout | readout | as normal, and a 1:50 copy of the transconductor tail sinks into ibias_out |
| Power-down | pd | every mirror and the reference off, the load supplies switched off and discharged, follower loads opened, every npn base tied to a rail except the LO cascode-base stack and the diode `xlo.xqld`, which rest on their own junctions |

The mode lines come from the test-mode register `rtl/bhamix_tm.sv`, synthesisable SystemVerilog on sg13g2_stdcell. It takes an 8-bit frame, the key 101101 and then mode[1:0] (00 normal, 01 LO-only, 10 readout, 11 power-down), MSB first on rising tm_clk while tm_load is low. A rising tm_clk with tm_load high copies the mode when the key matches and leaves it unchanged otherwise. rst_n is asynchronous and selects normal mode, tm_sdo returns each bit eight clocks after it went in, and tm_clk runs at up to 50 MHz. The mode is decoded ahead of the output flops, so the one-hot lines never glitch through a third mode. With vddl absent every level shifter output is low and the macro sits in normal mode. `doc/datasheet.md` is the user guide, with the frames, the power-down timing, the electrical characteristics and the main curves.

Power-down is sequenced so that no npn carries current at high Vce while it turns on or off. When pd rises, a latch in the sequencer stretches it, so every pd pulse, however short, runs the whole entry and then the whole exit. On entry the LO followers are held with their bases on their collectors, the follower loads open, and the load supplies of the core and the LO buffer go off at once, vuq follows about 40 ns later and the mirrors about 40 ns after that. The latch clears once the delay chain has finished, pd is low and vcc is up, which keeps the macro down for at least about 130 ns at fast_hot, 150 ns at tt and 180 ns at slow_cold. On exit the mirrors start first, vuq follows about 40 ns later, and the load supplies rise about 40 ns after that on a ramp of some 10 ns. The hold lets go about 80 ns after the supplies have risen, so the LO can keep running through the mode change. From the moment the latch clears to the release of the hold takes about 160 ns at fast_hot, 200 ns at tt and 235 ns at slow_cold. Allow 450 ns after pd rises, or 250 ns after a long power-down ends, before you measure.

Power-up runs through the same exit. The latch and the three delay stages come up set, so the mirrors, vuq and the load supplies stay off and the LO hold stays on while the supplies rise. The power-on detector holds the latch set until vcc passes its rising trip point, 2.41 V at tt, 2.48 V at slow_cold and 2.44 V at fast_hot on a 20 us ramp, and the exit then runs as after a long power-down. On the way down the detector trips some 0.3 V lower (2.12, 2.20 and 2.12 V), and the macro then enters power-down again. After supplies that rise in 10 ns, the hold lets go about 315 ns after the ramp starts at tt, 425 ns at slow_cold and 250 ns at fast_hot. On a slow ramp the exit starts as vcc passes the trip point, and the macro follows vcc up in normal mode from there. The detector draws 0.6 to 1.7 uA in every mode. These figures come from `signoff sim signoff/bhamix.toml power_on powerup --out build/sim/powerup -j 8` on this design.

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, KLayout, Python 3 and the sign-off tool `signoff`, which the project needs and does not contain. Two commands do all the set-up on a fresh machine:

- `make downconvert` runs the main job, the whole circuit converting RF 5.26 GHz to a 20 MHz IF at typical, and prints the conversion gain. It draws and extracts the core first.
- `make test` runs the tests of the measurement and rule scripts.

`make layout` draws the core, and `make extracted-probes` extracts it and lists the device probes of the extracted core that the Vce scans read. Run both before `signoff`, because every whole-circuit row simulates the extracted core. `make sim BENCH=NAME CORNER=tt` runs one bench at one corner, and `make tables` rebuilds the device tables. Five recorded targets run outside CI. `make crossings` runs the benches at the crossings of the supply, temperature and process ranges (configuration `benches/crossings.toml`) and writes `doc/crossings.md`. `make offset-corners` runs the offset bench over 30 seeds at slow_cold and fast_hot and writes `doc/offset_corners.md`, and `make vce-mismatch` runs `downconvert` over 30 seeds at the same corners with the LO at -8, -5 and -2 dBm (configuration `benches/vce_mismatch.toml`) and writes the worst Vce of each corner and LO level with its device into `doc/vce_mismatch.md`. `make levels` runs the `levels` bench at the four typical-process crossings of 3.0 and 3.6 V with -40 and 85 C and at the three corners (configuration `benches/levels.toml`), and shows the DC node levels, supply currents and Vce extremes of each block against the headroom budget in `doc/levels.md`. `make self-mixing` runs the `self_mixing` bench over 30 seeds at tt (set `SELF_MIXING_CORNERS` for more corners, about 35 minutes each on 2 processes), and shows in `doc/self_mixing.md` how much of the IF offset comes from the LO mixing with itself, as the offset in normal mode less that in LO-only mode with the LO running. Each recorded target takes `JOBS` (default 4) for its parallel runs. `make model-records` runs the `model` bench at the three corners into `build/model-records` and sweeps the model for gain against RF power from -40 to -5 dBm and across 5.25 to 5.775 GHz (`doc/model_records.md`). `make lo-phase-sweep` runs `lo_phase` at six LO frequencies across the band at the three corners into `build/lo-phase-sweep`. `make datasheet` writes the characteristics table of `doc/datasheet.md` and its four plots from the sign-off run in `build/signoff/bhamix` (`make signoff`), that sweep and the model records. `make logic` and `make flow` run the register's testbench and its stock flow (about 1.5 minutes on one core), and `make modes` runs the mode walk at the three corners.

CI (`.ci/run`) runs `make test`, rebuilds the tables, draws the core, checks it with the project's own rule script (`layout/rules.py`, LU.b and the wide-line spacing rules), and then runs `signoff run` on `signoff/bhamix.toml` and `signoff/core.toml` side by side. It prints each configuration's log with its time, and the time of the whole run. In each log the last line that signoff prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

## Benches

Every whole-circuit bench uses the surroundings in `benches/lib/env.spice`. RF comes from a 100 ohm differential source and the LO from a 50 ohm source, each through 1 nH bondwires. Every supply and the ground have their own bondwire. A bondwire is 1 nH with its loss resistor across half of the inductance, so it has Q = 10 at 5.26 GHz and no DC drop. The IF load is 2 kohm differential with 1 pF from each output to ground, and the mode lines are driven by kit stdcell buffers on vddl.

| Bench | Figures | Measurement |
|---|---|---|
| `downconvert` | `gain_db`, `idd_ma`, `vce_max_v`, `vce_min_v` | RF -30 dBm at 5.26 GHz (-15 and -10 dBm through the `rf_emf` parameter), LO -5 dBm at 2.62 GHz (-8 and -2 dBm through `lo_emf`). After 30 ns of settling the IF at 20 MHz is taken over the last whole 50 ns period against the available RF voltage, which is fitted from the source's own nodes. The supply current is the mean of vcc and vcclo over that period. The Vce scan covers every npn while its collector current exceeds 10 uA for the largest Vce and 100 uA for the smallest, and names the worst device in the log. |
| `core_gain` | as `downconvert` | the same with the LO at 2.58 GHz for a 100 MHz IF, so one IF period after 30 ns of settling suffices. It carries the gain row of `signoff/core.toml`. |
| `compression` | `gain_small_db`, `gain_m15_db`, `compression_db` | two transients in one deck, RF at -30 and at -15 dBm, LO at 2.58 GHz for a 100 MHz IF, and the gain lost between them |
| `lo_phase` | `error_deg`, `skew_deg` | LO fundamental at the quad bases with the RF terminated, at 2.625 and 2.8875 GHz, and the zero-crossing skew of the differential quad-base waveforms: the largest distance from a quarter period of the mean gap between successive I and Q crossings, grouped by the crossing that opens the gap, which counts both a delay between the phases and a duty-cycle error. The LO level is set through `lo_emf`. |
| `offset` | `vos_mv`, `shift_mv`, `lo2_dbc` | one transient a sample, LO source off and then on at -5 dBm, RF terminated |
| `readout` | `error_pct` | readout mode with ibias_out at 1.2 V, against the tail current over 50 |
| `noise` | `nf_dsb_db` | an estimate from `.noise`, described below |
| `stability` | `ringdown_pct` | a 20 ps current kick at each follower base and output of one group in turn, the IF followers (`group` 0) or the LO followers (`group` 1), 1 mA and 0.2 mA at the small LO follower bases, LO silent, and what is left of the first swing 2 ns later. |
| `transitions` | `vce_max_v`, `pd_supply_ua` | normal, LO-only, normal, power-down and normal with the LO silent, the Vce scan over the whole record, and the supply current late in power-down |
| `pd_edges` | `vce_max_v` | one pd pulse of `pd_width` (200 ns unless a row sets it) from normal mode with the LO at -5 dBm, the Vce scan over the whole record, which ends 60 ns after the hold lets go, the last step of the exit |
| `powerup` | `vce_max_v`, `ready_ns`, `up_supply_ma` | vcc and vcclo ramped together from 0 V over `ramp` with no operating point, vddl over the same time from `vddl_delay`, RF terminated, LO silent unless `lo_emf` is set, pd held high until 300 ns after the ramp when `pd_level` is 1. The record ends 60 ns after the LO hold lets go for the last time. The Vce scan covers the whole record, `ready_ns` is that last release of the hold from the start of the ramp, and `up_supply_ma` the supply current over the last 20 ns. On ramps longer than 1.5 us with the LO silent the deck keeps ngspice's default trtol of 7. |
| `power_on` | `trip_rise_v`, `trip_fall_v`, `por_current_ua`, `release_ns`, `release_step_ns` | the power-on detector alone with the load of the latch gates, on a 20 us ramp up to the corner's supply and back down, on a 10 ns ramp, and on a step through a bondwire onto the macro's decoupling. The release times run from vcc passing 3.0 V. |
| `powerdown` | `pd_supply_ua`, `vbe_max_v` | power-down with the LO at -5 dBm, the supply current and the largest Vbe of any npn over the last 26 LO periods |
| `levels` | node levels, supply currents, `vce_GROUP_max_v`, `vce_GROUP_min_v` | normal mode with the LO silent, the last point of a 20 ns transient, and the largest and smallest Vce of each block among the npns above 10 uA |
| `self_mixing` | `vos_normal_mv`, `vos_lo_only_mv`, `self_mixing_mv` | LO at -5 dBm throughout and RF terminated, the mean differential IF over whole LO periods from 14 to 24 ns in normal mode and from 80 to 92 ns in LO-only mode, which starts at 24 ns |
| `modes` | `settle_max_ns`, `wrong_modes`, `readout_error_pct`, `absent_supply_pct`, `absent_if_cm_mv`, `absent_gm_bias_mv`, `absent_readout_ua` | the test-mode register `rtl/bhamix_tm.sv` runs in Icarus through d_cosim, its mode lines pass the kit's stdcell buffers into the macro, and real 50 MHz frames walk normal, LO-only, readout, power-down and normal with the LO silent. A step has settled once the supply current stays within 1 % of its normal-mode value, the IF common mode and the transconductor bias within 10 mV, and the readout current within 1 % of its readout-mode value, each around its mean over the last 100 ns of the step. `wrong_modes` counts steps whose mode lines at the macro differ from the frame, and the readout current is taken at the end of the readout step against the tail over 50. With `vddl_absent` set, vddl is held at 0 V through 1 kohm with the register in reset until 1.2 us, and the `absent_` figures compare the macro then with normal mode after vddl has come up. |
| `logic` | `failures`, `reset_unknown` | the register's self-checking Icarus testbench (`benches/logic/tb_bhamix_tm.sv`) against its own reference model, fixed seed: every mode to every mode, all 63 wrong keys, short and long frames, tm_load and reset in mid-frame, reset around a load edge and 2000 random frames, after a reset test that starts with every input unknown and counts unknown outputs |
| `flow` | `slack_slow_ns`, `slack_fast_ns`, `violations`, `gate_failures`, `gate_reset_unknown` | the register through the stock OpenROAD flow on ihp-sg13g2 (`flow/flow_bench.py`), slow and fast corners with a 5 % derate, then the kit's fillers and the flow's DRC deck whole, density rules included, on the filled layout, and the `logic` testbench on the final netlist with the kit's stdcell models. The flow's own LVS step is left out, because it fails as installed. |
| `model` | `p1db_dbm`, `gain_model_db`, `gain_transistors_db`, `gain_error_db`, the model's parameters and its offset, 2LO and noise estimates | a command (`benches/model/run.py`) that runs four block decks at the corner (bias currents from the transient operating point, the transconductance at RF from -30 to -10 dBm and across the band, the load and follower gain with the quads frozen, the switching core with the LO running and a test current into the lower quad, and `.noise` with the quads frozen), feeds their figures to the Python model `model/bhamix_model.py`, and compares the model's gain with one whole-circuit run at -30 dBm of its own |

The noise figure is an estimate, because ngspice has no periodic noise analysis. The `noise` bench first measures the conversion gain with a transient. It then freezes both quads in one switching state with noiseless bench currents, shorts the load nodes differentially at 5.26 GHz, and takes the noise of the source, the transconductor and the frozen quads as the current into that short, referred to the RF input. A second `.noise` run at 20 MHz gives the noise of the load resistors, the followers and their loads at the output, and the estimate refers both through the measured conversion gain over two sidebands. Noise folded from the harmonics of 2LO and the extra noise of the quads while they switch are not counted.

Block benches exercise part of the macro on its own. No row uses them, so sign-off does not run them, and you run them with `make sim BENCH=NAME`. No row uses `levels` or `self_mixing` either, and their make targets run them. `bias_modes` walks the bias block through the modes. The LO chain has no block bench of its own, because `lo_phase` measures it loaded by the drawn quads.

`core_op` runs the switching core without its LO chain. The core, the transconductor, the IF output, the degeneration inductors, the bias block and the core's supply switch are placed as in the macro, on the surroundings above, and an ideal LO at 2.62 GHz is AC-coupled into the quad bases. The bases are biased from vlq and vuq through the splitter's DC paths, and the LO sources are set to the 352 mV (I) and 391 mV (Q) peak differential that `lo_phase` finds there at tt, of which the coupling delivers 351 and 389 mV. A bench source holds the LO pair sink at its level in the macro, so `idd_ma` is the vcc current of the core, the transconductor, the IF output and the bias block alone. The bench prints the figures of `downconvert` with the LO fundamental at the quad bases and the mean operating levels over the IF period (both sides averaged). The table below comes from `signoff sim signoff/bhamix.toml core_op --corner tt,slow_cold,fast_hot --out build/sim/core_op -j 2` on this design.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| `gain_db` | 10.03 dB | 11.30 dB | 8.57 dB |
| `idd_ma` | 10.21 mA | 7.17 mA | 13.92 mA |
| `vce_max_v` | 1.05 V | 1.16 V | 1.22 V |
| `vce_min_v` | 0.50 V | 0.46 V | 0.45 V |
| `lo_i_mv`, `lo_q_mv` | 351, 389 mV | 351, 389 mV | 351, 389 mV |
| `tail_v` | 0.765 V | 0.822 V | 0.715 V |
| `lq_v` | 0.879 V | 0.937 V | 0.832 V |
| `mid_v` | 1.730 V | 1.588 V | 1.865 V |
| `out_v` | 2.583 V | 2.456 V | 2.701 V |
| `if_v` | 1.791 V | 1.599 V | 1.969 V |
| `lo_i_v`, `lo_q_v` | 1.617, 2.599 V | 1.725, 2.470 V | 1.523, 2.728 V |

Every operating point is found by a 2 us transient from rest (`optran`), because the kit's HBT self-heating model hands the first Newton iteration a NaN. Sign-off notes this for each bench. That transient is itself a power-up from 0 V, so the macro runs its power-down exit within its first 0.5 us and is in normal mode for the rest of it. Its step is held to 0.25 ns, because longer steps let it end in a NaN after the exit. Every configuration sets ngspice's `trtol` to 20 and keeps `reltol` at 1e-4, which ran single transients about 2.5 times faster with the figures unchanged to within 0.01 dB of gain and 0.3 mV of Vce (`doc/failures.md`, section "Long faults phase and slow whole-circuit runs").
