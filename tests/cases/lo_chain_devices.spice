* LO chain devices for the measurement tests
* Every device has a collector or emitter net of its own, so each can be given its own Vce.

.subckt lo_limiter vss tail1 tail2
xq1p_a c1_a b tail1 vss npn13G2 Nx=1
xq1n_a c1_b b tail1 vss npn13G2 Nx=1
xq2p_a c2_a b tail2 vss npn13G2 Nx=1
xq2n_a c2_b b tail2 vss npn13G2 Nx=1
xqfp_a cf_a b ef_a vss npn13G2 Nx=1
xqfn_a cf_b b ef_b vss npn13G2 Nx=1
.ends lo_limiter

.subckt lo_buffer vss i_li1 i_li2 i_lq1 i_lq2
xchan_i vss i_li1 i_li2 lo_limiter
xchan_q vss i_lq1 i_lq2 lo_limiter
.ends lo_buffer

* limiter sinks, a lower-quad sink and a level diode
.subckt bias vss i_li1 i_li2 i_lq1 i_lq2
xq_li1 i_li1 mirror li1_e vss npn13G2 Nx=6
xq_li2 i_li2 mirror li2_e vss npn13G2 Nx=10
xq_lq1 i_lq1 mirror lq1_e vss npn13G2 Nx=6
xq_lq2 i_lq2 mirror lq2_e vss npn13G2 Nx=10
xq_lqp1 lq_p mirror lqp_e1 vss npn13G2 Nx=10
xq_lqd1 vlq vlq lq_mid vss npn13G2 Nx=1
.ends bias

.subckt core vss
xq_out out_p lo_qp mid_a vss npn13G2 Nx=1
.ends core

.subckt bhamix vss
xlo vss i_li1 i_li2 i_lq1 i_lq2 lo_buffer
xbias vss i_li1 i_li2 i_lq1 i_lq2 bias
xcore vss core
.ends bhamix
