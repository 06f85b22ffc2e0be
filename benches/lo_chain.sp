bhamix LO chain stage by stage
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param flo=2.62e9
.csparam flo={flo}

* LO level, -5 dBm available from 50 ohm is 0.3557 V peak EMF
* Runs set -8 dBm (0.2518 V) and -2 dBm (0.5024 V) through lo_emf.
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

* pin, splitter and limiter inputs
.save v(lo_in) v(xdut.xsplit.x) v(xdut.lr)
.save v(xdut.lo_i) v(xdut.lo_ir) v(xdut.lo_q) v(xdut.lo_qr)

* limiter stages, supply drops and tails
.save v(xdut.xlo.xchan_i.c1p) v(xdut.xlo.xchan_i.c1n) v(xdut.xlo.xchan_q.c1p) v(xdut.xlo.xchan_q.c1n)
.save v(xdut.xlo.xchan_i.c2p) v(xdut.xlo.xchan_i.c2n) v(xdut.xlo.xchan_q.c2p) v(xdut.xlo.xchan_q.c2n)
.save v(xdut.xlo.oip) v(xdut.xlo.oin) v(xdut.xlo.oqp) v(xdut.xlo.oqn)
.save v(xdut.xlo.xchan_i.h1) v(xdut.xlo.xchan_i.h2) v(xdut.xlo.xchan_q.h1) v(xdut.xlo.xchan_q.h2)
.save v(xdut.i_li1) v(xdut.i_li2) v(xdut.i_lq1) v(xdut.i_lq2)

* quad bases and supplies
.save v(xdut.lo_ip) v(xdut.lo_im) v(xdut.lo_qp) v(xdut.lo_qn)
.save i(v.xsup.vboard_vcc) i(v.xsup.vboard_vcclo)

.control
set num_threads=1
set filetype=binary
* settle 6 ns and keep the rest, the script fits the last 10 LO periods
tran 5p 12n 6n 5p
let flo_hz = time*0 + flo
write lo_chain.raw
.endc
.end
