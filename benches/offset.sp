bhamix offset with the LO off, then on
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated in its 100 ohm source
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0.3557 flo=2.62e9 delay=12n
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(if_p) v(if_n) v(xrf.pad_p) v(xrf.pad_n)

.control
set num_threads=1
* the configuration's operating-point search, cut from 2 us to 1 us (its [spice] notes say why)
optran 0 0 0 0.25n 1u 0
set filetype=binary
* LO silent for 12 ns, then 28 ns at -5 dBm
tran 5p 40n 2n 5p
write offset.raw
.endc
.end
