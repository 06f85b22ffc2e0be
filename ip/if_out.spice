* IF output surroundings
.subckt if_out vcc vss out_p out_n col_p col_n if_p if_n en_h

* feedthrough filter
xcl_p vcc out_p cap_cmim w=25.8u l=25.8u  $ 1 pF, pole at 530 MHz with RL
xcl_n vcc out_n cap_cmim w=25.8u l=25.8u

* follower collector drop
* 2 pF does not hold the collector at the IF, so it rises as the IF node falls. The drop
* therefore leaves the collector only 0.075 V x s above the IF node.
xrc_p vcc col_p vss rppd w=2u l=9u  $ 1.2 kohm, collector at vcc - 0.6 V x s
xrc_n vcc col_n vss rppd w=2u l=9u
xcc_p col_p vss cap_cmim w=36.5u l=36.5u  $ 2 pF, AC ground at RF and LO
xcc_n col_n vss cap_cmim w=36.5u l=36.5u

* switched emitter loads
xre_p if_p sw_p vss rppd w=1u l=15.4u  $ 4.05 kohm, 0.5 mA from a 2.05 V output
xre_n if_n sw_n vss rppd w=1u l=15.4u
xm_p sw_p en_h vss vss sg13_hv_nmos w=20u l=0.45u ng=4 as=6.8p ad=5.1p ps=29.6u pd=22.2u  $ about 70 ohm on
xm_n sw_n en_h vss vss sg13_hv_nmos w=20u l=0.45u ng=4 as=6.8p ad=5.1p ps=29.6u pd=22.2u

.ends if_out
