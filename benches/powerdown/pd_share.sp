hagmix power-down supply current of each block, en at 0 V, lo and rf idle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

* the blocks of the top level, each through an ammeter of its own. routes are left out, since they
* carry no dc current
vcc vcc 0 {vdd}
vcc_core vcc vcc_core 0
vcc_lo vcc vcc_lo 0
vcc_if vcc vcc_if 0
vcc_bias vcc vcc_bias 0
vcc_enable vcc vcc_enable 0
rlo lo_in 0 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 0
ren en_src en 1k
xport rf_in rf 0 rf_port
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb off off_if vcc_core 0 core
xlo lo_in lo_p lo_n ib_lo off_lo vcc_lo 0 lo_balun
xif if_p if_n out_p out_n ib_if ib_cm vl vif on_if off_if on_sink off_sink on_hdr sinks_wait vcc_if 0 if_buffer
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif ib_seq on off on_if off_if on_lo soft vcc_bias 0 bias_ptat
xen en ib_seq sinks_wait on off on_if off_if on_hdr on_sink off_sink soft on_lo off_lo vcc_enable 0 enable

.option $SOLVER

.control
set wr_singlescale
set wr_vecnames
$OPTRAN
let supply = @vcc[dc]
dc vcc 0.1 $&supply 0.05
wrdata pd_share i(vcc_core) i(vcc_lo) i(vcc_if) i(vcc_bias) i(vcc_enable)
.endc
.end
