core with named and extracted-style devices for the IF-side search
.subckt core vcc vss out_p out_n ef_col_p ef_col_n if_p if_n lo_qp mid_a
xrl_p vcc out_p vss rppd w=3u l=6.71u
X12 out_n vcc vss rppd w=3u l=6.71u
X7 ef_col_p out_p if_p vss npn13g2 nx=1
xupper out_p lo_qp mid_a vss npn13G2 Nx=1
xbypass out_p vcc cap_cmim w=10u l=10u
.ends core
