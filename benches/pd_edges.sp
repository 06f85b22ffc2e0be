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
* The sequencer latch keeps pd until its delay chain has run, and the hold lets go last, for every
* pulse width 303 ns into the record at fast_hot, 364 ns at tt and 432 ns at slow_cold.
.param pd_width=200n
vpd_in pd_in 0 pwl(0 0 20n 0 20.1n {vddl} {20.1n+pd_width} {vddl} {20.2n+pd_width} 0)
vlo_only_in lo_only_in 0 0
vreadout_in readout_in 0 0
xmode pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(xdut.vcclo_sw) v(xdut.hold_h) v(xdut.hdr_off_h) v(xdut.xbias.xseq.pd_latch_h) v(xdut.xlo.bp) v(xdut.xlo.bn) v(xdut.xlo.g) v(xdut.vlo_bias)

* End the record 60 ns after the hold lets go, the last step of the exit, in place of one fixed
* length for every corner. In the 490 ns records of every corner and width (CI run of commit
* bd35f5b) the largest Vce came 4 to 13 ns after pd rose, and from 40 ns after the hold let go
* no npn passed 1.26 V at slow_cold, 1.30 V at tt or 1.35 V at fast_hot. 800 ns bounds a record
* whose hold never lets go.
.control
set num_threads=1
* the configuration's operating-point search, cut from 2 us to 1 us (its [spice] notes say why)
optran 0 0 0 0.25n 1u 0
set filetype=binary
stop when time > 200n when v(xdut.hold_h) < 1
tran 10p 800n 0 10p
let hold_gone = time[length(time) - 1]
let record_end = hold_gone + 60n
if hold_gone < 799n
  delete all
  stop when time > $&record_end
  resume
end
write pd_edges.raw
.endc
.end
