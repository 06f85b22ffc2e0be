LO chain phase bench

.include ip/lo_buffer.spice
.include ip/rc_cr.spice

.param flo=2.62e9
.csparam flo={flo}

* supplies
vvcc vcc 0 {vdd}
vvcclo vcclo 0 {vdd}
vvss vss 0 0

* LO source, -5 dBm available from 50 ohm
* The 1 nH bondwire carries 3.3 ohm, its Q of 10 at 5.26 GHz.
vlo lo_emf vss sin(0 0.3557 {flo})
rlo lo_emf lo_s 50
rbond lo_s lo_w 3.3
lbond lo_w lo_pin 1n

* chain under test
xbuf vcclo vss lo_pin lo_p lo_n vlq i_lo en_h vss vcclo lo_buffer
xsplit vss lo_p lo_n lo_ip lo_in lo_qp lo_qn vlq vuq rc_cr

* level vlq, one Vbe plus 0.8 V
rlq1 vcc vlq 5.6k
rlq2 vlq dlq 2.7k
xqlq dlq dlq vss vss npn13G2 Nx=1
xclq vlq vss cap_cmim w=50u l=50u

* level vuq and enable
ruq1 vcc vuq 400
ruq2 vuq vss 1.6k
xcuq vuq vss cap_cmim w=50u l=50u
ren vcc en_h 10k
xcen en_h vss cap_cmim w=20u l=20u

* current sink mirror, 1.5 mA per output
* Use rppd in the mirror so that the currents follow the resistor corner as in the bias block.
xrref vcc nref vss rppd w=2u l=11.4u $ 1.5 kohm
xqref nref nref eref vss npn13G2 Nx=4
xrref_e eref vss vss rppd w=4u l=1.8u $ 133 ohm
xqsink_lo i_lo nref esl vss npn13G2 Nx=4
xrsink_lo esl vss vss rppd w=4u l=1.8u
xqsink_a tail_a nref esa vss npn13G2 Nx=4
xrsink_a esa vss vss rppd w=4u l=1.8u
xqsink_b tail_b nref esb vss npn13G2 Nx=4
xrsink_b esb vss vss rppd w=4u l=1.8u

* lower quad load, 4 units of 0.375 mA per device
xqa1_1 up1 lo_ip tail_a vss npn13G2 Nx=1
xqa1_2 up1 lo_ip tail_a vss npn13G2 Nx=1
xqa1_3 up1 lo_ip tail_a vss npn13G2 Nx=1
xqa1_4 up1 lo_ip tail_a vss npn13G2 Nx=1
xqa2_1 up2 lo_in tail_a vss npn13G2 Nx=1
xqa2_2 up2 lo_in tail_a vss npn13G2 Nx=1
xqa2_3 up2 lo_in tail_a vss npn13G2 Nx=1
xqa2_4 up2 lo_in tail_a vss npn13G2 Nx=1
xqb1_1 up1 lo_in tail_b vss npn13G2 Nx=1
xqb1_2 up1 lo_in tail_b vss npn13G2 Nx=1
xqb1_3 up1 lo_in tail_b vss npn13G2 Nx=1
xqb1_4 up1 lo_in tail_b vss npn13G2 Nx=1
xqb2_1 up2 lo_ip tail_b vss npn13G2 Nx=1
xqb2_2 up2 lo_ip tail_b vss npn13G2 Nx=1
xqb2_3 up2 lo_ip tail_b vss npn13G2 Nx=1
xqb2_4 up2 lo_ip tail_b vss npn13G2 Nx=1

* upper quad load, 8 units and 150 ohm per device, fed by the lower quad
xqc1_1 ifp lo_qp ec1 vss npn13G2 Nx=1
xqc1_2 ifp lo_qp ec1 vss npn13G2 Nx=1
xqc1_3 ifp lo_qp ec1 vss npn13G2 Nx=1
xqc1_4 ifp lo_qp ec1 vss npn13G2 Nx=1
xqc1_5 ifp lo_qp ec1 vss npn13G2 Nx=1
xqc1_6 ifp lo_qp ec1 vss npn13G2 Nx=1
xqc1_7 ifp lo_qp ec1 vss npn13G2 Nx=1
xqc1_8 ifp lo_qp ec1 vss npn13G2 Nx=1
rec1 ec1 up1 150
xqc2_1 ifn lo_qn ec2 vss npn13G2 Nx=1
xqc2_2 ifn lo_qn ec2 vss npn13G2 Nx=1
xqc2_3 ifn lo_qn ec2 vss npn13G2 Nx=1
xqc2_4 ifn lo_qn ec2 vss npn13G2 Nx=1
xqc2_5 ifn lo_qn ec2 vss npn13G2 Nx=1
xqc2_6 ifn lo_qn ec2 vss npn13G2 Nx=1
xqc2_7 ifn lo_qn ec2 vss npn13G2 Nx=1
xqc2_8 ifn lo_qn ec2 vss npn13G2 Nx=1
rec2 ec2 up1 150
xqd1_1 ifp lo_qn ed1 vss npn13G2 Nx=1
xqd1_2 ifp lo_qn ed1 vss npn13G2 Nx=1
xqd1_3 ifp lo_qn ed1 vss npn13G2 Nx=1
xqd1_4 ifp lo_qn ed1 vss npn13G2 Nx=1
xqd1_5 ifp lo_qn ed1 vss npn13G2 Nx=1
xqd1_6 ifp lo_qn ed1 vss npn13G2 Nx=1
xqd1_7 ifp lo_qn ed1 vss npn13G2 Nx=1
xqd1_8 ifp lo_qn ed1 vss npn13G2 Nx=1
red1 ed1 up2 150
xqd2_1 ifn lo_qp ed2 vss npn13G2 Nx=1
xqd2_2 ifn lo_qp ed2 vss npn13G2 Nx=1
xqd2_3 ifn lo_qp ed2 vss npn13G2 Nx=1
xqd2_4 ifn lo_qp ed2 vss npn13G2 Nx=1
xqd2_5 ifn lo_qp ed2 vss npn13G2 Nx=1
xqd2_6 ifn lo_qp ed2 vss npn13G2 Nx=1
xqd2_7 ifn lo_qp ed2 vss npn13G2 Nx=1
xqd2_8 ifn lo_qp ed2 vss npn13G2 Nx=1
red2 ed2 up2 150

* quad collector loads
rifp vcc ifp 300
rifn vcc ifn 300

.control
set num_threads=1
option method=gear reltol=1e-4

* check the operating point
op
let op_f = v(xbuf.f)
let op_tp = v(xbuf.tp)
let op_g = v(xbuf.g)
let op_lo_p = v(lo_p)
let op_i_lo = v(i_lo)
echo "op_f_v = $&op_f"
echo "op_tp_v = $&op_tp"
echo "op_g_v = $&op_g"
echo "op_lo_p_v = $&op_lo_p"
echo "op_i_lo_v = $&op_i_lo"

* report the largest DC Vce of the chain
let dc_vce = vector(6)
let dc_vce[0] = v(xbuf.kp) - v(xbuf.dp)
let dc_vce[1] = v(xbuf.kn) - v(xbuf.dn)
let dc_vce[2] = v(xbuf.tp) - v(xbuf.kp)
let dc_vce[3] = v(xbuf.tn) - v(xbuf.kn)
let dc_vce[4] = v(xbuf.f) - v(lo_p)
let dc_vce[5] = v(xbuf.f) - v(lo_n)
let dc_vce_max = vecmax(dc_vce)
echo "vce_dc_max_v = $&dc_vce_max"

* save the quad bases and the chain devices
save lo_ip lo_in lo_qp lo_qn vcclo lo_p lo_n i_lo
save xbuf.f xbuf.tp xbuf.tn xbuf.kp xbuf.kn xbuf.dp xbuf.dn
save @q.xbuf.xqp.qnpn13g2[ic] @q.xbuf.xqn.qnpn13g2[ic]
save @q.xbuf.xqcp.qnpn13g2[ic] @q.xbuf.xqcn.qnpn13g2[ic]
save @q.xbuf.xqfp.qnpn13g2[ic] @q.xbuf.xqfn.qnpn13g2[ic]
save i(vvcclo)

* run the LO for 12 ns
tran 1p 12n 0 1p

* write the differential quad base voltages for the Fourier fit
let vi = v(lo_ip) - v(lo_in)
let vq = v(lo_qp) - v(lo_qn)
let flo_hz = vi*0 + flo
set wr_singlescale
set wr_vecnames
wrdata lo_phase.dat vi vq flo_hz

* find the largest Vce while Ic exceeds 10 uA
let vce_qp = (v(xbuf.kp) - v(xbuf.dp)) * (@q.xbuf.xqp.qnpn13g2[ic] gt 1e-5)
let vce_qn = (v(xbuf.kn) - v(xbuf.dn)) * (@q.xbuf.xqn.qnpn13g2[ic] gt 1e-5)
let vce_qcp = (v(xbuf.tp) - v(xbuf.kp)) * (@q.xbuf.xqcp.qnpn13g2[ic] gt 1e-5)
let vce_qcn = (v(xbuf.tn) - v(xbuf.kn)) * (@q.xbuf.xqcn.qnpn13g2[ic] gt 1e-5)
let vce_qfp = (v(xbuf.f) - v(lo_p)) * (@q.xbuf.xqfp.qnpn13g2[ic] gt 1e-5)
let vce_qfn = (v(xbuf.f) - v(lo_n)) * (@q.xbuf.xqfn.qnpn13g2[ic] gt 1e-5)
let vmax_qp = vecmax(vce_qp)
let vmax_qn = vecmax(vce_qn)
let vmax_qcp = vecmax(vce_qcp)
let vmax_qcn = vecmax(vce_qcn)
let vmax_qfp = vecmax(vce_qfp)
let vmax_qfn = vecmax(vce_qfn)
echo "vce_qp_v = $&vmax_qp"
echo "vce_qn_v = $&vmax_qn"
echo "vce_qcp_v = $&vmax_qcp"
echo "vce_qcn_v = $&vmax_qcn"
echo "vce_qfp_v = $&vmax_qfp"
echo "vce_qfn_v = $&vmax_qfn"
let vce_all = vmax_qp
if vmax_qn > vce_all
  let vce_all = vmax_qn
end
if vmax_qcp > vce_all
  let vce_all = vmax_qcp
end
if vmax_qcn > vce_all
  let vce_all = vmax_qcn
end
if vmax_qfp > vce_all
  let vce_all = vmax_qfp
end
if vmax_qfn > vce_all
  let vce_all = vmax_qfn
end
echo "vce_max_v = $&vce_all"

* average the vcclo current over the last 4 ns
meas tran ivcclo_avg avg i(vvcclo) from=8n to=12n
let idd_lo = -ivcclo_avg * 1000
echo "idd_vcclo_ma = $&idd_lo"
.endc

.end
