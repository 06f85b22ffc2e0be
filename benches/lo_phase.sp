bhamix LO phase at the quad bases
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param flo=2.62e9
.csparam flo={flo}

* LO level, -5 dBm available from 50 ohm is 0.3557 V peak EMF
* Rows set -8 dBm (0.2518 V) and -2 dBm (0.5024 V) through lo_emf.
.param lo_emf=0.3557

* surroundings, RF terminated
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf={lo_emf} flo={flo}
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(xdut.lo_ip) v(xdut.lo_im) v(xdut.lo_qp) v(xdut.lo_qn)

.control
set num_threads=1
* the configuration's operating-point search, cut from 2 us to 1 us (its [spice] notes say why)
optran 0 0 0 0.25n 1u 0
* settle 6 ns and fit the last 6 ns
* A 1 ps step failed to start at tt and fast_hot on the Q = 10 bondwires, and 5 ps, some 70
* points a period, gives the same phase to 0.0001 deg.
tran 5p 12n 6n 5p
let vi = v(xdut.lo_ip) - v(xdut.lo_im)
let vq = v(xdut.lo_qp) - v(xdut.lo_qn)
let flo_hz = vi*0 + flo
set wr_singlescale
set wr_vecnames
wrdata lo_phase.dat vi vq flo_hz
.endc
.end
