bhamix bias readout
.include ../ip/bhamix.spice
.include lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, readout mode, RF terminated, LO silent
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers readout_level=1
vhold hold 0 1.2
rhold hold meter 100
vmeter meter ibias_out 0

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save i(vmeter) @q.xdut.xbias.xq_tail1.qnpn13g2[ic] @q.xdut.xbias.xq_tail2.qnpn13g2[ic]
+ @q.xdut.xbias.xq_tail3.qnpn13g2[ic] @q.xdut.xbias.xq_tail4.qnpn13g2[ic] @q.xdut.xbias.xq_tail5.qnpn13g2[ic]
+ v(ibias_out)

.control
set num_threads=1
* settle from the operating point, then read the last point
tran 1n 300n
let last = length(time) - 1
let itail = @q.xdut.xbias.xq_tail1.qnpn13g2[ic] + @q.xdut.xbias.xq_tail2.qnpn13g2[ic] + @q.xdut.xbias.xq_tail3.qnpn13g2[ic] + @q.xdut.xbias.xq_tail4.qnpn13g2[ic] + @q.xdut.xbias.xq_tail5.qnpn13g2[ic]
let tail_ma = 1e3 * itail[last]
let readout_ua = 1e6 * i(vmeter)[last]
let pin_v = v(ibias_out)[last]
let error = 100 * abs(readout_ua / 1e3 - tail_ma / 50) / (tail_ma / 50)
echo "tail_ma = $&tail_ma"
echo "readout_ua = $&readout_ua"
echo "pin_v = $&pin_v"
echo "error_pct = $&error"
.endc
.end
