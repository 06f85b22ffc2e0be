* RC-CR phase splitter

.subckt rc_cr vss lo_p lo_n lo_ip lo_in lo_qp lo_qn vlq vuq

* Couple and bias the splitter inputs
xcbp lo_p xp cap_cmim w=37u l=37u $ 2.0 pF, 29 ohm at 2.75 GHz
xcbn lo_n xn cap_cmim w=37u l=37u $ 2.0 pF
xrxp vlq xp vss rppd w=1u l=19.2u $ 5 kohm, 5.6 kohm DC path with the I resistor
xrxn vlq xn vss rppd w=1u l=19.2u $ 5 kohm

* Low-pass to the lower quad (I)
xrip xp lo_ip vss rppd w=2u l=4.40u $ 600 ohm, input near 420 ohm for the followers
xrin xn lo_in vss rppd w=2u l=4.40u $ 600 ohm
xcip lo_ip vss cap_cmim w=8.4u l=8.4u $ 107 fF, with the 40 fF lower-quad load it equals the Q branch total
xcin lo_in vss cap_cmim w=8.4u l=8.4u $ as xcip

* High-pass to the upper quad (Q)
xcqp xp lo_qp cap_cmim w=8u l=8u $ 97 fF, 1/(2 pi 600 ohm C) at 2.75 GHz
xcqn xn lo_qn cap_cmim w=8u l=8u $ 97 fF
xrqp lo_qp vuq vss rppd w=2u l=4.40u $ 600 ohm, equal to the I resistor
xrqn lo_qn vuq vss rppd w=2u l=4.40u $ 600 ohm

.ends rc_cr
