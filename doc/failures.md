# Design failures

Each entry is a design attempt that failed, with its cause and the fix that followed. Entries up to the drawn core are on the schematic, and later entries simulate the extracted core where they say so.

Unless an entry names the CI run or a command, its figures come from `signoff sim` runs of one bench at one corner on the design as it stood when the entry was written. Those runs were made on modified copies in folders outside the project and were not kept, so a figure there is a trial run on a modified copy, not kept. You can remake a figure of the present design with `signoff sim signoff/bhamix.toml BENCH --corner CORNER --out build/sim/BENCH-CORNER -j 1`.

## Block files started with a plain title line

The first line of each file under `ip/` was a plain title. ngspice treats the first line of an included file as a netlist card, so it read the title as an element and warned. The title of every block file is now a `*` comment.

## LO buffer pair could not hold its Vce

Hand analysis of the first LO buffer, a plain pair into emitter followers, showed that its Vce could not stay between saturation and 1.5 V at every corner. The splitter loses about 5 dB once the quads load it, so the pair swings about ±0.46 V on top of 0.3 V of DC drift over the corners. A cascode now sits on the pair, with its base 50 mV below the follower collector, so both the cascode and the follower sit near 0.9 V of DC Vce and share the swing.

## LO phase error of 11 degrees on the first splitter

The first `lo_chain` run at tt gave 11.3 degrees of I/Q error and only 283 mV at the upper quad. The quad bases load the splitter with about 40 fF (lower) and 44 fF (upper), which the first splitter did not count, and the buffer gain was 3.5 instead of 4.5. The I padding capacitor was raised to 107 fF and the buffer collector resistors from 700 ohm to 1.1 kohm.

## LO follower at 1.48 V with the cascode base on its collector

With the cascode bases tied to the follower collector, the follower reached 1.48 V of Vce at slow_cold, because the cascode and follower Vce then add up to a fixed two Vbe. The cascode base now has its own node, 50 mV lower through a 290 ohm resistor.

## Reference and vuq low through the power-down switch

The first bias cut gave 3.77 mA of tail current and 2.56 V on vuq. The power-down PMOS in series with the reference was 10 um wide, about 540 ohm, and dropped 0.12 V. It is now 40 um wide with 8 fingers, and the vuq resistor was trimmed.

## Beta helper at 1.35 V of settled Vce

At fast_hot the mirror's beta helper settled at 1.35 V of Vce with a 12 kohm collector resistor, above the 1.3 V DC rule. The resistor is now 14 kohm, 1.4 times the bleed resistor, which gives 1.13 V.

## Readout copy steered into a dummy load

The first readout copy was steered into a resistor to vcc outside readout mode. It spent 80 uA all the time and passed 10 uA at about 3 V of Vce when it turned on. The copy is now switched at its base, and the series NMOS to ibias_out stays.

## Gain at fast_hot below the row

The first whole-circuit `downconvert` runs gave 8.5 dB at tt, 11.7 dB at slow_cold and 3.8 dB at fast_hot (8.4, 11.6 and 3.4 dB once the load supplies were switched). The upper quad carries 150 ohm of emitter degeneration a device, so at fast_hot, with 1.36 times the nominal current, it needs about 300 mV of LO just to steer its current, and the splitter delivers about 350 mV there. The quad then barely commutates. This is left for the corner work, where the degeneration, the LO swing and the offset budget are traded together, and the row stands in `signoff/pending`.

## LO cascode at 1.50 V at slow_cold

In the same runs the LO buffer cascode (`xlo.xqcp`) reached 1.504 V of Vce at slow_cold with the LO swing. With the switched load supplies, whose header drops some 50 mV, the same run gave 1.47 V, so the row is met with little margin.

## High Vce through power-down transitions

The first `transitions` run at tt walked normal, LO-only, normal, power-down and normal. The LO-only changes were clean, because the dump devices keep the transconductor collectors at their level. Entering and leaving power-down, 44 devices passed 10 uA of collector current with 1.7 to 3.3 V of Vce, from the transconductor and both quads to the LO pair, the mirror sinks and the beta helper. Any npn under a resistor drop sees nearly the whole supply while its current is small.

The fix sequences power-down in the bias block. The loads of the core and the LO buffer now hang from switched supplies (`supply_switch`, a large hv PMOS header with a discharge NMOS). Leaving power-down, the sinks start first, then vuq, then the load supplies on a slow ramp. Entering it, the order is reversed. The reference became a stack of two diode-connected npns, and the beta helper was removed, because a helper on its own collector resistor still passed 2.6 V at turn-on. It took five attempts, each run at tt, slow_cold and fast_hot and at the crossings slow_cold at 3.6 V and fast_hot at 3.0 V:

| Attempt | Largest Vce | What failed |
|---|---|---|
| two phases of 20 ns, fast header both ways | 2.47 V at tt | upper quad while vuq lagged the rail |
| three phases of 20 ns, fast header off, slow on | 1.49 V at fast_hot, 1.57 V at slow_cold 3.6 V | LO followers while follower loads opened before the rail fell, then LO follower and cascode against lagging bias nodes |
| three phases of 100 ns, slow header both ways | not finished | pd exit too slow to simulate, runs stopped after 11 minutes |
| three phases of 20 ns, slow header both ways | 3.20 V at fast_hot | rail still up when vuq and the sinks went off |
| three phases of 40 ns, medium header pull-up | 1.47 V at fast_hot, 1.56 V at slow_cold 3.6 V | LO follower and cascode at the 3.6 V, -40 C crossing only |

The last attempt holds the three sign-off corners and the fast_hot 3.0 V crossing. The slow_cold 3.6 V crossing stays open in `signoff/pending`.

## Operating point lost with the helper collector on vlq

One attempt moved the beta helper's collector onto vlq to keep its Vce low at any current. The helper's base then sat about 0.2 V above its collector, so it ran in saturation, and ngspice found no operating point at tt. That attempt was dropped together with the helper.

## Transient start failing at fast_hot

`lo_phase` at fast_hot and 2.8875 GHz stopped with 'timestep too small' 1 fs into the run, while 2.625 GHz passed from the same operating point. The LO and RF sources now start 100 ps into every run, so the first time steps see a quiet circuit, and the run passes.

## Operating point search lost to a NaN

After the power-down sequencing went in, `readout` and `transitions` at fast_hot stopped with 'Transient op failed' on some runs and passed on others with nothing changed but an option. Every run printed 'The temperature limiting function received NaN': the self-heating network of the kit's npn13G2 hands the first Newton iteration a NaN, and the gmin and source stepping that follow then fail at random. Turning self-heating off in every device removed the NaN, which located the cause but is no fix. The configuration now finds every operating point by a 2 us transient from rest (`optran 0 0 0 1n 2u 0`), and adds rshunt of 1e12 ohm. The readout figures at tt were the same to five digits with both methods.

## Noise figure estimate over the stretch target at fast_hot

The CI run on a clean clone gave a double-sideband noise figure estimate of 14.39 dB at fast_hot against the 14 dB stretch target (12.49 dB at the best corner). The 300 ohm input termination that sets the gain and compression also adds its own noise, and at fast_hot the weaker commutation of the upper quad lowers the frozen-state gain that the estimate divides by. The row is a stretch row, so it is printed and gates nothing. It is left for the corner work together with the gain at fast_hot.

## Upper-quad bypass and the splitter balance

The gain at fast_hot was restored by bypassing the upper-quad degeneration for the LO alone. A 0.5 pF MIM joins the emitters of each ap/an and bp/bn unit pair (`xcbyp_a1` to `xcbyp_b8`), which leaves about 61 ohm a side at 2.62 GHz in place of 1.2 kohm, while the 133 MHz corner keeps the full degeneration at DC and at the 20 MHz IF. The undegenerated quad then loads `lo_qp` and `lo_qn` with roughly 25 fF more than before, so the Q time constant of the splitter grew and the Q swing fell. The splitter was rebalanced in four steps, each run with `lo_phase` at tt, slow_cold and fast_hot on the schematic:

| Attempt | Q branch | I padding | Phase error | Q swing |
|---|---|---|---|---|
| bypass, splitter unchanged | 600 ohm, 97 fF | 107 fF | 3.39 to 4.48 deg | 330 to 356 mV |
| lower Q resistor | 464 ohm, 125 fF | 107 fF | 0.70 to 0.88 deg at 2.625 GHz | 350 to 382 mV |
| lower still, more Q swing | 359 ohm, 187 fF | 107 fF | 0.57 and 0.58 deg at 2.625 GHz, slow_cold did not start | 396 and 420 mV |
| I padding trimmed (kept) | 359 ohm, 187 fF | 111 fF | 0.02 to 0.11 deg | 396 to 423 mV |

The first attempt is the failure. The kept design, rerun on its final commit, gives 0.02 to 0.11 deg at the three corners and 0.17 and 0.21 deg at ff, 85 C and 3.0 V. Its conversion gain is 11.89 dB at tt, 13.01 dB at slow_cold, 10.53 dB at fast_hot and 10.24 dB at ff, 85 C and 3.0 V, against 3.57 dB at fast_hot before the change. Over 30 seeds at tt the offset sigma is 3.49 mV and the worst LO-enable shift 5.29 mV.

## Transient start after the operating point

On the surroundings with the lossy bondwires, `lo_phase` stops with 'Timestep too small' within 2 fs of its start at tt and fast_hot, on the unchanged design as well. With a maximum step of 5 ps in place of 1 ps, as `downconvert` uses, every corner runs, and slow_cold gives the same error to 0.0001 deg with either step. The LO phase figures above therefore come from a copy of the bench with `tran 5p 12n 6n 5p`.

`downconvert` at slow_cold with RF at -15 dBm stops the same way. Its deck and initial solution differ from the passing -30 dBm run only in the RF amplitude, which is still zero at the start, so the start is marginal rather than wrong. The sources are silent in the solution that the transient operating point hands over, so a source jump is not the cause. A copy with 10 fF from each bondwire's inner node to ground ran that case (11.67 dB, largest Vce 1.483 V, lowest 0.232 V at `xlo.xqp`) and `lo_phase` at tt and slow_cold with 1 ps steps, but `lo_phase` at fast_hot still stopped.

## Lowest Vce in the LO chain

The new Vce floor (smallest Vce of any npn carrying more than 100 uA in the measured period) is below 0.3 V in the LO chain and its bias. At fast_hot the LO cascode `xlo.xqcp` reaches 0.21 V and the LO current sinks `xbias.xq_ilo1` and `xbias.xq_ilo2` 0.28 V, and at slow_cold the LO pair `xlo.xqp` reaches 0.23 V. The unchanged design gives the same figures within 6 mV, so they do not come from the quad or splitter change. Every device of the switching core stays at 0.49 V or more.

## Lower quad close to the Vce limit at -15 dBm

With RF at -15 dBm (`rf_emf` of 0.1591 V), the largest Vce at fast_hot is 1.494 V on the lower quad (`xlower_d1` to `xlower_d4`), 6 mV under the limit, while the same corner at -30 dBm peaks at 1.453 V on the LO follower. The lower-quad emitters follow the RF current at that level. Its Vce is set by vuq less vlq and the upper-quad emitter drop, so more margin needs a lower vuq from the bias block. The gain at -15 dBm is 11.32 dB at tt, 10.21 dB at fast_hot and 9.65 dB at ff, 85 C and 3.0 V.

## Contacts of abutting rings on two grids

The first DRC of the drawn core found 232 Cnt.b markers along the ring that the lower and the upper quad share. Each array placed its ring contacts from its own left edge, and the upper quad starts four columns further left, so two sets of contacts 0.2 um apart landed on the shared ring. Ring contacts now sit on one grid for the whole core.

## Extracted core 1.5 dB below its schematic

The first extracted core gave 9.82 dB of conversion gain at tt in `downconvert` against 11.33 dB for the schematic with the bypass capacitors. The tracks of each pair ran 0.6 um apart over the whole array width, so mid_a and mid_b coupled by 17 fF, lo_qp and lo_qn by 12 fF, and out_p and out_n by 16 fF. The spines were 1 um apart. Spreading the upper-quad pairs, the mid tracks and the spines gave 10.03 dB. The rows then stopped abutting, so the tracks of every pair are 1.5 um apart and no row's track faces the next row's track at 0.4 um, which gave 10.18 dB.

Lumped capacitors on the schematic in `core_gain` at tt (12.26 dB) then showed where the rest went. 35 fF on each upper-quad LO line and 18 fF on each lower one cost 0.38 dB, 40 fF on mid_a and mid_b 0.17 dB, and the extracted coupling between the emitter nodes of the two quad sides 0.30 dB. The Metal4 straps of one side ran under the bypass MIMs of the other, so e_an and e_bn coupled by 27 fF in all. Each upper-quad tile now holds one side only (ap an an ap at the ends, bp bn bn bp in the middle), so a MIM covers straps of its own side, and the tracks are 0.3 um wide. The extracted core then gave 11.40 dB in `core_gain` and 10.62 dB in `downconvert`, 0.7 dB below the schematic. The remainder is mostly the 30 fF on each upper-quad LO line, whose tracks cross the whole array.

## Vce probes of merged units read zero on the extracted core

The extracted core keeps the schematic's name only for an npn13G2 that is alone on its nets. The units of the transconductor pair, the lower quad and the followers are parallel, so LVS merges them and the extracted netlist calls them X65 and so on. ngspice then saves `@q.xdut.xcore.xgm_p1.qnpn13g2[ic]` and the other 31 probes of these units as vectors of zeros without an error, and the Vce scan of `downconvert` takes them for devices that never conduct (`xef_p1`, `xgm_p1`, `xlower_a1` all zero). Their collector and emitter nets do resolve. The scan now reads the cells as simulated (`cells.spice` of the run) ahead of `ip/bhamix.spice`, so it names each extracted unit as ngspice does (`xdut.xcore.x77`), `make extracted-probes` saves those names, and a probe whose current is zero over the whole record fails the scan. `downconvert` at tt on the extracted core then scanned every unit.

## LO phase error of 6.2 degrees on the extracted core

`lo_phase` at tt gave 6.19 degrees of I/Q error on the extracted core against 4.06 degrees on the schematic with the bypass capacitors and the old wire estimates, and the Q amplitude fell from 350 to 320 mV. The extracted LO-Q lines carry about 30 fF each (lo_qp 30.2 fF, lo_qn 32.8 fF with coupling), against 16.5 fF on each LO-I line and the 15 fF of the old estimates, because the Q tracks cross the whole upper quad twice. The splitter has to be balanced for these loads. With the splitter rebalanced for the bypassed quad (the Q branch at 359 ohm and 187 fF), the extracted core gives 1.41 and 1.33 degrees at tt, inside the 3 degree limit but above the 1.5 degree design target at ff, 85 C and 3.0 V (1.53 degrees in the crossings run). The Q lines still carry about twice the I lines' wiring. At fast_hot `lo_phase` stops at its first time step (xbias.xq_ilo1) on the extracted core, on the schematic and on the circuit before the core moved, and at tt the circuit before the move stops there too.

## Power-down with the LO running

Every figure in this section and in the five that follow is from the schematic.

The first `powerdown` run at tt (pd high, LO at -5 dBm, RF terminated) drew 1.48 uA, but the LO pair (`xlo.xqp`) reached 0.47 V of Vbe and the transconductor 0.31 V. The tails of the transconductor and of the LO pair float in power-down, and the 2 us transient that finds the operating point left them near -0.3 V, so the LO peak on the pair base added to that offset. Two small NMOS switches now hold `tail` and `i_lo` at vss while the sinks are off. The rerun gave 0.10 V and 1.48 uA.

## Power-down edges with the LO running

The `pd_edges` bench leaves and enters power-down with the LO at -5 dBm and scans Vce over the whole record. The first attempts put a transmission gate across the LO collectors (`tp`, `tn`), held on from pd rising until one delay stage after the rail came up.

| Attempt | Largest Vce | What failed |
|---|---|---|
| gate across the collectors, power-down of 100 ns | 1.60 V at tt, `xlo.xqfp` | the short power-down left the third delay stage half charged, so the hold let go 10 ns after the ramp while the pair bases were still settling, and the hold also dropped out for 20 ns inside power-down |
| the same, bench starting in power-down, hold also on while the 80 ns copy is high | 1.56 V at tt, 1.59 V at fast_hot, `xlo.xqfp` | the gate left a third of the swing. While the rail falls, the follower current collapses with its base, so its collector stays near the rail and the follower Vce rises by some 0.5 V. At fast_hot the hold also let go before the pair bases had settled. |
| each follower base tied to its own collector by a gate, cascode bases on the collector common mode, no bleed into the cascode emitters | 1.71 V at tt, `xlo.xqfp` | the follower already sat at 1.64 V in normal mode, because without the bleed the collector drop grew by 0.2 V (see below) |
| the same with the bleed from the follower collector | 1.48 V at tt, 1.62 V at fast_hot, `xlo.xqfp` | both edges held, but the hold let go 15 ns after the rail came up, while the pair bases were still 60 to 100 mV apart, so the collectors started 0.2 V apart under the full swing |

The hold now ties each follower base to its own collector, so follower and cascode both sit near one Vbe whatever the rail does, and its delay stage has twice the capacitor of the others. With that, `pd_edges` gave 1.35 V at tt, 1.43 V at fast_hot, 1.34 V at slow_cold and 1.24 V at fast_hot and 3.0 V, and the LO chain's own worst was 1.43 V on `xlo.xqfp` at fast_hot.

## LO chain Vce below 0.3 V

The first `downconvert` runs on the present surroundings put three parts of the LO chain below 0.3 V while they carried more than 100 uA (schematic): the cascode `xlo.xqcp` at 0.21 V and the LO pair sink `xbias.xq_ilo1` at 0.28 V at fast_hot, and the pair `xlo.xqp` at 0.24 V at slow_cold. The cascode bases were taken from the follower collector, whose drop follows the follower current and hardly moves with the corner, while the collector drop of the cascode follows s. The cascode DC Vce therefore ran from 0.61 V at fast_hot to 1.07 V at slow_cold under a swing of 0.45 V. The cascode bases now sit on the collector common mode, the pair bias sits 120 ohm up the vlq feed, and the load top resistor was halved, which gave 0.33 V (sink) at fast_hot and 0.30 V (pair) at slow_cold as the lowest figures of the chain.

## LO cascode base from the collector common mode

With the cascode bases taken from the collector common mode through two 16 kohm resistors, and the 10 kohm bleed resistors taken off the cascode bases and returned to vss through 100 kohm, `downconvert` at fast_hot gave 1.75 V on the LO follower and 2.27 dB of gain (schematic). The bleed had carried about 90 uA of each pair current past its cascode, so without it the collector drop grew by 0.2 V. The bleed resistors now run from the follower collector to the cascode emitters, which restores the drop, and the next run gave 1.45 V.

## LO swing lost to the hold switches

With the hold gates on the follower bases, 1.22 kohm collector resistors and a 16 kohm sense resistor on each collector, `downconvert` at tt gave 8.15 dB against 8.56 dB before the change, with 2.8% less LO swing at the follower bases. The gates add some 8 fF to each collector. The collector resistors are now 1.26 kohm, and the follower collector resistor grew to 303 ohm to keep the follower Vce where it was.

## Operating point at slow_cold and 3.6 V

At slow_cold and 3.6 V the 2 us transient that finds the operating point stops with 'timestep too small' in `pd_edges`, `powerdown` and `transitions`. It fails in the same way on the circuit from before this work, once the bondwires carry their loss across part of the inductance (`transitions` on that commit), so the crossing has no figure on the present surroundings. The same decks run at tt, slow_cold, fast_hot and fast_hot at 3.0 V.


## Undamped supply resonance on lossless-at-DC bondwires

With the loss resistor of each supply and ground bondwire moved across half of its inductance, the bondwires keep Q = 10 at 5.26 GHz but have almost no loss near 1 GHz. The first `downconvert` at tt on these surroundings stopped in its operating-point transient with the supplies swinging to -5 and +16 V. The 15 pF of decoupling on each analog supply and the 2 nH of its supply and ground wires resonate near 0.9 GHz, and a small-signal calculation puts the peak impedance at 660 ohm. A second 15 pF on each supply through 16 ohm holds it near 28 ohm, and vddl's 1.35 pF now sits behind about 45 ohm. The same run then gave 8.56 dB.

A 5 fF capacitor from the node between each bondwire's two inductors to ground was needed as well, because `stability` at fast_hot stopped with 'timestep too small' on that node, which had no capacitance, at its first time step. The run then passed.

## Oscillating follower copy too slow for a planted fault

A copy with 5 nH in series with the base of the p-side IF follower oscillates, so `stability` fails on it as it should: 37 % of the kick was left after 2 ns on `if_p` and 8.9 % on the load node at tt, with 16 mV of oscillation before the first kick (found with a 200 ns operating-point transient in the deck). With the 2 us operating-point transient that every bench uses, the oscillation ran through the whole transient and the run was stopped after 30 minutes. A 200 ns or 600 ns transient in the deck left the unfaulted circuit unsettled, so its transient stopped at the first step on vcc. The fault stays in `signoff/pending`.

## Upper quad frozen half-way in the noise estimate

After the splitter was rebalanced, the 333 uA bench current that freezes the upper quad gave only 0.24 V of differential drive through the 359 ohm Q resistors, which left the quad half switched and raised the RF-side input noise from 2.73 to 3.45 nV/rtHz. The freeze current is now 560 uA, 0.40 V of drive (7.36 dB at tt).

## Raw files whose data starts with a blank-looking byte

`downconvert` at fast_hot with RF at -15 dBm reported 'binary data is cut short'. The raw reader took any white space after the `Binary:` line, and the first double of that record began with such a byte. It now takes the line end alone, and a test writes a record whose first bytes are a newline, a blank and a tab.

## Stability start on the trimmed splitter

The CI run on a clean clone after the splitter trim stopped `stability` at tt with 'timestep too small' 20 fs into its transient, on vcc (`build/signoff/bhamix/spec/stability/tt` of that run), while the same deck had passed before the trim. The 2 ps step of the deck was the only one in the project under 5 ps, and `lo_phase` had failed to start the same way at 1 ps. With `tran 5p 45n 3n 5p` the bench starts at tt, slow_cold and fast_hot and gives 0.24, 0.63 and 0.14 %, where the 2 ps step had given 0.27 % at tt on the extracted core. The kick edges are breakpoints, so the 5 ps step still resolves the 20 ps pulse.

## Block bench core_op without the bias block

The first cut of `core_op` biased the core from the bench, with npn current sinks on a bench reference in place of the bias block, resistor dividers for vlq, vuq, vgm and vdump, and series-resistor bondwires. It ran its own `op` search ahead of the transient and named the core's devices by hand for its Vce scan. Its operating point was not found at any corner or crossing, and at tt the 2 us operating-point transient met the NaN of the self-heating model and stopped with 'Transient op failed' and every node at NaN. The hand-written device names are also gone once the core is extracted.

The bench now places the core, the transconductor, the IF output, the degeneration inductors, the core's supply switch and the bias block as `ip/bhamix.spice` does, inside a bench subcircuit instanced as `xdut`, on the surroundings of `benches/lib/env.spice`. An ideal quadrature LO is AC-coupled into the quad bases, which are biased from vlq and vuq through the splitter's DC paths, and a source holds the LO pair sink at its level in the macro. The Vce scan is that of `downconvert`, which walks the bench's own subcircuit. The operating point is then found at tt, slow_cold, fast_hot and the five crossings.

The first runs of the new bench kept the record from exactly 30 ns. The first point kept falls a step after that, so at ss_cold_hv and ff_hot_lv the post script's 50 ns window did not fit the record and the runs failed. The record now starts at 28 ns.

## Self-mixing read before LO-only mode settled

The first `self_mixing` bench switched to LO-only mode at 24 ns and read the LO-only offset from 44 to 56 ns. Two seeds run to 104 ns at tt, slow_cold and fast_hot showed the offset still moving there, because the transconductor bases fall with a time constant of about 20 ns and its collectors move with them through the coupling capacitors into the lower quad. The 44 ns reading was 0.1 to 0.27 mV away from the settled offset, as large as the self-mixing share itself. The run now lasts 92 ns and reads LO-only mode from 80 ns, where the offset stays within about 0.01 mV, and the script fails a seed whose window halves differ by more than 0.02 mV.

## LO follower fault too slow at slow_cold and fast_hot

The planted stability fault moved to the base of the p-side LO follower, because the IF follower bases lie inside the drawn core and its simulated netlist comes from the layout. 5 nH there makes `stability` fail at tt with 92.4 % of the kick left after 2 ns, in about 6 minutes, and 5 nH at the n-side base gives 97.1 %. At slow_cold and fast_hot the faulty copy oscillates through the whole 2 us operating-point transient. `signoff run signoff/bhamix.toml --only faults` stopped at its 60 minute limit without a figure, and a bench limit of 150 minutes was stopped after 31 minutes at both corners. A copy whose deck found its operating point with a 200 ns transient still ran over 21 minutes at fast_hot (stopped), and that shorter transient moved the fault-free figure at tt from 0.24 to 0.28 %, so it was not kept. A block deck of the LO buffer alone showed the follower oscillating with 0.5 to 5 nH at its base at tt and fast_hot, so no smaller inductor rings down slowly without oscillating at every corner.

Two slips that keep the circuit stable were tried at tt as well. 5 nH in series with the p-side LO follower emitter leaves 0.24 %, and the four vcc damping capacitors wired straight to ground leave 0.21 %, because every kick is on one node of a differential follower pair and the supply resonance is hardly excited. Neither is caught, so the fault stays in `signoff/pending` with the patch kept in `tests/faults/` as a listed miss.


## Operating point of an oscillating copy

Neither planted stability fault could finish at every corner, because the transient search of the operating point ran the oscillating copy through all of its 2 us. The `stability` deck now tries Newton with gmin and source stepping first and keeps the transient search as the fallback. The self-heating NaN still appears on the first Newton iteration, but gmin stepping then converges at tt, slow_cold and fast_hot. The fault-free figures are the same to five digits, 0.23652, 0.63138 and 0.14407 %, and so are the five crossings of `make crossings CROSSING_BENCHES=stability`. A fault-free run takes about 40 s a corner.

In the IF follower copy the p-side follower bases leave the drawn core on a net of their own, and 5 nH joins them to the load node. It leaves 44.8, 43.9 and 70.4 % at tt, slow_cold and fast_hot, in about 2 minutes a corner. 5 nH at the p-side LO follower base leaves 92.2, 94.5 and 105.2 % in about 5 to 6 minutes. Both are now planted faults. The first IF follower run at fast_hot stopped with 'timestep too small' on the final point of its 45 ns transient, so the run now ends at 46 ns, 1.5 ns after the last watch window.

## LO chain Vce over 3 dB of LO drive

With the LO at -2 dBm (`lo_emf` of 0.5024 V) the buffer as it stood left its Vce window at two corners (`signoff sim signoff/bhamix.toml downconvert --corner slow_cold --at lo_emf=0.5024 --out build/sim/base-sc-m2 -j 1`, and the same at fast_hot into `build/sim/base-fh-m2`). At slow_cold the pair `xlo.xqp` fell to 0.228 V, the followers to 0.256 and 0.282 V, and the cascode `xlo.xqcp` rose to 1.418 V. At fast_hot the cascode fell to 0.254 V and the follower `xlo.xqfp` rose to 1.499 V. The collectors swing some 0.6 V a side at -2 dBm, so the cascode and the follower each need a DC Vce within a few tens of mV of 0.9 V at fast_hot. Their DC levels moved over the corners instead. The cascode base followed the collector common mode, which scales with s, while the pair emitters follow Vbe, and the follower collector drop followed the follower current, which scales with the lo_p level rather than s.

The attempts below were trial runs on modified copies, not kept. Each was a 12 ns transient of the whole macro with the LO alone, scanned like `downconvert` over the last ten LO periods, and the figures are at -2 dBm unless the row says otherwise.

| Change | Result | Why it was not enough |
|---|---|---|
| load top resistor from 35 to 12 ohm | pair 0.242 V at slow_cold | tp rose by only 13 mV, and the followers lost the same |
| bleed from 10 to 6.8 kohm as well | pair 0.274 V, followers 0.210 V at slow_cold | the bleed lifts tp, which the followers cannot spare |
| follower collector resistor from 303 to 270 ohm | follower 0.272 V at slow_cold, 1.467 V at fast_hot | a plain resistor raises f more at fast_hot than at slow_cold |
| MIMs on f, h and g doubled | within 5 mV of the run before | the ripple on f and h comes from the switched supply |
| follower loads from 930 to 620 ohm | LO at the upper quad 5 % up at slow_cold, 1.5 % at fast_hot | tp fell 26 mV at slow_cold on the larger base current |
| a fifth of the cascode base from a three-Vbe stack, bleed 4.7 kohm | pair 0.358 V and cascode 0.335 V at slow_cold, cascode 0.326 to 1.480 V at fast_hot, follower 0.284 V at tt | the follower window still moved by 0.1 V from tt to fast_hot |
| 55 % of each follower current over a diode | follower 0.383 V at tt, 1.490 V at fast_hot | the LO at the upper quad fell 7 % at slow_cold, because the two load paths present 570 ohm to each output |

The buffer now keeps the three-Vbe share of the cascode base, the 12 ohm top resistor and the 4.7 kohm bleed, returns about 40 % of each follower current over a diode, and uses followers of Nx=3, which pass more of the swing into the splitter. The follower collector drop then grows with s as the load drop does.

With that, `signoff sim signoff/bhamix.toml downconvert --corner tt,slow_cold,fast_hot --at lo_emf=0.2518,0.3557,0.5024 --at rf_emf=0.02828 --out build/sim/dc-lo -j 2` holds the window at every corner and level. The LO chain's narrowest figures are at -2 dBm: the cascode `xlo.xqcp` reaches 1.475 V at fast_hot, and the follower `xlo.xqfp` falls to 0.324 V at tt. The LO pair sink `xbias.xq_ilo1` sits at 0.304 V at fast_hot and -2 dBm, as it did before, because the pair tail follows half the LO. The LO at the upper quad is 1 to 3 % below the earlier buffer.

## Compression at slow_cold

The transistor P1dB at slow_cold was near -17.5 dBm, with 1.8 dB of compression at -15 dBm in CI's record. A copy of the `compression` deck that also saves the core nodes and the sink and unit currents (trial run on a modified copy of commit 04cbad7, not kept) gave 12.45 dB at -30 dBm and 10.68 dB at -15 dBm at slow_cold, so 1.77 dB, and 0.66 dB at tt. The currents show which stage compresses first.

| slow_cold, commit 04cbad7 | -30 dBm | -15 dBm |
|---|---|---|
| transconductor side current, 4 units | 1.09 to 1.69 mA | 0.17 to 2.73 mA |
| lower-quad current out of lq_p | 0.45 to 1.61 mA | 0.004 to 2.58 mA |
| lower-quad sink | 1.06 mA | 1.06 mA |
| compression of the transconductor RF current | | 0.52 dB |
| compression of the RF current into the lower quad | | 1.16 dB |

The lower-quad sink is the first stage to limit. The coupling capacitors push the transconductor's RF current into the lower-quad emitter node, and the quad's emitter current is the sink current plus that RF current. Once the RF current exceeds the sink current, that quad side cuts off for part of each RF cycle. The sink had less current than half the tail (1.06 against 1.39 mA), and at -30 dBm the quad current already swings 0.58 mA about its mean, although its RF part is only 0.23 mA, so half of the sink's headroom is gone before the RF arrives. The transconductor comes next with 0.5 dB, and the stages after the lower quad add about 0.6 dB. At tt the same split is 0.20 dB in the transconductor and 0.71 dB up to the quad.

Two trials on modified copies, not kept, were run with the same saved nodes at slow_cold:

| Trial | Compression at -15 dBm | Transconductor | Up to the quad |
|---|---|---|---|
| lower-quad sinks 2.25 mA (three 0.75 mA units a side) | 0.88 dB (12.13 to 11.25 dB) | 0.50 dB | 0.78 dB |
| as above with a 5 mA tail and 640 ohm collector resistors | 0.73 dB (12.40 to 11.67 dB) | 0.29 dB | 0.57 dB |

The larger tail was not kept. It costs another 1 mA, and a sink below half the tail lets the quad cut off again at a -10 dBm blocker. The sinks are now 2.25 mA, built from the two existing units a side at 1.125 mA each over 170 ohm, which keeps the device list and the probe files unchanged.

## Lower quad and followers at a -10 dBm blocker

With RF at -10 dBm the lower quad reached 1.527 V of Vce at fast_hot and 1.540 V at typical process, 3.6 V and 85 C. The larger sinks remove the cut-off that lifted the quad's collectors. They also lower the IF node to vcc - 0.675 V x s, which moves the largest Vce to the IF followers. A copy with the 2.25 mA sinks and the old vuq and follower collectors (trial run on a modified copy, not kept) gave these figures at -10 dBm:

| Corner | Largest Vce | Smallest Vce above 100 uA |
|---|---|---|
| fast_hot | 1.584 V, IF follower `xcore.x109` | 0.289 V, upper quad `xupper_bp4` |
| slow_cold | 1.451 V, IF follower `xcore.x109` | 0.306 V, LO pair `xlo.xqp`, lower quad 0.356 V |

vuq was then lowered to vcc - 0.685 V x s, so the upper quad gains 44 mV at fast_hot and the lower quad gives up 25 mV at slow_cold. A follower collector drop of 0.45 V x s (900 ohm) left 1.497 V on `xcore.x109` at fast_hot and 1.467 V at tt (`signoff sim signoff/bhamix.toml downconvert --corner fast_hot --out build/sim/dc-fh -j 1` and `--corner tt --out build/sim/dc-tt`, commit e1fcd7a). The follower collector is bypassed by 2 pF only, so it rises by up to 0.2 V as the IF node falls, and the drop is now 0.6 V x s (1.2 kohm).

The case at typical process, 3.6 V and 85 C stops in the operating-point transient with 'timestep too small' when vddl stays at 1.2 V (`signoff sim signoff/bhamix.toml downconvert --corner tt --out build/sim/dc-tt -j 1`, variant `tt_rf_emf_0.2829_temp_85_vdd_3.6`). With vddl at 1.32 V, as at the crossings, it runs, so the two rows at that case set vddl as well. Note that `signoff sim` also runs that variant at slow_cold and fast_hot. At fast_hot it repeats the corner, and at slow_cold (ss transistors at 3.6 V and 85 C) its operating-point transient stops in the same way with vddl at 1.32 V (`build/sim/f-dc-sc`).

## Sinks and levels as built

The figures below are from the final commit. Every downconvert run is `signoff sim signoff/bhamix.toml downconvert --corner CORNER --out build/sim/f-dc-CORNER -j 1` (tt, slow_cold and fast_hot, folders `f-dc-tt`, `f-dc-sc` and `f-dc-fh`), and the hot case is its variant `tt_rf_emf_0.2829_temp_85_vdd_3.6_vddl_1.32`. The compression runs are `signoff sim signoff/bhamix.toml compression --corner CORNER --out build/sim/f-comp-CORNER -j 1`.

| Case | Gain at -30, -15, -10 dBm | Compression at -15 dBm | Largest Vce at -10 dBm | Smallest Vce at -10 dBm |
|---|---|---|---|---|
| tt | 10.09, 9.69, 8.40 dB | 0.39 dB | 1.398 V, IF follower `xcore.x109` | 0.359 V, upper quad `xupper_bp4` |
| slow_cold | 11.35, 10.43, 7.79 dB | 0.90 dB | 1.341 V, IF follower `xcore.x109` | 0.306 V, LO pair `xlo.xqp`, lower quad 0.332 V |
| fast_hot | 8.49, 8.25, 7.60 dB | 0.23 dB | 1.438 V, lower quad `xcore.x77` | 0.327 V, LO sink `xbias.xq_ilo1` |
| tt, 3.6 V, 85 C | 8.05 dB at -10 dBm | | 1.466 V, lower quad `xcore.x77` | 0.329 V, upper quad `xupper_bp4` |

The supply current at tt is 14.66 mA. The largest DC Vce at 3.6 V and -40 C is 1.065 V, on the IF followers (`signoff sim benches/levels.toml levels --corner tt_cold_hv --out build/sim/f-levels-tt_cold_hv -j 1`).

The conversion gain at -30 dBm fell by 0.99 dB at tt, 0.45 dB at slow_cold and 1.35 dB at fast_hot against CI's record. The LO drive at slow_cold is unchanged. `lo_phase` there gives 290 and 259 mV of I swing at 2.625 and 2.8875 GHz, against 291 and 260 mV on commit 04cbad7 (trial run on a copy of that commit, not kept), and the phase error is 0.44 and 0.42 deg at tt, 0.26 and 0.26 deg at slow_cold and 0.67 and 0.61 deg at fast_hot (`signoff sim signoff/bhamix.toml lo_phase --corner CORNER --out build/sim/f-lo_phase-CORNER -j 1`). The cause of the loss was not traced. It grows with the current of the corner, which is about 1.4 times nominal at fast_hot. The I swing at slow_cold was below the 300 mV that the offset budget assumes for the lower quad before this work as well.

## Short power-down pulses with the LO running

A pd pulse shorter than the second delay stage never raised pd_d2, so the hold let go at the falling edge of pd while the header switched the LO supply back on, and the rail came up with the LO followers unheld. With pd high from 20 to 50 ns, `pd_edges` at fast_hot gave 1.686 V on `xlo.xqfp` at 0.26 mA, 80 ns into the record (`signoff sim signoff/bhamix.toml pd_edges --corner fast_hot --at pd_width=30e-9 --out build/sim/base_w30_fh -j 1`, run on an export of commit 04cbad7 with the pulse-width bench added).

The sequencer now stretches pd with a latch that pd_h sets and that clears only once all three delay stages are high and pd_h is low. The delay chain, the header and the hold follow the latch, so every pulse runs the whole entry and then the whole exit. The latch clears as soon as the third stage switches, so that stage is pulled up to vcc once it has switched, and otherwise it would start the exit half charged and cut the 80 ns between the rail and the hold release. The same 30 ns pulse then gave 1.429 V at fast_hot, on core devices at 10 uA during entry, with the LO followers below that (`signoff sim signoff/bhamix.toml pd_edges --corner fast_hot --at pd_width=30e-9 --out build/sim/w30_fh_a -j 1`, on a copy of the bench with a 640 ns record and more saved nodes, not kept).

## Power-down edges after the LO buffer and bias changes

With the stretched pd, the new LO buffer and the 2.25 mA lower-quad sinks merged, `pd_edges` failed at two corners. At fast_hot the IF followers (`xcore.x69` to `x72` and `x106` to `x109`) reached 1.52 V at 10 uA about 18 ns after pd rose, while the load supply fell: the base follows the rail, the emitter stays on its 1 pF load, and the current dies with the collector still high. At slow_cold the LO pair `xlo.xqn` reached 1.58 V at 44 uA about 20 ns after the rail came back. Its bases sat clamped on the collectors while the rail was down and took some 40 ns to return to vlq through 5 kohm, so the pair emitters stayed low while the bleed pulled the collectors up to the follower collector, which the new buffer holds 0.2 V higher than before. Both cases were found with pulses of 2 and 30 ns (`signoff sim signoff/bhamix.toml pd_edges --corner fast_hot --at pd_width=2e-9,30e-9 --out build/int/pde-fast_hot -j 4`, 1.5229 and 1.5225 V).

The attempts below were trial runs on modified copies, not kept. Each used a short copy of `pd_edges`, 80 ns for the entry and 180 ns for an exit from a macro that starts in power-down.

| Change | Result |
|---|---|
| IF follower collector resistors 900 ohm in place of 1.2 kohm | 1.63 V at fast_hot on the IF followers, the collector sits higher when the current dies |
| header gate pulled up three times more weakly | 3.26 V on the upper quad at fast_hot, the rail was still up when vuq went |
| 1.5 kohm collector resistors, or 4 pF on the follower collectors | no operating point at fast_hot |
| LO pair base resistors 1.5 kohm in place of 5 kohm | 1.29 V at slow_cold on the exit, fixed |

The follower loads now open as soon as pd is latched, rather than when the sinks stop, so the IF followers carry no current while the supply falls, and the LO pair bases are fed through 1.5 kohm. The short copies then gave 1.41, 1.33 and 1.32 V on entry and 1.36, 1.29 and 1.26 V on exit at fast_hot, slow_cold and tt.

A run of the same copy with `option reltol=1e-3` took half the time and gave the same worst Vce within 2 mV at fast_hot, but it lost the operating point at fast_hot in normal mode, so every sign-off deck keeps reltol at 1e-4.

## Slow operating points after the pd latch

With the pd latch in place every whole-circuit run took several times longer, for example 10 to 13 minutes for a `downconvert` or `lo_phase` run at tt in the first CI attempt on a clean clone, against about 2 minutes before. Runs with the latch unable to set were as fast as before (12.8 s for `signoff sim benches/levels.toml levels --corner tt`, trial run on a modified copy, not kept), while removing the pull-up of the third stage or the latch capacitors changed nothing. The mode lines can be high for a moment while the supplies come up in the 2 us transient that finds the operating point, and the latch then ran the whole power-down sequence inside every operating-point search. Small capacitors on the level shifter nodes did not stop it. The latch is now armed about 20 ns after power-up by an RC and two inverters, and `signoff sim benches/levels.toml levels --corner tt,slow_cold,fast_hot --out build/levcheck -j 3` takes 15 s for all three corners.

## Stability operating point at fast_hot

In the CI run on a clean clone of this revision, both `stability` runs at fast_hot lost their operating point: Newton with dynamic gmin stepping drove the resistors far beyond their voltage range, and the transient fallback then stopped with 'timestep too small'. The deck first used the same 2 us transient as every other bench. The fault-free runs then gave 0.17, 0.57 and 0.13 % for the IF followers and 0.15, 0.13 and 0.19 % for the LO followers at tt, slow_cold and fast_hot (`signoff sim signoff/bhamix.toml stability --corner fast_hot,tt,slow_cold --out build/s -j 6`, on a copy of this revision with only that line changed, not kept). The oscillating fault copies had once kept that transient busy for 31 minutes with all eight kicks in one run. With four kicks a run, the LO follower copy finished at slow_cold in under 5 minutes with 97.4 % left. The IF follower copy, however, had not finished after 21 minutes at tt and slow_cold in the faults check of `signoff run signoff/bhamix.toml --only faults`, so the deck now uses a 200 ns transient, which gave 0.21, 0.70 and 0.20 % for the IF followers and 0.16, 0.12 and 0.19 % for the LO followers at tt, slow_cold and fast_hot (`signoff sim signoff/bhamix.toml stability --corner tt,slow_cold,fast_hot --out build/s -j 6`, copy of this revision, not kept). The fault copies have not been run with it.

## Long faults phase and slow whole-circuit runs

The CI run of commit b88709a on a clean clone passed, but took 3650 s against the 30-minute aim. The 5 nH IF follower-base fault copy oscillates from the moment its followers are biased, and the 200 ns transient that finds the stability operating point then resolves every cycle: 343 s at tt for one corner even with the looser step control below (`signoff sim build/exp-t.toml stability --corner tt --at group=0 --out build/f-stab200 -j 1`, on a patched copy and a trial configuration, not kept). Runs of 50 ns were faster but left the fault-free design drifting by about 1 mV/ns at the kicks, which read as 7 to 28 % left. The deck now damps both IF outputs with 10 ohm and 30 pF to ground through a switch that opens 1 ns into the run, 4 ns before the first kick: the fault copy took 44 s for tt and slow_cold together and still missed the row by 32.9 and 34.4 %, and the fault-free figures moved by 0.005 % or less (0.215, 0.706 and 0.198 % at tt, slow_cold and fast_hot; trial runs, not kept). 50 ohm and 10 pF still let the copy oscillate at tt.

The spec phase of that run spent some 17900 CPU-seconds, 63 % of them in the 15 `pd_edges` runs of about 12.5 minutes each. ngspice's default trtol of 7 set the time step, not the 10 ps limit: the same 120 ns `pd_edges` record took 292 s with the limit at 10 ps and 290 s at 20 ps. With trtol 20 it took 2.5 times less, and `downconvert` 2.4 times less, with the figures unchanged within 0.01 dB of gain, 0.01 mV of offset, 0.3 mV of Vce and 0.004 degrees of LO phase at tt, slow_cold and fast_hot (trial runs on copies of the benches and the configuration, not kept). `option reltol=1e-3` alone ran 3 times faster but loosens Newton's tolerance as well, and it once lost the normal-mode operating point at fast_hot, so every configuration now sets trtol=20 and keeps reltol at 1e-4.

## vuq sink under mismatch at fast_hot

The first run of `make vce-mismatch` on commit 074e439 (30 seeds at slow_cold and fast_hot, output in `build/vce-slow_cold` and `build/vce-fast_hot`, since remade on the repaired design) met the 1.5 V ceiling everywhere, but at fast_hot 4 of the 30 samples fell below the 0.3 V floor, the lowest 0.260 V in sample 19, all at `xbias.xq_uq`, the sink that sets vuq. Its collector sat 240 uA x 6.9 kohm below vuq, which left it 0.33 V at fast_hot with the LO running, and a 1 to 2 % mismatch of its current against the reference moves that 9.6 kohm drop by 30 to 60 mV. The 6.9 kohm was sized for the largest Vce at slow_cold and 3.6 V with -40 C, which was 1.07 V DC against the 1.3 V rule of the headroom budget. `xr_uqx` is now 6.5 kohm, which raises the node by 0.12 V at fast_hot and 0.07 V at slow_cold and changes no other level: `downconvert` at slow_cold gave 1.161 V on `xq_uq`, and at fast_hot the smallest Vce of 0.334 V is again the LO pair sink's (`signoff sim signoff/bhamix.toml downconvert --corner fast_hot,slow_cold --out build/sim/uqx-downconvert -j 8`).

## Crossings outside the sign-off corners

`make crossings` on the design with the 6.5 kohm vuq sink resistor (output in `build/crossings`, one folder a bench and crossing, written up in `doc/crossings.md`) met every row at ff_hot_lv and tt_hot_hv and missed figures at the other three. They stand in `signoff/pending` under `crossing_misses` with these figures. When they were listed, no design change had been tried for them. The attempts for the IF followers follow below the table.

| Crossing | Row and case | Figure | Limit | Device |
|---|---|---|---|---|
| ss_cold_hv (ss, 3.6 V, -40 C) | `vce_max_m10`, RF -10 dBm | 1.581 V | at most 1.5 V | IF followers `xcore.x106` to `x109` (n side) |
| ss_cold_hv | `vce_max_lo`, LO -2 dBm | 1.549 V | at most 1.5 V | LO cascode `xlo.xqcp` |
| ss_cold_hv | `powerdown_vbe`, LO -5 dBm in power-down | 0.301 V | at most 0.3 V | diode `xlo.xqz1` of the cascode-base stack |
| ss_passives_fast (ss npn, bcs passives, 3.3 V, 27 C) | `gain_lo`, LO -8 dBm | 5.27 dB | at least 6 dB | |
| ff_passives_slow (ff npn, wcs passives, 3.3 V, 27 C) | `vce_min_lo`, LO -2 dBm | 0.259 V | at least 0.3 V | LO cascode `xlo.xqcp`, LO follower `xlo.xqfp` 0.267 V |
| ff_passives_slow | `vce_min_m10`, RF -10 dBm | 0.265 V | at least 0.3 V | upper quad `xcore.xupper_bp2`, `xupper_bp4` |
| ff_passives_slow | `vce_max_m10`, RF -10 dBm | 1.502 V | at most 1.5 V | IF followers `xcore.x106` to `x109` |

The commands are `signoff sim benches/crossings.toml downconvert --corner ss_cold_hv --out build/crossings/downconvert-ss_cold_hv -j 1`, the same with `powerdown` for the power-down figure (`build/crossings/powerdown-ss_cold_hv`), and `signoff sim benches/crossings.toml downconvert --corner CROSSING --out build/crossings/downconvert-CROSSING -j 1` for ss_passives_fast and ff_passives_slow. The downconvert runs at ff_passives_slow also run the rows' own case of 3.6 V and 85 C on those process corners, which is not a crossing of the report and is left out of it; there the IF followers reach 1.546 V and the upper quad 0.213 V at -10 dBm. At nominal drive ss_cold_hv gives 1.401 V (LO cascode) and 11.38 dB, and -15 dBm RF gives 1.402 V, so the misses come from the largest allowed inputs on top of the coldest and highest-supply DC levels.

Causes as far as they were read from the runs. The IF followers have their largest DC Vce in the cold at 3.6 V (1.065 V at typical process, 3.6 V and -40 C in `doc/levels.md`), and the gain is highest there, so the -10 dBm IF swing is the largest of these crossings (430 mV, against 290 to 354 mV at ss_passives_fast, ff_hot_lv and tt_hot_hv). The gain is also high at ff_passives_slow (11.95 dB at nominal drive, 431 mV of IF at -10 dBm), and there the swing also takes the upper quad, whose collector is the IF node, under the floor. How much of the follower's Vce at -10 dBm is DC level and how much swing was not read from the waveforms. Their smallest DC Vce is 0.835 V at 3.0 V and 85 C, so a larger follower collector drop for all conditions would trade this miss for the floor there; the drop would have to follow Vbe as well as s. The LO cascode sits at 0.96 V DC at typical process, 3.6 V and -40 C and swings some 0.6 V at -2 dBm; lowering its window at high supply means taking less of its base level from the collector common mode without giving up the LO pair's floor margin at slow_cold. With ff transistors and slow passives its Vce spans 0.26 to 1.47 V at -2 dBm, 1.21 V, wider than the 1.2 V window at any level, so there the swing itself has to shrink; why it is widest at that crossing was not traced. The power-down Vbe of the stack diode was not traced. With ss transistors and fast passives the gain is the lowest of any case at nominal drive too (7.65 dB), and -8 dBm of LO takes it below 6 dB. The block bench `bias_modes` also stops in its operating-point transient at tt_hot_hv ('timestep too small'); no row uses it.

### IF followers at a -10 dBm blocker: three attempts on copies

The IF follower's collector hangs from vcc through 1.2 kohm with 2 pF, which does not hold it at 20 MHz. At -10 dBm each side's IF swings about 0.215 V, the follower current follows it through the emitter loads, and the collector moves the other way, so the follower's Vce spans about 1.2 V in each IF period. That is the whole 0.3 to 1.5 V window. Each attempt changed `if_out` in the `run.sp` of five existing -10 dBm runs and reran them with ngspice and the same start-up file: ss_cold_hv, ff_passives_slow and ff_hot_lv from `make crossings`, and slow_cold and fast_hot from the CI run of commit 90c9aa5. The copies are in `build/attempt-if1` to `build/attempt-if3` and are not kept. `downconvert.py` scanned them as in the rows, over the last IF period. The diodes that attempts 2 and 3 add are not in `ip/`, so the scan leaves them out. Their Vce is their own Vbe, about 0.8 V.

| Attempt | ss_cold_hv | ff_passives_slow | slow_cold | Result |
|---|---|---|---|---|
| before: 1.2 kohm | IF followers up to 1.581 V | 1.502 V | lowest npn 0.335 V (lower quad) | the crossing misses |
| 1: 1.45 kohm | 0.285 to 1.518 V | 0.210 to 1.449 V | 0.280 V | the span stays near 1.23 V, so no resistor fits it in the window |
| 2: an npn diode (Nx=4) with 10 kohm across it | 0.480 to 1.000 V | largest npn 1.338 V (LO cascode) | 0.291 V | the collector no longer moves, but it sits one Vbe below vcc, too low at 3.0 V and -40 C |
| 3: an npn diode (Nx=16) with 5 kohm across it | 0.517 to 1.051 V | 0.473 to 1.039 V | 0.327 to 0.791 V | both IF follower misses clear |

In attempt 3 the followers stay within 0.327 to 1.106 V over all five runs. The largest Vce at ss_cold_hv is then 1.404 V, on the LO cascode. The gain moved by 0.01 dB or less. Attempt 3 is not in the design yet. Landing it changes `if_out`, so every row, the stability ring-down, the faults and every record would have to be rerun, and that takes longer than this session had left after its CI run. Its floor margin at slow_cold is 27 mV. The upper quad's 0.265 V at ff_passives_slow is a separate miss, and none of these attempts moved it.

Attempt 3 was then put into `ip/if_out.spice` on a copy of commit 44eeb88, with the npn probe list made again so that the scan includes the two diodes. On that copy, `signoff sim signoff/bhamix.toml downconvert --corner slow_cold --out build/sim/trial-if3-dc -j 5` and `signoff sim signoff/bhamix.toml stability powerdown transitions --corner slow_cold --out build/sim/trial-if3-misc -j 3` (not kept) met every row they ran at slow_cold:

- conversion gain 11.31 dB
- Vce 0.447 to 1.264 V at -30 dBm, 0.382 to 1.265 V at -15 dBm and 0.327 to 1.268 V at -10 dBm
- 0.369 to 1.342 V and at least 10.01 dB with the LO at -8 and -2 dBm
- 0.352 to 1.486 V at -10 dBm with 3.6 V and 85 C on slow_cold's process
- transition_vce 1.365 V
- powerdown_vbe 0.2923 V against 0.2877 V before, on the unsettled `xlo.xqz1`
- IF ring-down 0.767 % against 0.700 % before, and LO ring-down 0.114 %

The other corners, the faults and the records were not run on it.

## CI time after the looser step control

The CI run of commit bd35f5b on a clean clone (`.ci/run`, logs in the clone's `build/ci/`) was green but took 5137 s against the 30-minute aim, longer than the 3650 s of commit b88709a. The rows of `signoff/bhamix.toml` took 3628 s and its faults 1462 s. With all 8 cores busy, each of the 15 `pd_edges` runs took 830 to 1040 s and each `downconvert` variant 300 to 660 s, so the single-run gains of trtol 20 measured on an idle machine did not carry over to a loaded one. The faults phase was one run long: the LO follower base fault copy at tt took 1459 s, while the same copy took 179 s at slow_cold and at fast_hot and the IF follower base copy 63 to 71 s a corner. The damping of the stability deck covers the IF outputs only. Why the LO follower copy is slow at tt alone was not traced; an oscillation through the 200 ns operating-point transient, as the IF copy showed before its damping, is the likely cause. At 1459 s it stands within a few minutes of the 30-minute limit of a run, where it would stop and fail. Not tried yet: damping the LO follower outputs in the same way during the search, a shorter operating-point transient for the stability deck, and shorter `pd_edges` records.

## A fault copy over the 30-minute limit of a run, and the floor of CI time

CI on the submission of commit 498ed81 failed after 5975 s: the LO follower base fault copy at tt was still running in `stability` when the 30-minute limit of a run stopped it, so the fault had no value at one corner and the faults check failed. The same copy had taken 1459 s in the green run of commit bd35f5b on this machine. A single run of the copy at tt (`signoff sim signoff/bhamix.toml stability --corner tt --at group=1 --out build/sim/trial-lo-tt -j 1`, on a patched copy, not kept) showed why: once kicked, the copy oscillates at 25 GHz with 0.5 V peak to peak on `lo_p`, and the time step falls to about 2 ps. Through the 200 ns operating-point transient the same oscillation costs some 100 000 steps. The stability deck now damps the LO follower outputs during the operating-point search as it already damped the IF outputs. The copy then took 238 s at tt, 263 s at slow_cold and 282 s at fast_hot on one thread and still missed the row by 99 % at every corner (the same command with `--corner slow_cold,fast_hot`, patched copy, not kept). On the design, the ring-down moved from 0.2148 to 0.2192 % (IF, tt), 0.1981 to 0.2086 % (IF, fast_hot), 0.7055 to 0.6998 % (IF, slow_cold) and by less than 0.0005 % on the LO followers (`signoff sim signoff/bhamix.toml stability --corner tt --at group=0,1 --out build/sim/trial-stab-tt -j 2`, and the same at slow_cold and fast_hot, on a copy with the new deck, not kept).

`pd_edges` ran 490 ns at every corner, while the hold lets go, the last step of the exit, 303 ns into the record at fast_hot, 364 ns at tt and 432 ns at slow_cold, the same for every pulse width. In every record of that green run the largest Vce came 4 to 13 ns after pd rose, and from 40 ns after the hold let go no npn passed 1.26 V at slow_cold, 1.30 V at tt or 1.35 V at fast_hot. The record now stops 60 ns after the hold lets go, through ngspice's `stop when`. The 10 ns pulse at fast_hot gave the same 1.45031 V and ended at 363 ns (`signoff sim signoff/bhamix.toml pd_edges --corner fast_hot --at pd_width=1e-8 --out build/sim/trial-pdstop -j 1`, on a copy with the new deck, not kept). This saves about a quarter of each fast_hot run and an eighth of each tt run; slow_cold stays as it was. The `pd_edges` figures in `doc/crossings.md` come from the fixed 490 ns record and were not remade.

Tried and not kept (trial runs on modified copies of the configuration or benches, not kept):

| Change | Time | Figures | Why not kept |
|---|---|---|---|
| `pd_edges` step limit 20 ps and 30 ps in place of 10 ps (slow_cold, 10 ns pulse) | 999 s and 1004 s against 889 s | 1.4517 V and 1.4487 V against 1.4639 V | slower, since the error estimate sets a step near 10 ps anyway and more steps are rejected, and the peak Vce fell by 12 to 15 mV |
| KLU in place of Sparse 1.3 (`downconvert` and its variants at tt) | 3 to 21 % less per run | gain and Vce equal to every printed digit | KLU gives wrong `.noise` results here, so the noise deck would have to switch back, and the gain is small; not worth a solver change under every record |
| operating-point transient with a 10 ns in place of a 1 ns step | the search 3 times faster, some 25 s less per run | `nf_dsb_db` 8.241 against 8.36 dB at tt, `powerdown.vbe_max_v` 0.1737 against 0.1766 V | the search leaves high-impedance nodes unsettled after 2 us, so the figures depend on its step |

That last trial found that the 2 us search does not settle the cascode-base diode stack of the LO buffer in power-down. A 20 us search with the 1 ns step gave `powerdown.vbe_max_v` 0.1674 V at tt and 0.2749 V at slow_cold, against 0.1766 and 0.2877 V from the 2 us search, and 0.2875 V at the ss_cold_hv crossing, against the 0.301 V that stands in `crossing_misses` (`signoff sim signoff/bhamix.toml powerdown --corner tt,slow_cold --out build/sim/trial-pdlong -j 2` and `signoff sim benches/crossings.toml powerdown --corner ss_cold_hv --out build/sim/trial-pdlong-sch -j 1`, on a copy with `optran 0 0 0 1n 20u 0`, not kept). The signed-off power-down Vbe is therefore read before the stack has settled, and the settled figure was lower in all three cases. A 20 us search with a 10 ns step stopped with 'timestep too small' at ss_cold_hv, and a 20 us search with a 1 ns step costs about 200 s more a run, so the bench was left as it is and the crossing figure stays listed.

What sets the floor. A whole-circuit transient spends about two thirds of its time loading the device models and a fifth factoring the matrix (`rusage all` after a 6 ns `downconvert` at tt: 12.0 s of transient, 8.0 s load, 2.7 s factor, 0.6 s solve, and 19 s before it in the operating-point search, trial copy, not kept), so the cost follows the simulated time with the LO running, about 2 s per ns on one idle thread. With every core busy a run takes 1.5 to 2 times as long as alone. The rows need some 15 × 0.4 us of `pd_edges`, 16 × 82 ns of `downconvert`, 30 × 40 ns of offset samples, 3 × 82 ns of noise and 6 × 42 ns of compression, with the LO running, plus the faults, which start only once the rows have finished. That is near 19 000 CPU-seconds of single-thread time, about an hour on this machine with all cores busy, against the 30-minute aim; the aim is out of reach with the rows of the drawn-core review in, unless the sequencer's delays become shorter, which would change the power-down design that those rows sign off.

CI on a clean clone of commit 90c9aa5, with both changes, was green and took 4696 s: 4230 s for the rows, 407 s for the faults. The LO follower base copy took 199 to 204 s a corner in the faults phase. The rows spent 32 500 CPU-seconds against some 28 800 in the run of commit bd35f5b: `downconvert`, the offset samples, `noise`, `compression`, `lo_phase`, `transitions`, `readout` and `powerdown`, whose decks did not change, ran 11 to 49 % slower with every core busy than in that run on the same machine, while `stability` took the same 360 CPU-seconds, so the shorter `pd_edges` records (15 000 CPU-seconds against 14 200) were lost in that spread. The cause of the spread between the two runs was not traced.

A second CI run, on a clean clone of commit 30140c2, whose stability deck writes the four dampers as one subcircuit, was green in 3684 s: 3252 s for the rows (25 000 CPU-seconds, 11 600 in `pd_edges`) and 388 s for the faults, with every figure equal to that of the run of commit 90c9aa5. The two runs differ by about 1000 s on benches whose circuit did not change. The cause of that spread was not traced.

A probe of where the step goes (the slow_cold 10 ns `pd_edges` deck of that run, cut to a 6 ns transient with `rusage all`, run by hand in `build/timing/` with the run's `.spiceinit`, trial copies not kept) found that 482 of 1271 time points were rejected at reltol 1e-4 with gear integration, and that each accepted point took 4.5 Newton iterations at a step near the 10 ps limit. Trapezoidal integration rejected 257 points and cut the transient by 16 %. reltol 1e-3 rejected 43 points and cut it by 23 %, but an earlier trial at reltol 1e-3 lost the operating point at fast_hot, and ngspice applies one reltol to the operating-point search and the transient of one `tran`. Maximum order 1 took four times as long. None of these reaches the 30-minute aim on its own, so none was kept, and the CI time stays open with the analysis above.

## CI over its 120-minute stop with the power-on detector in

The CI run of the submission of commit 56a39f4 did not finish within the 120-minute stop. A clean-clone `.ci/run` of that commit on this machine took 7145 s: 4457 s for the rows of `signoff/bhamix.toml`, some 35 000 CPU-seconds (`pd_edges` 9 600, `powerup` 6 200, `downconvert` 5 000, the offset samples 3 900, `model` about 3 000, `lo_phase` 2 650), and 2628 s for its faults, where the degeneration fault ran the `model` bench at its three corners one after another, because signoff gives each fault copy one core, 13 to 16 minutes a corner. Every run in this section simulates the drawn core as extracted, with the other blocks from their schematics. Three causes, read from the run folders of that run and from trial runs of its decks by hand in `build/timing/` (copies, not kept):

- the operating-point search with 0.25 ns steps, which every run repeats: 72 s of a 287 s `downconvert` run at tt;
- `powerup`, whose runs start from rest by uic and still paid for that search first, although ngspice logs that it skips the operating point: 62 s of an 84 s run at tt with a 10 ns ramp;
- the `model` bench, whose four ngspice runs, which share no results, ran one after another.

Changes, with no row, limit, sweep or record length changed:

- KLU in place of Sparse 1.3 for every deck but the three with small-signal analyses. The trial of the table above had found KLU wrong in `.noise`; it also gave another `.ac` result in the model's blocks deck (load 531 against 362 ohm at tt, the transient figures equal; `signoff sim signoff/bhamix.toml model --corner tt --out build/check/model-tt -j 1`), so `benches/noise.sp`, `benches/model/noise.sp` and `benches/model/blocks.sp` choose Sparse again. On `downconvert` at tt KLU took 228 s against 287 s with the same figures to every printed digit.
- `powerup` cuts the search to 50 ps: 21 s in place of 84 s for that run, vce_max_v 0.5 mV apart.
- `downconvert`, offset, `lo_phase` and `pd_edges` cut the search to 1 us, some 25 s a run, with their figures equal to every printed digit but idd_ma, 0.1 uA apart (the trial runs named in the configuration's [spice] notes). `powerdown`, `noise`, `compression`, `modes`, `transitions`, `readout` and the model decks keep the 2 us search, because the diode stack of the LO buffer in power-down settles over microseconds and their figures were not compared at 1 us.
- The `model` bench starts its four runs side by side, one thread each: 256 s at tt with 805 s of CPU, where the four took 960 s one after another with every core busy in the CI run of 56a39f4 (`signoff sim signoff/bhamix.toml model --corner tt --out build/check/model-tt-2 -j 1`). Against that CI run, p1db_dbm moved from -11.1459 to -11.1448 dBm, compression_m15_db by 0.0001 dB and gain_error_db by 0.000004 dB, through the switching run's large-signal core transfer on KLU; every other figure of the bench was equal to every printed digit.

CI on a clean clone of commit bd6d032, with these changes, was green and took 4168 s on this machine: 3430 s for the rows of `signoff/bhamix.toml`, with 8 runs going through nearly all of it, 676 s for its faults, and 230 s for `signoff/core.toml` beside them. The degeneration fault now takes 199 to 235 s a corner in the `model` bench, 672 s in all, and the LO follower base copy, 400 s, comes next. The run ended as the run of 56a39f4 did: SIGNOFF OPEN on `lo_skew` alone, all six faults caught, and SIGNOFF PASS for `signoff/core.toml`. Of the 249 figures that both runs printed, 196 are equal to every printed digit; the largest moves are 1.3 mV in the `powerup` Vce rows, 0.23 ns in mode_settle, 0.0013 dB in the model's P1dB, 0.0002 deg in lo_skew and 0.08 mV in vce_min_m10 at tt. The rows still spend some 28 000 CPU-seconds, `pd_edges` 7 100 of them, so the run stays over the 30-minute aim for the reasons in the section above.

## Test-mode register bench and flow

The first run of the register's Icarus bench (`make logic`) counted 4 unknown outputs after reset. The bench drove rst_n low from its declaration, so no falling edge reached the register's asynchronous reset before the first clock. The bench now starts with every input unknown and asserts rst_n 1 ns later, as at power-up, and counts 0. The RTL was not at fault.

The first runs of the stock flow (`make flow`) wrote Yosys's history and Liberty cache under the home and temporary folders of the machine. The flow script now points HOME, XDG_STATE_HOME, XDG_CACHE_HOME and TMPDIR into its run folder, and runs the flow's Makefile from there, so nothing lands outside the run folder or in the flow's own tree.

## Density markers of the register's flow

The stock flow's DRC deck gave 15 markers on the routed register, every one a global density rule (Activ, GatPoly, Metal1 to 5, TopMetal1 and 2), on a block some 94 um wide. Three attempts, each run by `python3 flow/flow_bench.py --out DIR` with a changed flow set-up (trial copies, not kept), brought them to zero with the deck whole and its density rules on.

| Attempt | Change | Markers | Cause of what was left |
|---|---|---|---|
| 1 | the flow's own metal fill (`USE_FILL = 1`) | 13 | the fill step fills the core and not the 17.5 um margin, 61 % of the block, fits no Metal1 between the rails, and holds no Activ or GatPoly fill |
| 2 | the kit's Activ/GatPoly, Metal and TopMetal filler macros at their default distances | 7 | the fill cells carry only 16 to 22 % Activ, and the default distances of 1.5 to 2.0 um cap the metal pattern |
| 3 | decap fill cells, the flow's metal fill, and the kit's fillers with the metal fill distance at 0.8 um | 0 | Activ 38 %, GatPoly 25 %, Metal1 to 5 40 to 47 %, TopMetal1 and 2 36 and 37 % |

A metal fill distance of 1.0 um left one marker (Metal2 at 33.9 %). The kit floor for that distance is 0.42 um. The flow's `make drc` target copies the unfilled layout back over the final GDS before it runs, so `flow/flow_bench.py` runs the same deck with the same arguments on the filled layout `6_final_filled.gds`. `flow.violations` counts every marker of that run plus the routing violations.

## Mode walk through the register

The first full runs of `modes` (`signoff sim signoff/bhamix.toml modes --corner slow_cold,fast_hot`) stopped with 'timestep too small' at 3.24 us at slow_cold and 1.89 us at fast_hot, both on an edge of the bridge that took tm_sdo back to an analog pin during a frame shift (the cause is read from the timing). tm_sdo now stays a digital net, and the walk runs through at every corner.

With vddl absent the operating-point search failed at slow_cold. Its start lifts vss by about 1.3 V through the ground bondwire, and a hard 0 V on vddl then forward-biases the junctions to vddl. The deck now feeds vddl through its own bondwire, and holds it at 0 V through 1 kohm when absent, where it still reads 0.00000 V.

Three traps of the d_cosim set-up are handled in the bench: ngspice waits for ever when Icarus can't load the register, so `benches/measure/modes_walk.py compile` ends the ngspice that called it with an error; XSPICE sets trtol to 1 in any deck with an A device, so the deck sets `xtrtol` to the configuration's 20; and an adc_bridge with two thresholds passes an unknown level that the register can take as a clock edge, so each bridge has one threshold at vddl/2.

## Model gain before the switching block bench

The first model multiplied the transconductance, 2/pi, the load and the follower gain, and gave 13.6 dB at tt against the transistors' 10.06 dB. A diagnostic copy of the whole-circuit run (trial copy, not kept) showed that the switching core passes only 0.57 to 0.59 of the ideal commutated current into the load. The LO overdrive accounts for 0.965 of that and the loss at the node between the quads for about 0.93. The rest is taken to come from the upper quad's 1.2 kohm unit emitter resistors, which the 0.5 pF bypass shorts only at the LO frequency, so the IF part of the commutated current stays degenerated; that cause was inferred and not shown on its own. The model now takes the core's transfer from the switching block bench (`benches/model/switching.sp`), which drives a test current into the lower-quad emitters with the LO running and reads the IF at the loads, and agrees with the transistors within 0.11 dB at every corner (`make model-records`, `doc/model_records.md`).

In the first load bench a freeze current pulled from one quad base to ground collapsed vuq and left the macro without bias (lo_qp at -1.3 V). The freeze sources now float between the two bases of each quad.

## Upper quad half-steered in the noise bench

The model's block benches found that the `noise` bench froze the upper quad with 560 uA of bench current, about 0.4 V of differential drive, while the quad's 150 ohm emitter resistors drop some 0.34 V at DC. The quad was left half-steered, and the lower-quad-to-load transfer at 20 MHz was 0.43 where 840 uA (0.6 V) gives 0.958, so the noise estimate read high. The bench now freezes the upper quad with 840 uA. At tt the estimate fell from 8.36 to 7.72 dB and at slow_cold from 9.75 to 7.89 dB (`signoff sim signoff/bhamix.toml noise --corner tt,slow_cold --out build/sim/trial-noise840 -j 2`, on a copy with the change, before it landed), beside the model's 7.7 and 7.9 dB.

CI on a clean clone of commit 87d8be6, which adds the model, the register with its flow and the mode walk, was green in 4639 s: 3092 s for the rows and 1502 s for the faults of `signoff/bhamix.toml`, both configurations at SIGNOFF PASS. The rows spent some 23 000 CPU-seconds, 10 300 of them in `pd_edges`, and the `model` bench 2200 over its three corners. The degeneration fault reruns the model at every corner, 8 to 13 minutes a run, and doubled the faults phase of the run of commit 30140c2. The 30-minute aim stays out of reach for the reasons above.

## Power-up straight into normal mode

No bench ramped the supplies, so power-up went unchecked. The sequencer's latch came up cleared, and the macro rose straight into normal mode while the reference, vlq, vgm and vuq lagged the rail. With the supplies ramped from 0 V in 10 ns the vuq sink `xbias.xq_uq` reached 1.80 V and the dump devices `xgm.xdump_*` 1.75 V at tt, and on a 20 us ramp at slow_cold `xq_uq` stayed above 1.5 V while vcc passed 1.68 to 2.02 V, 1.564 V at most (`signoff sim signoff/bhamix.toml powerup --corner tt --at ramp=10e-9 --out build/sim/powerup-show -j 1` and `--corner slow_cold --at ramp=20e-6 --out build/sim/powerup-show20`, with the bench alone in the configuration, on the design before the fix, not kept). The dump devices took the whole tail because vdump comes straight off the vlq divider while the transconductor bases follow vgm through 5 kohm and the input coupling, some 50 ns behind, with their collectors already up. The vuq sink drops vcc less its own current times 10 kohm, and while vcc is below about 2 V at -40 C the mirror gives it too little current to make that drop. The second cause is static, so no ordering of the ramp alone can mend it, and normal mode must not start below about 2.2 V at slow_cold, where the sink's Vce has fallen to 1.44 V.

The latch and the three delay stages now come up set, through capacitors to vcc, so the macro starts in power-down. The arming RC of the latch is gone, because a mode line high while the supplies rise now only keeps the macro down. A first trial with the latch coming up set and no detector ran the exit as soon as the chain was up. On 10 ns ramps that gave 1.10, 1.18 and 1.17 V at tt, slow_cold and fast_hot (`--out build/sim/pu-nopor`, a trial state, not kept), but on a slow ramp the exit would still run with vcc in the range above, so slow ramps were not run in that state. The power-on detector `ip/power_on.spice` now holds the latch set until vcc passes about 2.4 V.

## Power-on detector

Five states of the detector failed before the present one. Each was run with `benches/power_on.sp` at tt, ss and ff from -40 to 85 C (trial runs, not kept).

| State | Failure | Change |
|---|---|---|
| divider into an NMOS with a long PMOS load whose gate sits on vss | trip from 2.85 V at ss and -40 C to 1.82 V at ff and 85 C, because the load current falls with mobility while the NMOS threshold falls too | load mirrored from a diode-connected PMOS at the top of the divider, both near their zero-temperature-coefficient density |
| the same long load on a 10 ns ramp | its channel charge pulled the detector node to -2.3 V and por_h fell during the ramp | a short mirrored load and a capacitor from the detector node to vcc |
| hysteresis by shorting part of the upper divider leg with a PMOS on por_h | por_h chattered at the rising trip, because the load current rose at once while the tap followed through its RC | a switched resistor at the foot of the divider, shorted by an NMOS |
| 1.9 mm of rhigh with a 0.13 uA load | 0.58 V of apparent hysteresis on a 20 us ramp and 450 to 740 ns of release, from the resistor's own capacitance and the small current that slews the detector node | about 2.8 Mohm and a shorter detector |
| no capacitor on the detector node | the load was weak in the first nanoseconds and por_h fell for about 3 ns on a 10 ns ramp | 3 fF to vcc on the detector node and 40 fF to vss on the first inverter's output |

The divider ratio does not depend on the rhigh corner, but its current does, so the trip moves by about 0.25 to 0.35 V between the resistor corners: 2.71 V with ss transistors at -40 C and bcs resistors, and 2.11 V with ff transistors at 85 C and wcs resistors. An rppd divider would halve that spread but needs some 5 mm of resistor.

## Timestep too small at the detector's switching

The first `powerup` runs with 20 us ramps stopped with 'timestep too small', the HBT self-heating reporting a NaN, at tt and fast_hot, each time at the moment the detector switched after some 15 us at rest (`signoff sim signoff/bhamix.toml power_on powerup --out build/sim/pu-rows2 -j 6`, on the deck before the fix). Ramps of 15, 18 and 25 us failed at about the same rate. A 1 Gohm node shunt, a looser abstol, a raised iteration limit, gmin, chgtol, trapezoidal integration, second-order gear, KLU and a tighter reltol each cleared some cases and not others (trial decks on copies, not kept). ngspice's default trtol of 7, in place of the configuration's 20, cleared every one. Ramps of 2, 5, 10, 15, 18, 20, 25 and 40 us then all ran at tt, slow_cold and fast_hot (trial runs of a copy of the deck, not kept), but each took two to five times longer, and a 10 ns ramp more than ten times longer. The deck therefore sets trtol 7 only on ramps longer than 1.5 us with the LO silent. Every 10 ns, 100 ns and 1 us ramp had run with trtol 20.

## Mode walk stopped at the power-down entry

With the power-on detector driving the latch, the `modes` walk at fast_hot stopped with timestep too small 29 ns into its power-down step, as the load supplies fell, again with a NaN from the HBT self-heating (`signoff sim signoff/bhamix.toml transitions powerdown modes --out build/sim/modes-check -j 8`, on the deck before the fix). The detector's own sizes did not matter: 14 fF more on its divider foot or on its detector node, or an rppd divider, stopped at the same instant, while the detector left unconnected with por_h tied to vss ran (trial copies of the project, not kept). A step limit of 0.5 ns in place of 1 ns ran all six walks, with the figures of the earlier CI runs (209.8, 249.1 and 185.2 ns of settling), and the deck now uses it. The walk's own trtol of 7 also ran, but took ten times longer.

## Ring-down rows lost to the power-on hold

The first CI run with the power-on detector, on a clean clone of commit 9574b02, failed both ring-down rows at every corner, with 37 to 96 % of the IF kicks and 10 to 32 % of the LO kicks left after 2 ns. `stability` found its operating point by a 200 ns transient from rest, and the macro now spends the first 75 to 170 ns of that transient in the power-on hold and some 160 to 235 ns more in the exit, so the kicks landed on a macro that was still coming up. The deck now uses a 700 ns transient, and the rows read 0.174, 0.574 and 0.130 % for the IF followers and 0.146, 0.124 and 0.181 % for the LO followers at tt, slow_cold and fast_hot (`signoff sim signoff/bhamix.toml stability --out build/sim/stability -j 6`). The IF figures are lower than the 0.22, 0.70 and 0.21 % of the 200 ns search, which left the design still drifting slightly.

## Operating-point search lost after the exit

In the same clean-clone CI run the planted degeneration fault was not judged at tt, because the whole-circuit deck of the `model` bench lost its operating point: the 2 us transient from rest ended with timestep too small and a NaN from the HBT self-heating. The other two corners caught the fault (-18.45 and -22.29 dBm against -18 dBm). The transient search now holds the macro in the power-on hold and runs the exit before it settles. A harness ran the search alone on that deck, for the design and the fault copy at 18 crossings of process, supply and temperature (36 searches for each step limit, trial runs not kept): a step limit of 1 ns lost 1 search, 0.5 ns 1, 2 ns 6 and 0.25 ns none. Every configuration now searches with 0.25 ns steps, which about doubles the search time (22 to 46 s for one deck at slow_cold).

## Power-down figures from a power-up start

The `powerdown` bench holds pd high from the start, and its operating point comes from a transient from rest. The macro used to come up in normal mode for the 20 ns before the latch was armed, and the LO cascode-base stack (`xlo.xqz1`, `xlo.xqz2`), whose bases rest on their own junctions in power-down, kept part of that charge. Now the macro starts in power-down and the stack is never charged, so `powerdown_vbe` reads about 0.11 V where it read 0.288 V at slow_cold. Entered from normal mode 20 ns into the run and read about 2 us later, power-down still gives 0.299 V at slow_cold and 0.301 V with ss transistors at 3.6 V and -40 C (a trial deck on a copy, not kept), so review finding F2 is not mended by this change and stays open. That trial deck also stopped with timestep too small at tt as the sinks turned off.

## Limiting LO chain, not yet in the macro

The notes from here to the end concern the limiting LO chain of `doc/lo_chain.md`. Its first cut is commit 0d8dad3 and its last state commit d587c71. The macro went back to the linear buffer of commit 33504a8 because `pd_edges` still missed at slow_cold (last section), so every design named below is a state of that chain in the history, and every run folder was made on the working tree of that state and not kept. "The chain" and "the design" below mean the chain as it then stood.

## Q crossings late on the first limiting LO chain

The first cut of the limiting chain gave the upper quad its LO 3.6 deg late at tt (zero-crossing gaps of 93.5 and 86.1 deg in place of 90, fundamental phase error 8.6 deg), while the limiter inputs were in quadrature within 0.1 deg and the second-pair outputs within 0.4 deg. The delay came in at the followers. The upper quad loads each Q base with some 50 fF more than the lower quad loads an I base, and a follower at 0.6 mA slews into that load. Twice the follower current (1.1 mA, 1.2 mA more supply current) left 2.7 deg. A 50 fF MIM on each I base brought the skew to 0.12 deg and the fundamental error to 1.1 deg at tt with the 0.6 mA followers, and the chain kept it until the units below replaced it. These were trial runs of a copy of the chain with a scratch deck, not kept. `signoff sim signoff/bhamix.toml lo_chain --corner tt --out build/sim/lo_chain-tt -j 1` gives the figures of the present design.

## First limiter pairs at 1.51 V on power-down entry

With the limiting chain in, `pd_edges` at tt gave 1.514 V on the Q first pair `xlo.xchan_q.xq1p_*` at 10 uA, 13 ns after pd rose, and 1.468 V on the 120 ns pulse (`signoff sim signoff/bhamix.toml pd_edges --corner tt,slow_cold,fast_hot --at pd_width=10e-9,120e-9 --out build/sim/pd_edges -j 3`, on the design before the fix). The follower loads opened with en_h at the start of entry, while the tail sinks still ran for some 80 ns. The 1.2 mA of the two followers no longer passed through the 470 ohm supply drop of the channel, so h2 and h1 rose by about 0.5 V before the switched rail fell, and the first pair's collector with them. The follower loads were then switched on sinks_on_h, the inverse of sinks_off_h, so that they stayed on exactly as long as the tails ran, which gave 1.25 to 1.30 V at the three corners.

## IF followers and upper quad at a -10 dBm blocker with the limiting LO chain

The limiting chain raised the conversion gain at fast_hot from 8.44 to 11.5 dB, and with it the IF swing at a -10 dBm blocker. At fast_hot the IF followers reached 1.562 V and the upper quad fell to 0.296 V, and at typical process, 3.6 V and 85 C the followers reached 1.525 V (`signoff sim signoff/bhamix.toml downconvert --corner tt,slow_cold,fast_hot --at rf_emf=0.2829 --at lo_emf=0.3557 --out build/sim/dc-m10 -j 3`, on the design before the fix). The followers' collector drop became the third attempt of the section on the IF followers above, a diode of 16 units with 5 kohm across it. The square LO also holds the upper quad's emitters at their high level for most of the period, so vuq came down to vcc - 0.72 V x s, which with 0.35 V of second-pair swing gave the upper quad 0.34 V at fast_hot and kept the compression at slow_cold at 0.94 dB (`--out build/sim/dc-m10b` and `build/sim/comp2`, not kept).

## Zero-crossing skew over the corners: attempts at the 1 degree target

The skew that `lo_phase` prints is the largest distance from a quarter period of the mean gap between successive I and Q crossings, so it counts both a delay between the phases and a duty-cycle error of either. The chain meets the project row of 3 degrees but not the design target of 1 degree. Four attempts were trial runs of `lo_phase` or `lo_chain` on a copy of the chain with the parts under test set by deck parameters (ideal capacitors in place of the MIMs), not kept. The worst case of each is over slow_cold and fast_hot at -8 and -2 dBm at the band edge where it was worst.

| Attempt | Change | Worst skew | What it showed |
|---|---|---|---|
| 1 | load-balancing MIM on the I bases, 50 then 58 fF | 2.98 deg (50 fF), 3.24 deg (58 fF), slow_cold, 2.8875 GHz | a MIM is larger at slow_cold and smaller at fast_hot than the quads it balances, so the fundamental error swings from +1.8 to -1.1 deg over the corners |
| 2 | capacitor from the driven base to the first tail, 10 to 40 fF | 2.7 deg | the tail ride stretches the duty cycle in proportion to the drive, so a capacitor that centres it at -2 dBm overshoots at -8 dBm (40 fF took slow_cold from 50.5 to 49.2 %) |
| 3 | first pair degenerated by 600 ohm a side with 1.2 kohm loads | 3.2 deg | the pair no longer rides, but the second pair no longer limits at -8 dBm, the quad drive moved by 25 % over the drive range and the tail sinks fell to 0.35 V at fast_hot |
| 4 | unbiased npn units in place of the MIM, 8, 11 and 13 a base | 2.5 deg (11 units), fast_hot -2 dBm | the units follow the transistor corner, but the Q delay still moves by some 3 deg of fundamental from slow_cold to fast_hot, so no count centres both |

The chain keeps 11 units a base and an 8 fF tail capacitor. What moves the Q delay with the corner beyond the load capacitance was not traced. The followers' output impedance and the second pairs' edges both change with the corner and with the load, and doubling the follower current cut the skew by only a third in the first cut.

## LO follower ring-down with the limiting chain

The first `stability` runs of the limiting chain left 1.56 % of a kick at the I follower output after 2 ns at slow_cold and 1.09 % at fast_hot, against 1 %, and the IF group 1.0005 % at slow_cold (`signoff sim signoff/bhamix.toml stability --corner tt,slow_cold,fast_hot --out build/sim/stability -j 2`, on the design before the fixes below). The waveforms showed no ringing but slow tails. Trial runs of the LO group with deck parameters on a copy, not kept, traced three of them:

| Cause | Trial | Result |
|---|---|---|
| the 200 ns operating-point transient left the I limiter's output drifting by some 0.15 mV/ns at slow_cold, which the limiter amplifies from its inputs | a 1 us transient | the kicks at the second-pair outputs fell from about 1 % to 0.3 %, the follower output stayed at 1.9 % |
| a kick at a follower output stopped the follower for some 30 ps, and the step in its current moved h2, which the second pair's loads share | followers on their own drop f, h2 held by 10 pF | 0.62 % at slow_cold with the faster splitter bias below |
| the splitter input x lagged a step on lr by 4 ns (2 kohm on 2 pF), while the reference inputs followed in 1.3 ns, and the I limiter amplified the difference | 500 ohm on x, 1.1 kohm on the I reference | 1.9 % fell to 1.0 % with the old drops |

Lower quad-base bias resistors made it worse (1 kohm gave 1.86 %, 600 ohm 2.03 %), and a decoupled copy of vlq for the I bases gained 0.3 %, so neither was kept. Commit d587c71 has all three changes. The follower currents then came from their own mirror sinks, because with resistor loads f followed the supply while h2 did not, and the followers reached 1.77 V at fast_hot.

The deck's own numerics failed several times on these netlists, each time on one corner or group only. The 200 ns and 2 us operating-point transients both lost the operating point to a NaN from the transistors' self-heating at fast_hot on some netlists, trapezoidal integration of the kicks lost it at fast_hot, and the LO group at tt stopped with 'timestep too small' on its first step with the deck's 5 ps step. The deck now takes the operating point from the configuration's 2 us transient with the IF outputs damped through 10 ohm and the LO outputs through 100 ohm (10 ohm on the mirror-fed LO followers lost the operating point to the NaN at fast_hot), ties every node to ground through 1 Gohm in place of 1 Tohm, and starts the kicks on a 4 ps step. That ran every corner and group of the present design (trial runs of the deck variants on a copy, not kept). The LO follower fault copy took 240 s at tt and 211 s at slow_cold with 100 ohm dampers and left 59 and 29 %, and at fast_hot it stopped with 'timestep too small', so there the row is not measured rather than missed.

## vlq drained at the power-down exit

With the quad bases biased through 1 kohm, `pd_edges` put 1.488 V on the upper quad `xcore.xupper_ap4` at slow_cold after a 10 ns pulse and 1.392 V at tt (`signoff sim signoff/bhamix.toml pd_edges --corner tt,slow_cold,fast_hot --at pd_width=10e-9,120e-9 --out build/sim/pd4 -j 3`, on the design before the fix). While the core rail was down, the lower quad sat saturated with its bases on vlq, and its base current through the two 1 kohm resistors held vlq at 1.03 V until the rail rose. The rail then lifted the quad's collectors with its emitters still low. The linear chain had fed the lower-quad bases through 5.6 kohm. With 3 kohm slow_cold gave 1.510 V on `xcore.xupper_an7` with vlq still at 1.08 V (`--out build/sim/pd6`, on the design before the second fix). The larger drain was the limiters. Their tail sinks start with the other mirrors while the LO rail is still down, the first pairs then sit saturated and take their 0.5 mA tails from their bases through lr, and the faster splitter bias that the ring-down needed (500 ohm and 1.1 kohm in place of 2 and 2.6 kohm) let more of it through. A copy of the mirror line for the chain, switched on only with the LO rail, was tried (`--out build/sim/pd8`, not kept): the follower sinks then started with their collectors already at the risen rail and reached 3.21 V at fast_hot, and the vuq sink 2.19 V at slow_cold. lr fed through 3 kohm in place of 1 kohm gained little: slow_cold still gave 1.523 V with vlq at 1.12 V (`--out build/sim/pd9`, not kept), because the lower quad, saturated while its rail is down, takes its 4.5 mA of sink current from its bases, and vlq comes through 4.48 kohm. Quad bases through 6 kohm, as the linear chain's splitter fed them through 5.6 kohm, with lr through 3 kohm, gave 1.580 V at slow_cold and 1.476 V at tt with vlq still at 1.16 V (`--out build/sim/pd10`, not kept), so the quad-base drain is not what holds vlq down, and what does was not found. A return to the followers on h2 with loads switched by sinks_on_h, with the other changes kept, left 9 to 14 % of the IF kicks after 2 ns at every corner (`--out build/sim/stab11`, not kept), also not traced. Commit d587c71 keeps the state with 1 kohm on the quad bases and lr, the best of these for `pd_edges`, and the three attempts on `pd_edges` are the 3 kohm bases, the switched mirror copy and the 6 kohm bases with 3 kohm on lr.

