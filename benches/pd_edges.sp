bhamix power-down edges with the LO running
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated, LO at -5 dBm
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0.3557 flo=2.62e9
xload if_p if_n vss if_load
vhold hold 0 1.2
rhold hold ibias_out 100

* send one pd pulse from normal mode
* The hold lets go up to 235 ns after the sequencer latch clears (slow_cold), and the latch
* clears 200 ns after pd rises at the latest, so the record ends about 30 ns after the exit of
* the default pulse and of every shorter one.
.param pd_width=200n
vpd_in pd_in 0 pwl(0 0 20n 0 20.1n {vddl} {20.1n+pd_width} {vddl} {20.2n+pd_width} 0)
vlo_only_in lo_only_in 0 0
vreadout_in readout_in 0 0
xmode pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(xdut.vcclo_sw) v(xdut.hold_h) v(xdut.hdr_off_h) v(xdut.xbias.xseq.pd_latch_h) v(xdut.xlo.bp) v(xdut.xlo.bn) v(xdut.xlo.g) v(xdut.vlo_bias)

.control
set num_threads=1
set filetype=binary
tran 10p 490n 0 10p
write pd_edges.raw
.endc
.end
