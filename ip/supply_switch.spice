* switched load supply
.subckt supply_switch vin vss off_h vout w=1200u fingers=60

* header and discharge
* The header takes the full load current, so it is sized for about 50 mV at ss, 85 C and 3.0 V.
xm_header vout off_h vin vin sg13_hv_pmos w={w} l=0.45u ng={fingers}
+ as={w/fingers*(0.68u+(fingers-2)/2*0.38u)} ad={w/2*0.38u} ps={2*(w/fingers*(fingers/2+1)+0.68u+(fingers-2)/2*0.38u)} pd={(w/fingers+0.38u)*fingers}
xm_discharge vout off_h vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=2.6p ps=15u pd=11u $ empties the rail in power-down

.ends supply_switch
