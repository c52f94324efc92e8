* wake-up sequencer: one ramp, three thresholds, released in order and held back in reverse

.subckt sequencer ib_seq on_en off_en on off on_if off_if on_rf on_bleed vcc vss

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
* 2 pF at 20 uA, 10 V/us: about 60 ns between stages
xcramp ramp vss cap_cmim w=36.5u l=36.5u
xmreset ramp off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* if stage, lowest threshold: strong nmos
xmif_n if_b ramp vss vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmif_p if_b ramp vcc vcc sg13_hv_pmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmif_on_n on_if if_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmif_on_p on_if if_b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmif_off_n off_if on_if vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmif_off_p off_if on_if vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* rf stage, middle threshold
xmrf_n rf_b ramp vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrf_p rf_b ramp vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmrf_on_n on_rf rf_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrf_on_p on_rf rf_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* bleeds, highest threshold: strong pmos
xmbleed_n bleed_b ramp vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmbleed_p bleed_b ramp vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=3.2p ad=2.4p ps=20.6u pd=12.6u
xmbleed_on_n on_bleed bleed_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbleed_on_p on_bleed bleed_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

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
cw_bleed_b bleed_b vss 2f
cw_nor nor vss 2f
.ends sequencer
