# Design failures

Each entry is a design attempt that failed while the first cut was built, with its cause and the fix that followed. The runs named here were block benches at one corner, in local run folders.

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
