bhamix model check, whole circuit at -30 dBm
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MODEL_MACRO
.include ../lib/env.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* surroundings, as in the downconvert bench
xsup vcc vcclo vddl vss supplies
xrf rf_p rf_n rf_source emf=28.28m frf=5.26e9
xlo lo_in lo_source emf=0.3557 flo=2.62e9
xload if_p if_n vss if_load
xmode pd lo_only readout vddl vss mode_drivers
vhold hold 0 1.2
rhold hold ibias_out 100

xdut vcc vcclo vss vddl rf_p rf_n lo_in if_p if_n pd lo_only readout ibias_out bhamix

.save v(if_p) v(if_n) v(xrf.src_p) v(xrf.src_n)

.control
set num_threads=1
set filetype=binary
* settle 30 ns, then keep one whole IF period and a little more
echo "model downconvert: transient to 82 ns"
tran 5p 82n 30n 5p
write downconvert.raw
.endc
.end
