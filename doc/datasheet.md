# bhamix datasheet

bhamix is an x2 sub-harmonic downconversion mixer hard macro in IHP SG13G2 for the I channel of a 5 GHz WLAN direct-conversion receiver. It converts 5.25 to 5.775 GHz RF to baseband with the LO at half the RF frequency. Two stacked Gilbert quads are driven in quadrature at LO/2, so the RF current is commutated at 2LO and the LO itself sits an octave away from the RF port. The DC offset that a direct-conversion receiver suffers from LO self-mixing is therefore small, and most of the remaining offset is device mismatch.

## Block diagram

```
            vcc                                   vcclo
             |                                      |
 rf_p ---+-[gm pair]--CC--+                 lo_in --[LO buffer]--[RC-CR]--+-- I  (lower quad)
 rf_n ---+   |  LE (Q=10) |                          50 ohm, S-to-D, EF    +-- Q  (upper quad)
             |            v
           tail      [lower quad]--[upper quad]--RL--[IF followers]-- if_p, if_n
             |            |
 [bias, sequencer, supply headers, level shifters] -- ibias_out
             ^
 pd, lo_only, readout (vddl) <-- [test-mode register] <-- tm_clk, tm_sdi, tm_load, rst_n
```

The transconductor pair has 1 nH emitter degeneration and is AC-coupled into the lower quad, so the quads and the transconductor are biased apart and the quads keep their current in LO-only mode. The LO buffer turns the single-ended LO into a differential signal, and an RC-CR splitter gives the I phase to the lower quad and the Q phase to the upper quad. A 300 ohm load per side and emitter followers deliver the baseband, DC-coupled. The switching core (transconductor pair, both quads, loads and followers) is a drawn layout, shown below.

![Core layout](core_layout.png)

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vcc | supply | 3.0 to 3.6 V | core and bias |
| vcclo | supply | 3.0 to 3.6 V | LO buffer, with its own bondwire, joined to vcc off chip |
| vss | ground | 0 V | common ground and substrate |
| vddl | supply | 1.08 to 1.32 V | logic side of the level shifters |
| rf_p, rf_n | in | at most -10 dBm | RF from a 100 ohm differential source, AC-coupled on chip with 300 ohm across the transconductor bases. The input is not matched to 100 ohm, and the pins sit at about 1.5 times the available voltage of the source. The conversion gain is referred to that available voltage, half the source EMF. |
| lo_in | in | -5 dBm (-8 to -2 dBm) | LO from a 50 ohm source, AC-coupled and terminated on chip |
| if_p, if_n | out | 1.6 to 2.0 V common mode (1.79 V at tt) | baseband from emitter followers, for a 2 kohm differential load with 1 pF a side |
| pd, lo_only, readout | in | vddl | one-hot mode lines at vddl, all low in normal mode |
| ibias_out | out | 1.2 V | readout current sink, held at 1.2 V by the tester, off except in readout mode |

## Modes

| Mode | mode[1:0] | Line high | Effect |
|---|---|---|---|
| Normal | 00 | none | everything biased |
| LO-only | 01 | lo_only | the transconductor tail is steered into dump devices, so RF is not converted while the quads, the LO chain and the followers stay biased |
| Bias readout | 10 | readout | as normal, and a 1:50 copy of the transconductor tail sinks into ibias_out |
| Power-down | 11 | pd | every mirror and the reference off, the load supplies switched off, the follower loads opened, and every npn base tied to a rail except the LO cascode-base stack and the diode `xlo.xqld`, which rest on their own junctions |

With vddl absent (0 V) every level shifter output is low, so the macro sits in normal mode.

### Test-mode register

The mode lines come from the test-mode register `rtl/bhamix_tm.sv`, a separate logic block on vddl whose outputs drive pd, lo_only and readout. Its pins are these:

| Pin | Direction | Level | Description |
|---|---|---|---|
| tm_clk | in | vddl | register clock, up to 50 MHz |
| tm_sdi | in | vddl | register serial data |
| tm_load | in | vddl | copies the shifted mode on the next rising tm_clk |
| rst_n | in | vddl | asynchronous reset to normal mode, low active |
| tm_sdo | out | vddl | serial data out, the frame shifted back |

The register takes an 8-bit frame, the key 101101 followed by mode[1:0], MSB first. Each bit is shifted on a rising tm_clk while tm_load is low. A rising tm_clk with tm_load high copies mode[1:0] to the mode lines when the six bits ahead of it match the key, and leaves the mode unchanged otherwise. tm_sdo is the last stage of the shift register, so it gives each bit back to the tester eight clocks after it went in. rst_n is asynchronous and returns the register to normal mode.

| Frame | Bits, first to last | Mode |
|---|---|---|
| 0xB4 | 1 0 1 1 0 1 0 0 | normal |
| 0xB5 | 1 0 1 1 0 1 0 1 | LO-only |
| 0xB6 | 1 0 1 1 0 1 1 0 | bias readout |
| 0xB7 | 1 0 1 1 0 1 1 1 | power-down |

### Power-down timing

A latch in the power-down sequencer stretches every pd pulse, however short, so the macro always runs the whole entry and then the whole exit. On entry the LO followers are held with their bases on their collectors, the follower loads open, the load supplies go off at once, the upper-quad level follows about 40 ns later and the mirrors about 40 ns after that. The macro stays down for at least about 130 ns at fast_hot, 150 ns at tt and 180 ns at slow_cold. On exit the mirrors start first, the upper-quad level about 40 ns later and the load supplies about 40 ns after that. The hold lets go about 80 ns after the supplies have risen, so the LO can keep running through the mode change. Allow 450 ns after pd rises, or 250 ns after a long power-down ends, before you measure.

### Power-up

The macro comes up in power-down and leaves it through the normal exit. A power-on detector holds the power-down latch set until vcc passes about 2.4 V (2.41 V at tt, 2.48 V at slow_cold and 2.44 V at fast_hot), so every npn stays off while the supplies rise. If vcc later falls below about 2.1 V, the detector sets the latch again, and the macro runs the whole entry and then the exit once vcc is back above 2.4 V. vcc and vcclo are joined off chip and must rise together, and vddl may arrive later. After supplies that rise in 10 ns, allow 450 ns from the start of the ramp before you measure. On a slower ramp the exit starts as vcc passes the detector's trip point and takes up to some 250 ns.

## Electrical characteristics

The conditions are those of the test point: RF -30 dBm at 5.26 GHz from 100 ohm, LO -5 dBm at 2.62 GHz from 50 ohm, a 20 MHz IF into 2 kohm differential with 1 pF a side, and every supply and signal through a bondwire model with Q = 10. Min and max are taken over tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff, 3.6 V, 85 C), and over 30 mismatch seeds at tt for the offset and leakage rows. Typ is the tt figure, or the worst tt figure where a row has several conditions. Every transistor figure simulates the drawn core as extracted from its layout (capacitance only) with the LO buffer, splitter and bias from their schematics. Model rows come from the Python model fed by block benches at the same corner, and logic rows from the register's own benches and flow.

The table is written by `make datasheet` from the sign-off run in `build/signoff/bhamix` that `make signoff` makes. The figures below come from the run of `.ci/run` on a clean clone of commit 87d8be6, which ended SIGNOFF PASS, except the two rows of vcc plus vcclo current in power-down. Those come from `signoff sim signoff/bhamix.toml transitions powerdown --corner tt,slow_cold,fast_hot --out build/sim/powerdown -j 6` on the present design, and they include the 0.6 to 1.7 uA that the power-on detector draws in every mode.

<!-- characteristics: written by benches/measure/datasheet.py -->
| Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, RF 5.26 GHz to IF 20 MHz with LO 2.62 GHz at -5 dBm | 10.1 | 10.1 | 10.1 | dB | at least 6 | transistors | met |
| IF differential amplitude at 20 MHz over the available RF voltage of the 100 ohm source | 8.44 | 10.1 | 11.3 | dB | at least 6 | transistors | met |
| I/Q phase error of the LO fundamental at the quad bases, at both band edges | 0.267 | 0.443 | 0.667 | deg | at most 3 | transistors | met |
| differential IF offset in normal mode, LO at -5 dBm, RF terminated | 2.17 | 2.17 | 2.17 | mV | at most 10 | transistors | met |
| change in differential IF offset when the LO is enabled (source off, then -5 dBm), transconductor on, RF terminated, worst seed | 0.08 | 3.41 | 3.41 | mV | at most 10 | transistors | met |
| readout pin current held at 1.2 V against tail current / 50 | 0.454 | 0.467 | 0.511 | % | at most 5 | transistors | met |
| analog supply current in normal mode with the LO running | 15.1 | 15.1 | 15.1 | mA | at most 20 | transistors | met |
| largest collector-emitter voltage of any npn13G2 while it carries current | 1.26 | 1.3 | 1.35 | V | at most 1.5 | transistors | met |
| input 1 dB compression point from the model, with parameters from block benches at the same corner | -15.7 | -11.1 | -8.27 | dBm | at least -18 | model | met |
| model conversion gain against the whole-circuit transistors at the same corner | 0.0112 | 0.0239 | 0.107 | dB | at most 0.5 | model | met |
| 2LO at the RF port against the LO drive, worst seed | -45.1 | -43.6 | -43.6 | dBc | at most -35 | transistors | met (stretch) |
| double-sideband noise figure, an estimate from .noise | 7.72 | 7.72 | 8.14 | dB | at most 14 | transistors | met (stretch) |
| self-checking bench of the test-mode register against its model | 0 | 0 | 0 |  | at most 0 | logic | met |
| outputs left unknown after reset in Icarus | 0 | 0 | 0 |  | at most 0 | logic | met |
| worst setup or hold slack at the slow corner | 0.903 | 0.903 | 0.903 | ns | at least 0 | logic | met |
| worst setup or hold slack at the fast corner | 0.257 | 0.257 | 0.257 | ns | at least 0 | logic | met |
| routing violations and DRC markers after the stock flow | 0 | 0 | 0 |  | at most 0 | logic | met |
| largest Vce of any npn13G2 carrying more than 10 uA while the macro walks normal, LO-only, normal, power-down and normal, LO silent | 1.29 | 1.31 | 1.36 | V | at most 1.5 | transistors | met |
| vcc plus vcclo current late in power-down within the same walk, LO silent | 1.88 | 2.5 | 3.47 | uA | at most 10 | transistors | met |
| smallest Vce of any npn13G2 carrying more than 100 uA over the last IF period of downconvert, RF at -30 dBm, so that no device saturates | 0.334 | 0.446 | 0.447 | V | at least 0.3 | transistors | met |
| largest Vce of any npn13G2 carrying more than 10 uA with RF at -15 dBm, where the IF swing adds to the follower and quad Vce | 1.27 | 1.3 | 1.35 | V | at most 1.5 | transistors | met |
| smallest Vce of any npn13G2 carrying more than 100 uA with RF at -15 dBm | 0.334 | 0.44 | 0.44 | V | at least 0.3 | transistors | met |
| smallest Vce of any npn13G2 carrying more than 100 uA with the LO at -8 and -2 dBm, 3 dB either side of its nominal drive | 0.309 | 0.319 | 0.504 | V | at least 0.3 | transistors | met |
| largest Vce of any npn13G2 carrying more than 10 uA with the LO at -8 and -2 dBm | 1.17 | 1.43 | 1.48 | V | at most 1.5 | transistors | met |
| conversion gain with the LO at -8 and -2 dBm | 6.16 | 8.26 | 12.2 | dB | at least 6 | transistors | met |
| largest Vce of any npn13G2 carrying more than 10 uA with a -10 dBm blocker at the RF input | 1.34 | 1.39 | 1.44 | V | at most 1.5 | transistors | met |
| smallest Vce of any npn13G2 carrying more than 100 uA with a -10 dBm blocker at the RF input | 0.332 | 0.366 | 0.366 | V | at least 0.3 | transistors | met |
| largest Vce of any npn13G2 carrying more than 10 uA with a -10 dBm blocker, typical process at 3.6 V and 85 C | 1.46 | 1.46 | 1.46 | V | at most 1.5 | transistors | met |
| smallest Vce of any npn13G2 carrying more than 100 uA with a -10 dBm blocker, typical process at 3.6 V and 85 C | 0.335 | 0.335 | 0.335 | V | at least 0.3 | transistors | met |
| small-signal conversion gain less the gain with RF at -15 dBm, RF 5.26 GHz to IF 100 MHz, so the P1dB lies above -15 dBm | 0.24 | 0.402 | 0.913 | dB | at most 1 | transistors | met |
| largest Vce of any npn13G2 carrying more than 10 uA while the macro enters and leaves power-down with the LO at -5 dBm; any pd pulse runs the whole entry and exit, so the 120 ns pulse of pd_pulse_vce serves | 1.33 | 1.33 | 1.41 | V | at most 1.5 | transistors | met |
| largest Vce of any npn13G2 carrying more than 10 uA through one pd pulse of the given width and the whole exit after it, LO at -5 dBm | 1.3 | 1.33 | 1.46 | V | at most 1.5 | transistors | met |
| vcc plus vcclo current in power-down with the LO at -5 dBm, over whole LO periods | 1.88 | 2.5 | 3.47 | uA | at most 10 | transistors | met |
| largest Vbe of any npn13G2 in power-down with the LO at -5 dBm, over whole LO periods | 0.161 | 0.177 | 0.288 | V | at most 0.3 | transistors | met |
| what is left of a 20 ps, 1 mA current kick 2 ns later, worst of each IF follower base and output, every bondwire in place, LO silent | 0.209 | 0.219 | 0.7 | % | at most 1 | transistors | met |
| what is left of a 20 ps current kick (1 mA, 0.2 mA at the bases) 2 ns later, worst of each LO follower base and output, every bondwire in place, LO silent | 0.119 | 0.153 | 0.18 | % | at most 1 | transistors | met |
| self-checking bench of the test-mode register on the flow's final netlist with the kit's stdcell models | 0 | 0 | 0 |  | at most 0 | logic | met |
| outputs of the flow's final netlist left unknown after reset in Icarus | 0 | 0 | 0 |  | at most 0 | logic | met |
| time from each load edge of the walk normal, LO-only, readout, power-down, normal until the supply current stays within 1% of its normal-mode value, the IF common mode and the transconductor bias within 10 mV, and the readout current within 1% of its readout-mode value, each around its mean over the last 100 ns of the step; frames shifted at 50 MHz into the register on d_cosim, LO silent | 185 | 209 | 249 | ns | at most 1000 | transistors | met |
| steps of the same walk whose pd, lo_only and readout lines at the macro do not show the mode that the frame carried | 0 | 0 | 0 |  | at most 0 | transistors | met |
| readout current at the end of the readout step of the same walk against the summed tail sink current over 50, ibias_out held at 1.2 V | 0.454 | 0.467 | 0.511 | % | at most 5 | transistors | met |
| vcc plus vcclo current with vddl at 0 V, register in reset and buffers unpowered, against normal mode 1.2 us after vddl has come up | 0.00848 | 0.00976 | 0.0115 | % | at most 1 | transistors | met |
| IF common mode with vddl at 0 V against normal mode after vddl has come up | 2.56e-09 | 2.56e-09 | 6.49e-09 | mV | at most 10 | transistors | met |
| transconductor base bias with vddl at 0 V against normal mode after vddl has come up, which LO-only mode would pull to vss | 2.14e-10 | 2.1e-09 | 3.73e-09 | mV | at most 10 | transistors | met |
| ibias_out current with vddl at 0 V against normal mode after vddl has come up, which readout mode would raise by tail / 50 | 1.11e-12 | 3.23e-12 | 2.93e-10 | uA | at most 1 | transistors | met |
<!-- end of characteristics -->

The noise figure is an estimate from .noise with the LO frozen in one switching state and corrected for commutation, because ngspice has no periodic noise analysis. Open items of the design, which no row of the table gates, are listed in `signoff/pending` with their reason.

### Limits outside the sign-off corners

At the crossings of the supply, temperature and process ranges (`make crossings`, `doc/crossings.md`) seven figures miss their limit, all at the largest allowed RF or LO input or in power-down. At ss, 3.6 V and -40 C the IF followers reach 1.58 V of Vce at -10 dBm RF and the LO cascode 1.55 V at -2 dBm LO. With ss transistors and fast passives the gain is 5.3 dB at -8 dBm LO. With ff transistors and slow passives the LO cascode falls to 0.26 V at -2 dBm LO, and at -10 dBm RF the upper quad falls to 0.265 V and the IF followers reach 1.50 V. These cases are not repaired yet and stand as open items in `signoff/pending`. At the three sign-off corners every row is met up to -10 dBm RF and over -8 to -2 dBm LO.

## Curves

Conversion gain against RF input power, from the model at each corner, with the transistor figures at -30, -15 and -10 dBm:

![Gain against RF power](gain_vs_power.png)

Conversion gain across the band from the model, LO at half the RF frequency and the IF at 20 MHz:

![Gain across the band](gain_vs_frequency.png)

Differential IF offset over 30 mismatch seeds at tt, LO running and RF terminated:

![Offset histogram](offset_histogram.png)

I/Q phase error of the LO fundamental at the quad bases across the LO band:

![LO phase error](lo_phase_error.png)

`make datasheet` writes the table and the four plots from a sign-off run in `build/signoff/bhamix` (`make signoff`), the LO phase sweep in `build/lo-phase-sweep` (`make lo-phase-sweep`) and the model records in `build/model-records` (`make model-records`).
