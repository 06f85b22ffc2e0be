bhamix model blocks, LO and RF silent
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_MACRO
.include ../lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU gave another .ac result here than Sparse 1.3 (load 531 against 362 ohm at tt, the transient
* figures equal), so this deck goes back to the Sparse solver that the configuration's KLU replaces.
.option sparse

* surroundings, LO silent
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n ac_p ac_n stepped_source
xlo lo_in lo_source emf=0
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out model_dut

* read the step plan in the control block
.csparam blocks_stop={blocks_stop}

* differential test current into the loads, for the AC run only
iload xdut.out_n xdut.out_p dc 0 ac 1

* RF test EMF for the AC run, in series with the stepped source
vac_p ac_p 0 dc 0 ac 0
vac_n ac_n 0 dc 0 ac 0 180

* freeze both quads in one switching state for the AC run
* The currents are off in the transient and float, so the bias levels carry none of them. They
* set 0.4 V across the lower-quad bases and 0.6 V across the upper-quad bases through the
* splitter's bias resistors. The upper quad needs the larger step, because at DC its 150 ohm
* emitter resistors drop 0.34 V at full current.
ifreeze_i xdut.lo_im xdut.lo_ip dc 0
ifreeze_q xdut.lo_qn xdut.lo_qp dc 0

.save v(xrf.src_p) v(xrf.src_n) i(v.xdut.vsense_p) i(v.xdut.vsense_n)
.save @q.xdut.xbias.xq_tail1.qnpn13g2[ic] @q.xdut.xbias.xq_tail2.qnpn13g2[ic] @q.xdut.xbias.xq_tail3.qnpn13g2[ic]
.save @q.xdut.xbias.xq_tail4.qnpn13g2[ic] @q.xdut.xbias.xq_tail5.qnpn13g2[ic]
.save @q.xdut.xbias.xq_lqp1.qnpn13g2[ic] @q.xdut.xbias.xq_lqp2.qnpn13g2[ic]
.save @q.xdut.xbias.xq_lqn1.qnpn13g2[ic] @q.xdut.xbias.xq_lqn2.qnpn13g2[ic]

.control
set num_threads=1
set filetype=binary

* step the RF level, settling each step before the window read
echo "model blocks: RF transient over stepped levels"
tran 5p $&blocks_stop 0 5p
write blocks_tran.raw

* freeze the quads
alter ifreeze_i dc = 36u
alter ifreeze_q dc = 840u
save all

* load and follower gain at the IF
echo "model blocks: current into the loads at 20 MHz"
ac lin 1 20e6 20e6
let load_ohm = mag(v(xdut.out_p) - v(xdut.out_n))
let follower_gain = mag(v(if_p) - v(if_n))/load_ohm
print load_ohm follower_gain

* transconductance across the band, 1 V of EMF
echo "model blocks: transconductor across 5.25 to 5.775 GHz"
alter iload acmag = 0
alter vac_p acmag = 0.5
alter vac_n acmag = 0.5
ac lin 22 5.25e9 5.775e9
let gm_band = (i(v.xdut.vsense_p) - i(v.xdut.vsense_n))/2/0.5
wrdata blocks_gm_band.dat gm_band
.endc
.end
