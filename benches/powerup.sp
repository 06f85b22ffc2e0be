bhamix power-up from 0 V
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ramp, vddl delay, LO EMF and pd held through the ramp
.param ramp=10n
.param vddl_delay=0
.param lo_emf=0
.param pd_level=0

* the last supply edge, and pd's release 300 ns after it
.param supplies_up={max(ramp, vddl_delay+ramp)}
.param pd_release={supplies_up+300n}
.csparam arm={pd_level > 0 ? supplies_up+300n : supplies_up}
.csparam step_limit={max(1n, ramp/2000)}
.csparam slow_quiet={lo_emf == 0 && ramp > 1.5u ? 1 : 0}

* surroundings, RF terminated
xsup vcc vcclo vddl vss ramped_supplies ramp={ramp} vddl_delay={vddl_delay}
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf={lo_emf} flo=2.62e9
xload if_p if_n vss if_load
vhold hold 0 pwl(0 0 {ramp} 1.2)
rhold hold ibias_out 100

* pd follows vddl up when held, and falls at pd_release
vpd_in pd_in 0 pwl(0 0 {vddl_delay+1p} 0 {vddl_delay+ramp} {pd_level*vddl} {pd_release} {pd_level*vddl} {pd_release+0.1n} 0)
vlo_only_in lo_only_in 0 0
vreadout_in readout_in 0 0
xmode pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save i(v.xsup.vboard_vcc) i(v.xsup.vboard_vcclo) v(vcc) v(vcclo) v(vddl) v(pd)
.save v(xdut.hold_h) v(xdut.hdr_off_h) v(xdut.xbias.xseq.pd_latch_h) v(xdut.vcc_core) v(xdut.vcclo_sw)
.save v(xdut.vlq) v(xdut.vuq) v(xdut.vgm) v(xdut.vdump) v(xdut.base_p) v(xdut.tail)

* Start from 0 V on every node, with no operating point, and arm the stop once the last
* supply edge (and pd's release, when pd is held) has passed. The record ends 60 ns after the
* hold lets go, the last step of the exit, or 1.5 us after the arm when it never does.
.control
set num_threads=1
set filetype=binary
let limit = arm + 1.5u

* Keep ngspice's default step error (trtol 7) on the slow ramps with the LO silent. After
* microseconds at rest, the looser trtol of 20 let the step grow until it could not follow the
* power-on detector switching, and the run stopped with timestep too small. Fast ramps and a
* running LO hold the step short, and trtol 7 made a 10 ns ramp more than ten times slower.
if slow_quiet > 0
  option trtol=7
end
* The run starts from rest by uic, and ngspice logs that it skips the operating point, yet it
* still runs the configuration's 2 us search first: 62 s of an 84 s run at tt with a 10 ns ramp.
* Shortened to 50 ps, the run took 21 s and moved vce_max_v by 0.5 mV, ready_ns by 0.01 ns and
* up_supply_ma by nothing (trial runs of that corner's deck on a copy, not kept).
optran 0 0 0 1p 50p 0
stop when time > $&arm when v(xdut.hold_h) < 1
tran 10p $&limit 0 $&step_limit uic
let hold_gone = time[length(time) - 1]
let record_end = hold_gone + 60n
if hold_gone < limit - 1n
  delete all
  stop when time > $&record_end
  resume
end
write powerup.raw
.endc
.end
