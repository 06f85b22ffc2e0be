* bhamix bench surroundings

* bondwire, 1 nH with Q = 10 at 5.26 GHz
* The loss resistor sits across part of the inductance, so the wire drops nothing at DC and
* its loss grows with frequency as skin and radiation loss do. The 5 fF of the wire to ground
* keeps the node between the two inductors from starting a transient with no capacitance.
.subckt bondwire a b
lfeed a mid 0.521n
lloss mid b 0.5n
rloss mid b 79.2
cstray mid 0 5f
.ends bondwire

* board supplies through their own bondwires
.subckt supplies vcc vcclo vddl vss
vboard_vcc board_vcc 0 {vdd}
vboard_vcclo board_vcclo 0 {vdd}
vboard_vddl board_vddl 0 {vddl}
xbw_vcc board_vcc vcc bondwire
xbw_vcclo board_vcclo vcclo bondwire
xbw_vddl board_vddl vddl bondwire
xbw_vss 0 vss bondwire
.ends supplies

* 100 ohm differential RF source, emf is the peak differential EMF
* Sources start 100 ps into a run, so the first time steps see a quiet circuit.
.subckt rf_source rf_p rf_n emf=0 frf=5.26e9 delay=100p
vhalf_p src_p 0 sin(0 {emf/2} {frf} {delay} 0 0)
vhalf_n src_n 0 sin(0 {emf/2} {frf} {delay} 0 180)
rsrc_p src_p pad_p 50
rsrc_n src_n pad_n 50
xbw_p pad_p rf_p bondwire
xbw_n pad_n rf_n bondwire
.ends rf_source

* 50 ohm LO source, emf is the peak EMF, silent until delay
.subckt lo_source lo_in emf=0.3557 flo=2.62e9 delay=100p
vlo src 0 sin(0 {emf} {flo} {delay} 0 0)
rsrc src pad 50
xbw pad lo_in bondwire
.ends lo_source

* baseband load of the next stage
.subckt if_load if_p if_n vss
rload if_p if_n 2k
cload_p if_p vss 1p
cload_n if_n vss 1p
.ends if_load

* mode lines from kit buffers on the logic supply
.subckt mode_buffers pd lo_only readout pd_in lo_only_in readout_in vddl vss
xbuf_pd pd pd_in vddl vss sg13g2_buf_1
xbuf_lo_only lo_only lo_only_in vddl vss sg13g2_buf_1
xbuf_readout readout readout_in vddl vss sg13g2_buf_1
.ends mode_buffers

* static mode, each level 0 or 1
.subckt mode_drivers pd lo_only readout vddl vss pd_level=0 lo_only_level=0 readout_level=0
vpd_in pd_in 0 {pd_level*vddl}
vlo_only_in lo_only_in 0 {lo_only_level*vddl}
vreadout_in readout_in 0 {readout_level*vddl}
xbuffers pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers
.ends mode_drivers

* board supplies ramped from 0 V, vddl after a delay
* vcc and vcclo rise together over ramp, and vddl over the same time from vddl_delay.
.subckt ramped_supplies vcc vcclo vddl vss ramp=10n vddl_delay=0
vboard_vcc board_vcc 0 pwl(0 0 {ramp} {vdd})
vboard_vcclo board_vcclo 0 pwl(0 0 {ramp} {vdd})
vboard_vddl board_vddl 0 pwl(0 0 {vddl_delay+1p} 0 {vddl_delay+ramp} {vddl})
xbw_vcc board_vcc vcc bondwire
xbw_vcclo board_vcclo vcclo bondwire
xbw_vddl board_vddl vddl bondwire
xbw_vss 0 vss bondwire
.ends ramped_supplies
