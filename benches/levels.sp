bhamix DC levels
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, normal mode, RF terminated, LO silent
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

* key nodes and supply currents, beside the npn probes
.save v(vcc) v(vcclo) v(xdut.vcc_core) v(xdut.vcclo_sw) v(xdut.xbias.mirror) v(xdut.vlq) v(xdut.vlo_bias)
.save v(xdut.vuq) v(xdut.vgm) v(xdut.vdump) v(xdut.xbias.uq_c) v(xdut.base_p) v(xdut.tail) v(xdut.gm_col_p)
.save v(xdut.lq_p) v(xdut.lo_ip) v(xdut.xcore.mid_a) v(xdut.lo_qp) v(xdut.out_p) v(xdut.ef_col_p) v(if_p)
.save v(xdut.xlo.bp) v(xdut.i_lo) v(xdut.xlo.kp) v(xdut.xlo.g) v(xdut.xlo.tp) v(xdut.xlo.h) v(xdut.xlo.f)
.save v(xdut.lo_p) v(xdut.xsplit.xp)
.save i(v.xsup.vboard_vcc) i(v.xsup.vboard_vcclo) i(v.xsup.vboard_vddl)

.control
set num_threads=1
set filetype=binary
* hold the operating point for 20 ns, so any drift shows
tran 1n 20n
write levels.raw
.endc
.end
