* flat core as the extraction writes it, with a bench around it
.subckt core rf a b lo_p lo_n if_p if_n ib vqb vcc vss
Xrf_xq1a a xrf_vb xrf_e1a vss npn13g2 nx=1
X23 xrf_x xrf_e1a vss rppd l=1.6u w=2.5u b=0
Xquad_xqa1 if_p lo_p a vss npn13g2 nx=2
X40 vcc if_p vss rppd l=4.65u w=2u b=0
X41 vqb lo_p vss rppd l=3.58u w=1u b=0
Cw0 a b 1e-16
.ends core
xcore rf a b lo_p lo_n if_p if_n ib vqb vcc 0 core
