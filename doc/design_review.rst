Design review
=============

The plan was given to reviewers who had only the requirements and the plan. They worked concrete cases by hand and reported the faults below, each with its failing case. The plan was changed for every finding, and each row names the bench or run that covers it. Where that bench is not built yet, the row names the step of the work that builds it, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the I branch of the splitter DC-coupled, the LO followers sat with their emitters at the lower-quad base level and their collectors on vcclo, 1.67 V of Vce at tt and over 2 V at fast_hot.
     - high
     - The splitter input is AC-coupled and biased at the lower-quad level through a resistor. The followers have MIM-bypassed collector resistors and switched resistor loads, and every branch keeps each npn at or below 1.3 V DC at 3.6 V and -40 C.
     - ``downconvert`` prints ``vce_max_v`` over every npn, LO and bias devices included, and names the worst device. ``make crossings`` runs it at five crossings, 3.6 V and -40 C and 3.0 V and 85 C among them, and writes ``doc/crossings.md``.
   * - R2
     - The offset change when the LO is enabled was first compared between normal and LO-only modes. With the LO absent the balanced upper quad amplifies its own mismatch by about 9, and the worst of 30 seeds reaches 40 to 80 mV.
     - high
     - The row compares the LO off with the LO at -5 dBm in one transient, transconductor on. Each upper-quad device is 8 units with emitter degeneration that cuts the balanced gain to about 1.6.
     - ``offset`` prints ``vos_mv``, ``vos_off_mv`` and ``shift_mv`` for each of 30 seeds at tt. ``make self-mixing`` runs ``self_mixing`` over 30 seeds at tt and writes the self-mixing share (the offset in normal mode less that in LO-only mode, LO at -5 dBm) into ``doc/self_mixing.md``.
   * - R3
     - The IF followers had 50 mV of margin at 3.6 V and -40 C, and the IF swing at -18 dBm input takes it away, which a -30 dBm run never sees.
     - medium
     - Each IF follower collector drops about 0.3 V x s in a MIM-bypassed resistor.
     - Project rows ``vce_max_m15`` and ``vce_min_m15`` run ``downconvert`` at -15 dBm at every corner, and ``make crossings`` runs it at 3.6 V and -40 C.
   * - R4
     - A positive real part of the impedance into every follower to 20 GHz fails on any stable follower with a capacitive load (about -1.3 kohm at 5 GHz).
     - medium
     - Each follower is kicked with a 20 ps current pulse, all bondwires in place, and must ring down below 1% within 2 ns at every corner.
     - ``stability`` kicks each follower base and output of one group with 1 mA for 20 ps (0.2 mA at the LO follower bases) and prints what is left 2 ns later, the IF followers for project row ``if_follower_ringdown`` and the LO followers for ``lo_follower_ringdown``, each at most 1 %. Two planted faults must fail them at every corner: 5 nH in series with the p-side IF follower bases, which the faulty copy brings out of the drawn core (``tests/faults/if_follower_base.patch``, caught by ``if_follower_ringdown``), and 5 nH at the p-side LO follower base (``tests/faults/lo_follower_base.patch``, caught by ``lo_follower_ringdown``). ``signoff run signoff/bhamix.toml`` plants both and writes their runs under ``build/signoff/bhamix``.
   * - R5
     - The offset budget was understated. With 4 upper-quad units at 250 mV of LO, the root-two of a load difference and 3.8 mV of Vbe sigma for one unit, the total was about 6.9 mV.
     - medium
     - 8 units per upper-quad device, at least 400 mV peak differential LO at the upper quad and 40 um2 load resistors.
     - ``offset_sigma`` over 30 seeds at tt, and the unit-pair mismatch table from ``make tables`` at -40, 27 and 85 C.
   * - R6
     - In power-down the LO followers' bases sat at vcclo, and with the I branch pulled to ground they would conduct several mA against a 10 uA limit. A conducting follower also passed the old 1 kohm hold rule.
     - medium
     - AC coupling removes the DC path. In power-down every base is tied to a rail through at most 10 kohm, no npn has more than 0.3 V of Vbe, and the supply takes at most 10 uA.
     - ``powerdown`` holds the macro in power-down with the LO at -5 dBm at every corner and prints the supply current (project row ``powerdown_lo_current``) and the largest Vbe of any npn (``powerdown_vbe``). The ``modes`` bench through the register is still to come.
   * - R7
     - The CI time was too low (each offset sample takes about 110 s), and no fault was planted in the layout.
     - low
     - The budget is about 140 CPU-minutes. Four faults are planned, one of them an LVS fault in the core layout.
     - Each CI run prints its own duration.
   * - R8
     - The level table used a Vbe drift of 1.1 to 1.8 mV/K and let currents follow the supply alone.
     - low
     - The table uses about -0.9 mV/K, so s runs from 0.73 to 1.27, and R_REF's corner spreads currents from 0.67 to 1.40 times nominal. Every resistor is rppd, so drops follow s.
     - ``make tables`` prints Vbe at -40, 27 and 85 C. ``make levels`` runs ``levels`` at the four crossings and the three corners and writes the node levels and the DC Vce of each block into ``doc/levels.md``.
   * - S1
     - With the tail switched off in LO-only mode, the transconductor collectors sit at vcc. When the tail turns on again, Vce = 3.6 - 1.89 x - 0.75 at a fraction x of the current, above 1.5 V until x reaches 0.71. Leaving power-down does the same, and no bench looked at the transition.
     - high
     - LO-only mode steers the tail into two dump devices whose collectors share the transconductor collectors, so those nodes keep their level through the mode change. Power-down is sequenced: the loads of the core and the LO buffer hang from switched supplies, the sinks start before vuq and the supplies when leaving power-down, and the order reverses when entering it.
     - ``transitions`` walks normal, LO-only, normal, power-down and normal at every corner and prints the largest Vce of any npn above 10 uA (project row ``transition_vce``). At the crossing ss, 3.6 V and -40 C it reaches 1.40 V (``make crossings``).

Review of the first circuit
===========================

The first whole circuit was read by one reviewer with the netlists, benches and the records of a CI run. Each finding was repaired in the corner and core work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Entering or leaving power-down with the LO running, the LO follower was expected near 1.6 V of Vce at about 0.5 mA while its supply ramps, because the LO moves about 0.4 V between follower and cascode. ``transitions`` ran with the LO silent and could not see it.
     - high
     - The sequencer holds each LO follower base to its own collector from pd rising until one delay stage after pd falls, so the LO swing stays off the chain while its supply moves.
     - ``pd_edges`` leaves and enters power-down with the LO at -5 dBm at every corner and scans every npn above 10 uA (project row ``pd_edge_vce``).
   * - C2
     - The upper-quad emitter drop follows the supply and temperature while the LO swing does not, so the quad barely commutated at fast_hot (3.4 dB of gain) and the gain spread over 8 dB across the corners.
     - high
     - A 0.5 pF MIM between the emitters of each upper-quad unit pair bypasses the degeneration at the LO and keeps it at DC and the IF, and the splitter was rebalanced for the heavier Q load.
     - ``conversion_gain`` at every corner on the extracted core, ``downconvert`` at ff, 85 C and 3.0 V in the crossings, ``lo_offset_shift`` over 30 seeds, ``lo_phase_error`` at both band edges, and the project row ``vce_min`` for saturation.
   * - C3
     - The supply and ground bondwires dropped 40 to 55 mV each through their series loss resistor, so no supply corner reached the die.
     - medium
     - Each bondwire carries its loss resistor across part of its inductance (Q = 10 at 5.26 GHz, no DC drop). The undamped supply resonance that this uncovered (660 ohm peak) is damped on die by a second 15 pF through 16 ohm on each analog supply.
     - Every row rerun on the new surroundings.
   * - C4
     - The frozen noise run read the output above the load pole, which over-counted the followers, while the ideal 2/pi correction under-counted a quad that switches at 0.45 of ideal.
     - low
     - ``noise`` takes the RF-side noise as the differential current into the shorted load nodes with the LO frozen, adds the IF-side devices' own noise from a second run at 20 MHz, and refers both through the conversion gain of a transient in the same run. It stays labelled as an estimate.
     - ``noise`` (stretch row ``nf_dsb``).

Review of the drawn core
========================

The drawn and extracted core, the corner closure and the crossings were read by one reviewer with the netlists, the layout script, the benches, the records and a CI run of the same commit. Each finding was repaired in the work that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A pd pulse of 30 ns at fast_hot with the LO running let the LO follower ``xlo.xqfp`` reach 1.69 V of Vce at 0.2 mA, because a pulse shorter than the second delay stage released the hold while the header switched the LO supply back on.
     - high
     - A latch in the sequencer stretches pd until the whole delay chain has run, and the chain, the header, the hold and the follower loads follow the latch. The IF and LO follower loads now open as soon as pd is latched, and the LO pair bases are fed through 1.5 kohm so that they settle before the rail returns.
     - Project row ``pd_pulse_vce``: ``pd_edges`` with pulses of 2, 10, 30, 60 and 120 ns from normal mode, LO at -5 dBm, Vce scan over the whole record, at every corner. ``pd_edge_vce`` reads the 120 ns pulse.
   * - D2
     - With the LO at -2 dBm the LO pair fell to 0.23 V and the followers to 0.26 V of Vce at slow_cold, the cascode rose to 1.42 V, and at nominal drive the floor held by 3 mV.
     - medium
     - A fifth of the cascode base comes from a three-Vbe stack, the load top resistor is 12 ohm, the bleed 4.7 kohm, and the Nx=3 followers return part of their current over a switched diode.
     - Project rows ``vce_min_lo``, ``vce_max_lo`` and ``gain_lo``: ``downconvert`` with the LO at -8 and -2 dBm at every corner. ``make vce-mismatch`` runs ``downconvert`` over 30 seeds at slow_cold and fast_hot (``doc/vce_mismatch.md``).
   * - D3
     - With RF at -10 dBm the lower quad reached 1.53 V at fast_hot and 1.54 V at typical process, 3.6 V and 85 C.
     - medium
     - The lower-quad sinks carry 2.25 mA in place of 1.5 mA, more than half the tail current, so a quad side cuts off only at larger inputs, vuq sits at vcc - 0.685 V x s, and the IF follower collectors drop 0.6 V x s. The largest RF input is stated as -10 dBm.
     - Project rows ``vce_max_m10`` and ``vce_min_m10`` at every corner, and ``vce_max_m10_hot`` and ``vce_min_m10_hot`` at typical process, 3.6 V and 85 C. Project row ``compression_m15`` (at most 1 dB at -15 dBm) at every corner.
   * - D4
     - The signed-off offset sigma of 1.79 mV came from 30 seeds that under-sample the follower and load differences, against about 2.6 mV expected, and a comparison of the schematic with the extracted core mixed two design states.
     - medium, records
     - Every offset sigma is given with its 90 % chi-square confidence interval, and the comparison was removed. The limit and the seeds are unchanged.
     - ``offset`` over 30 seeds at tt in CI, ``make offset-corners`` (``doc/offset_corners.md``, written by ``benches/measure/offset_report.py``).
   * - D5
     - The failure notes and the records cited run folders outside the project by absolute path.
     - low, records
     - Each figure names the command that remakes it with its output under ``build/``, or says that it came from a trial run on a modified copy that was not kept.
     - Reading the docs. No committed file holds an absolute path.

Findings of the repair's own records
====================================

The records that the repair of D1 to D5 added found two more cases. They are listed here with their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The first ``make vce-mismatch`` put 4 of 30 samples at fast_hot under the 0.3 V floor, the lowest 0.260 V, all on ``xbias.xq_uq``, the sink that sets vuq, whose collector sat 6.9 kohm below vuq.
     - medium
     - ``xr_uqx`` is 6.5 kohm, which raises the sink's collector by 0.12 V at fast_hot and changes no other level.
     - ``make vce-mismatch`` (``doc/vce_mismatch.md``): every sample of both corners within 0.3 to 1.5 V. ``make levels`` (``doc/levels.md``).
   * - E2
     - ``make crossings`` misses seven figures outside the sign-off corners: at ss, 3.6 V and -40 C the IF followers reach 1.58 V with RF at -10 dBm, the LO cascode 1.55 V with the LO at -2 dBm, and a diode of the cascode-base stack 0.301 V of Vbe in power-down; with ss transistors and fast passives the gain is 5.27 dB with the LO at -8 dBm; with ff transistors and slow passives the LO cascode falls to 0.259 V with the LO at -2 dBm, and at -10 dBm RF the upper quad falls to 0.265 V and the IF followers reach 1.502 V.
     - medium
     - Not repaired yet. The causes read so far are in ``doc/failures.md``, section "Crossings outside the sign-off corners". A diode with 5 kohm across it, in place of the IF follower collector drop, cleared both IF follower misses on copies of five -10 dBm runs (third attempt, not yet in the design). The power-down Vbe was read before the diode stack had settled. A 20 us operating-point search gave 0.288 V on a copy.
     - ``make crossings`` (``doc/crossings.md``). The item stands in ``signoff/pending`` as ``crossing_misses``.

Findings of the model and the mode walk
=======================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E3
     - The ``noise`` bench froze the upper quad with 560 uA, about 0.4 V of drive against some 0.34 V of emitter-resistor drop, so the quad sat half-steered and passed 0.43 of the lower-quad current to the load where a full freeze passes 0.958. The noise estimate read 8.36 dB at tt against the model's 7.7 dB.
     - low, stretch row
     - The bench freezes the upper quad with 840 uA (0.6 V), and gives 7.72 dB at tt and 7.89 dB at slow_cold.
     - ``noise`` at every corner in CI, and the model's noise estimate beside it (``make model-records``, ``doc/model_records.md``).

Review of the model, register and repairs
=========================================

The landed circuit with the repairs of D1 to D5, the model, the register and the mode walk were read by one reviewer with the records of a CI run. None of F1 to F5 is repaired in the macro yet. F1 has a limiting LO chain (``doc/lo_chain.md``, commit d587c71) that is not in the macro, because ``pd_edges`` still misses with it, and the figures marked as such below come from states of that chain.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The linear LO buffer spent its whole Vce window at -2 dBm: at fast_hot 24 mV under 1.5 V and 9 mV over 0.3 V, and one mismatch draw (seed 26) gave 1.532 V on the LO follower and 0.271 V on the cascode. The gain moved 3.9 dB between -8 and -2 dBm at fast_hot, and the crossings showed 1.549 V, 0.259 V and 5.27 dB.
     - high
     - Not repaired in the macro yet. In the limiting chain the LO is split in quadrature at the pin by a passive RC-CR and each phase is limited by its own two-stage limiter of repeated units, with followers into the quads. On commit d587c71 the quad drive moves by under 1 % from -8 to -2 dBm and every LO chain npn stays within 0.42 to 1.31 V at the corners and crossings, but ``pd_edges`` reaches 1.49 V at slow_cold.
     - Project rows ``vce_min_lo``, ``vce_max_lo`` and ``gain_lo`` (LO at -8 and -2 dBm) and ``lo_skew`` (zero-crossing skew at both band edges and three LO levels, in ``signoff/pending`` until the chain is in) at every corner. ``make vce-mismatch`` now runs -8, -5 and -2 dBm. The ``lo_chain`` bench of commit d587c71 at the corners and crossings (``doc/lo_chain.md``).
   * - F2
     - In power-down the LO buffer's cascode-base diode stack and follower return diode had no resistive path at their bases, and ``powerdown_vbe`` read 0.288 V at slow_cold and 0.301 V at ss, 3.6 V, -40 C, depending on the length of the run.
     - high
     - Not repaired in the macro yet. The limiting chain has no such devices: every base returns to a rail or to a level that the bias block pulls to vss, and the first-pair tails are held at vss, and on an early state of it (commit 0d8dad3's netlist) ``powerdown_vbe`` read 0.104, 0.102 and 0.110 V at tt, slow_cold and fast_hot. The netlist check of every base path in power-down is not built yet.
     - Project row ``powerdown_vbe`` at every corner. The base-path check is open.
   * - F3
     - ``gm_on_h`` takes the raw pd, not the latched one, so after a 2 or 10 ns pulse the transconductor is biased again while the macro is still latched down.
     - medium
     - Not repaired yet.
     - Project row ``pd_pulse_vce`` at every width and corner. The vgm row is open.
   * - F4
     - The mode walk times each step against its own end and reads only the mode pins, and ``pd_edges`` ends a record whose hold never lets go without failing, so a macro stuck in power-down passes.
     - medium
     - Not repaired yet.
     - Open.
   * - F5
     - The model's conversion gain is a product of measured transfers in which the LO terms cancel, so it cannot follow the LO amplitude.
     - medium, model
     - Not repaired yet. On an early state of the limiting chain the model still agreed with the transistors within 0.002 dB at tt, because it takes the switching transfer from a run with the chain in place.
     - Project row ``model_gain_agreement``. A test in which the gain moves with the LO amplitude is open.

Review of the LO chain plan
===========================

The plan of the limiting LO chain (``doc/lo_chain.md``) and its netlists were given to one reviewer who had no part in them, with the requirements on the chain. The reviewer worked by reading and hand calculation and ran no simulation, on netlists one to three steps older than commit d587c71 (quad-base bias of 2 kohm, followers on h2). The chain is not in the macro yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The splitter keeps the phase of its outputs exact but not their amplitude, whose ratio is omega R C, 0.78 to 1.28 over the passives corners and the band, and a limiter turns that into phase: after the second pairs about +1.3 deg at slow passives and -1.5 deg at fast passives at -5 dBm. With the quad-load residual on top, the fundamental error reached 2.67 deg at fast_hot and 3.03 deg at ss transistors with fast passives on the reviewed netlists.
     - high
     - Partly repaired in the chain. On commit d587c71, with the followers on their own drop and sinks, the fundamental error is at most 1.82 deg and the skew 2.33 deg over the corners, the crossings and the three LO levels at 2.62 GHz (1.31 deg at ss transistors with fast passives). The proposed second splitter section to equalise the amplitudes was not built.
     - ``lo_chain`` at the corners and crossings (``doc/lo_chain.md``), project row ``lo_skew`` and the specification's ``lo_phase_error``. The 1 deg target stands in ``signoff/pending`` as ``lo_skew_target``.
   * - L2
     - The first pair's offset sets the duty cycle of its phase, about 0.9 deg per mV at -8 dBm, and four units a side leave about 1.8 mV of sigma, so the skew over 30 seeds is expected near 3.5 deg at tt by hand.
     - medium
     - Not repaired. AC coupling between the pairs or an offset loop would remove it.
     - Open: ``lo_phase`` over 30 seeds is not yet a record. ``lo_offset_shift`` over 30 seeds in CI shows the duty error through self-mixing.
   * - L3
     - The LO nets outside the drawn core carry no wire estimates, and 10 fF of difference between the I and Q routes is worth about 0.7 deg.
     - medium
     - Not repaired. The estimates belong with a floorplan of the LO chain, which is not drawn yet.
     - Open, in ``signoff/pending``.
   * - L4
     - The plan contradicted the netlist in its bias resistors, the slope of crossing shift against offset, the currents in the supply drops, the movement of h2 and the degree of limiting at -8 dBm.
     - low
     - The plan was rewritten from the runs of commit d587c71.
     - Reading ``doc/lo_chain.md``.

Checked and found sound by the reviewer: the DC levels by hand against the records, the Vce window without mismatch, the current-source rule, the limiting of the quad drive over the LO range, the third harmonic at the splitter input, the exact quadrature for equal loads, the equal DC resistance of the driven and reference inputs, the supply current, the power-down base paths of every new npn including the dummies, and the wiring and polarity of the blocks. Not checked: the present netlist's figures, the offset rows, ``pd_edges`` at the crossings and at -2 dBm, power-up with vcc before vcclo, and layout, noise and model agreement.

Power-up with the supplies ramping
==================================

A run outside the project's benches ramped the three board supplies from 0 V and scanned the Vce of every npn over the record.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Power-up went straight to normal mode, 1.60 V on the vuq sink and 1.67 V on the dump devices at slow_cold.
     - high
     - Come up latched in power-down until a detector sees vcc above 2.4 V.
     - ``powerup`` and ``power_on`` rows
