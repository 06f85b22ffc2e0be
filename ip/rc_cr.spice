* RC-CR phase splitter

.subckt rc_cr vss lo_in lr lo_i lo_ir lo_q lo_qr

* terminate and couple the LO pin
* The splitter and its bias present about 140 - j300 ohm at the pin, so the termination is
* 61 ohm for a 50 ohm real part.
xrterm lo_in vss vss rppd w=10u l=2.1u $ 61 ohm
xcin lo_in x cap_cmim w=37u l=37u $ 2.0 pF, 29 ohm at 2.75 GHz
* The input bias settles in 1 ns, close to the reference inputs. With 2 kohm on the 2 pF
* coupling it lagged a step on lr by 4 ns, and the I limiter amplified the difference.
xrx x lr vss rppd w=1u l=1.68u $ 500 ohm, bias of the splitter input

* low-pass (I) and high-pass (Q), both returned to lr
* The limiters take their inputs against lr, so each sees a low-pass or a high-pass of the
* same voltage x - lr, which stays in quadrature whatever ripple the returns leave on lr.
* Both limiters load their branch alike, so R and C are equal in the two branches.
xri x lo_i vss rppd w=2u l=4.37u $ 600 ohm
xci lo_i lr cap_cmim w=8u l=8u $ 97 fF, corner 2.75 GHz with 600 ohm
xcq x lo_q cap_cmim w=8u l=8u $ as xci
xrq lo_q lr vss rppd w=2u l=4.37u $ as xri

* reference inputs of the limiters
* Each reference input sees the same DC resistance to lr as its driven input, so the base
* currents leave no offset, and a capacitor ties it to lr at the LO.
xrir lr lo_ir vss rppd w=1u l=3.98u $ 1.1 kohm, xri plus xrx
xcir lo_ir lr cap_cmim w=18u l=18u $ 0.5 pF
xrqr lr lo_qr vss rppd w=2u l=4.37u $ 600 ohm, as xrq
xcqr lo_qr lr cap_cmim w=18u l=18u $ 0.5 pF

.ends rc_cr
