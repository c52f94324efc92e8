* core, extracted by Magic
.subckt core a b g vcc vss
X0 vcc g a vcc sg13_hv_pmos ad=1p pd=6u as=2p ps=10u w=5u l=1u pre_layout=0
X1 a g vcc vcc sg13_hv_pmos ad=1p pd=6u as=2p ps=10u w=5u l=1u pre_layout=0
X2 a g vcc vcc sg13_hv_pmos ad=1p pd=6u as=2p ps=10u w=5u l=2u pre_layout=0
X3 b g vcc vcc sg13_hv_pmos ad=1p pd=6u as=2p ps=10u w=5u l=1u pre_layout=0
X4 vss vss vss vss npn13g2 nx=1
X5 a b vss vss npn13g2 nx=1
Cw0 a b 1.5e-15
.ends core
