* wake-up sequencer: one ramp and two thresholds, then a slow release of the rf stage and last the lo

.subckt sequencer ib_seq on_en off_en on off on_if off_if soft on_lo off_lo lift_on vcc vss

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

* if stage, lowest threshold: strong nmos
* at shut-down the if stage also waits for soft, so it stays up until the rf stage is off
xmif_n if_b ramp vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmif_soft_n if_b soft vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmif_p if_pu ramp vcc vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmif_soft_p if_b soft if_pu vcc sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmif_on_n on_if if_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmif_on_p on_if if_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmif_off_n off_if on_if vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmif_off_p off_if on_if vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* rf stage, near 1.6 V
xmrf_n rf_b ramp vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrf_p rf_b ramp vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmrf_on_n on_rf rf_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrf_on_p on_rf rf_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* soft follows on_rf with a time constant near 200 ns. the clamps of the rf and bleed lines in
* bias_ptat let go on it, and the lo stage waits until it is within a pmos threshold of vcc
xrsoft on_rf soft vss rhigh w=0.5e-6 l=100e-6
xcsoft soft vss cap_cmim w=22u l=22u

* vqb's lift in bias_ptat holds until soft has let the rf stage's current half up: a long pmos on
* soft against a fifth of the ramp current. at shut-down it comes back with soft, long after the
* lo has gone
xmlo_sink lift_on ib_seq vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlo_p lift_on soft vcc vcc sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* lo stage, some 50 ns later, within a pmos threshold of vcc
xmlate_sink lo_wait ib_seq vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlate_p lo_wait soft vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* leaks to vss while the bias stage is on, for the same reason as the ramp's; in power-down they are
* off, since both nodes then stand at vcc
xmleak_lift lift_on on vss vss sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmleak_wait lo_wait on vss vss sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
* on_lo falls with en itself, so the lo leaves the quad before any current of the shut-down moves
xmlo_on_p1 lo_nor off_en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmlo_on_p2 on_lo lo_wait lo_nor vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmlo_on_n1 on_lo lo_wait vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlo_on_n2 on_lo off_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmlo_off_n off_lo on_lo vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmlo_off_p off_lo on_lo vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* bias stage: on while en is high or the if stage is still up, so shut-down ends here
xmbias_p1 nor on_en vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbias_p2 off on_if nor vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbias_n1 off on_en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbias_n2 off on_if vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbias_on_n on off vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmbias_on_p on off vcc vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* wire-load estimates
cw_ib_seq ib_seq vss 2f
cw_down down vss 2f
cw_turn turn vss 2f
cw_up up vss 2f
cw_ramp ramp vss 2f
cw_if_b if_b vss 2f
cw_rf_b rf_b vss 2f
cw_on_rf on_rf vss 2f
cw_lift_on lift_on vss 2f
cw_lo_wait lo_wait vss 2f
cw_lo_nor lo_nor vss 2f
cw_if_pu if_pu vss 2f
cw_nor nor vss 2f
.ends sequencer
