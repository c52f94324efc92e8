* if_buffer: emitter-follower pair from the quad collectors into 100 ohm differential

.subckt if_buffer in_p in_n out_p out_n ib vcc vss

* followers
* nx 16 at 5 mA (0.31 mA per emitter): nx 8 reads 0.82 at 10 MHz, below the 0.85 gain
* target, because of the knee current (ikf) and self-heating
xq_p col in_p out_p vss npn13G2 Nx=16
* nx 16, as xq_p
xq_n col in_n out_n vss npn13G2 Nx=16

* collector resistor, shared by both followers
* the differential signal current only moves between the two collectors, so the drop keeps
* its dc value on the signal troughs where vce peaks (1.26 V at -40 C and 3.6 V)
* 22 ohm, 0.17 V at -40 C and 0.32 V at 125 C; 20 um wide for 13 mA
xr_col vcc col vss rppd w=20e-6 l=1.4e-6

* reference and turn-around mirror
* 100 uA in two 4 um fingers at minimum length, the unit of the if-node sources
* junction areas of a two-finger unit with its drain shared between the fingers
xm_ref ib ib vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
* 1:1 with xm_ref
xm_turn gate ib vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
* 100 uA in two 4 um fingers, the unit of the sinks
xm_diode gate gate vss vss sg13_hv_nmos w=8e-6 l=1e-6 ng=2 as=2.4e-12 ad=2.4e-12 ps=16.6e-6 pd=16.6e-6

* quad current sources at the inputs
* 11 x xm_ref: 1.1 mA a side, the quad current that the 640 ohm loads do not carry
* short units, because their drains load the if node: 33 fF a side, against 111 fF
* for 20 um by 1 um units at the same vdsat
xm_feed_p in_p ib vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 m=11 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xm_feed_n in_n ib vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 m=11 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6

* follower sinks
* 50 x xm_diode: 5 mA at 27 C, ptat with ib, so re stays near 5 ohm at every temperature
xm_sink_p out_p gate vss vss sg13_hv_nmos w=400e-6 l=1e-6 ng=100 as=1.2e-10 ad=1.2e-10 ps=800.6e-6 pd=800.6e-6
* 50 x xm_diode
xm_sink_n out_n gate vss vss sg13_hv_nmos w=400e-6 l=1e-6 ng=100 as=1.2e-10 ad=1.2e-10 ps=800.6e-6 pd=800.6e-6

* wire-load estimates
cw_in_p in_p vss 2f
cw_in_n in_n vss 2f
cw_out_p out_p vss 2f
cw_out_n out_n vss 2f
cw_ib ib vss 2f
cw_col col vss 2f
cw_gate gate vss 2f

.ends if_buffer
