bhamix switching core on an ideal LO
.include ../ip/core.spice
.include ../ip/gm.spice
.include ../ip/if_out.spice
.include ../ip/bias.spice
.include ../ip/ind_q10.spice
.include ../ip/supply_switch.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* RF level, -30 dBm available from 100 ohm is 28.28 mV peak EMF
.param rf_emf=28.28m

* LO at the quad bases, peak differential
* The amplitudes are the fundamentals that the LO chain delivers to the extracted core at tt
* (signoff sim signoff/bhamix.toml lo_phase --corner tt --at flo=2.62e9).
.param flo=2.62e9
.param lo_i_amp=352m
.param lo_q_amp=391m
.csparam flo={flo}

* macro without its LO chain
* Instance names follow ip/bhamix.spice, so the probe lists of the whole-circuit benches name
* every npn here.
.subckt core_op_dut vcc vss vddl rf_p rf_n if_p if_n pd lo_only readout ibias_out
+ drive_ip drive_im drive_qp drive_qn

* switching core on its switched supply
xcore vcc_core vss base_p base_n le_p le_n gm_col_p gm_col_n lq_p lq_n lo_ip lo_im lo_qp lo_qn
+ out_p out_n ef_col_p ef_col_n if_p if_n core
xgm vcc_core vss rf_p rf_n base_p base_n gm_col_p gm_col_n lq_p lq_n vgm vdump tail gm
xif_out vcc_core vss out_p out_n ef_col_p ef_col_n if_p if_n en_h if_out
xle_p le_p tail ind_q10 l=1n
xle_n le_n tail ind_q10 l=1n

* bias and modes
xbias vcc vss vddl pd lo_only readout ibias_out tail lq_p lq_n i_lo vlq vlo_bias vuq vgm vdump en_h hdr_off_h hold_h hold_l bias
xsw_core vcc vss hdr_off_h vcc_core supply_switch w=1200u fingers=60

* hold the LO pair sink
* With no LO pair on it the sink would saturate and pull the mirror line. The source holds it
* where the LO pair holds it in the macro's operating point at tt, and keeps its current out of idd.
vi_lo i_lo vss 0.71

* couple the LO into the quad bases
* At 30 pF the coupling loses 0.3 to 0.4 % of the LO to the base load and the 359 ohm Q bias.
clo_ip drive_ip lo_ip 30p
clo_im drive_im lo_im 30p
clo_qp drive_qp lo_qp 30p
clo_qn drive_qn lo_qn 30p

* bias the quad bases through the splitter's DC paths
xrx_ip vlq x_ip vss rppd w=1u l=19.2u
xri_ip x_ip lo_ip vss rppd w=2u l=4.40u
xrx_im vlq x_im vss rppd w=1u l=19.2u
xri_im x_im lo_im vss rppd w=2u l=4.40u
xrq_qp lo_qp vuq vss rppd w=2u l=2.5u
xrq_qn lo_qn vuq vss rppd w=2u l=2.5u

* supply decoupling and damping, as on the macro
xdec_vcc1 vcc vss cap_cmim w=50u l=50u
xdec_vcc2 vcc vss cap_cmim w=50u l=50u
xdec_vcc3 vcc vss cap_cmim w=50u l=50u
xdec_vcc4 vcc vss cap_cmim w=50u l=50u
xdamp_vcc1 vcc dvcc1 cap_cmim w=50u l=50u
xdamp_vcc2 vcc dvcc2 cap_cmim w=50u l=50u
xdamp_vcc3 vcc dvcc3 cap_cmim w=50u l=50u
xdamp_vcc4 vcc dvcc4 cap_cmim w=50u l=50u
xrdamp_vcc1 dvcc1 vss vss rppd w=10u l=2.25u b=0
xrdamp_vcc2 dvcc2 vss vss rppd w=10u l=2.25u b=0
xrdamp_vcc3 dvcc3 vss vss rppd w=10u l=2.25u b=0
xrdamp_vcc4 dvcc4 vss vss rppd w=10u l=2.25u b=0
xdec_vddl vddl dvddl cap_cmim w=30u l=30u
xrdec_vddl dvddl vss vss rppd w=4u l=0.5u b=0
xdec_core1 vcc_core vss cap_cmim w=50u l=50u
xdec_core2 vcc_core vss cap_cmim w=50u l=50u

.ends core_op_dut

* surroundings
* The LO is 2.62 GHz against 5.26 GHz of RF, so the IF is 20 MHz and one IF period takes 50 ns.
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf={rf_emf} frf=5.26e9
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

* drive the quads in quadrature, Q leading I as the splitter does
* Every source starts from zero, so the coupling capacitors keep the charge of the operating
* point. The I sources therefore start a quarter period late in place of a 90 degree phase.
vdrive_qp drive_qp vss sin(0 {lo_q_amp/2} {flo} 100p)
vdrive_qn drive_qn vss sin(0 {-lo_q_amp/2} {flo} 100p)
vdrive_ip drive_ip vss sin(0 {lo_i_amp/2} {flo} {100p + 0.25/flo})
vdrive_im drive_im vss sin(0 {-lo_i_amp/2} {flo} {100p + 0.25/flo})

xdut vcc vss vddl rf_p rf_n if_p if_n pd lo_only readout ibias_out drive_ip drive_im drive_qp drive_qn
+ core_op_dut

.save v(if_p) v(if_n) i(v.xsup.vboard_vcc) i(v.xsup.vboard_vcclo) v(xrf.src_p) v(xrf.src_n)
.save v(xdut.lo_ip) v(xdut.lo_im) v(xdut.lo_qp) v(xdut.lo_qn)

.control
set num_threads=1
set filetype=binary

* settle 30 ns, then keep one whole IF period and a little more
* The first point kept lies a step after tstart, so a record from exactly 30 ns would fall
* short of the 50 ns window that the post script takes from its end.
echo "core_op: transient to 80 ns"
tran 5p 80n 28n 5p
write core_op.raw

* resample the IF period
* linearize puts the record on a uniform 5 ps grid. Means over the 10000 points from 30 ns
* give the levels and the LO fundamental, and the window holds exactly 131 LO periods.
echo "core_op: LO and operating levels over 30 to 80 ns"
let lo_i = v(xdut.lo_ip) - v(xdut.lo_im)
let lo_q = v(xdut.lo_qp) - v(xdut.lo_qn)
let lo_i_common = (v(xdut.lo_ip) + v(xdut.lo_im))/2
let lo_q_common = (v(xdut.lo_qp) + v(xdut.lo_qn))/2
let tail = v(xdut.tail)
let lq = (v(xdut.lq_p) + v(xdut.lq_n))/2
let mid = (v(xdut.xcore.mid_a) + v(xdut.xcore.mid_b))/2
let out = (v(xdut.out_p) + v(xdut.out_n))/2
let if_common = (v(if_p) + v(if_n))/2
linearize lo_i lo_q lo_i_common lo_q_common tail lq mid out if_common
let in_window = (time gt 29.9975n)*(time lt 79.9975n)
let share = mean(in_window)

* LO fundamental at the quad bases
let lo_i_mv = 2000/share*sqrt(mean(in_window*lo_i*cos(2*pi*flo*time))^2 + mean(in_window*lo_i*sin(2*pi*flo*time))^2)
let lo_q_mv = 2000/share*sqrt(mean(in_window*lo_q*cos(2*pi*flo*time))^2 + mean(in_window*lo_q*sin(2*pi*flo*time))^2)
print lo_i_mv lo_q_mv

* operating levels, both sides together
let lo_i_v = mean(in_window*lo_i_common)/share
let lo_q_v = mean(in_window*lo_q_common)/share
let tail_v = mean(in_window*tail)/share
let lq_v = mean(in_window*lq)/share
let mid_v = mean(in_window*mid)/share
let out_v = mean(in_window*out)/share
let if_v = mean(in_window*if_common)/share
print lo_i_v lo_q_v tail_v lq_v mid_v out_v if_v
.endc
.end
