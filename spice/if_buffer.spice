* if_buffer: emitter-follower pair from the quad collectors into 100 ohm differential

.subckt if_buffer in_p in_n out_p out_n ib ib_cm on off vcc vss

* followers
* nx 16 at 5 mA (0.31 mA per emitter): nx 8 reads 0.82 at 10 MHz, below the 0.85 gain
* target, because of the knee current (ikf) and self-heating
xq_p col in_p out_p vss npn13G2 Nx=16
* nx 16, as xq_p
xq_n col in_n out_n vss npn13G2 Nx=16

* collector resistor, shared by both followers
* the differential signal current only moves between the two collectors, so the drop keeps
* its dc value on the signal troughs where vce peaks (1.26 V at -40 C and 3.6 V)
* 24 ohm, 0.19 V at -40 C and 0.35 V at 125 C; 20 um wide for 13 mA
xr_col vcc col vss rppd w=20e-6 l=1.53e-6

* reference and turn-around mirror
* 100 uA in two 4 um fingers at minimum length, the unit of the if-node sources
* junction areas of a two-finger unit with its drain shared between the fingers
xm_ref ib ib vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
* 1:1 with xm_ref
xm_turn gate ib vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
* 100 uA in two 4 um fingers, the unit of the sinks
xm_diode gate gate vss vss sg13_hv_nmos w=8e-6 l=1e-6 ng=2 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6

* if-node sources, set by the common-mode loop
* short units, because their drains load the if node: 33 fF a side, against 111 fF
* for 20 um by 1 um units at the same vdsat
xm_feed_p in_p feed vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 m=14 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xm_feed_n in_n feed vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 m=14 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
* 0.75 mA a side at 27 c, the quad current that the 640 ohm loads do not carry

* common-mode sense at the follower outputs, so the if nodes see no added load
* 10 kohm across the 100 ohm load costs 0.09 dB of gain
xr_sense_p out_p sense vss rppd w=1e-6 l=19e-6
xr_sense_n out_n sense vss rppd w=1e-6 l=19e-6

* reference: the load drop wanted, less a follower vbe at lower density
* the flat ib_cm and about a third of the ptat ib through one rppd hold the drop near 0.46 V
* at -40 c and 0.49 V at 125 c, whatever the sheet resistance
xr_ref vcc ib_cm vss rppd w=1e-6 l=15.7e-6
xm_ref_ptat ib_cm gate vss vss sg13_hv_nmos w=2.4e-6 l=1e-6 ng=1 as=0.72e-12 ad=0.72e-12 ps=5.4e-6 pd=5.4e-6
xq_ref col ib_cm ref vss npn13G2 Nx=1
xm_ref_sink ref gate vss vss sg13_hv_nmos w=2e-6 l=1e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
* 30 uA through the resistor, 25 uA in the replica, a twelfth of the followers' density

* error amplifier: nmos pair, pmos mirror load, output on the reference side
xm_amp_sense amp_d sense amp_s vss sg13_hv_nmos w=10e-6 l=1e-6 ng=2 as=2.4e-12 ad=1.4e-12 ps=12.4e-6 pd=7.4e-6
xm_amp_ref amp_out ref amp_s vss sg13_hv_nmos w=10e-6 l=1e-6 ng=2 as=2.4e-12 ad=1.4e-12 ps=12.4e-6 pd=7.4e-6
xm_amp_load amp_d amp_d vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xm_amp_mirror amp_out amp_d vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xm_amp_tail amp_s gate vss vss sg13_hv_nmos w=8e-6 l=1e-6 ng=2 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6
* 100 uA tail; the load units are the feed units, so the output sits at their gate voltage
xc_amp amp_out vcc cap_cmim w=26e-6 l=26e-6
* 1 pF, dominant pole of the loop
* the loop-gain bench splits the loop across this link
xr_link amp_out feed vss rsil w=1e-6 l=0.5e-6

* follower sinks
* 50 x xm_diode: 5 mA at 27 C, ptat with ib, so re stays near 5 ohm at every temperature
xm_sink_p out_p gate vss vss sg13_hv_nmos w=400e-6 l=1e-6 ng=100 as=1.2e-10 ad=1.2e-10 ps=800.6e-6 pd=800.6e-6
* 50 x xm_diode
xm_sink_n out_n gate vss vss sg13_hv_nmos w=400e-6 l=1e-6 ng=100 as=1.2e-10 ad=1.2e-10 ps=800.6e-6 pd=800.6e-6

* power-down: sinks and loop held off, the if-node sources and the amplifier's nodes at vcc
* ref and sense go to vcc, not vss, because the replica and the followers have their bases at vcc
xmoff_gate gate off vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmoff_feed feed on vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
xmoff_amp_d amp_d on vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmoff_ref ref on vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmoff_sense sense on vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6

* wire-load estimates
cw_in_p in_p vss 2f
cw_in_n in_n vss 2f
cw_out_p out_p vss 2f
cw_out_n out_n vss 2f
cw_ib ib vss 2f
cw_col col vss 2f
cw_gate gate vss 2f
cw_feed feed vss 2f
cw_sense sense vss 2f
cw_ib_cm ib_cm vss 2f
cw_ref ref vss 2f
cw_amp_d amp_d vss 2f
cw_amp_s amp_s vss 2f
cw_amp_out amp_out vss 2f

.ends if_buffer
