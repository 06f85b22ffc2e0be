bhamix downconvert
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* RF level, -30 dBm available from 100 ohm is 28.28 mV peak EMF
* Rows set other levels through rf_emf (-15 dBm is 0.1591 V), and the script reads the level back from the source nodes.
.param rf_emf=28.28m

* LO level, -5 dBm available from 50 ohm is 0.3557 V peak EMF
* Rows set -8 dBm (0.2518 V) and -2 dBm (0.5024 V) through lo_emf.
.param lo_emf=0.3557

* surroundings
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf={rf_emf} frf=5.26e9
xlo lo_in lo_source emf={lo_emf} flo=2.62e9
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(if_p) v(if_n) i(v.xsup.vboard_vcc) i(v.xsup.vboard_vcclo) v(xrf.src_p) v(xrf.src_n)

.control
set num_threads=1
* the configuration's operating-point search, cut from 2 us to 1 us (its [spice] notes say why)
optran 0 0 0 0.25n 1u 0
set filetype=binary
* settle 30 ns, then keep one whole IF period and a little more
tran 5p 82n 30n 5p
write downconvert.raw
.endc
.end
