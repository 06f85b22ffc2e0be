* LO limiters

* one limiter channel
* Two limiting pairs and a pair of followers. The tails come from the bias mirror, so the output
* swing scales with s. The swing is small enough that s from 0.73 to 1.26 fits the Vce window.
.subckt lo_limiter vcclo vss inp inn outp outn tail1 tail2 mirror hold_h hold_l

* supply drops
* h2 feeds the second pair, and h1 sits a fixed share of the first tail below it. The followers
* have their own drop to f. Every drop carries only mirrored currents, which follow s, so h2 and
* f stay near 2.1 V over the supply and corners. With the followers on h2, their current steps
* moved the second pair's loads after every kick at a follower output.
xra vcclo h2 vss rppd w=4u l=12.4u $ 820 ohm, 1.3 mA at tt
xch2 h2 vss cap_cmim w=82u l=82u $ 10 pF
xrf vcclo f vss rppd w=2u l=7.45u $ 1.0 kohm, 1.2 mA at tt, f near h2
xcf f vss cap_cmim w=37u l=37u $ 2.0 pF
* first pair, four units a side
* The input is some 80 mV at -8 dBm, so the pair offset sets the duty cycle. Four units a side
* halve the Vbe spread of one instance.
xq1p_a c1n inp tail1 vss npn13G2 Nx=1 $ 62 uA a unit at rest
xq1p_b c1n inp tail1 vss npn13G2 Nx=1
xq1p_c c1n inp tail1 vss npn13G2 Nx=1
xq1p_d c1n inp tail1 vss npn13G2 Nx=1
xq1n_a c1p inn tail1 vss npn13G2 Nx=1
xq1n_b c1p inn tail1 vss npn13G2 Nx=1
xq1n_c c1p inn tail1 vss npn13G2 Nx=1
xq1n_d c1p inn tail1 vss npn13G2 Nx=1
* balance the tail ride
* The driven base alone lifts the common emitters, so the tail capacitance is charged on one
* half-cycle and left on the other, which stretched the duty cycle to 50.5 % at -2 dBm at
* slow_cold. A small capacitor from the driven base supplies that charge.
xcbal inp tail1 cap_cmim w=2.2u l=2.2u $ 8 fF
xrl1p h1 c1p vss rppd w=2u l=4.37u $ 600 ohm, 0.3 V swing on the 0.5 mA tail
xrl1n h1 c1n vss rppd w=2u l=4.37u $ as xrl1p

* second pair, two units a side
xq2p_a c2n c1p tail2 vss npn13G2 Nx=1 $ 0.4 mA a unit when switched
xq2p_b c2n c1p tail2 vss npn13G2 Nx=1
xq2n_a c2p c1n tail2 vss npn13G2 Nx=1
xq2n_b c2p c1n tail2 vss npn13G2 Nx=1
xrl2p h2 c2p vss rppd w=2u l=3.14u $ 440 ohm, 0.35 V swing on the 0.8 mA tail
xrl2n h2 c2n vss rppd w=2u l=3.14u $ as xrl2p

* hold the follower bases on their collectors while the supply moves
xmh_np c2p hold_h f vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmh_pp c2p hold_l f vcclo sg13_hv_pmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u
xmh_nn c2n hold_h f vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmh_pn c2n hold_l f vcclo sg13_hv_pmos w=6u l=0.45u ng=1 as=3p ad=3p ps=13u pd=13u

* followers, two units a side
xqfp_a f c2p outp vss npn13G2 Nx=1 $ 0.3 mA a unit
xqfp_b f c2p outp vss npn13G2 Nx=1
xqfn_a f c2n outn vss npn13G2 Nx=1
xqfn_b f c2n outn vss npn13G2 Nx=1
xrbfp c2p outp vss rppd w=1u l=77.5u $ 20 kohm, holds the follower Vbe at zero in power-down
xrbfn c2n outn vss rppd w=1u l=77.5u $ 20 kohm

* follower sinks
xqsp outp mirror sep vss npn13G2 Nx=8 $ 0.6 mA, 80 uA per Nx
xrsp sep vss vss rppd w=15u l=19u b=0 $ 333 ohm, 200 mV
xqsn outn mirror sen vss npn13G2 Nx=8
xrsn sen vss vss rppd w=15u l=19u b=0

cw_tail1 tail1 vss 20f $ wire estimate to the bias sink
cw_tail2 tail2 vss 20f $ wire estimate to the bias sink
.ends lo_limiter

.subckt lo_buffer vcclo vss lo_i lo_ir lo_q lo_qr lr vlo_bias vlq vuq lo_ip lo_im lo_qp lo_qn
+ i_li1 i_li2 i_lq1 i_lq2 mirror hold_h hold_l

* splitter return level
xrlr vlo_bias lr vss rppd w=1u l=3.6u $ 1.0 kohm
xclr lr vss cap_cmim w=37u l=37u $ 2.0 pF

* identical limiters for I and Q
xchan_i vcclo vss lo_i lo_ir oip oin i_li1 i_li2 mirror hold_h hold_l lo_limiter
xchan_q vcclo vss lo_q lo_qr oqp oqn i_lq1 i_lq2 mirror hold_h hold_l lo_limiter

* couple into the quads
* The quad bases are biased from their own levels through 1 kohm, which also holds them in power-down.
xccip oip lo_ip cap_cmim w=26u l=26u $ 1.0 pF
xccim oin lo_im cap_cmim w=26u l=26u $ 1.0 pF
xrbip vlq lo_ip vss rppd w=1u l=3.6u $ 1.0 kohm
xrbim vlq lo_im vss rppd w=1u l=3.6u $ 1.0 kohm
xccqp oqp lo_qp cap_cmim w=26u l=26u $ 1.0 pF
xccqn oqn lo_qn cap_cmim w=26u l=26u $ 1.0 pF
xrbqp vuq lo_qp vss rppd w=1u l=3.6u $ 1.0 kohm
xrbqn vuq lo_qn vss rppd w=1u l=3.6u $ 1.0 kohm

* balance the quad loads
* The upper quad loads each Q base with some 50 fF more than the lower quad loads an I base,
* which delayed the Q crossings by 3.6 deg at tt. Eleven unbiased units on each I base even
* the followers' loads. A MIM of the same size was larger at slow_cold and smaller at fast_hot,
* against the quads, and left 3.2 deg of skew at slow_cold.
xqdp1 vlq lo_ip vlq vss npn13G2 Nx=1 $ collector and emitter on vlq, no current
xqdp2 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp3 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp4 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp5 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp6 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp7 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp8 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp9 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp10 vlq lo_ip vlq vss npn13G2 Nx=1
xqdp11 vlq lo_ip vlq vss npn13G2 Nx=1
xqdm1 vlq lo_im vlq vss npn13G2 Nx=1
xqdm2 vlq lo_im vlq vss npn13G2 Nx=1
xqdm3 vlq lo_im vlq vss npn13G2 Nx=1
xqdm4 vlq lo_im vlq vss npn13G2 Nx=1
xqdm5 vlq lo_im vlq vss npn13G2 Nx=1
xqdm6 vlq lo_im vlq vss npn13G2 Nx=1
xqdm7 vlq lo_im vlq vss npn13G2 Nx=1
xqdm8 vlq lo_im vlq vss npn13G2 Nx=1
xqdm9 vlq lo_im vlq vss npn13G2 Nx=1
xqdm10 vlq lo_im vlq vss npn13G2 Nx=1
xqdm11 vlq lo_im vlq vss npn13G2 Nx=1
.ends lo_buffer
