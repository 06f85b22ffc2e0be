* RC-CR phase splitter

.subckt rc_cr vss lo_p lo_n lo_ip lo_in lo_qp lo_qn vlq vuq

* couple and bias the splitter inputs
xcbp lo_p xp cap_cmim w=37u l=37u $ 2.0 pF, 29 ohm at 2.75 GHz
xcbn lo_n xn cap_cmim w=37u l=37u $ 2.0 pF
xrxp vlq xp vss rppd w=1u l=19.2u $ 5 kohm, 5.6 kohm DC path with the I resistor
xrxn vlq xn vss rppd w=1u l=19.2u $ 5 kohm

* low-pass to the lower quad (I)
xrip xp lo_ip vss rppd w=2u l=4.40u $ 600 ohm, splitter input near 310 ohm for the followers
xrin xn lo_in vss rppd w=2u l=4.40u $ 600 ohm
xcip lo_ip vss cap_cmim w=8.85u l=8.85u $ 119 fF, trimmed so the I time constant equals the Q branch with the drawn LO-Q lines
xcin lo_in vss cap_cmim w=8.85u l=8.85u $ as xcip

* high-pass to the upper quad (Q)
* The bypassed upper quad loads lo_qp and lo_qn with some 25 fF more than the lower quad loads
* the I side. The Q resistor is therefore lower and its capacitor larger, so the quad's share
* of the Q time constant is small enough to track the I side over the corners.
xcqp xp lo_qp cap_cmim w=11.1u l=11.1u $ 187 fF, 1.16 times the I swing at 2.75 GHz
xcqn xn lo_qn cap_cmim w=11.1u l=11.1u $ as xcqp
xrqp lo_qp vuq vss rppd w=2u l=2.5u $ 359 ohm
xrqn lo_qn vuq vss rppd w=2u l=2.5u $ as xrqp

.ends rc_cr
