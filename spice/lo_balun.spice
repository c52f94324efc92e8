* lo active balun with terminated single-ended input, hbt pair and emitter followers

.subckt lo_balun lo_in lo_p lo_n ib off vcc vss

* reference from ib
xmpr ib ib vcc vcc sg13_hv_pmos w=8e-6 l=1e-6 ng=2 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6
xmpm ref ib vcc vcc sg13_hv_pmos w=8e-6 l=1e-6 ng=2 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6
* 100 uA, 1:1 into the nmos reference
xmnr ref ref vss vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
* one 2 um finger, the unit of every sink below
xmoff_ref ref off vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
* holds every sink off in power-down, since ib then carries no current
xrslow ref sink_gate vss rppd w=0.5e-6 l=38e-6
* 20 kohm into the sinks' 0.9 pF of gate: the balun's currents come and go over some 20 ns, since a
* faster step of the followers kicks the quad bases through the coupling capacitors
* l = 1 um keeps the sink ratio steady against their higher vds

* pair base bias
xrbias vcc bias vss rsil w=1e-6 l=126e-6
xmbias bias sink_gate vss vss sg13_hv_nmos w=4e-6 l=1e-6 ng=2 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
* 0.88 kohm at 0.2 mA puts the bases 0.18 V below vcc at 27 C, which holds q1 under 1.47 V at fast_cold
* rsil for its +3100 ppm/K, whose drop grows as vbe falls and holds the pair's vce level over temperature
xcbias bias vss cap_cmim w=26e-6 l=26e-6
* 1 pF, ac ground for q2 and the termination

* input termination and tap
xcin lo_in input cap_cmim w=18e-6 l=18e-6
* 0.49 pF, 4 ohm at 77 GHz
xrt1 input base vss rppd w=10e-6 l=0.523e-6
xrt2 base bias vss rppd w=10e-6 l=0.908e-6
* 20 + 30 ohm termination with q1 on the tap at 0.6 of the input
* that drive limits at 0 dBm, and the 12 ohm tap keeps q1's input capacitance off the match

* pair
xq1 collector_n base emitter vss npn13G2 Nx=2
xq2 collector_p bias emitter vss npn13G2 Nx=2
* 6 mA switched, 3 mA per emitter when on, near peak ft

* tail
xltail emitter tail inductor_q15 l=800p
* 390 ohm at 77 GHz, so the emitter node leaks little common mode
xmtail tail sink_gate vss vss sg13_hv_nmos w=118e-6 l=1e-6 ng=59 as=35.4e-12 ad=35.4e-12 ps=236.6e-6 pd=236.6e-6
* 59 fingers against the reference, 6 mA flat over temperature

* peaked loads
xrl_n vcc load_n vss rppd w=10e-6 l=1.677e-6
xll_n load_n collector_n inductor_q15 l=150p
* 50 ohm and 150 pH, 0.3 V lo peak per side at 0 dBm, limited by the tail current
xrl_p vcc load_p vss rppd w=10e-6 l=2.06e-6
xll_p load_p collector_p inductor_q15 l=165p
* 60 ohm and 165 pH
* q1's miller capacitance and feedthrough make its side larger and later, so the q2 side
* gets more resistance and inductance to balance the outputs in phase and amplitude

* followers
xq3 rail_n collector_n out_n vss npn13G2 Nx=3
xq4 rail_p collector_p out_p vss npn13G2 Nx=3
* 6 mA, 2 mA per emitter, near peak ft
xrr_n vcc rail_n vss rppd w=12e-6 l=1.138e-6
xrr_p vcc rail_p vss rppd w=12e-6 l=1.138e-6
* 30 ohm takes 0.18 V off the follower vce at the cold corner
xcr_n rail_n vss cap_cmim w=15e-6 l=15e-6
xcr_p rail_p vss cap_cmim w=15e-6 l=15e-6
* 0.34 pF, ac ground for the follower collectors

* follower sinks
xlk_n out_n sink_n inductor_q15 l=80p
xlk_p out_p sink_p inductor_q15 l=80p
* 80 pH partly tunes out the capacitive line load, so the 6 mA follower does not cut off
* it also sets the lo level at the quad, 0.3 V at tt and below 0.45 V at the fast corner
xck_n sink_n vss cap_cmim w=14e-6 l=14e-6
xck_p sink_p vss cap_cmim w=14e-6 l=14e-6
* 0.3 pF, ac ground at the sink end of the inductors
xmk_n sink_n sink_gate vss vss sg13_hv_nmos w=118e-6 l=1e-6 ng=59 as=35.4e-12 ad=35.4e-12 ps=236.6e-6 pd=236.6e-6
xmk_p sink_p sink_gate vss vss sg13_hv_nmos w=118e-6 l=1e-6 ng=59 as=35.4e-12 ad=35.4e-12 ps=236.6e-6 pd=236.6e-6
* 6 mA each

* output coupling
xco_n out_n lo_n cap_cmim w=14e-6 l=14e-6
xco_p out_p lo_p cap_cmim w=14e-6 l=14e-6
* 0.3 pF, 7 ohm at 77 GHz, with the quad bases biased from vqb

* wire-load estimates
cw_ref ref vss 2f
cw_sink_gate sink_gate vss 2f
cw_bias bias vss 2f
cw_input input vss 2f
cw_base base vss 2f
cw_emitter emitter vss 2f
cw_tail tail vss 2f
cw_collector_n collector_n vss 2f
cw_collector_p collector_p vss 2f
cw_load_n load_n vss 2f
cw_load_p load_p vss 2f
cw_rail_n rail_n vss 2f
cw_rail_p rail_p vss 2f
cw_out_n out_n vss 2f
cw_out_p out_p vss 2f
cw_sink_n sink_n vss 2f
cw_sink_p sink_p vss 2f
.ends lo_balun
