bhamix Vce through mode changes
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated, LO silent so the steps stay long between edges
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0
xload if_p if_n vss if_load
vhold hold 0 1.2
rhold hold ibias_out 100

* normal, LO-only, normal, power-down, normal, with 100 ps edges
vpd_in pd_in 0 pwl(0 0 900n 0 900.1n {vddl} 1500n {vddl} 1500.1n 0)
vlo_only_in lo_only_in 0 pwl(0 0 300n 0 300.1n {vddl} 600n {vddl} 600.1n 0)
vreadout_in readout_in 0 0
xmode pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save i(v.xsup.vboard_vcc) i(v.xsup.vboard_vcclo)

.control
set num_threads=1
set filetype=binary
tran 100p 2100n 0 1n
write transitions.raw
* supply current late in power-down
meas tran pd_vcc avg i(v.xsup.vboard_vcc) from=1400n to=1500n
meas tran pd_vcclo avg i(v.xsup.vboard_vcclo) from=1400n to=1500n
let pd_supply = -1e6 * (pd_vcc + pd_vcclo)
echo "pd_supply_ua = $&pd_supply"
.endc
.end
