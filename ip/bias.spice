* Bias and mode control

.include level_shifter.spice
.include sequencer.spice

.subckt bias vcc vss vddl pd lo_only readout ibias_out tail lq_p lq_n i_lo vlq vlo_bias vuq vgm vdump en_h hdr_off_h hold_h hold_l

* mode lines to vcc level
xls_pd vcc vss vddl pd pd_h level_shifter
xls_lo vcc vss vddl lo_only lo_h level_shifter
xls_rd vcc vss vddl readout rd_h level_shifter

* gm control gates
xmn_nor_lo gm_on_h lo_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_nor_pd gm_on_h pd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_nor_lo nor_mid lo_h vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_nor_pd gm_on_h pd_h nor_mid vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_gmoff gm_off_h gm_on_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_gmoff gm_off_h gm_on_h vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_rdl rd_l rd_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_rdl rd_l rd_h vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

* power-down sequence
xseq vcc vss pd_h pd_d1 sinks_off_h en_h hdr_off_h hold_h hold_l sequencer

* reference, (vcc - 2 Vbe) over xr_ref plus xr_eref, 240 uA at tt
xmp_ref ref_top sinks_off_h vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 as=12p ad=12p ps=50u pd=50u $ about 130 ohm, 2% of R_REF
xr_ref ref_top ref_x vss rppd w=1u l=22.1u b=0 $ 5.8 k, sets the reference with R_EREF
xq_refd ref_x ref_x mirror vss npn13G2 Nx=1 $ second Vbe of the stack
xq_ref mirror mirror ref_e vss npn13G2 Nx=3 $ 80 uA per Nx, the density of every mirror unit
xr_eref ref_e vss vss rppd w=6u l=19u b=0 $ 830 ohm, 200 mV at 240 uA

* mirror line
* No beta helper: about 15 uA of sink base current against 240 uA costs some 6% of every
* current, and a helper on its own resistor would see high Vce while the reference starts.
xc_mirror mirror vss cap_cmim w=20u l=20u $ 0.6 pF

* tail sink, 4.0 mA, five units matched to the readout copy
xq_tail1 tail mirror tail_e1 vss npn13G2 Nx=10 $ 0.8 mA, 80 uA per Nx
xq_tail2 tail mirror tail_e2 vss npn13G2 Nx=10
xq_tail3 tail mirror tail_e3 vss npn13G2 Nx=10
xq_tail4 tail mirror tail_e4 vss npn13G2 Nx=10
xq_tail5 tail mirror tail_e5 vss npn13G2 Nx=10
xr_tail1 tail_e1 vss vss rppd w=20u l=19u b=0 $ 250 ohm, 200 mV, same length as the copy resistor
xr_tail2 tail_e2 vss vss rppd w=20u l=19u b=0
xr_tail3 tail_e3 vss vss rppd w=20u l=19u b=0
xr_tail4 tail_e4 vss vss rppd w=20u l=19u b=0
xr_tail5 tail_e5 vss vss rppd w=20u l=19u b=0

* readout copy, 1:50 of the tail
xq_copy copy_c copy_b copy_e vss npn13G2 Nx=1 $ 80 uA, one tenth of a tail unit
xr_copy copy_e vss vss rppd w=2u l=19u b=0 $ 2.5 k, one tenth the width of a tail resistor
xmn_rd ibias_out rd_h copy_c vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

* Switch the copy at its base, not at its collector.
* A starved collector would pull 80 uA of base current from the mirror line and shift every sink.
xmn_copy_on copy_b rd_h mirror vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u $ carries 0.1 uA of base current
xmn_copy_off copy_b rd_l vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* lower-quad sinks, 2.25 mA each
* Each sink must exceed half the tail, the most RF current that the coupling capacitors can
* push out of its node, or that quad side cuts off, the gain compresses and the lower-quad Vce jumps.
xq_lqp1 lq_p mirror lqp_e1 vss npn13G2 Nx=10 $ 1.125 mA, 9 mV more Vbe at 112 uA per Nx
xq_lqp2 lq_p mirror lqp_e2 vss npn13G2 Nx=10
xr_lqp1 lqp_e1 vss vss rppd w=29.4u l=19u b=0 $ 170 ohm, 191 mV
xr_lqp2 lqp_e2 vss vss rppd w=29.4u l=19u b=0
xq_lqn1 lq_n mirror lqn_e1 vss npn13G2 Nx=10
xq_lqn2 lq_n mirror lqn_e2 vss npn13G2 Nx=10
xr_lqn1 lqn_e1 vss vss rppd w=29.4u l=19u b=0
xr_lqn2 lqn_e2 vss vss rppd w=29.4u l=19u b=0

* LO pair sink, 1.5 mA
xq_ilo1 i_lo mirror ilo_e1 vss npn13G2 Nx=10 $ 0.75 mA
xq_ilo2 i_lo mirror ilo_e2 vss npn13G2 Nx=10
xr_ilo1 ilo_e1 vss vss rppd w=18.75u l=19u b=0 $ 265 ohm, 200 mV
xr_ilo2 ilo_e2 vss vss rppd w=18.75u l=19u b=0

* upper-quad level, vcc - 0.685 V x s
* The drop splits the supply so that the upper quad keeps 0.3 V of Vce under the IF swing at
* 3.6 V and 85 C, and the lower quad under the LO and RF swing at 3.0 V and -40 C.
xmp_uq uq_top pd_d1 vcc vcc sg13_hv_pmos w=40u l=0.45u ng=8 as=12p ad=12p ps=50u pd=50u $ 30 mV, taken out of R_UQ
xr_uq uq_top vuq vss rppd w=1u l=10.25u b=0 $ 2.73 k, 0.685 V at 240 uA with the switch
xr_uqx vuq uq_c vss rppd w=1u l=24.95u b=0 $ 6.5 k, drops the sink node to about 1.1 V
* 6.9 k left xq_uq 0.33 V at fast_hot with the LO running, and 4 of 30 mismatch samples under 0.3 V.
xq_uq uq_c mirror uq_e vss npn13G2 Nx=3 $ 240 uA, Vce about 0.45 V at fast_hot and 1.15 V at slow_cold
xr_euq uq_e vss vss rppd w=6u l=19u b=0 $ 830 ohm, 200 mV
xc_vuq vuq vss cap_cmim w=30u l=30u $ 1.35 pF

* lower-quad level, two Vbe at 250 uA (1.63 V at tt)
* The 0.75 V above one Vbe is itself a diode Vbe, so it moves about 50 mV over temperature
* but follows neither vcc nor the resistor corner.
xmp_lq lq_top sinks_off_h vcc vcc sg13_hv_pmos w=20u l=0.45u ng=4 as=6p ad=6p ps=26u pd=26u
xr_lqf lq_top vlo_bias vss rppd w=1u l=17.04u b=0 $ 4.48 k, 365 uA at tt, 250 uA of it in the diodes
xr_lqt vlo_bias vlq vss rppd w=4u l=1.6u b=0 $ 120 ohm, LO pair bias 44 mV x s higher, keeps its sink at 0.3 V
xq_lqd1 vlq vlq lq_mid vss npn13G2 Nx=1 $ 250 uA, Vbe 0.82 V
xq_lqd2 lq_mid lq_mid vss vss npn13G2 Nx=1
xc_vlq vlq vss cap_cmim w=30u l=30u $ 1.35 pF

* dump level, 0.2 V below vlq
xr_dt vlq vdump vss rppd w=1u l=7.5u b=0 $ 2.0 k
xr_db vdump vss vss rppd w=1u l=56u b=0 $ 14.5 k, 100 uA divider
xc_vdump vdump vss cap_cmim w=20u l=20u $ 0.6 pF

* gm level, vlq through a transmission gate
xmn_gm vgm gm_on_h vlq vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmp_gm vgm gm_off_h vlq vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmn_gmoff_pull vgm gm_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xc_vgm vgm vss cap_cmim w=20u l=20u $ 0.6 pF

* power-down base holds
xmn_pd_mirror mirror sinks_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_pd_refx ref_x sinks_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_pd_vlq vlq sinks_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_pd_mid lq_mid sinks_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_pd_vdump vdump sinks_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* hold the gm and LO pair tails at vss
* Left floating, they drift to some -0.3 V, and a running LO then lifts the LO pair to 0.47 V of Vbe.
xmn_pd_tail tail sinks_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_pd_ilo i_lo sinks_off_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
* Pull vuq to vss, not vcc. Upper-quad bases at vcc would leave their floating emitters
* at a leakage-set Vbe close to 0.3 V.
xmn_pd_vuq vuq pd_d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xc_en_h en_h vss cap_cmim w=10u l=10u $ 0.15 pF

* wire estimates
cw_tail tail vss 50f $ wire estimate
cw_lq_p lq_p vss 30f $ wire estimate
cw_lq_n lq_n vss 30f $ wire estimate
cw_i_lo i_lo vss 50f $ wire estimate
cw_vlq vlq vss 50f $ wire estimate
cw_vuq vuq vss 50f $ wire estimate
cw_en_h en_h vss 50f $ wire estimate

.ends bias
