* micromixer rf stage with diode-connected mirror branch

.subckt rf_stage rf a b ib vbl hold off off_ab vcc vss

* input and split node x
xrin rf x vss rppd w=10e-6 l=0.6e-6
* 22.6 ohm port resistor, x sits near 30 ohm

* q1, q3 and q4 are four nx = 1 units each, every unit with its own emitter resistor.
* the kit draws one area factor per instance, so four units average their mismatch
* as a four-emitter device does in silicon, and no two units sit in parallel.

* common-base branch to a
xq1a a vb e1a vss npn13G2 Nx=1
xq1b a vb e1b vss npn13G2 Nx=1
xq1c a vb e1c vss npn13G2 Nx=1
xq1d a vb e1d vss npn13G2 Nx=1
* 0.75 mA a unit, ft near 270 ghz at 27 c
xre1a x e1a vss rppd w=2.5e-6 l=1.6245e-6
xre1b x e1b vss rppd w=2.5e-6 l=1.6245e-6
xre1c x e1c vss rppd w=2.5e-6 l=1.6245e-6
xre1d x e1d vss rppd w=2.5e-6 l=1.6245e-6
* 199 ohm a unit, the 208 ohm of q3 and q4 less the trim that centres the branch balance
xcb1a e1a vss cap_cmim w=2e-6 l=2e-6
xcb1b e1b vss cap_cmim w=2e-6 l=2e-6
xcb1c e1c vss cap_cmim w=2e-6 l=2e-6
xcb1d e1d vss cap_cmim w=2e-6 l=2e-6
* 6 fF a unit delays q1 by the part of the mirror branch lag that grows as ft falls

* mirror branch to b
xq3a x x e3a vss npn13G2 Nx=1
xq3b x x e3b vss npn13G2 Nx=1
xq3c x x e3c vss npn13G2 Nx=1
xq3d x x e3d vss npn13G2 Nx=1
xre3a e3a vss vss rppd w=2.5e-6 l=1.73e-6
xre3b e3b vss vss rppd w=2.5e-6 l=1.73e-6
xre3c e3c vss vss rppd w=2.5e-6 l=1.73e-6
xre3d e3d vss vss rppd w=2.5e-6 l=1.73e-6
xq4a c4 x e4a vss npn13G2 Nx=1
xq4b c4 x e4b vss npn13G2 Nx=1
xq4c c4 x e4c vss npn13G2 Nx=1
xq4d c4 x e4d vss npn13G2 Nx=1
xre4a e4a vss vss rppd w=2.5e-6 l=1.73e-6
xre4b e4b vss vss rppd w=2.5e-6 l=1.73e-6
xre4c e4c vss vss rppd w=2.5e-6 l=1.73e-6
xre4d e4d vss vss rppd w=2.5e-6 l=1.73e-6
* 208 ohm a unit, 6 vt
xce4a e4a vss cap_cmim w=1.266e-6 l=1.266e-6
xce4b e4b vss cap_cmim w=1.266e-6 l=1.266e-6
xce4c e4c vss cap_cmim w=1.266e-6 l=1.266e-6
xce4d e4d vss cap_cmim w=1.266e-6 l=1.266e-6
* 2.4 fF a unit leads q4 by the part of the lag that stays put over the corners. the delay on
* q1 alone took 0.2 dB more of q1's current at fast_cold and 0.9 dB at slow_hot
xq6a b b c4 vss npn13G2 Nx=1
xq6b b b c4 vss npn13G2 Nx=1
xq6c b b c4 vss npn13G2 Nx=1
xq6d b b c4 vss npn13G2 Nx=1
* diode keeps q4 a vbe further from avalanche. four units, since its area mismatch
* moves the substrate and diffusion capacitance at b

* q1 base from a replica stack at unit density
xqr1 vb vb er1 vss npn13G2 Nx=1
xrr1 er1 xr vss rppd w=2.5e-6 l=1.73e-6
xqr3 xr xr er3 vss npn13G2 Nx=1
xrr3 er3 vss vss rppd w=2.5e-6 l=1.73e-6
* one unit of each branch at 0.75 mA
xcvb vb vss cap_cmim w=30e-6 l=30e-6
* 1.35 pF, 1.5 ohm at 77 ghz keeps q1 common-base

* pmos reference and sources from ib
* 5 um by 1 um fingers hold the copies to about 2 % sigma, since the quad current
* is the replica copy less the bleed copy
xmref ib ib vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 ng=4 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6
xmrep vb ib vcc vcc sg13_hv_pmos w=150e-6 l=1e-6 ng=30 as=45e-12 ad=45e-12 ps=300.6e-6 pd=300.6e-6
* 0.75 mA into the replica, 30 fingers against 4
* bleeds from their own gate line, twelve times the reference of bias_ptat. they take q1's
* current less a flat 1.5 mA, so the quad current stays flat and the if-node sources carry
* about 0.7 mA at every temperature
xmbla bla vbl vcc vcc sg13_hv_pmos w=240e-6 l=1e-6 ng=48 as=72e-12 ad=72e-12 ps=480.6e-6 pd=480.6e-6
xmblb blb vbl vcc vcc sg13_hv_pmos w=240e-6 l=1e-6 ng=48 as=72e-12 ad=72e-12 ps=480.6e-6 pd=480.6e-6
* 1.6 mA at 27 c, 0.8 mA at slow_cold, 2.1 mA at slow_hot
xrbla bla a vss rppd w=1e-6 l=0.9e-6
xrblb blb b vss rppd w=1e-6 l=0.9e-6
* 300 ohm hides the pmos drain capacitance from a and b

* power-down holds of a and b, at the quad's base level (hold), gates on off_ab
xmpda bla off_ab hold vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmpdb blb off_ab hold vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
* a few kohm: on a fast supply edge the bleeds' drains pull a and b up with vcc, and while the rf
* stage's first current flows with the quad still off these hold a and b near vqb
xmpdvb vb off vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
* 0.3 ma at 1.8 v (slow_hot) takes xcvb to 0.1 v in 12 ns
xrpdx x xpd vss rppd w=0.5e-6 l=19.5e-6
xmpdx xpd off vss vss sg13_hv_nmos w=0.5e-6 l=0.45e-6 ng=1 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
* 10 kohm keeps the switch's drain off the split node
xmpdxr xr off vss vss sg13_hv_nmos w=0.5e-6 l=0.45e-6 ng=1 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
* small, since xr carries only leakage once vb is down

.ends rf_stage
