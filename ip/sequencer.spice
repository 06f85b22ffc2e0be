* Power-down sequencer

.include power_on.spice

.subckt sequencer vcc vss pd_h pd_d1 sinks_off_h en_h hdr_off_h hold_h hold_l

* Leaving power-down, the sinks start first, vuq follows about 40 ns later, the switched
* load supplies 40 ns after that on a slow ramp, and the LO hold lets go 80 ns later again.
* Entering it, the hold comes on, the follower loads open and the load supplies go off at once, and the rest follows
* in reverse. Every npn then gains or loses its current with its collector held low, and
* the LO swing stays off the LO chain while its supply moves.

* stretch pd
* A pulse of any width must run the whole entry and then the whole exit, so pd_h sets a latch
* that is cleared only once every delay stage is high, pd_h is low and vcc is up.

* flag a finished delay chain
xmn_done_a done_mid1 pd_d1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_done_b done_mid2 pd_d2 done_mid1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_done_c chain_done_l pd_d3 done_mid2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_done_a chain_done_l pd_d1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_done_b chain_done_l pd_d2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_done_c chain_done_l pd_d3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* hold the latch set until vcc is up
xpor vcc vss por_h power_on

* hold pd until the chain has finished
xmn_latch_set pd_latch_l pd_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_latch_por pd_latch_l por_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_latch_keep pd_latch_l pd_latch_h keep_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_latch_busy keep_mid chain_done_l vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_latch_por por_mid por_h vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmp_latch_set latch_mid pd_h por_mid vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmp_latch_keep pd_latch_l pd_latch_h latch_mid vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmp_latch_busy pd_latch_l chain_done_l latch_mid vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmn_latch_o pd_latch_h pd_latch_l vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_latch_o pd_latch_h pd_latch_l vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

* come up latched in power-down
* Tie pd_latch_l to vss and pd_latch_h to vcc by small capacitors, so the latch starts set
* before the power-on detector has a defined output.
xc_latch_l pd_latch_l vss cap_cmim w=5u l=5u $ about 40 fF
xc_latch_h pd_latch_h vcc cap_cmim w=5u l=5u

* Return the delay capacitors to vcc, so that every stage comes up high with the supply and
* power-up starts at the end of the entry.

* delay stage 1
xr_dly1 pd_latch_h pd_rc1 vss rppd w=0.5u l=380u b=0 $ 200 kohm, with 0.3 pF about 40 ns
xc_dly1 pd_rc1 vcc cap_cmim w=14u l=14u
xmn_dly1a pd_d1b pd_rc1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_dly1a pd_d1b pd_rc1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_dly1b pd_d1 pd_d1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_dly1b pd_d1 pd_d1b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

* delay stage 2
xr_dly2 pd_d1 pd_rc2 vss rppd w=0.5u l=380u b=0
xc_dly2 pd_rc2 vcc cap_cmim w=14u l=14u
xmn_dly2a pd_d2b pd_rc2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_dly2a pd_d2b pd_rc2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_dly2b pd_d2 pd_d2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_dly2b pd_d2 pd_d2b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

* delay stage 3
* Give the hold twice the delay, because the LO pair bases settle some 40 ns after the rail.
xr_dly3 pd_d2 pd_rc3 vss rppd w=0.5u l=380u b=0
xc_dly3 pd_rc3 vcc cap_cmim w=20u l=20u $ 0.6 pF, about 80 ns
xmn_dly3a pd_d3b pd_rc3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_dly3a pd_d3b pd_rc3 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_dly3b pd_d3 pd_d3b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_dly3b pd_d3 pd_d3b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
* Pull the stage up to vcc once it has switched while stage 2 is high. The latch clears as soon
* as the stage switches, so without this the stage would start the exit half charged and the
* hold would let go before the LO pair bases have settled.
xmp_snap_a snap_mid pd_d3b vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_snap_b pd_rc3 pd_d2b snap_mid vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* turn the sinks off once pd_latch_h and its 80 ns copy are both high
xmn_and_a and_mid pd_latch_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_and_b nand_h pd_d2 and_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_and_a nand_h pd_latch_h vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_and_b nand_h pd_d2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_and_o sinks_off_h nand_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_and_o sinks_off_h nand_h vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u

* enable the follower loads while the latch is clear
* Open them as soon as pd is latched, so the IF followers carry no current while the load supply
* falls. Left on until the sinks stopped, they passed 10 uA at 1.52 V of Vce at fast_hot.
xmn_en en_h pd_latch_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u $ drives every follower switch gate
xmp_en en_h pd_latch_h vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u

* turn the load supplies off while pd_latch_h or its 80 ns copy is high
xmn_or_a nor_h pd_latch_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmn_or_b nor_h pd_d2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
xmp_or_a or_mid pd_latch_h vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmp_or_b nor_h pd_d2 or_mid vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u

* Drive the header gates up in a few ns and down slowly, so the load supplies rise over about
* 10 ns. The bias nodes, dragged down by forward base-collector junctions while the rail is
* low, then recover nearly as fast as the rail rises. The rail must be down well inside the
* 40 ns before vuq goes, so the pull-up is not made weaker.
xmn_or_o hdr_off_h nor_h vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.5p ad=0.5p ps=3u pd=3u $ weak, about 5 pF of header gate
xmp_or_o hdr_off_h nor_h vcc vcc sg13_hv_pmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u $ rail down in about 10 ns

* hold the LO chain while pd_latch_h or its 160 ns copy is high
xmn_hold_a hold_l pd_latch_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_hold_c hold_l pd_d3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_hold_a hold_mid pd_latch_h vcc vcc sg13_hv_pmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
xmp_hold_c hold_l pd_d3 hold_mid vcc sg13_hv_pmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
xmn_hold_o hold_h hold_l vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_hold_o hold_h hold_l vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

.ends sequencer
