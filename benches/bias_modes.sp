bias_modes bias block mode walk

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, bias block on its own vcc source
vvcc vcc 0 {vdd}
vvccl vccl 0 {vdd}
vvddl vddl 0 {vddl}

* mode lines, one-hot, 1 us each: normal, LO-only, readout, power-down, normal
vlo_src lo_src 0 pwl(0 0 1u 0 1.0001u {vddl} 2u {vddl} 2.0001u 0)
vrd_src rd_src 0 pwl(0 0 2u 0 2.0001u {vddl} 3u {vddl} 3.0001u 0)
vpd_src pd_src 0 pwl(0 0 3u 0 3.0001u {vddl} 4u {vddl} 4.0001u 0)
xbuf_lo lo_only lo_src vddl 0 sg13g2_buf_1
xbuf_rd readout rd_src vddl 0 sg13g2_buf_1
xbuf_pd pd pd_src vddl 0 sg13g2_buf_1

xdut vcc 0 vddl pd lo_only readout ibias_out tail lq_p lq_n i_lo vlq vlo_bias vuq vgm vdump en_h hdr_off_h hold_h hold_l bias

* tester on ibias_out
vib ib_src 0 1.2
rib ib_src ibias_out 10

* sink ammeters
vi_tail tail_l tail 0
vi_lqp lqp_l lq_p 0
vi_lqn lqn_l lq_n 0
vi_ilo ilo_l i_lo 0

* transconductor and dump pairs on the tail
rgm_bp vgm gm_bp 2k
rgm_bn vgm gm_bn 2k
xq_gmp gm_cp gm_bp tail_l 0 npn13G2 Nx=2
xq_gmn gm_cn gm_bn tail_l 0 npn13G2 Nx=2
xq_dmp gm_cp vdump tail_l 0 npn13G2 Nx=2
xq_dmn gm_cn vdump tail_l 0 npn13G2 Nx=2
rgm_cp vccl gm_cp 750
rgm_cn vccl gm_cn 750

* lower-quad and LO pair devices on their sinks
xq_lqp lq_cp vlq lqp_l 0 npn13G2 Nx=4
xq_lqn lq_cn vlq lqn_l 0 npn13G2 Nx=4
xq_lop lo_c vlq ilo_l 0 npn13G2 Nx=2
rlq_cp vccl lq_cp 1k
rlq_cn vccl lq_cn 1k
rlo_c vccl lo_c 1k

* upper-quad base current on vuq, follower switch gates on en_h
ruq_load vuq 0 500k
cen_load en_h 0 100f

.control
set num_threads=1
save v(vcc) v(vlq) v(vuq) v(vgm) v(vdump) v(en_h) v(tail) v(lq_p) v(lq_n) v(i_lo)
save i(vi_tail) i(vi_lqp) i(vi_lqn) i(vi_ilo) i(vib) i(vvcc)
save v(tail_l) v(lqp_l) v(lqn_l) v(ilo_l) v(gm_bp) v(gm_bn)
save v(xdut.mirror) v(xdut.ref_x) v(xdut.ref_e)
save v(xdut.tail_e1) v(xdut.tail_e2) v(xdut.tail_e3) v(xdut.tail_e4) v(xdut.tail_e5)
save v(xdut.lqp_e1) v(xdut.lqp_e2) v(xdut.lqn_e1) v(xdut.lqn_e2) v(xdut.ilo_e1) v(xdut.ilo_e2)
save v(xdut.copy_c) v(xdut.copy_b) v(xdut.copy_e) v(xdut.uq_c) v(xdut.uq_e) v(xdut.lq_mid)

* check the operating point before the walk
op
let op_vlq = v(vlq)
let op_tail = i(vi_tail) * 1e3
echo "op_vlq_v = $&op_vlq"
echo "op_i_tail_ma = $&op_tail"
if op_vlq < 1
  echo "error: operating point did not settle to normal mode"
  quit 1
end

echo "running the 5 us mode walk"
tran 1n 5u

* sample the last 190 ns of every mode
let start = 0.8u
let index = 0
foreach mode normal lo_only readout pd normal_again
  let from = start + index * 1u
  let to = from + 0.19u
  meas tran {$mode}_itail avg i(vi_tail) from=$&from to=$&to
  meas tran {$mode}_ilqp avg i(vi_lqp) from=$&from to=$&to
  meas tran {$mode}_ilqn avg i(vi_lqn) from=$&from to=$&to
  meas tran {$mode}_iilo avg i(vi_ilo) from=$&from to=$&to
  meas tran {$mode}_vlq avg v(vlq) from=$&from to=$&to
  meas tran {$mode}_vuq avg v(vuq) from=$&from to=$&to
  meas tran {$mode}_vgm avg v(vgm) from=$&from to=$&to
  meas tran {$mode}_vdump avg v(vdump) from=$&from to=$&to
  meas tran {$mode}_ven avg v(en_h) from=$&from to=$&to
  meas tran {$mode}_iib avg i(vib) from=$&from to=$&to
  meas tran {$mode}_ivcc avg i(vvcc) from=$&from to=$&to
  let itail = {$mode}_itail * 1e3
  let ilqp = {$mode}_ilqp * 1e3
  let ilqn = {$mode}_ilqn * 1e3
  let iilo = {$mode}_iilo * 1e3
  let iib = -{$mode}_iib * 1e6
  let ivcc = -{$mode}_ivcc * 1e3
  echo "{$mode}_i_tail_ma = $&itail"
  echo "{$mode}_i_lq_p_ma = $&ilqp"
  echo "{$mode}_i_lq_n_ma = $&ilqn"
  echo "{$mode}_i_lo_ma = $&iilo"
  let value = {$mode}_vlq
  echo "{$mode}_vlq_v = $&value"
  let value = {$mode}_vuq
  echo "{$mode}_vuq_v = $&value"
  let value = {$mode}_vgm
  echo "{$mode}_vgm_v = $&value"
  let value = {$mode}_vdump
  echo "{$mode}_vdump_v = $&value"
  let value = {$mode}_ven
  echo "{$mode}_en_h_v = $&value"
  echo "{$mode}_i_ibias_out_ua = $&iib"
  echo "{$mode}_i_vcc_ma = $&ivcc"
  let index = index + 1
end

* readout copy against the tail in the same window
let copy_target = readout_itail / 50
let error_pct = 100 * abs(-readout_iib - copy_target) / copy_target
echo "error_pct = $&error_pct"

* power-down current and base-emitter voltages
let pd_ivcc_ua = -pd_ivcc * 1e6
echo "pd_i_vcc_ua = $&pd_ivcc_ua"
let vbe_ref = v(xdut.mirror) - v(xdut.ref_e)
let vbe_refd = v(xdut.ref_x) - v(xdut.mirror)
let vbe_tail = v(xdut.mirror) - v(xdut.tail_e1)
let vbe_lq = v(xdut.mirror) - v(xdut.lqp_e1)
let vbe_copy = v(xdut.copy_b) - v(xdut.copy_e)
let vbe_uq = v(xdut.mirror) - v(xdut.uq_e)
let vbe_diode_top = v(vlq) - v(xdut.lq_mid)
let vbe_diode_low = v(xdut.lq_mid)
let vbe_gm = v(gm_bp) - v(tail_l)
let vbe_dump = v(vdump) - v(tail_l)
let vbe_lower_quad = v(vlq) - v(lqp_l)
let vbe_lo_pair = v(vlq) - v(ilo_l)
let pd_vbe_max = -1
foreach device ref refd tail lq copy uq diode_top diode_low gm dump lower_quad lo_pair
  meas tran {$device}_pd_vbe max vbe_{$device} from=3.5u to=3.99u
  let peak = {$device}_pd_vbe
  if peak > pd_vbe_max
    let pd_vbe_max = peak
  end
end
echo "pd_vbe_max_v = $&pd_vbe_max"

* largest Vce of a bias npn carrying more than 10 uA
let vce_ref = (v(xdut.mirror) - v(xdut.ref_e)) * (v(xdut.ref_e) gt 8.3m)
let vce_refd = (v(xdut.ref_x) - v(xdut.mirror)) * (v(xdut.ref_e) gt 8.3m)
let vce_tail1 = (v(tail) - v(xdut.tail_e1)) * (v(xdut.tail_e1) gt 2.5m)
let vce_tail2 = (v(tail) - v(xdut.tail_e2)) * (v(xdut.tail_e2) gt 2.5m)
let vce_tail3 = (v(tail) - v(xdut.tail_e3)) * (v(xdut.tail_e3) gt 2.5m)
let vce_tail4 = (v(tail) - v(xdut.tail_e4)) * (v(xdut.tail_e4) gt 2.5m)
let vce_tail5 = (v(tail) - v(xdut.tail_e5)) * (v(xdut.tail_e5) gt 2.5m)
let vce_lqp1 = (v(lq_p) - v(xdut.lqp_e1)) * (v(xdut.lqp_e1) gt 2.7m)
let vce_lqp2 = (v(lq_p) - v(xdut.lqp_e2)) * (v(xdut.lqp_e2) gt 2.7m)
let vce_lqn1 = (v(lq_n) - v(xdut.lqn_e1)) * (v(xdut.lqn_e1) gt 2.7m)
let vce_lqn2 = (v(lq_n) - v(xdut.lqn_e2)) * (v(xdut.lqn_e2) gt 2.7m)
let vce_ilo1 = (v(i_lo) - v(xdut.ilo_e1)) * (v(xdut.ilo_e1) gt 2.7m)
let vce_ilo2 = (v(i_lo) - v(xdut.ilo_e2)) * (v(xdut.ilo_e2) gt 2.7m)
let vce_copy = (v(xdut.copy_c) - v(xdut.copy_e)) * (v(xdut.copy_e) gt 25m)
let vce_uq = (v(xdut.uq_c) - v(xdut.uq_e)) * (v(xdut.uq_e) gt 8.3m)
let vce_diode_top = vbe_diode_top * (vbe_diode_top gt 0.6)
let vce_diode_low = vbe_diode_low * (vbe_diode_low gt 0.6)
* Take the settled windows for the limit, and print the whole-run peak, which includes the
* power-down transitions, apart from it.
let vce_max = 0
let vce_turn_on_peak = 0
foreach device ref refd tail1 tail2 tail3 tail4 tail5 lqp1 lqp2 lqn1 lqn2 ilo1 ilo2 copy uq diode_top diode_low
  let index = 0
  while index < 5
    let from = start + index * 1u
    let to = from + 0.19u
    meas tran {$device}_vce_settled max vce_{$device} from=$&from to=$&to
    let peak = {$device}_vce_settled
    if peak > vce_max
      let vce_max = peak
      echo "worst settled device so far: $device"
    end
    let index = index + 1
  end
  meas tran {$device}_vce_run max vce_{$device} from=20n to=5u
  let peak = {$device}_vce_run
  if peak > vce_turn_on_peak
    let vce_turn_on_peak = peak
    echo "worst device over the run so far: $device"
  end
end
echo "vce_max_v = $&vce_max"
echo "vce_turn_on_peak_v = $&vce_turn_on_peak"

* check the upper-quad sink node stays low enough for a current source
meas tran uq_sink_node max v(xdut.uq_c) from=0.8u to=0.99u
echo "uq_sink_node_v = $&uq_sink_node"

* remove the logic supply, which must leave the macro in normal mode
echo "checking the operating point with vddl at 0 V"
alter vvddl dc = 0
op
let absent_en_h = v(en_h)
let absent_vgm = v(vgm)
let absent_tail = i(vi_tail) * 1e3
let absent_ib = -i(vib) * 1e6
echo "vddl_absent_en_h_v = $&absent_en_h"
echo "vddl_absent_vgm_v = $&absent_vgm"
echo "vddl_absent_i_tail_ma = $&absent_tail"
echo "vddl_absent_i_ibias_out_ua = $&absent_ib"
.endc

.end
