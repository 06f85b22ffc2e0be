* switching core
.include gm.spice
.include quads.spice
.include if_out.spice

.subckt core vcc vss rf_p rf_n le_p le_n tail lq_p lq_n lo_ip lo_in lo_qp lo_qn if_p if_n vgm vdump en_h
xgm vcc vss rf_p rf_n le_p le_n tail lq_p lq_n vgm vdump gm
xquads vss lq_p lq_n lo_ip lo_in lo_qp lo_qn out_p out_n quads
xif_out vcc vss out_p out_n if_p if_n en_h if_out

* wire loads
cw_lq_p lq_p vss 20f  $ wire estimate
cw_lq_n lq_n vss 20f  $ wire estimate
cw_lo_ip lo_ip vss 15f  $ wire estimate
cw_lo_in lo_in vss 15f  $ wire estimate
cw_lo_qp lo_qp vss 15f  $ wire estimate
cw_lo_qn lo_qn vss 15f  $ wire estimate
cw_out_p out_p vss 10f  $ wire estimate
cw_out_n out_n vss 10f  $ wire estimate
.ends core
