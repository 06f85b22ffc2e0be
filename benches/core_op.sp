core operating point and conversion gain
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../ip/core.spice
.include ../ip/gm.spice
.include ../ip/if_out.spice

.param lo_only=0
.param prf_dbm=-30
.param erf={sqrt(8*100*1e-3*10**(prf_dbm/10))}
.param flo=2.62g
.param frf=5.26g
.param alo_i=0.165
.param alo_q=0.22

* supplies
vcore vcc 0 {vdd}
vbench vcc_bench 0 {vdd}

* device under test
xcore vcc 0 base_p base_n le_p le_n gm_col_p gm_col_n lq_p lq_n lo_ip lo_in lo_qp lo_qn
+ out_p out_n ef_col_p ef_col_n if_p if_n core
xgm vcc 0 rf_p rf_n base_p base_n gm_col_p gm_col_n lq_p lq_n vgm vdump tail gm
xif_out vcc 0 out_p out_n ef_col_p ef_col_n if_p if_n en_h if_out

* core wire estimates
cw_lq_p lq_p 0 20f
cw_lq_n lq_n 0 20f
cw_lo_ip lo_ip 0 15f
cw_lo_in lo_in 0 15f
cw_lo_qp lo_qp 0 15f
cw_lo_qn lo_qn 0 15f
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f

* degeneration inductors, Q = 10 at 5.26 GHz
lle_p le_p le_pr 1n
rle_p le_pr tail 3.3
lle_n le_n le_nr 1n
rle_n le_nr tail 3.3

* current reference, 0.5 mA
xrref vcc_bench ref 0 rppd w=1u l=17.2u
xqref ref ref eref 0 npn13G2 Nx=1
xreref eref 0 0 rppd w=2u l=2.85u

* current sinks, 200 mV degeneration
xqtail tail ref etail 0 npn13G2 Nx=8
xretail etail 0 0 rppd w=10u l=1.69u
xqlq_p lq_p ref elq_p 0 npn13G2 Nx=3
xrelq_p elq_p 0 0 rppd w=4u l=1.81u
xqlq_n lq_n ref elq_n 0 npn13G2 Nx=3
xrelq_n elq_n 0 0 rppd w=4u l=1.81u

* bias levels
rlq_top vcc_bench vlq 1012
rlq_bot vlq 0 988
clq vlq 0 100p
ruq_top vcc_bench vuq 623
ruq_bot vuq 0 2538
cuq vuq 0 100p
rdump_top vcc_bench vdump 4615
rdump_bot vdump 0 3529
cdump vdump 0 100p
rgm_top vcc_bench vgm 1012
rgm_bot vgm 0 988
rgm_off vgm 0 {1e9 - lo_only*(1e9 - 1)}
cgm vgm 0 100p
ren vcc_bench en_h 1k

* LO drive, I on the lower quad and Q on the upper
vlo_ip slo_ip 0 sin(0 {alo_i} {flo} 0 0 90)
vlo_in slo_in 0 sin(0 {alo_i} {flo} 0 0 270)
vlo_qp slo_qp 0 sin(0 {alo_q} {flo} 0 0 0)
vlo_qn slo_qn 0 sin(0 {alo_q} {flo} 0 0 180)
rlo_ip slo_ip clo_ip 50
rlo_in slo_in clo_in 50
rlo_qp slo_qp clo_qp 50
rlo_qn slo_qn clo_qn 50
cac_ip clo_ip lo_ip 10p
cac_in clo_in lo_in 10p
cac_qp clo_qp lo_qp 10p
cac_qn clo_qn lo_qn 10p
rb_ip lo_ip vlq 1k
rb_in lo_in vlq 1k
rb_qp lo_qp vuq 1k
rb_qn lo_qn vuq 1k

* RF source, two 50 ohm halves in antiphase, 1 nH bondwires
vrf_p srf_p 0 sin(0 {erf/2} {frf})
vrf_n srf_n 0 sin(0 {erf/2} {frf} 0 0 180)
rrf_p srf_p brf_p 50
rrf_n srf_n brf_n 50
lbw_p brf_p wrf_p 1n
lbw_n brf_n wrf_n 1n
rbw_p wrf_p rf_p 3.3
rbw_n wrf_n rf_n 3.3

* available RF voltage for the gain figure
verf erf_ref 0 {erf}

* IF load
rload if_p if_n 2k
cload_p if_p 0 1p
cload_n if_n 0 1p

.control
set num_threads=1
option reltol=1e-4 method=gear

* device list for the Vce scan
set devices = ( xcore.xgm_p1 xcore.xgm_p2 xcore.xgm_p3 xcore.xgm_p4 xcore.xgm_n1 xcore.xgm_n2 xcore.xgm_n3 xcore.xgm_n4 xgm.xdump_p1 xgm.xdump_p2 xgm.xdump_p3 xgm.xdump_p4 xgm.xdump_n1 xgm.xdump_n2 xgm.xdump_n3 xgm.xdump_n4 xcore.xlower_a1 xcore.xlower_a2 xcore.xlower_a3 xcore.xlower_a4 xcore.xlower_b1 xcore.xlower_b2 xcore.xlower_b3 xcore.xlower_b4 xcore.xlower_c1 xcore.xlower_c2 xcore.xlower_c3 xcore.xlower_c4 xcore.xlower_d1 xcore.xlower_d2 xcore.xlower_d3 xcore.xlower_d4 xcore.xupper_ap1 xcore.xupper_ap2 xcore.xupper_ap3 xcore.xupper_ap4 xcore.xupper_ap5 xcore.xupper_ap6 xcore.xupper_ap7 xcore.xupper_ap8 xcore.xupper_an1 xcore.xupper_an2 xcore.xupper_an3 xcore.xupper_an4 xcore.xupper_an5 xcore.xupper_an6 xcore.xupper_an7 xcore.xupper_an8 xcore.xupper_bp1 xcore.xupper_bp2 xcore.xupper_bp3 xcore.xupper_bp4 xcore.xupper_bp5 xcore.xupper_bp6 xcore.xupper_bp7 xcore.xupper_bp8 xcore.xupper_bn1 xcore.xupper_bn2 xcore.xupper_bn3 xcore.xupper_bn4 xcore.xupper_bn5 xcore.xupper_bn6 xcore.xupper_bn7 xcore.xupper_bn8 xcore.xef_p1 xcore.xef_p2 xcore.xef_p3 xcore.xef_p4 xcore.xef_n1 xcore.xef_n2 xcore.xef_n3 xcore.xef_n4 xqtail xqlq_p xqlq_n )
set collectors = ( gm_col_p gm_col_p gm_col_p gm_col_p gm_col_n gm_col_n gm_col_n gm_col_n gm_col_p gm_col_p gm_col_p gm_col_p gm_col_n gm_col_n gm_col_n gm_col_n xcore.mid_a xcore.mid_a xcore.mid_a xcore.mid_a xcore.mid_b xcore.mid_b xcore.mid_b xcore.mid_b xcore.mid_b xcore.mid_b xcore.mid_b xcore.mid_b xcore.mid_a xcore.mid_a xcore.mid_a xcore.mid_a out_p out_p out_p out_p out_p out_p out_p out_p out_n out_n out_n out_n out_n out_n out_n out_n out_n out_n out_n out_n out_n out_n out_n out_n out_p out_p out_p out_p out_p out_p out_p out_p ef_col_p ef_col_p ef_col_p ef_col_p ef_col_n ef_col_n ef_col_n ef_col_n tail lq_p lq_n )
set emitters = ( le_p le_p le_p le_p le_n le_n le_n le_n tail tail tail tail tail tail tail tail lq_p lq_p lq_p lq_p lq_p lq_p lq_p lq_p lq_n lq_n lq_n lq_n lq_n lq_n lq_n lq_n xcore.e_ap1 xcore.e_ap2 xcore.e_ap3 xcore.e_ap4 xcore.e_ap5 xcore.e_ap6 xcore.e_ap7 xcore.e_ap8 xcore.e_an1 xcore.e_an2 xcore.e_an3 xcore.e_an4 xcore.e_an5 xcore.e_an6 xcore.e_an7 xcore.e_an8 xcore.e_bp1 xcore.e_bp2 xcore.e_bp3 xcore.e_bp4 xcore.e_bp5 xcore.e_bp6 xcore.e_bp7 xcore.e_bp8 xcore.e_bn1 xcore.e_bn2 xcore.e_bn3 xcore.e_bn4 xcore.e_bn5 xcore.e_bn6 xcore.e_bn7 xcore.e_bn8 if_p if_p if_p if_p if_n if_n if_n if_n etail elq_p elq_n )
let count = 75

* operating point
echo "core_op: operating point"
op
if ( v(tail) < 0.3 )
  echo "core_op: operating point failed"
  quit 1
end
let op_converged = 1
print op_converged
let tail_v = v(tail)
let lq_p_v = v(lq_p)
let lq_n_v = v(lq_n)
let gm_col_v = v(gm_col_p)
let mid_a_v = v(xcore.mid_a)
let upper_e_v = v(xcore.e_ap1)
let out_p_v = v(out_p)
let out_n_v = v(out_n)
let if_p_v = v(if_p)
let if_n_v = v(if_n)
let follower_col_v = v(ef_col_p)
let idd_op_ma = -1000*i(vcore)
print tail_v lq_p_v lq_n_v gm_col_v mid_a_v upper_e_v out_p_v out_n_v if_p_v if_n_v follower_col_v idd_op_ma

* save what the measurements read
save if_p if_n lo_ip lo_in lo_qp lo_qn erf_ref vcore#branch
let k = 1
while k <= count
  set device = $devices[$&k]
  save @q.{$device}.qnpn13g2[ic] {$collectors[$&k]} {$emitters[$&k]}
  let k = k + 1
end

* transient
echo "core_op: transient, 80 ns"
tran 1p 80n 10n 2p

* supply current
meas tran idd_avg avg vcore#branch from=30n to=80n
let idd_ma = -1000*idd_avg
print idd_ma

* LO amplitudes at the quad bases
let lo_i_diff = v(lo_ip) - v(lo_in)
let lo_q_diff = v(lo_qp) - v(lo_qn)
meas tran lo_i_pp pp lo_i_diff from=70n to=80n
meas tran lo_q_pp pp lo_q_diff from=70n to=80n
let lo_i_pk_mv = 500*lo_i_pp
let lo_q_pk_mv = 500*lo_q_pp
print lo_i_pk_mv lo_q_pk_mv

* conversion gain at 20 MHz
let if_diff = v(if_p) - v(if_n)
let if_cos = if_diff*cos(2*pi*20e6*time)
let if_sin = if_diff*sin(2*pi*20e6*time)
meas tran if_cos_int integ if_cos from=30n to=80n
meas tran if_sin_int integ if_sin from=30n to=80n
let if_amp = 2/50e-9*sqrt(if_cos_int^2 + if_sin_int^2)
let if_amp_mv = 1000*if_amp
let gain_db = 20*log10(if_amp/(v(erf_ref)[0]/2))
print if_amp_mv gain_db

* largest Vce while Ic exceeds 10 uA
* Entries 1 to 72 are the core, by group (gm 1-8, dump 9-16, lower quad 17-32,
* upper quad 33-64, followers 65-72), and 73 to 75 are the bench sinks.
compose vce_group values 0 0 0 0 0 0
compose first values 1 9 17 33 65 73
let vce_max_v = 0
set vce_max_device = none
let k = 1
let group = 0
while k <= count
  if ( group < 5 )
    if ( k >= first[group + 1] )
      let group = group + 1
    end
  end
  set device = $devices[$&k]
  let vce = v({$collectors[$&k]}) - v({$emitters[$&k]})
  let conducting = @q.{$device}.qnpn13g2[ic] gt 1e-5
  let vce_on = vecmax(vce*conducting)
  if ( vce_on > vce_group[group] )
    let vce_group[group] = vce_on
  end
  if ( k <= 72 )
    if ( vce_on > vce_max_v )
      let vce_max_v = vce_on
      set vce_max_device = $device
    end
  end
  let k = k + 1
end
let vce_gm_v = vce_group[0]
let vce_dump_v = vce_group[1]
let vce_lower_v = vce_group[2]
let vce_upper_v = vce_group[3]
let vce_follower_v = vce_group[4]
let vce_sink_v = vce_group[5]
print vce_gm_v vce_dump_v vce_lower_v vce_upper_v vce_follower_v vce_sink_v
print vce_max_v
echo "vce_max_device: $vce_max_device"
.endc
.end
