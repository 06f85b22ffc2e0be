* LO buffer

.subckt lo_buffer vcclo vss lo_in lo_p lo_n vlq i_lo en_h hold_h hold_l

* terminate and couple the LO pin
* Terminate at 55 ohm because the balance branch (about 800 ohm) and the base feed sit in parallel at the pin.
xrterm lo_in vss vss rppd w=10u l=1.87u $ 55 ohm, 50 ohm match with the balance branch and the 1.5 kohm base feed
xcin lo_in bp cap_cmim w=26u l=26u $ 1.0 pF, 60 ohm at 2.6 GHz against a 4 kohm base

* bias the pair bases from vlq
* The pair bases sit clamped on their collectors while the rail is down, and must be back at vlq
* before the rail has lifted the collectors. With 5 kohm they lagged 40 ns, and the pair reached
* 1.58 V of Vce at slow_cold during the exit.
xrbp vlq bp vss rppd w=1u l=5.76u $ 1.5 kohm, 3 ns with xcbn, 50 ohm at the pin with the termination
xrbn vlq bn vss rppd w=1u l=5.76u $ 1.5 kohm, equal to the driven side
xcbn bn vss cap_cmim w=37u l=37u $ 2.0 pF, AC ground of the undriven base

* single-ended to differential pair
xqp kp bp dp vss npn13G2 Nx=1 $ 0.75 mA, 0.86 V, fT near 250 GHz at Nx=1
xqn kn bn dn vss npn13G2 Nx=1 $ same as xqp
xrdp dp i_lo vss rppd w=4u l=1.6u $ 120 ohm, re + 120 ohm keeps 180 mV pk input linear
xrdn dn i_lo vss rppd w=4u l=1.6u $ 120 ohm

* balance the tail
* The tail RF resistor and the balance branch from the driven base are identical, so the
* tail node sits at half the input and the pair sees a purely differential drive.
xrtail i_lo ta vss rppd w=2u l=2.84u $ 400 ohm, REE of the balanced pair
xctail ta vss cap_cmim w=26u l=26u $ 1.0 pF, DC block
xrbal bp tb vss rppd w=2u l=2.84u $ 400 ohm, R1 = REE
xcbal tb i_lo cap_cmim w=26u l=26u $ 1.0 pF, same as xctail
cw_i_lo i_lo vss 20f $ wire estimate to the bias sink

* cascode the pair
* The cascode takes the collector swing, because the pair alone would see 0.45 V of Vce swing
* on top of a DC window that moves 0.3 V over the supply and temperature corners.
xqcp tp g kp vss npn13G2 Nx=1 $ 0.56 mA at tt, the pair current less the bleed
xqcn tn g kn vss npn13G2 Nx=1 $ as xqcp
xrkp f kp vss rppd w=1u l=17.8u $ 4.7 kohm, 170 to 230 uA of the pair current, lifts tp and holds kp in power-down
xrkn f kn vss rppd w=1u l=17.8u $ 4.7 kohm

* bias the cascode bases from the collector common mode and a three-Vbe level
* The common mode alone follows s, while the pair emitters follow Vbe, so it left the pair short of
* Vce at slow_cold and the cascode short at fast_hot. A fifth of g comes from a diode stack instead,
* whose level falls with temperature, which moves kp up in the cold and down in the heat.
xrsp tp g vss rppd w=1u l=61.8u $ 16 kohm, 7.7 kohm base path to vss in power-down
xrsn tn g vss rppd w=1u l=61.8u $ 16 kohm
xrgz z3 g vss rppd w=1u l=114.9u $ 30 kohm, z3 sets a fifth of g
xrz vcclo z3 vss rppd w=1u l=153.3u $ 40 kohm, 11 uA at slow_cold to 54 uA at fast_hot
xqz3 z3 z3 z2 vss npn13G2 Nx=1 $ z3 at 2.44 V at slow_cold and 2.11 V at fast_hot
xqz2 z2 z2 z1 vss npn13G2 Nx=1
xqz1 z1 z1 vss vss npn13G2 Nx=1
xcg g vss cap_cmim w=8u l=8u $ 97 fF, 0.6 ns, so g keeps up with a 10 ns supply ramp

* load and headroom resistors
xrtop vcclo h vss rppd w=16u l=0.5u $ 12 ohm, small so the pair collectors stay high at slow_cold
xch h vss cap_cmim w=37u l=37u $ 2.0 pF, AC ground of the load top
xrcp h tp vss rppd w=2u l=9.49u $ 1.26 kohm, 0.46 V pk per side with the sense resistor and hold switches
xrcn h tn vss rppd w=2u l=9.49u $ 1.26 kohm

* follower collector drop
xrfc vcclo f vss rppd w=4u l=2.78u $ 197 ohm, 0.73 V drop at 3.7 mA at tt
xcf f vss cap_cmim w=37u l=37u $ 2.0 pF, AC ground of the follower collectors

* hold the follower bases on their collectors while the supply moves
* Follower and cascode Vce then both sit near one Vbe. Left alone, the follower current collapses
* with the rail, its collector stays high, and the follower reaches 1.6 V under the LO swing.
xmh_np tp hold_h f vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u $ conducts near the bottom of the ramp
xmh_pp tp hold_l f vcclo sg13_hv_pmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u $ conducts near the top
xmh_nn tn hold_h f vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmh_pn tn hold_l f vcclo sg13_hv_pmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u

* emitter followers
xqfp f tp lo_p vss npn13G2 Nx=3 $ 1.65 mA at tt, Nx=3 passes more of the swing into the splitter
xqfn f tn lo_n vss npn13G2 Nx=3 $ as xqfp
xrbfp tp lo_p vss rppd w=1u l=77.5u $ 20 kohm, holds the follower Vbe at zero in power-down
xrbfn tn lo_n vss rppd w=1u l=77.5u $ 20 kohm

* switched follower loads
* Part of each follower current returns over a diode, so it grows with s like the load drop does.
* The follower collector drop then tracks tp, and the follower Vce stays near 0.9 V over the corners
* instead of rising by 0.13 V from slow_cold to fast_hot, which the LO swing at -2 dBm cannot spare.
xrlp lo_p sp vss rppd w=2u l=11.27u $ 1.5 kohm, 1.05 mA at tt
xrln lo_n sn vss rppd w=2u l=11.27u $ 1.5 kohm
xmsp sp en_h vss vss sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8e-12 ad=6.8e-12 ps=40.7e-6 pd=40.7e-6 $ 70 ohm on
xmsn sn en_h vss vss sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8e-12 ad=6.8e-12 ps=40.7e-6 pd=40.7e-6 $ 70 ohm on
xrlqp lo_p q vss rppd w=2u l=8.2u $ 1.1 kohm, 0.65 mA at tt over the diode
xrlqn lo_n q vss rppd w=2u l=8.2u $ 1.1 kohm
xmsq q en_h ld vss sg13_hv_nmos w=20u l=0.45u ng=1 as=6.8e-12 ad=6.8e-12 ps=40.7e-6 pd=40.7e-6 $ above the diode, so ld rests at vss in power-down
xqld ld ld vss vss npn13G2 Nx=2 $ 1.3 mA at tt

.ends lo_buffer
