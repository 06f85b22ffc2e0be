bhamix noise estimate with the LO frozen
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* 100 ohm differential source, one floating EMF across both halves
vrf src_p 0 dc 0 ac 1
rsrc_p src_p pad_p 50
rsrc_n 0 pad_n 50
xbw_p pad_p rf_p bondwire
xbw_n pad_n rf_n bondwire

* surroundings, LO silent
xsup vcc vcclo vddl vss supplies
xlo lo_in lo_source emf=0
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

* Freeze both quads in one switching state with noiseless bench currents.
* About 0.4 V of differential drive reaches each quad through the splitter's bias resistors.
ifreeze_i xdut.lo_im xdut.lo_ip 36u
ifreeze_q xdut.lo_qn xdut.lo_qp 333u

.control
set num_threads=1
op
let drive_i = v(xdut.lo_ip) - v(xdut.lo_im)
let drive_q = v(xdut.lo_qp) - v(xdut.lo_qn)
echo "freeze_i_v = $&drive_i"
echo "freeze_q_v = $&drive_q"
noise v(if_p,if_n) vrf lin 1 5.26e9 5.26e9
setplot noise1
let inoise_rf = inoise_spectrum
echo "inoise_rf = $&inoise_rf" > noise.txt
echo "inoise_rf = $&inoise_rf"
.endc
.end
