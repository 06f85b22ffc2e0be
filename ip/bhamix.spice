* bhamix top level
.include core.spice
.include gm.spice
.include if_out.spice
.include lo_buffer.spice
.include rc_cr.spice
.include bias.spice
.include ind_q10.spice
.include supply_switch.spice

.subckt bhamix vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out

* switching core on its switched supply
xcore vcc_core vss base_p base_n le_p le_n gm_col_p gm_col_n lq_p lq_n lo_ip lo_im lo_qp lo_qn
+ out_p out_n ef_col_p ef_col_n if_p if_n core
xgm vcc_core vss rf_p rf_n base_p base_n gm_col_p gm_col_n lq_p lq_n vgm vdump tail gm
xif_out vcc_core vss out_p out_n ef_col_p ef_col_n if_p if_n en_h if_out

* degeneration, 1 nH each side sets gain and P1dB
xle_p le_p tail ind_q10 l=1n
xle_n le_n tail ind_q10 l=1n

* LO chain
xlo vcclo_sw vss lo_in lo_p lo_n vlo_bias i_lo en_h hold_h hold_l lo_buffer
xsplit vss lo_p lo_n lo_ip lo_im lo_qp lo_qn vlq vuq rc_cr

* bias and modes
xbias vcc vss vddl pd lo_only readout ibias_out tail lq_p lq_n i_lo vlq vlo_bias vuq vgm vdump en_h hdr_off_h hold_h hold_l bias

* load supplies, off in power-down
xsw_core vcc vss hdr_off_h vcc_core supply_switch w=1200u fingers=60
xsw_lo vcclo vss hdr_off_h vcclo_sw supply_switch w=800u fingers=40

* supply decoupling
* 15 pF on each analog supply puts the bondwire resonance near 0.9 GHz, well below the LO
xdec_vcc1 vcc vss cap_cmim w=50u l=50u
xdec_vcc2 vcc vss cap_cmim w=50u l=50u
xdec_vcc3 vcc vss cap_cmim w=50u l=50u
xdec_vcc4 vcc vss cap_cmim w=50u l=50u
xdec_vcclo1 vcclo vss cap_cmim w=50u l=50u
xdec_vcclo2 vcclo vss cap_cmim w=50u l=50u
xdec_vcclo3 vcclo vss cap_cmim w=50u l=50u
xdec_vcclo4 vcclo vss cap_cmim w=50u l=50u

* damp the bondwire resonance
* The supply and ground bondwires have little loss below 1 GHz, so the plain decoupling
* would resonate with Q near 40 and 660 ohm of peak impedance. A second 15 pF through
* 16 ohm holds the peak near 28 ohm.
xdamp_vcc1 vcc dvcc1 cap_cmim w=50u l=50u
xdamp_vcc2 vcc dvcc2 cap_cmim w=50u l=50u
xdamp_vcc3 vcc dvcc3 cap_cmim w=50u l=50u
xdamp_vcc4 vcc dvcc4 cap_cmim w=50u l=50u
xrdamp_vcc1 dvcc1 vss vss rppd w=10u l=2.25u b=0  $ 64 ohm
xrdamp_vcc2 dvcc2 vss vss rppd w=10u l=2.25u b=0
xrdamp_vcc3 dvcc3 vss vss rppd w=10u l=2.25u b=0
xrdamp_vcc4 dvcc4 vss vss rppd w=10u l=2.25u b=0
xdamp_vcclo1 vcclo dvcclo1 cap_cmim w=50u l=50u
xdamp_vcclo2 vcclo dvcclo2 cap_cmim w=50u l=50u
xdamp_vcclo3 vcclo dvcclo3 cap_cmim w=50u l=50u
xdamp_vcclo4 vcclo dvcclo4 cap_cmim w=50u l=50u
xrdamp_vcclo1 dvcclo1 vss vss rppd w=10u l=2.25u b=0  $ 64 ohm
xrdamp_vcclo2 dvcclo2 vss vss rppd w=10u l=2.25u b=0
xrdamp_vcclo3 dvcclo3 vss vss rppd w=10u l=2.25u b=0
xrdamp_vcclo4 dvcclo4 vss vss rppd w=10u l=2.25u b=0
xdec_vddl vddl dvddl cap_cmim w=30u l=30u
xrdec_vddl dvddl vss vss rppd w=4u l=0.5u b=0  $ about 45 ohm, damps 1.35 pF against 2 nH
xdec_core1 vcc_core vss cap_cmim w=50u l=50u
xdec_core2 vcc_core vss cap_cmim w=50u l=50u
xdec_lo1 vcclo_sw vss cap_cmim w=50u l=50u
xdec_lo2 vcclo_sw vss cap_cmim w=50u l=50u

.ends bhamix
