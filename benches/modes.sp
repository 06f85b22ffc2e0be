bhamix mode walk through the test-mode register
.include ../ip/bhamix.spice
.include lib/env.spice
.include lib/npn_save.spice
.include ../build/probes/npn_save_extracted.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, RF terminated, LO silent so the steps stay long between edges
* The usual vddl wire ends unused, because vddl comes from its own source below.
xsup vcc vcclo vddl_unused vss supplies
xrf rf_p rf_n rf_source emf=0
xlo lo_in lo_source emf=0
xload if_p if_n vss if_load
vhold hold 0 1.2
rhold hold meter 100
vmeter meter ibias_out 0

* feed vddl through its own bondwire
* With vddl_absent=1 vddl stays at 0 V until 1.2 us, the tester keeps its pins low and the
* register in reset, and the run ends once the macro has had 1.2 us in normal mode.
* The absent supply is held at 0 V through 1 kohm, not by the source alone. The transient
* operating-point search lifts vss by more than 1 V at its start, and a hard 0 V on vddl then
* forward-biases every junction to vddl, so the search failed at slow_cold.
.param vddl_absent=0
vlogic board_logic 0 pwl(0 {vddl*(1 - vddl_absent)} 1.2u {vddl*(1 - vddl_absent)} 1.3u {vddl})
rlogic board_logic logic_feed {1m + 1k*vddl_absent}
xbw_logic logic_feed vddl bondwire

* time the walk
* Frames start every 1.41 us, so each mode holds 1.25 us from its load edge to the next frame.
.param first_frame=400n frame_step=1.41u
.param walk_end={first_frame + 3*frame_step + 160n + 1.25u}
.param stop={vddl_absent > 0.5 ? 2.5u : walk_end}
.param tester_level={vddl*(1 - vddl_absent)}

* send one frame, key 101101 then mode[1:0], MSB first, then the load clock
* Clock and data change 10 ns apart at 50 MHz. The sources of every frame sit at 0 V outside
* their frame and are chained in series, so one pin carries the whole walk.
.subckt tester_frame clk_in clk_out sdi_in sdi_out load_in load_out start=1u mode=0 level=1.2
.param b1={floor(mode/2)} b0={mode - 2*floor(mode/2)}
vclk clk_out clk_in pulse(0 {level} {start} 200p 200p 9.8n 20n 9)
vsdi sdi_out sdi_in pwl(0 0
+ {start-10n} 0 {start-9.8n} {level}
+ {start+10n} {level} {start+10.2n} 0
+ {start+30n} 0 {start+30.2n} {level}
+ {start+70n} {level} {start+70.2n} 0
+ {start+90n} 0 {start+90.2n} {level}
+ {start+110n} {level} {start+110.2n} {b1*level}
+ {start+130n} {b1*level} {start+130.2n} {b0*level}
+ {start+150n} {b0*level} {start+150.2n} 0)
vload load_out load_in pwl(0 0 {start+150n} 0 {start+150.2n} {level} {start+170n} {level} {start+170.2n} 0)
.ends tester_frame

* walk LO-only, readout, power-down and back to normal
xframe1 0 clk1 0 sdi1 0 load1 tester_frame start={first_frame} mode=1 level={tester_level}
xframe2 clk1 clk2 sdi1 sdi2 load1 load2 tester_frame start={first_frame + frame_step} mode=2 level={tester_level}
xframe3 clk2 clk3 sdi2 sdi3 load2 load3 tester_frame start={first_frame + 2*frame_step} mode=3 level={tester_level}
xframe4 clk3 clk4 sdi3 sdi4 load3 load4 tester_frame start={first_frame + 3*frame_step} mode=0 level={tester_level}
vreset reset 0 pwl(0 0 50n 0 50.2n {tester_level})

* drive the tester pins through 50 ohm into 1 pF
rclk clk4 tm_clk 50
rsdi sdi4 tm_sdi 50
rload load4 tm_load 50
rreset reset rst_n 50
cclk tm_clk 0 1p
csdi tm_sdi 0 1p
cload tm_load 0 1p
creset rst_n 0 1p

* run the register on d_cosim, compiled into the run folder before the transient
* The receivers use one threshold at half the logic supply, because an adc_bridge between two
* thresholds reports an unknown level that the register would take as an extra clock edge.
* tm_sdo stays a digital net. Bridged to a pin, its edge on every shift clock ended the walk
* with timestep too small at slow_cold and fast_hot.
areceive [tm_clk tm_sdi tm_load rst_n] [d_clk d_sdi d_load d_rst_n] pin_receiver
.model pin_receiver adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=50p fall_delay=50p
aregister [d_clk d_sdi d_load d_rst_n] [d_pd d_lo_only d_readout d_sdo] test_mode_register
.model test_mode_register d_cosim simulation="ivlng" sim_args=["bhamix_tm.vvp"] delay=300p
adrive [d_pd d_lo_only d_readout] [pd_in lo_only_in readout_in] line_driver
.model line_driver dac_bridge out_low=0 out_high={vddl} t_rise=200p t_fall=200p
xmode pd lo_only readout pd_in lo_only_in readout_in vddl vss mode_buffers

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save i(v.xsup.vboard_vcc) i(v.xsup.vboard_vcclo) i(vmeter) v(if_p) v(if_n) v(xdut.vgm)
+ v(tm_clk) v(tm_load) v(vddl) v(pd) v(lo_only) v(readout)
+ @q.xdut.xbias.xq_tail1.qnpn13g2[ic] @q.xdut.xbias.xq_tail2.qnpn13g2[ic] @q.xdut.xbias.xq_tail3.qnpn13g2[ic]
+ @q.xdut.xbias.xq_tail4.qnpn13g2[ic] @q.xdut.xbias.xq_tail5.qnpn13g2[ic]

* Hold the step to 0.5 ns. With 1 ns the power-down entry at fast_hot stopped with timestep too
* small, once the power-on detector drove the latch.
.tran 100p {stop} 0 0.5n

.control
set num_threads=1
set filetype=binary
* An A device makes ngspice cut trtol to 1. Keep the configuration's 20 so the walk costs what
* the other whole-circuit benches do.
set xtrtol=20
shell python3 $ROOT/benches/measure/modes_walk.py compile $ROOT/rtl/bhamix_tm.sv bhamix_tm.vvp
run
write modes.raw
.endc
.end
