# LO chain

The LO chain splits the LO into quadrature first and limits afterwards. The pin is terminated in 56 ohm and AC-coupled into a passive RC-CR splitter. Its low-pass output drives the I limiter and its high-pass output the Q limiter, and each limiter drives its quad through a pair of followers and 1 pF coupling capacitors. The quad bases are biased from vlq (lower quad) and vuq (upper quad) through 2 kohm.

```
 lo_in --56--+--2 pF--x--600--lo_i--[limiter I]--followers--1 pF--lo_ip, lo_im (lower quad, vlq)
             |        |   97f |
            vss       +--97f--lo_q--[limiter Q]--followers--1 pF--lo_qp, lo_qn (upper quad, vuq)
                          600 |
                              lr (splitter return, vlo_bias through 1 kohm)
```

Each limiter is the same subcircuit (`lo_limiter` in `ip/lo_buffer.spice`): a first pair of four units a side on a 0.5 mA tail with 600 ohm loads, a second pair of two units a side on a 0.8 mA tail with 440 ohm loads, and followers of two units a side with 1.8 kohm switched loads. The tails are sinks on the bias mirror line. The second pair and the followers hang from h2, which drops 470 ohm from the switched LO supply, and the first pair from h1, 500 ohm further down. The chain draws 5.0 mA at tt, about what the linear buffer drew.

## Why the chain limits after the splitter

The linear buffer that came before passed the LO drive through to the quads, so the quad drive and the Vce swing of every LO device followed the LO level, and the quads were short of drive at fast_hot (review finding F1). A limiter ahead of the splitter would fix the amplitude, but a limited LO carries a large third harmonic, and the RC-CR moves the zero crossings of I and Q apart by about a degree per percent of it (review finding G2).

In this chain the splitter sees only the LO source, a clean sine. The low-pass and high-pass of one voltage differ by exactly 90 degrees at every frequency, and they stay exactly in quadrature for any load that both outputs share. Both branches therefore return to one node (lr) and drive identical limiters, each against its own reference input tied to lr, so the two inputs are the low-pass and the high-pass of the same voltage x - lr. The limiters then square up each phase. The harmonics they make come after the splitter, and they no longer move the crossings.

Two effects remain. The quads load their followers unequally, and the offset of each first pair shifts its zero crossings, which sets the duty cycle at low drive. Both are described under Hazards below.

## Swing at each node

The swing of each limiter is its tail current times its load. The tails are mirrored from (vcc - 2 Vbe) / R_REF, so the swing follows s, from 0.73 at slow_cold to 1.26 at fast_hot. The chain keeps every swing small enough that this range fits the Vce window, and the quad drive grows with temperature roughly as the thermal voltage does, so the quads stay switched to the same degree.

SWING_TABLE

The limiter input is the only place where the swing still follows the LO drive, and it is a few tens of mV at the first pair's bases. Past the first pair the chain is saturated at -8 dBm, so the quad drive moves by about 1 % over the 6 dB of drive.

## Harmonics at the splitter input

HARMONIC_TABLE

## Vce window

The first and second pairs, the followers and the tail sinks stay within 0.35 to 1.45 V, the design window 50 mV inside the specification's limits, at every corner and crossing and at every LO level from -8 to -2 dBm.

WINDOW_TABLE

The supply drops that set h1 and h2 carry only mirrored currents, so they follow s. h2 then moves by some 50 mV from slow_cold to fast_hot while vcc moves by 0.6 V, and the pair and follower windows stay put. The first pair's tail sits one Vbe above vss plus the LO ride of its emitters.

## Hazards

Unequal quad loads. The upper quad loads each Q base with some 50 fF more than the lower quad loads an I base. Through the followers that delayed the Q crossings by 3.6 degrees at tt. A 58 fF MIM on each I base evens the loads. The MIM does not track the quads' diffusion capacitance over the corners, and the residual is part of the phase error that `lo_phase` prints.

Tail ride. Only one base of each first pair is driven, so its common emitters follow that base on one half-cycle and stay on the other. The tail capacitance is charged on one half and left on the other, which stretched the duty cycle of both phases to 50.5 % at -2 dBm at slow_cold. An 8 fF capacitor from the driven base to the tail supplies that charge. The ride grows with the drive, so one capacitor centres the duty cycle over the drive range only to within a few tenths of a percent, and that sets most of the zero-crossing skew.

Duty cycle under mismatch. The first pair's offset shifts the zero crossings of its phase by the offset over the slope of the input, about 0.6 degree per mV at -8 dBm. Four units a side halve the Vbe spread of one instance. A duty error gives the commutation a component at the LO frequency, which mixes LO leakage at the RF port to DC, so it shows in `lo_offset_shift`.

Power-down. The splitter and the first pairs' bases return through lr to vlo_bias and vlq, which the bias block pulls to vss in power-down. The first pairs' tails are held at vss as the old pair tail was, so the LO still arriving at the pin cannot forward-bias them. The second pairs and the followers hang from the switched LO supply through their loads, and the follower bases are held on their collectors while that supply moves, as before. The follower loads switch with the tail sinks (sinks_on_h), not with the other follower loads (en_h). Opened at the start of entry, they took their current out of the channel's supply drop while the pairs still ran, h2 and h1 rose by 0.5 V, and the first pairs reached 1.51 V.

The quads themselves. The limited LO holds each quad's emitters at the LO's high level for most of the period, where a sine passed through that level. With the IF swing of a -10 dBm blocker on top, the upper quad fell to 0.296 V at fast_hot, so vuq now sits at vcc - 0.72 V x s in place of 0.685 V x s.

## Figures

FIGURES
