* Power-on detector

.subckt power_on vcc vss por_h

* The divider hangs from a diode-connected PMOS that the load mirrors, so the load current rises
* as rhigh loses resistance with temperature. With the diode and the detector near their
* zero-temperature-coefficient densities this holds the trip within 0.1 V from -40 to 85 C,
* where a load with its gate on vss let it fall by 0.6 V. The divider ratio does not depend on
* the rhigh corner, but the current does, so the trip is 0.25 to 0.35 V higher at bcs than at wcs.

* bias the divider from a diode
xmp_ref ref ref vcc vcc sg13_hv_pmos w=1u l=5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u $ 0.5 uA at the trip, Vsg near 1.1 V
xr_top ref tap vss rhigh w=0.5u l=231u b=0 $ 0.68 Mohm
xr_bot tap hys vss rhigh w=0.5u l=649u b=0 $ 1.9 Mohm, tap at 0.74 of vcc less Vsg
xr_hys hys vss vss rhigh w=0.5u l=127u b=0 $ 0.37 Mohm, switched in at release
xc_ref ref vss cap_cmim w=2u l=2u $ 6 fF
xc_tap tap vss cap_cmim w=3u l=3u $ 14 fF, with the divider's own capacitance 70 to 170 ns of release delay

* compare the tap with the mirrored load
xmn_det det tap vss vss sg13_hv_nmos w=0.5u l=10.7u ng=1 as=0.3p ad=0.3p ps=2u pd=2u $ 0.25 uA at 1 V of Vgs
xmp_load det ref vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 as=0.3p ad=0.3p ps=2u pd=2u $ half the diode current
xc_det det vcc cap_cmim w=1.5u l=1.5u $ 3 fF, lifts det with a fast supply edge

* add hysteresis at the bottom of the divider
* Opening the short raises the tap and also lowers the divider current, which weakens the load,
* so both effects help the transition. Shorting part of xr_top instead made por_h chatter,
* because the load grew at once while the tap followed through its RC.
xmn_hys hys por_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2u pd=2u $ shorts xr_hys while por_h is high

* buffer to full swing
xmn_inv1 det_l det vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2u pd=2u $ small gate load on det
xmp_inv1 det_l det vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2u pd=2u
xc_det_l det_l vss cap_cmim w=5u l=5u $ 40 fF, holds det_l low on a fast supply edge
xmn_inv2 por_h det_l vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u $ drives the latch gates
xmp_inv2 por_h det_l vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

.ends power_on
