bhamix model noise, LO frozen
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_MACRO
.include ../lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU breaks .noise, so this deck goes back to the Sparse 1.3 solver that the configuration's KLU replaces.
.option sparse

* 100 ohm differential source, one floating unit EMF across both halves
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

* freeze both quads in one switching state, as in the blocks run
ifreeze_i xdut.lo_im xdut.lo_ip dc 36u
ifreeze_q xdut.lo_qn xdut.lo_qp dc 840u

* sense the differential RF current into the loads
* A large capacitor in series with a 0 V source shorts the load nodes at RF for the RF run
* and is shrunk to nothing for the IF run. hsense turns the current into a noiseless voltage.
vsense xdut.out_p short 0
cshort short xdut.out_n 1u
hsense sense 0 vsense 1

.control
set num_threads=1
set sqrnoise

* RF side into the shorted loads, every device's share
echo "model noise: RF side at 5.26 GHz"
noise v(sense) vrf lin 1 5.26e9 5.26e9 1
print all > noise_rf.txt
setplot noise1
let inoise_rf = inoise_spectrum
echo "inoise_rf = $&inoise_rf" > noise_input.txt

* IF side at the outputs, every device's share
echo "model noise: IF side at 20 MHz"
alter cshort c = 1e-18
noise v(if_p,if_n) vrf lin 1 20e6 20e6 1
print all > noise_if.txt
.endc
.end
