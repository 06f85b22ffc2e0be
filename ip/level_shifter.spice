* Level shifter vddl to vcc

.subckt level_shifter vcc vss vddl in out

* input complement on vddl
xmn_inb inb in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u $ stdcell inv_1 sizes
xmp_inb inb in vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u

* cross-coupled latch
xmn_set n1 in vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u $ wide, must win over the pmos with 1.08 V of gate drive at ss and -40 C
xmn_clr n2 inb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
xmp_set n1 n2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.25p ad=0.25p ps=2u pd=2u $ weak pull-up, long channel
xmp_clr n2 n1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* Force n2 low while vddl is absent, so out is low and the macro sits in normal mode.
* The detector pmos is very weak because it conducts whenever vddl is present.
xmp_det absent vddl vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ about 1 uA at vcc - vddl = 2.3 V
xmn_det absent vddl vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmn_rst n2 absent vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* output inverter
xmn_out out n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
xmp_out out n1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

.ends level_shifter
