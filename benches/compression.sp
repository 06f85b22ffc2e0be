bhamix compression at -15 dBm
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* small-signal level first, -30 dBm available from 100 ohm
.param rf_emf=28.28m

* surroundings
* The LO sits at 2.58 GHz, so the IF is 100 MHz and one IF period takes 10 ns.
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf={rf_emf} frf=5.26e9
xlo lo_in lo_source emf=0.3557 flo=2.58e9
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(if_p) v(if_n) v(xrf.src_p) v(xrf.src_n)

.control
set num_threads=1
set filetype=binary

* run the small-signal level
tran 5p 42n 30n 5p
write compression_small.raw

* rerun at -15 dBm, 0.1591 V of EMF
alterparam rf_emf=0.1591
reset
tran 5p 42n 30n 5p
write compression_m15.raw
.endc
.end
