bhamix self-mixing, normal against LO-only with the LO running
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated in its 100 ohm source, LO at -5 dBm throughout
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0.3557 flo=2.62e9
xload if_p if_n vss if_load
vhold hold 0 1.2
rhold hold ibias_out 100

* normal, then LO-only from 24 ns, with a 100 ps edge
vpd_in pd_in 0 0
vlo_only_in lo_only_in 0 pwl(0 0 24n 0 24.1n {vddl})
vreadout_in readout_in 0 0
xmode pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(if_p) v(if_n)

.control
set num_threads=1
set filetype=binary
* The gm bases fall with a time constant of about 20 ns once vgm is pulled down, and the
* transconductor collectors move with them. The IF offset comes within 0.01 mV of its final
* value only some 55 ns after the switch at slow_cold, so LO-only is read from 80 to 92 ns.
tran 5p 92n 12n 5p
write self_mixing.raw
.endc
.end
