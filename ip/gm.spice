* transconductor surroundings
.subckt gm vcc vss rf_p rf_n base_p base_n col_p col_n lq_p lq_n vgm vdump tail

* input coupling
xcin_p rf_p base_p cap_cmim w=44.7u l=44.7u  $ 3 pF, 10 ohm at 5.26 GHz
xcin_n rf_n base_n cap_cmim w=44.7u l=44.7u

* differential termination
* The pair alone shows about 1.4 kohm per side (fT x Le), which would double the pin voltage
* and cost 6 dB of P1dB. 300 ohm across the bases sets the pin at 1.5 times the available
* voltage, a compromise between about 9 dB of gain and a P1dB near -13.5 dBm at tt.
xrterm base_p base_n vss rppd w=2u l=2.1u  $ 300 ohm differential

* base bias from vgm
xrbias_p vgm base_p vss rppd w=1u l=19u  $ 5 kohm, 14 mV drop at 2.7 uA base current
xrbias_n vgm base_n vss rppd w=1u l=19u

* collector loads
* The collectors sit 0.1 V lower than a plain 1.5 V drop. In LO-only mode the dump devices
* see the tail 0.2 V below its normal level, and this keeps them at 1.3 V DC at 3.6 V and -40 C.
xrg_p vcc col_p vss rppd w=2u l=5.94u  $ 800 ohm, collector at vcc - 1.6 V x s
xrg_n vcc col_n vss rppd w=2u l=5.94u

* dump devices for LO-only mode
* Each side copies the gm unit count, so the tail drops by only the 0.2 V step of vdump
* when the dump devices take over.
xdump_p1 col_p vdump tail vss npn13G2 Nx=1  $ 0.5 mA a unit in LO-only mode
xdump_p2 col_p vdump tail vss npn13G2 Nx=1
xdump_p3 col_p vdump tail vss npn13G2 Nx=1
xdump_p4 col_p vdump tail vss npn13G2 Nx=1
xdump_n1 col_n vdump tail vss npn13G2 Nx=1
xdump_n2 col_n vdump tail vss npn13G2 Nx=1
xdump_n3 col_n vdump tail vss npn13G2 Nx=1
xdump_n4 col_n vdump tail vss npn13G2 Nx=1

* coupling into the lower quad
xcc_p1 lq_p col_p cap_cmim w=57.7u l=57.7u  $ 2 x 5 pF, 3 ohm against 17 ohm at 5.26 GHz
xcc_p2 lq_p col_p cap_cmim w=57.7u l=57.7u
xcc_n1 lq_n col_n cap_cmim w=57.7u l=57.7u
xcc_n2 lq_n col_n cap_cmim w=57.7u l=57.7u

.ends gm
