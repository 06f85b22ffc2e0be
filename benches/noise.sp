bhamix noise estimate
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU breaks .noise, so this deck goes back to the Sparse 1.3 solver that the configuration's KLU replaces.
.option sparse

* 100 ohm differential source, one floating EMF across both halves
* -30 dBm available for the gain run, unit AC for the noise runs
vrf src_p 0 dc 0 ac 1 sin(0 28.28m 5.26e9 100p 0 0)
rsrc_p src_p pad_p 50
rsrc_n 0 pad_n 50
xbw_p pad_p rf_p bondwire
xbw_n pad_n rf_n bondwire

* surroundings
xsup vcc vcclo vddl vss supplies
xlo lo_in lo_source emf=0.3557 flo=2.62e9
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

* freeze both quads in one switching state
* Noiseless bench currents, off for the gain run. The upper quad needs about 0.6 V of drive,
* because its emitter resistors drop some 0.34 V at DC, and 0.4 V left it half-steered.
ifreeze_i xdut.lo_im xdut.lo_ip dc 0
ifreeze_q xdut.lo_qn xdut.lo_qp dc 0

* sense the differential RF current into the loads
* A large capacitor in series with a 0 V source shorts the load nodes at RF for the frozen run
* and is shrunk to nothing for the other runs. hsense turns the current into a noiseless voltage.
vsense xdut.out_p short 0
cshort short xdut.out_n 1e-18
hsense sense 0 vsense 1

.control
set num_threads=1
set filetype=binary

* measure the conversion gain with the LO running, settled 30 ns as in downconvert
save v(if_p) v(if_n)
tran 5p 82n 30n 5p
write noise_gain.raw
delete all
save all

* freeze the LO and silence its source
alter @v.xlo.vlo[sin] = [ 0 0 2.62e9 100p 0 0 ]
alter ifreeze_i dc = 36u
alter ifreeze_q dc = 840u
op
let drive_i = v(xdut.lo_ip) - v(xdut.lo_im)
let drive_q = v(xdut.lo_qp) - v(xdut.lo_qn)
echo "freeze_i_v = $&drive_i"
echo "freeze_q_v = $&drive_q"

* RF side: source, termination, transconductor and quads into the shorted loads
alter cshort c = 1u
noise v(sense) vrf lin 1 5.26e9 5.26e9
setplot noise1
let inoise_rf = inoise_spectrum
echo "inoise_rf = $&inoise_rf" > noise.txt

* IF side: every device's own share of the output at the IF, squared
alter cshort c = 1e-18
set sqrnoise
noise v(if_p,if_n) vrf lin 1 20e6 20e6 1
print all > noise_if.txt
.endc
.end
