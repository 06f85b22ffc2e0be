bhamix power-down with the LO running
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated, LO at -5 dBm, pd held high
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0.3557 flo=2.62e9
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers pd_level=1
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

* Keep every node, because the base of each npn is needed as well as its collector.
.save all

.control
set num_threads=1
set filetype=binary
tran 5p 30n 0 5p
write powerdown.raw
.endc
.end
