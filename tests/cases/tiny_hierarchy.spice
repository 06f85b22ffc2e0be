tiny hierarchy for the npn walker
.subckt pair vcc out in tail
xq1 out in tail 0 npn13G2 Nx=1
xr1 vcc out 0 rppd w=1u l=4u
+ b=0
.ends pair
.subckt top vcc a b
xleft vcc a b mid pair
xright vcc b a mid pair
xq3 mid mid 0 0 npn13G2 $ tail diode
.ends top
xdut vcc a b top
.end
