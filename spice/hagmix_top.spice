* hagmix top level: port network, estimated routes and the blocks

* rf port: dc block, series match and the 50 um route
.subckt rf_port rf_in rf vss
xcdc rf_in match cap_cmim w=20e-6 l=20e-6
* 600 fF, 3.4 ohm at 77 ghz
xlm match route inductor_q15 l=25p
* with the route's 20 pH, tunes out the capacitance at x
croute1 route vss 3.75f
xlroute route rf inductor_q15 l=20p
croute2 rf vss 3.75f
.ends rf_port

* 100 um lo route, 0.15 fF and 0.4 pH per um
.subckt lo_route near far vss
cnear near vss 7.5f
xl near far inductor_q15 l=40p
cfar far vss 7.5f
.ends lo_route

.subckt hagmix rf_in lo_in out_p out_n en vcc vss
xport rf_in rf vss rf_port
xroute_p lo_pb lo_p vss lo_route
xroute_n lo_nb lo_n vss lo_route

* other routes between blocks, 0.15 fF per um
cif_p if_p vss 15f
cif_n if_n vss 15f
cib_rf ib_rf vss 30f
cib_lo ib_lo vss 30f
cib_if ib_if vss 30f
cib_cm ib_cm vss 30f
cvbl vbl vss 30f
cvqb vqb vss 15f
cib_seq ib_seq vss 30f
con on vss 30f
coff off vss 30f
con_if on_if vss 30f
coff_if off_if vss 30f
csoft soft vss 30f
con_lo on_lo vss 30f
coff_lo off_lo vss 30f
con_hdr on_hdr vss 30f
con_sink on_sink vss 30f
coff_sink off_sink vss 30f
csinks_wait sinks_wait vss 30f
cvl vl vss 30f
cvif vif vss 15f

xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb off off_if vcc vss core
xlo lo_in lo_pb lo_nb ib_lo off_lo vcc vss lo_balun
xif if_p if_n out_p out_n ib_if ib_cm vl vif on_if off_if on_sink off_sink on_hdr sinks_wait vcc vss if_buffer
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif ib_seq on off on_if off_if on_lo soft vcc vss bias_ptat
xen en ib_seq sinks_wait on off on_if off_if on_hdr on_sink off_sink soft on_lo off_lo vcc vss enable
.ends hagmix
