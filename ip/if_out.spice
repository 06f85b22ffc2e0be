* IF output surroundings
.subckt if_out vcc vss out_p out_n col_p col_n if_p if_n en_h

* feedthrough filter
xcl_p vcc out_p cap_cmim w=25.8u l=25.8u  $ 1 pF, pole at 530 MHz with RL
xcl_n vcc out_n cap_cmim w=25.8u l=25.8u

* follower collector drop
* 2 pF does not hold the collector at the IF, so a resistor drop let it rise as the IF node fell,
* and at a -10 dBm blocker the follower's Vce spanned the whole 0.3 to 1.5 V window. A diode holds
* the collector one Vbe below the rail whatever the IF, and 5 kohm across it keeps the diode on
* its low-current knee.
xqd_p vcc vcc col_p vss npn13G2 Nx=16 $ about 0.7 V drop at 0.5 mA
xqd_n vcc vcc col_n vss npn13G2 Nx=16
xrc_p vcc col_p vss rppd w=1u l=19u  $ 5 kohm
xrc_n vcc col_n vss rppd w=1u l=19u
xcc_p col_p vss cap_cmim w=36.5u l=36.5u  $ 2 pF, AC ground at RF and LO
xcc_n col_n vss cap_cmim w=36.5u l=36.5u

* switched emitter loads
xre_p if_p sw_p vss rppd w=1u l=15.4u  $ 4.05 kohm, 0.5 mA from a 2.05 V output
xre_n if_n sw_n vss rppd w=1u l=15.4u
xm_p sw_p en_h vss vss sg13_hv_nmos w=20u l=0.45u ng=4 as=6.8p ad=5.1p ps=29.6u pd=22.2u  $ about 70 ohm on
xm_n sw_n en_h vss vss sg13_hv_nmos w=20u l=0.45u ng=4 as=6.8p ad=5.1p ps=29.6u pd=22.2u

.ends if_out
