* switching core, drawn by layout/core.py, typed out by ip/core.py
.subckt core vcc vss base_p base_n le_p le_n col_p col_n lq_p lq_n lo_ip lo_in lo_qp lo_qn out_p out_n ef_col_p ef_col_n if_p if_n

* transconductor pair, four units a side
xgm_p1 col_p base_p le_p vss npn13G2 Nx=1  $ 0.5 mA a unit, Vbe 0.845 V, fT 245 GHz
xgm_p2 col_p base_p le_p vss npn13G2 Nx=1
xgm_p3 col_p base_p le_p vss npn13G2 Nx=1
xgm_p4 col_p base_p le_p vss npn13G2 Nx=1
xgm_n1 col_n base_n le_n vss npn13G2 Nx=1
xgm_n2 col_n base_n le_n vss npn13G2 Nx=1
xgm_n3 col_n base_n le_n vss npn13G2 Nx=1
xgm_n4 col_n base_n le_n vss npn13G2 Nx=1

* lower quad on LO I, four units a device
xlower_a1 mid_a lo_ip lq_p vss npn13G2 Nx=1  $ 0.375 mA a unit when on, Vbe 0.83 V, fT 215 GHz
xlower_a2 mid_a lo_ip lq_p vss npn13G2 Nx=1
xlower_a3 mid_a lo_ip lq_p vss npn13G2 Nx=1
xlower_a4 mid_a lo_ip lq_p vss npn13G2 Nx=1
xlower_b1 mid_b lo_in lq_p vss npn13G2 Nx=1
xlower_b2 mid_b lo_in lq_p vss npn13G2 Nx=1
xlower_b3 mid_b lo_in lq_p vss npn13G2 Nx=1
xlower_b4 mid_b lo_in lq_p vss npn13G2 Nx=1
xlower_c1 mid_b lo_ip lq_n vss npn13G2 Nx=1
xlower_c2 mid_b lo_ip lq_n vss npn13G2 Nx=1
xlower_c3 mid_b lo_ip lq_n vss npn13G2 Nx=1
xlower_c4 mid_b lo_ip lq_n vss npn13G2 Nx=1
xlower_d1 mid_a lo_in lq_n vss npn13G2 Nx=1
xlower_d2 mid_a lo_in lq_n vss npn13G2 Nx=1
xlower_d3 mid_a lo_in lq_n vss npn13G2 Nx=1
xlower_d4 mid_a lo_in lq_n vss npn13G2 Nx=1

* upper quad on LO Q, eight units a device
* Every unit carries its own 1.2 kohm emitter resistor (150 ohm a device). This cuts the
* balanced gain of a parked quad to about 1.6, which keeps the LO-enable offset step small.
xupper_ap1 out_p lo_qp e_ap1 vss npn13G2 Nx=1  $ 0.19 mA a unit when on, Vbe 0.81 V, fT 150 GHz
xrupper_ap1 e_ap1 mid_a vss rppd w=2u l=9.04u  $ 1.2 kohm, 225 mV at full current
xupper_ap2 out_p lo_qp e_ap2 vss npn13G2 Nx=1
xrupper_ap2 e_ap2 mid_a vss rppd w=2u l=9.04u
xupper_ap3 out_p lo_qp e_ap3 vss npn13G2 Nx=1
xrupper_ap3 e_ap3 mid_a vss rppd w=2u l=9.04u
xupper_ap4 out_p lo_qp e_ap4 vss npn13G2 Nx=1
xrupper_ap4 e_ap4 mid_a vss rppd w=2u l=9.04u
xupper_ap5 out_p lo_qp e_ap5 vss npn13G2 Nx=1
xrupper_ap5 e_ap5 mid_a vss rppd w=2u l=9.04u
xupper_ap6 out_p lo_qp e_ap6 vss npn13G2 Nx=1
xrupper_ap6 e_ap6 mid_a vss rppd w=2u l=9.04u
xupper_ap7 out_p lo_qp e_ap7 vss npn13G2 Nx=1
xrupper_ap7 e_ap7 mid_a vss rppd w=2u l=9.04u
xupper_ap8 out_p lo_qp e_ap8 vss npn13G2 Nx=1
xrupper_ap8 e_ap8 mid_a vss rppd w=2u l=9.04u
xupper_an1 out_n lo_qn e_an1 vss npn13G2 Nx=1
xrupper_an1 e_an1 mid_a vss rppd w=2u l=9.04u
xupper_an2 out_n lo_qn e_an2 vss npn13G2 Nx=1
xrupper_an2 e_an2 mid_a vss rppd w=2u l=9.04u
xupper_an3 out_n lo_qn e_an3 vss npn13G2 Nx=1
xrupper_an3 e_an3 mid_a vss rppd w=2u l=9.04u
xupper_an4 out_n lo_qn e_an4 vss npn13G2 Nx=1
xrupper_an4 e_an4 mid_a vss rppd w=2u l=9.04u
xupper_an5 out_n lo_qn e_an5 vss npn13G2 Nx=1
xrupper_an5 e_an5 mid_a vss rppd w=2u l=9.04u
xupper_an6 out_n lo_qn e_an6 vss npn13G2 Nx=1
xrupper_an6 e_an6 mid_a vss rppd w=2u l=9.04u
xupper_an7 out_n lo_qn e_an7 vss npn13G2 Nx=1
xrupper_an7 e_an7 mid_a vss rppd w=2u l=9.04u
xupper_an8 out_n lo_qn e_an8 vss npn13G2 Nx=1
xrupper_an8 e_an8 mid_a vss rppd w=2u l=9.04u
xupper_bp1 out_n lo_qp e_bp1 vss npn13G2 Nx=1
xrupper_bp1 e_bp1 mid_b vss rppd w=2u l=9.04u
xupper_bp2 out_n lo_qp e_bp2 vss npn13G2 Nx=1
xrupper_bp2 e_bp2 mid_b vss rppd w=2u l=9.04u
xupper_bp3 out_n lo_qp e_bp3 vss npn13G2 Nx=1
xrupper_bp3 e_bp3 mid_b vss rppd w=2u l=9.04u
xupper_bp4 out_n lo_qp e_bp4 vss npn13G2 Nx=1
xrupper_bp4 e_bp4 mid_b vss rppd w=2u l=9.04u
xupper_bp5 out_n lo_qp e_bp5 vss npn13G2 Nx=1
xrupper_bp5 e_bp5 mid_b vss rppd w=2u l=9.04u
xupper_bp6 out_n lo_qp e_bp6 vss npn13G2 Nx=1
xrupper_bp6 e_bp6 mid_b vss rppd w=2u l=9.04u
xupper_bp7 out_n lo_qp e_bp7 vss npn13G2 Nx=1
xrupper_bp7 e_bp7 mid_b vss rppd w=2u l=9.04u
xupper_bp8 out_n lo_qp e_bp8 vss npn13G2 Nx=1
xrupper_bp8 e_bp8 mid_b vss rppd w=2u l=9.04u
xupper_bn1 out_p lo_qn e_bn1 vss npn13G2 Nx=1
xrupper_bn1 e_bn1 mid_b vss rppd w=2u l=9.04u
xupper_bn2 out_p lo_qn e_bn2 vss npn13G2 Nx=1
xrupper_bn2 e_bn2 mid_b vss rppd w=2u l=9.04u
xupper_bn3 out_p lo_qn e_bn3 vss npn13G2 Nx=1
xrupper_bn3 e_bn3 mid_b vss rppd w=2u l=9.04u
xupper_bn4 out_p lo_qn e_bn4 vss npn13G2 Nx=1
xrupper_bn4 e_bn4 mid_b vss rppd w=2u l=9.04u
xupper_bn5 out_p lo_qn e_bn5 vss npn13G2 Nx=1
xrupper_bn5 e_bn5 mid_b vss rppd w=2u l=9.04u
xupper_bn6 out_p lo_qn e_bn6 vss npn13G2 Nx=1
xrupper_bn6 e_bn6 mid_b vss rppd w=2u l=9.04u
xupper_bn7 out_p lo_qn e_bn7 vss npn13G2 Nx=1
xrupper_bn7 e_bn7 mid_b vss rppd w=2u l=9.04u
xupper_bn8 out_p lo_qn e_bn8 vss npn13G2 Nx=1
xrupper_bn8 e_bn8 mid_b vss rppd w=2u l=9.04u

* bypass the upper-quad degeneration for the LO
* Each MIM joins the emitters of the two units that share a tail, so it shorts the
* degeneration for the LO only. The parked quad keeps its low balanced gain at DC and IF.
xcbyp_a1 e_ap1 e_an1 cap_cmim w=18.2u l=18.2u  $ 0.5 pF, 61 ohm a side at 2.62 GHz against 1.2 kohm, corner near 130 MHz
xcbyp_a2 e_ap2 e_an2 cap_cmim w=18.2u l=18.2u
xcbyp_a3 e_ap3 e_an3 cap_cmim w=18.2u l=18.2u
xcbyp_a4 e_ap4 e_an4 cap_cmim w=18.2u l=18.2u
xcbyp_a5 e_ap5 e_an5 cap_cmim w=18.2u l=18.2u
xcbyp_a6 e_ap6 e_an6 cap_cmim w=18.2u l=18.2u
xcbyp_a7 e_ap7 e_an7 cap_cmim w=18.2u l=18.2u
xcbyp_a8 e_ap8 e_an8 cap_cmim w=18.2u l=18.2u
xcbyp_b1 e_bp1 e_bn1 cap_cmim w=18.2u l=18.2u
xcbyp_b2 e_bp2 e_bn2 cap_cmim w=18.2u l=18.2u
xcbyp_b3 e_bp3 e_bn3 cap_cmim w=18.2u l=18.2u
xcbyp_b4 e_bp4 e_bn4 cap_cmim w=18.2u l=18.2u
xcbyp_b5 e_bp5 e_bn5 cap_cmim w=18.2u l=18.2u
xcbyp_b6 e_bp6 e_bn6 cap_cmim w=18.2u l=18.2u
xcbyp_b7 e_bp7 e_bn7 cap_cmim w=18.2u l=18.2u
xcbyp_b8 e_bp8 e_bn8 cap_cmim w=18.2u l=18.2u

* load resistors, two halves a side for cross-coupling
xrl_p1 vcc out_p vss rppd w=3u l=6.71u  $ 600 ohm a half, 300 ohm and 40 um2 a side for the offset budget
xrl_p2 vcc out_p vss rppd w=3u l=6.71u
xrl_n1 vcc out_n vss rppd w=3u l=6.71u
xrl_n2 vcc out_n vss rppd w=3u l=6.71u

* IF followers, four units a side
xef_p1 ef_col_p out_p if_p vss npn13G2 Nx=1  $ 0.125 mA a unit, Vbe 0.795 V, four units for Vbe matching
xef_p2 ef_col_p out_p if_p vss npn13G2 Nx=1
xef_p3 ef_col_p out_p if_p vss npn13G2 Nx=1
xef_p4 ef_col_p out_p if_p vss npn13G2 Nx=1
xef_n1 ef_col_n out_n if_n vss npn13G2 Nx=1
xef_n2 ef_col_n out_n if_n vss npn13G2 Nx=1
xef_n3 ef_col_n out_n if_n vss npn13G2 Nx=1
xef_n4 ef_col_n out_n if_n vss npn13G2 Nx=1

.ends core
