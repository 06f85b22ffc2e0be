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

* Start in power-down, leave it at 5 ns and enter it again at 280 ns
* The hold lets go some 210 ns after the exit at tt. The record ends once the rail is down,
* because the sinks then turn off with every LO collector held near vss.
vpd_in pd_in 0 pwl(0 {vddl} 5n {vddl} 5.1n 0 280n 0 280.1n {vddl})
vlo_only_in lo_only_in 0 0
vreadout_in readout_in 0 0
xmode pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(xdut.vcclo_sw) v(xdut.hold_h) v(xdut.xlo.bp) v(xdut.xlo.bn) v(xdut.xlo.g) v(xdut.vlo_bias)

.control
set num_threads=1
set filetype=binary
tran 10p 320n 0 10p
write pd_edges.raw
.endc
.end
