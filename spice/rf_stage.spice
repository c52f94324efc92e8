* micromixer rf stage with diode-connected mirror branch

.subckt rf_stage rf a b ib vcc vss

* input and split node x
xrin rf x vss rppd w=10e-6 l=0.6e-6
* 22.6 ohm port resistor, x sits near 30 ohm

* common-base branch to a
xq1 a vb e1 vss npn13G2 Nx=4
* 3 mA, 0.75 mA per emitter, ft near 270 ghz at 27 c
xre1 x e1 vss rppd w=10e-6 l=1.44e-6
* 44.4 ohm, the 52 ohm of q3 and q4 less the trim that centres the branch balance over the corners
xcbal e1 vss cap_cmim w=6e-6 l=6e-6
* 54 fF, delays q1 by the lag that cmu4 gives the mirror branch

* mirror branch to b
xq3 x x e3 vss npn13G2 Nx=4
xre3 e3 vss vss rppd w=10e-6 l=1.73e-6
xq4 c4 x e4 vss npn13G2 Nx=4
xre4 e4 vss vss rppd w=10e-6 l=1.73e-6
* 52 ohm, 6 vt: nx times the branch impedance stays above 200 ohm against the 10 % area mismatch
xq6 b b c4 vss npn13G2 Nx=4
* diode keeps q4 a vbe further from avalanche

* q1 base from a replica stack at quarter density
xqr1 vb vb er1 vss npn13G2 Nx=1
xrr1 er1 xr vss rppd w=4e-6 l=2.93e-6
xqr3 xr xr er3 vss npn13G2 Nx=1
xrr3 er3 vss vss rppd w=4e-6 l=2.93e-6
* 208 ohm, four times the signal resistors at a quarter of the current
xcvb vb vss cap_cmim w=30e-6 l=30e-6
* 1.35 pF, 1.5 ohm at 77 ghz keeps q1 common-base

* pmos reference and sources from ib
* 20 um by 1 um units hold the copies to about 2 % sigma, since the quad current
* is the replica copy less the bleed copy
xmref ib ib vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 ng=4 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6
xmrep vb ib vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 ng=4 m=7.5 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6
* 0.75 mA into the replica
xmbla bla ib vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 ng=4 m=12 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6
xmblb blb ib vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 ng=4 m=12 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6
* 1.2 mA bleeds, the quad keeps 1.8 mA a side
xrbla bla a vss rppd w=1e-6 l=0.9e-6
xrblb blb b vss rppd w=1e-6 l=0.9e-6
* 300 ohm hides the pmos drain capacitance from a and b

* wire-load estimates
cw_x x vss 2f
cw_e1 e1 vss 2f
cw_e3 e3 vss 2f
cw_e4 e4 vss 2f
cw_c4 c4 vss 2f
cw_vb vb vss 2f
cw_er1 er1 vss 2f
cw_xr xr vss 2f
cw_er3 er3 vss 2f
cw_bla bla vss 2f
cw_blb blb vss 2f
cw_a a vss 2f
cw_b b vss 2f
cw_rf rf vss 2f
.ends rf_stage
