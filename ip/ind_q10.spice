* lumped inductor, Q 10 at 5.26 GHz
.subckt ind_q10 a b l=1n
* series loss sets Q = 10 at the RF test point
lseries a mid {l}
rseries mid b {2*3.14159265*5.26e9*l/10}
.ends ind_q10
