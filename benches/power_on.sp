bhamix power-on detector on slow and fast supply ramps
.include ../ip/power_on.spice

.param ramp_time=20u
.param hold_time=5u

* At slow_cold the supply settles at 3.0 V exactly, so the release is timed from 1 mV below it.
.csparam vcc_ok={min(3.0, vdd-1m)}

vgnd vss 0 0

* ramp slowly up and back down
vsup supply 0 pwl(0 0 {ramp_time} {vdd} {ramp_time+hold_time} {vdd} {2*ramp_time+hold_time} 0)
rsup supply vcc 10
xpor vcc vss por_h power_on
xmn_load load_n por_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_load load_p por_h vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u

* ramp up in 10 ns
vsup_fast supply_fast 0 pwl(0 0 10n {vdd})
rsup_fast supply_fast vcc_fast 10
xpor_fast vcc_fast vss por_h_fast power_on
xmn_load_fast load_fast_n por_h_fast vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_load_fast load_fast_p por_h_fast vcc_fast vcc_fast sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u

* step through a bondwire onto the macro decoupling
* This is the supply of the operating-point transient, 1 nH onto 15 pF plus 15 pF through 16 ohm.
vsup_step supply_step 0 pwl(0 0 10p {vdd})
lbond_feed supply_step bond_mid 0.521n
lbond_loss bond_mid vcc_step 0.5n
rbond_loss bond_mid vcc_step 79.2
cdec vcc_step vss 15p
cdamp vcc_step damp 15p
rdamp damp vss 16
xpor_step vcc_step vss por_h_step power_on
xmn_load_step load_step_n por_h_step vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_load_step load_step_p por_h_step vcc_step vcc_step sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u

.save v(vcc) v(por_h) i(vsup) v(xpor.det) v(xpor.det_l) v(xpor.tap) v(xpor.ref) v(xpor.hys)
.save v(vcc_fast) v(por_h_fast) v(xpor_fast.det) v(xpor_fast.tap) v(vcc_step) v(por_h_step) v(xpor_step.det)

.control
set num_threads=1
set filetype=binary
echo "running slow ramp, 10 ns ramp and bondwire step together"
tran 1n 45u 0 20n

* measure the slow ramp
* Crossings are looked for only once vcc has passed 1 V, where the outputs start to switch.
echo "measuring the slow ramp"
meas tran slow_at_1v when v(vcc)=1 rise=1
let half = v(vcc)/2
meas tran trip_rise_time when v(por_h)=half fall=1 td=slow_at_1v
meas tran trip_rise_v find v(vcc) at=trip_rise_time
meas tran trip_fall_time when v(por_h)=half rise=1 td=trip_rise_time
meas tran trip_fall_v find v(vcc) at=trip_fall_time
meas tran supply_avg avg i(vsup) from=24u to=25u
let por_current_ua = -supply_avg*1e6
print por_current_ua

* measure the 10 ns ramp
echo "measuring the 10 ns ramp"
let half_fast = v(vcc_fast)/2
meas tran fast_at_1v when v(vcc_fast)=1 rise=1
meas tran fast_at_3v when v(vcc_fast)=$&vcc_ok rise=1
meas tran fast_release when v(por_h_fast)=half_fast fall=1 td=fast_at_1v
let release_ns = (fast_release - fast_at_3v)*1e9
print release_ns
let fast_margin = v(por_h_fast) - half_fast
let fast_hold_end = fast_release - 10n
meas tran fast_hold_margin_v min fast_margin from=$&fast_at_1v to=$&fast_hold_end

* measure the bondwire step
echo "measuring the bondwire step"
let half_step = v(vcc_step)/2
meas tran step_at_1v when v(vcc_step)=1 rise=1
meas tran step_at_3v when v(vcc_step)=$&vcc_ok rise=1
meas tran step_release when v(por_h_step)=half_step fall=1 td=step_at_1v
let release_step_ns = (step_release - step_at_3v)*1e9
print release_step_ns
* The step takes vcc from 1 V to 3 V in 0.1 ns, faster than por_h can follow, so the margin is
* taken from 3 V on, through the ringing.
let step_margin = v(por_h_step) - half_step
let step_hold_end = step_release - 10n
meas tran step_hold_margin_v min step_margin from=$&step_at_3v to=$&step_hold_end

write power_on.raw
.endc
.end
