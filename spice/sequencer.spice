* wake-up sequencer: one ramp lets the rf stage's current go slowly, then vqb and the if stage; a second
* ramp then lets go the if load header, the follower sinks and the lo

.subckt sequencer ib_seq on_en off_en sinks_wait on off on_if off_if on_hdr on_sink off_sink soft on_lo off_lo vcc vss

* ramp current from the bias core
* ib_seq carries nothing until the core runs, so no stage is released before the bias
xmref ib_seq ib_seq vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 20 uA
xmoff_ref ib_seq off vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdown down ib_seq vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmturn turn ib_seq vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmturn_diode turn turn vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmoff_turn turn on vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmup up turn vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* ramp up while en is high, down while it is low
xmcharge ramp off_en up vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdischarge ramp off_en down vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1.5 pF at 20 uA, 13 V/us
xcramp ramp vss cap_cmim w=31.6u l=31.6u
xmreset ramp off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* a leak to vss that needs no bias, so the ramp has a dc path before the core runs. it eased the
* mixing operating point's convergence but did not cure it (failure notes). nothing in power-down
xmleak ramp vcc vss vss sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* busy: the ramp or soft still up, which holds the bias on until the rf stage's current has gone
xmbusy_n busy_b ramp vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmbusy_soft_n busy_b soft vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmbusy_p busy_pu ramp vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbusy_soft_p busy_b soft busy_pu vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbusy_on_n busy busy_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbusy_on_p busy busy_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* rf stage, lowest threshold: strong nmos. the rf stage's current comes first, so that x and q1's
* emitters stand up before vqb lifts the quad and a and b with it
xmrf_n rf_b ramp vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmrf_p rf_b ramp vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmrf_on_n on_rf rf_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrf_on_p on_rf rf_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* soft follows on_rf with a time constant near 70 ns. the clamps of the rf and bleed lines in
* bias_ptat let go on it; the quad is still off then, so nothing waits on the if loop
xrsoft on_rf soft vss rhigh w=0.5e-6 l=30e-6
xcsoft soft vss cap_cmim w=22u l=22u

* if stage: vqb, the if common-mode loop and the holds' release once soft has let the rf stage's
* current most of the way up, a long pmos on soft against a quarter of the ramp current. at
* shut-down it goes while that current is still up, so vqb is back at its hold level first
xmhalf_sink half ib_seq vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmhalf_p half soft vcc vcc sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmif_on_n on_if half vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmif_on_p on_if half vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmif_off_n off_if on_if vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmif_off_p off_if on_if vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* second ramp: from the if stage on it lets go the if load header, then the follower sinks, then the
* lo, each at its own level of the ramp. at shut-down it starts with en and falls at twice the rate,
* so the three go in reverse order and are off before soft lets vqb fall
xmup2 up2 turn vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 20 uA
xmcharge2 ramp2 off_en up2_if vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmcharge2_if up2_if off_if up2 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdown2 down2 ib_seq vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 40 uA
xmdischarge2 ramp2 off_en down2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdischarge2_if ramp2 off_if down2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcramp2 ramp2 vss cap_cmim w=31.6u l=31.6u
xmreset2 ramp2 off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmleak2 ramp2 vcc vss vss sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* header, lowest level: strong nmos
xmhdr_n hdr_b ramp2 vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmhdr_p hdr_b ramp2 vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmhdr_on_n on_hdr hdr_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmhdr_on_p on_hdr hdr_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* sinks, near 1.6 V
xmsink_n sink_b ramp2 vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsink_p sink_b ramp2 vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmsink_on_n on_sink sink_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsink_on_p on_sink sink_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsink_off_n off_sink on_sink vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsink_off_p off_sink on_sink vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* lo, highest level: strong pmos, and once if_buffer's sinks are near their current (sinks_wait low).
* on_lo also falls with en itself, so the lo leaves the quad before any current of the shut-down moves
xmlo_n lo_b ramp2 vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlo_p lo_b ramp2 vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmlo_on_p1 lo_nor off_en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmlo_on_p3 lo_nor2 sinks_wait lo_nor vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmlo_on_p2 on_lo lo_b lo_nor2 vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmlo_on_n1 on_lo lo_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlo_on_n2 on_lo off_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlo_on_n3 on_lo sinks_wait vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlo_off_n off_lo on_lo vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlo_off_p off_lo on_lo vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* a leak to vss while the bias stage is on, for the same reason as the ramp's; in power-down it is
* off, since half then stands at vcc
xmleak_half half on vss vss sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* bias stage: on while en is high or the ramp or soft is still up, so shut-down ends here
xmbias_p1 nor on_en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbias_p2 off busy nor vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbias_n1 off on_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbias_n2 off busy vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbias_on_n on off vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbias_on_p on off vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* wire-load estimates
cw_ib_seq ib_seq vss 2f
cw_down down vss 2f
cw_turn turn vss 2f
cw_up up vss 2f
cw_ramp ramp vss 2f
cw_busy_b busy_b vss 2f
cw_busy busy vss 2f
cw_rf_b rf_b vss 2f
cw_on_rf on_rf vss 2f
cw_half half vss 2f
cw_up2 up2 vss 2f
cw_up2_if up2_if vss 2f
cw_down2 down2 vss 2f
cw_ramp2 ramp2 vss 2f
cw_hdr_b hdr_b vss 2f
cw_sink_b sink_b vss 2f
cw_lo_b lo_b vss 2f
cw_lo_nor lo_nor vss 2f
cw_lo_nor2 lo_nor2 vss 2f
cw_busy_pu busy_pu vss 2f
cw_nor nor vss 2f
.ends sequencer
