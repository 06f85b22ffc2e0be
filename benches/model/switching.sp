bhamix model switching core, LO running, test current into the lower quad
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_MACRO
.include ../lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated in its source
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0.3557 flo=2.62e9
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out model_dut

* differential RF test current into the lower-quad emitters
* 0.25 mA a side is about what the transconductor delivers at -30 dBm, and the second source
* raises it to 1.3 mA, near -15 dBm, a whole number of RF periods later. Part of the current
* returns into the transconductor side, so the ammeters give the share that reaches the quads.
.param large_start={100p + 316/5.26e9}
irf xdut.lq_n xdut.lq_p dc 0 sin(0 0.25m 5.26e9 100p 0 0)
irf_large xdut.lq_n xdut.lq_p dc 0 sin(0 1.05m 5.26e9 {large_start} 0 0)

.save v(xdut.lo_ip) v(xdut.lo_im) v(xdut.lo_qp) v(xdut.lo_qn) v(xdut.lq_p) v(xdut.lq_n)
.save i(v.xdut.vsense_p) i(v.xdut.vsense_n) v(xrf.pad_p) v(xrf.pad_n) v(xdut.out_p) v(xdut.out_n)

.control
set num_threads=1
set filetype=binary
* settle 10 ns and keep one whole IF period at each level, with 10 ns to settle after the step
echo "model switching: transient to 120.2 ns"
tran 5p 120.2n 10n 5p
write switching.raw
.endc
.end
