# LO chain

This is the plan of the limiting LO chain that replaces the linear LO buffer, with the figures of the chain as it stood in commit d587c71. It is not in the macro yet. On that netlist the LO chain held its Vce window and its drive over every corner, crossing and LO level (tables below), and `stability` met its rows at tt and slow_cold. `pd_edges` put 1.49 V on the upper quad at slow_cold after a 10 ns pulse, against 1.5 V, and its fast_hot runs, `downconvert`, `offset` and the whole sign-off were not run on it. The changes tried after it are in `doc/failures.md`. The macro therefore still has the linear buffer of commit 33504a8, and every sign-off row and record describes that design.

The LO chain splits the LO into quadrature first and limits afterwards. The pin is terminated in 61 ohm and AC-coupled into a passive RC-CR splitter. Its low-pass output drives the I limiter and its high-pass output the Q limiter, and each limiter drives its quad through a pair of followers and 1 pF coupling capacitors. The quad bases are biased from vlq (lower quad) and vuq (upper quad) through 1 kohm.

```
 lo_in --61--+--2 pF--x--600--lo_i--[limiter I]--followers--1 pF--lo_ip, lo_im (lower quad, vlq)
             |        |   97f |
            vss       +--97f--lo_q--[limiter Q]--followers--1 pF--lo_qp, lo_qn (upper quad, vuq)
                          600 |
                              lr (splitter return, vlo_bias through 1 kohm)
```

Each limiter is the same subcircuit (`lo_limiter` in `ip/lo_buffer.spice`): a first pair of four units a side on a 0.5 mA tail with 600 ohm loads, a second pair of two units a side on a 0.8 mA tail with 440 ohm loads, and followers of two units a side on 0.6 mA sinks. Every current of the chain is a sink on the bias mirror line. The second pair hangs from h2, 820 ohm below the switched LO supply, the first pair from h1, 500 ohm further down, and the followers from f, 1 kohm below the supply. The chain draws 5.0 mA at tt, about what the linear buffer drew, and the macro 15.05 mA.

## Why the chain limits after the splitter

The linear buffer that came before passed the LO drive through to the quads, so the quad drive and the Vce swing of every LO device followed the LO level, and the quads were short of drive at fast_hot (review finding F1). A limiter ahead of the splitter would fix the amplitude, but a limited LO carries a large third harmonic, and the RC-CR moves the zero crossings of I and Q apart by about a degree per percent of it (review finding G2).

In this chain the splitter sees only the LO source, a clean sine. The low-pass and high-pass of one voltage differ by exactly 90 degrees at every frequency, and they stay exactly in quadrature for any load that both outputs share. Both branches therefore return to one node (lr) and drive identical limiters, each against its own reference input tied to lr, so the two inputs are the low-pass and the high-pass of the same voltage x - lr. The limiters then square up each phase. The harmonics they make come after the splitter, and they do not move the crossings.

## Swing at each node

The swing of each limiter is its tail current times its load. The tails are mirrored from (vcc - 2 Vbe) / R_REF, so the swing follows s, from 0.73 at slow_cold to 1.26 at fast_hot. The chain keeps every swing small enough that this range fits the Vce window. The quad drive grows with temperature roughly as the thermal voltage does, so the quads stay switched to about the same degree.

The limiter inputs are the only nodes whose swing still follows the LO drive, and their amplitudes differ between I and Q by the splitter's amplitude ratio, which is exactly 90 degrees apart in phase but not equal in size away from the corner frequency (ratio omega R C). The second pairs limit from -8 dBm on, so the quad drive moves by less than 1 % over the 6 dB of drive. Amplitudes below are the LO fundamental, peak differential, at 2.62 GHz.

| Case | LO (dBm) | Limiter inputs I, Q (mV) | First pair I (mV) | Second pair I (mV) | Quad bases I, Q (mV) | Phase error (deg) | Skew (deg) | Splitter input H3 (dBc) |
|---|---|---|---|---|---|---|---|---|
| tt | -8 | 65, 63 | 250 | 438 | 346, 337 | 0.78 | 0.93 | -68.8 |
| tt | -5 | 94, 90 | 301 | 448 | 347, 338 | 0.94 | 0.53 | -61.6 |
| tt | -2 | 136, 130 | 336 | 455 | 348, 340 | 1.02 | 0.19 | -58.0 |
| slow_cold | -8 | 62, 72 | 208 | 336 | 250, 243 | 0.01 | 1.79 | -62.5 |
| slow_cold | -5 | 90, 104 | 240 | 343 | 251, 245 | 0.30 | 1.80 | -58.5 |
| slow_cold | -2 | 130, 150 | 261 | 346 | 252, 248 | 0.51 | 1.99 | -57.8 |
| fast_hot | -8 | 68, 53 | 291 | 548 | 451, 435 | 1.57 | 1.05 | -68.9 |
| fast_hot | -5 | 98, 76 | 360 | 560 | 452, 439 | 1.82 | 1.45 | -65.5 |
| fast_hot | -2 | 141, 109 | 412 | 568 | 453, 441 | 1.75 | 1.73 | -59.6 |
| ss_cold_hv | -8 | 60, 69 | 291 | 491 | 371, 360 | 0.00 | 2.33 | -62.3 |
| ss_cold_hv | -5 | 87, 101 | 342 | 501 | 370, 362 | 0.23 | 1.96 | -56.5 |
| ss_cold_hv | -2 | 126, 147 | 373 | 506 | 373, 365 | 0.50 | 1.31 | -55.1 |
| ff_hot_lv | -8 | 70, 55 | 218 | 391 | 316, 302 | 1.18 | 0.95 | -71.4 |
| ff_hot_lv | -5 | 100, 78 | 266 | 402 | 321, 310 | 1.37 | 1.12 | -66.0 |
| ff_hot_lv | -2 | 144, 112 | 303 | 409 | 322, 314 | 1.37 | 1.16 | -61.5 |
| tt_hot_hv | -8 | 65, 63 | 262 | 517 | 414, 402 | 0.61 | 1.00 | -71.8 |
| tt_hot_hv | -5 | 93, 90 | 328 | 532 | 416, 405 | 0.81 | 0.72 | -65.2 |
| tt_hot_hv | -2 | 134, 129 | 381 | 542 | 417, 407 | 0.93 | 0.26 | -59.6 |
| ss_passives_fast | -8 | 67, 52 | 235 | 410 | 317, 307 | 1.16 | 0.91 | -73.3 |
| ss_passives_fast | -5 | 97, 75 | 282 | 420 | 319, 310 | 1.31 | 1.25 | -64.5 |
| ss_passives_fast | -2 | 140, 108 | 315 | 426 | 320, 312 | 1.29 | 1.34 | -59.7 |
| ff_passives_slow | -8 | 63, 73 | 258 | 457 | 368, 357 | 0.54 | 1.62 | -65.1 |
| ff_passives_slow | -5 | 91, 106 | 311 | 467 | 368, 358 | 0.80 | 1.36 | -59.3 |
| ff_passives_slow | -2 | 131, 152 | 349 | 473 | 369, 360 | 1.06 | 0.99 | -57.1 |

The third harmonic at the splitter input stays 55 dBc or more below the fundamental, so the splitter itself moves the crossings by under 0.2 degree. The phase error is that of the fundamental at the quad bases, and the skew is the zero-crossing figure of `lo_phase`.

## Vce window

Every npn of the chain stays within 0.42 to 1.31 V at every corner and crossing and at every LO level from -8 to -2 dBm, inside the design window of 0.35 to 1.45 V. The first column of ranges is the smallest Vce above 100 uA and the largest above 10 uA of each group, as in the sign-off scans. The sinks are the limiter tails and the follower sinks.

| Case | LO (dBm) | First pairs (V) | Second pairs (V) | Followers (V) | Sinks (V) | h2, f of I (V) | Supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | -8 | 0.66 to 1.01 | 0.70 to 1.17 | 0.85 to 1.21 | 0.67 to 1.10 | 2.14 | 15.05 |
| tt | -5 | 0.59 to 1.02 | 0.67 to 1.17 | 0.85 to 1.21 | 0.66 to 1.10 | 2.14 | 15.05 |
| tt | -2 | 0.51 to 1.03 | 0.65 to 1.17 | 0.85 to 1.20 | 0.65 to 1.10 | 2.14 | 15.05 |
| slow_cold | -8 | none over 100 uA, up to 1.00 | 0.75 to 1.13 | 0.95 to 1.21 | 0.75 to 1.06 | 2.10 | 10.53 |
| slow_cold | -5 | 0.65 to 1.01 | 0.74 to 1.13 | 0.95 to 1.21 | 0.74 to 1.06 | 2.10 | 10.53 |
| slow_cold | -2 | 0.58 to 1.02 | 0.73 to 1.13 | 0.95 to 1.21 | 0.74 to 1.06 | 2.10 | 10.53 |
| fast_hot | -8 | 0.58 to 0.98 | 0.64 to 1.21 | 0.76 to 1.23 | 0.59 to 1.13 | 2.17 | 20.66 |
| fast_hot | -5 | 0.51 to 1.01 | 0.60 to 1.22 | 0.76 to 1.22 | 0.58 to 1.13 | 2.17 | 20.66 |
| fast_hot | -2 | 0.43 to 1.02 | 0.57 to 1.22 | 0.76 to 1.21 | 0.57 to 1.13 | 2.17 | 20.66 |
| ss_cold_hv | -8 | 0.72 to 1.11 | 0.71 to 1.28 | 0.92 to 1.31 | 0.72 to 1.21 | 2.33 | 15.21 |
| ss_cold_hv | -5 | 0.66 to 1.12 | 0.69 to 1.28 | 0.91 to 1.30 | 0.71 to 1.21 | 2.33 | 15.22 |
| ss_cold_hv | -2 | 0.59 to 1.13 | 0.68 to 1.29 | 0.91 to 1.30 | 0.71 to 1.21 | 2.33 | 15.22 |
| ff_hot_lv | -8 | 0.56 to 0.89 | 0.67 to 1.06 | 0.79 to 1.12 | 0.62 to 0.98 | 1.94 | 15.00 |
| ff_hot_lv | -5 | 0.50 to 0.91 | 0.64 to 1.06 | 0.79 to 1.12 | 0.61 to 0.98 | 1.94 | 15.00 |
| ff_hot_lv | -2 | 0.42 to 0.92 | 0.61 to 1.07 | 0.79 to 1.11 | 0.61 to 0.98 | 1.94 | 15.00 |
| tt_hot_hv | -8 | 0.68 to 1.04 | 0.66 to 1.19 | 0.77 to 1.21 | 0.60 to 1.19 | 2.22 | 17.87 |
| tt_hot_hv | -5 | 0.61 to 1.08 | 0.62 to 1.20 | 0.77 to 1.20 | 0.60 to 1.19 | 2.22 | 17.87 |
| tt_hot_hv | -2 | 0.52 to 1.09 | 0.58 to 1.20 | 0.77 to 1.19 | 0.59 to 1.19 | 2.22 | 17.87 |
| ss_passives_fast | -8 | 0.73 to 1.07 | 0.72 to 1.15 | 0.88 to 1.21 | 0.69 to 1.16 | 2.20 | 15.67 |
| ss_passives_fast | -5 | 0.67 to 1.09 | 0.69 to 1.16 | 0.88 to 1.21 | 0.68 to 1.16 | 2.20 | 15.67 |
| ss_passives_fast | -2 | 0.59 to 1.09 | 0.67 to 1.16 | 0.87 to 1.20 | 0.67 to 1.16 | 2.20 | 15.67 |
| ff_passives_slow | -8 | 0.60 to 0.97 | 0.67 to 1.17 | 0.83 to 1.21 | 0.65 to 1.07 | 2.11 | 14.28 |
| ff_passives_slow | -5 | 0.54 to 0.98 | 0.64 to 1.18 | 0.83 to 1.20 | 0.65 to 1.07 | 2.11 | 14.28 |
| ff_passives_slow | -2 | 0.47 to 0.99 | 0.62 to 1.18 | 0.83 to 1.20 | 0.64 to 1.07 | 2.11 | 14.28 |

The supply drops carry only mirrored currents, which follow s, so h2 and f stay between 1.94 and 2.33 V over a supply from 3.0 to 3.6 V. The first pair's floor falls with the LO drive, because its driven base lifts the common emitters on every positive half-cycle.

## Hazards

Unequal quad loads. The upper quad loads each Q base with some 50 fF more than the lower quad loads an I base. Through the followers that delayed the Q crossings by 3.6 degrees at tt. Eleven unbiased npn units on each I base, with collector and emitter on vlq, even the loads. They follow the transistor corner, but not the quads' bias current, and the residual is part of the phase error above.

Amplitude imbalance at the limiter inputs. The splitter's outputs differ in amplitude by omega R C, some 2 dB at the corners of the passives and the band, and a limiter whose input is larger switches earlier on each edge. This turns into up to some 1.5 degrees of phase between the second-pair outputs at the passives corners, with opposite signs at slow and fast passives, and no fixed load trim centres both.

Tail ride. Only one base of each first pair is driven, so its common emitters follow that base on one half-cycle and stay on the other. The tail capacitance is charged on one half and left on the other, which stretched the duty cycle of both phases to 50.5 % at -2 dBm at slow_cold. An 8 fF capacitor from the driven base to the tail supplies that charge. The ride grows with the drive, so one capacitor centres the duty cycle only to within a few tenths of a percent, and that sets most of the remaining skew.

Duty cycle under mismatch. The first pair's offset shifts the zero crossings of its phase by the offset over the slope of its input, about 0.9 degree per mV at -8 dBm. Four units a side give about 1.8 mV of offset sigma. A duty error gives the commutation a component at the LO frequency, which mixes LO leakage at the RF port to DC, so it shows in `lo_offset_shift`. No `lo_phase` run over seeds has been made yet.

Ring-down. A kick at a follower output reached the second pair's loads through the follower current while the followers shared h2 with them, and 1.6 % of it was left after 2 ns. The followers now have their own drop (f) and 10 pF hold h2.

Power-down. The splitter and the first pairs' bases return through lr to vlo_bias and vlq, which the bias block pulls to vss in power-down. The first pairs' tails are held at vss as the old pair tail was, so the LO still arriving at the pin cannot forward-bias them. Every sink of the chain stops with the mirror line, and the follower bases are held on their collectors while the rail moves. At the exit the sinks start before the rail rises, so the first pairs and the quads sit saturated and draw their currents from their bases, and vlq stays near 1.1 V at slow_cold until the rail rises. The upper quad then reaches 1.49 V, and this is the open item of the chain. The followers' own sinks replace switched resistor loads. Opened at the start of entry while the tails still ran, those loads lifted h2 and h1 by 0.5 V, and the first pairs reached 1.51 V.

The quads themselves. The limited LO holds each quad's emitters at the LO's high level for most of the period, where a sine passed through that level. With the IF swing of a -10 dBm blocker on top, the upper quad fell to 0.296 V at fast_hot, so vuq now sits at vcc - 0.72 V x s in place of 0.685 V x s.

## Figures

The tables come from these runs on a checkout of commit d587c71, which holds the chain and its block bench `lo_chain`:

- `signoff sim signoff/bhamix.toml lo_chain --corner tt,slow_cold,fast_hot --at lo_emf=0.2518,0.3557,0.5024 --out build/sim/lo_chain-corners -j 4`
- `signoff sim benches/crossings.toml lo_chain --corner ss_cold_hv,ff_hot_lv,tt_hot_hv,ss_passives_fast,ff_passives_slow --at lo_emf=0.2518,0.3557,0.5024 --out build/sim/lo_chain-crossings -j 4`

`lo_chain` fits the last 10 LO periods of a 12 ns transient at 2.62 GHz with the RF terminated, and simulates the extracted core with the LO chain and bias as schematics. The band edges are in the `lo_phase` rows, and the LO-drive rows of `downconvert` hold the conversion gain. The chain's plan was read by a reviewer who had no part in it, and the findings are in `doc/design_review.rst` as L1 to L4.
