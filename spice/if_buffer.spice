* if_buffer: emitter-follower pair from the quad collectors into 100 ohm differential

.subckt if_buffer in_p in_n out_p out_n ib ib_cm vl vif on off on_sink off_sink on_hdr sinks_wait vcc vss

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

* from the if stage until the sinks are well up the followers carry little, so the sense node sits on
* the reference and the amplifier's output on its mirror's diode: the if-node sources then carry
* about their own current, and the if nodes stand near their mixing level when the loop takes over.
* released on the sinks' own gate, since a loop closed over idle followers read the if nodes high
* and let them fall as the sinks came up
xm_sense_ref sense off sense_link vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
xm_sense_link sense_link sinks_up ref vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
xm_preset amp_out off preset_link vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
xm_preset_link preset_link sinks_up amp_d vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
xm_sinks_n sinks_low sink_gate vss vss sg13_hv_nmos w=1e-6 l=1e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_sinks_p sinks_low vss vcc vcc sg13_hv_pmos w=0.5e-6 l=10e-6 ng=1 as=0.15e-12 ad=0.15e-12 ps=1.6e-6 pd=1.6e-6
xm_sinks_up_n sinks_up sinks_low vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_sinks_up_p sinks_up sinks_low vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6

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
xm_sink_p out_p sink_gate vss vss sg13_hv_nmos w=400e-6 l=1e-6 ng=100 as=1.2e-10 ad=1.2e-10 ps=800.6e-6 pd=800.6e-6
* 50 x xm_diode
xm_sink_n out_n sink_gate vss vss sg13_hv_nmos w=400e-6 l=1e-6 ng=100 as=1.2e-10 ad=1.2e-10 ps=800.6e-6 pd=800.6e-6
* the sinks come up behind 20 kohm into their 2 pF of gate, once the header has the if nodes up, and
* well before the lo, whose crest adds to the followers' vce while the collector drop builds up. 5 kohm
* dipped the loop's gate line as they charged. the pass switch keeps the pull-down from robbing that
* line
xr_sink gate sink_slow vss rppd w=0.5e-6 l=38e-6
xm_sink_pass sink_slow on_sink sink_gate vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmoff_sink sink_gate off_sink vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6

* sinks_wait stays high until the sinks carry 80 % of their current, which a replica of 1.25 diode units
* on their gate reads against one unit of ib; the sequencer holds the lo off until then, since its
* crest adds to the followers' vce while the collector drop is still short
xm_settle_p settle ib vcc vcc sg13_hv_pmos w=8e-6 l=0.4e-6 ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6
xm_settle_n settle sink_gate vss vss sg13_hv_nmos w=10e-6 l=1e-6 ng=2 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6
xmoff_settle settle on vcc vcc sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_settle_inv_n settled settle vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_settle_inv_p settled settle vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xm_wait_n sinks_wait settled vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_wait_p sinks_wait settled vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6

* header of the quad's loads
* off until vqb has lifted a and b at wake-up, so that the loads' top (vl) sits at its hold level
* while the quad has no current, and off at shut-down before vqb falls. its 5 ohm takes some 10 mV
* off the loads' drop, which the loop gives to the if-node sources; 400 um cost 0.055 dB more of the
* gain at slow_hot
xm_header vl header_gate vcc vcc sg13_hv_pmos w=1000e-6 l=0.45e-6 ng=100 as=300e-12 ad=300e-12 ps=2000.6e-6 pd=2000.6e-6
* it turns off over some 100 ns, since the if nodes fall with it and pull the followers' emitters
* down through their base-emitter capacitance, and no slower, since it must be off before vqb falls.
* the off switch is sized for this header's gate: 1.25 um, as for 400 um, left it on at fast_hot_high
* when the quad's current stopped (2.73 v on the quad), and 3.2 um let the followers reach 1.50 v at
* slow_cold; 1.8 to 2.6 um read 1.47 to 1.48 v there and 1.42 v at fast_hot_high (stress bench)
xm_header_off header_gate on_hdr vcc vcc sg13_hv_pmos w=2.2e-6 l=2e-6 ng=1 as=0.66e-12 ad=0.66e-12 ps=4.8e-6 pd=4.8e-6
xr_header header_gate header_slow vss rhigh w=0.5e-6 l=5e-6
xm_header_on header_slow on_hdr vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6

* power-down: sinks and loop held off, the if-node sources and the amplifier's nodes at vcc. the
* sources go with the header, so that at shut-down they do not lift the if nodes as the quad's current
* falls
* ref goes to vcc, because the replica has its base at vcc. sense, and through its resistors the
* follower outputs, go to vif, above the follower bases on vl, so the followers neither stand at
* vcc less vl nor take a large reverse vbe
xmoff_gate gate off vss vss sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmoff_feed feed on_hdr vcc vcc sg13_hv_pmos w=4e-6 l=0.45e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
xmoff_amp_d amp_d on vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmoff_ref ref on vcc vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
xmoff_sense sense on vif vcc sg13_hv_pmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6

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
cw_sink_gate sink_gate vss 2f
cw_sink_slow sink_slow vss 2f
cw_sense_link sense_link vss 2f
cw_preset_link preset_link vss 2f
cw_sinks_low sinks_low vss 2f
cw_sinks_up sinks_up vss 2f
cw_settle settle vss 2f
cw_settled settled vss 2f
cw_header_gate header_gate vss 2f
cw_header_slow header_slow vss 2f

.ends if_buffer
