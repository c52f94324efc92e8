hagmix model fit: switching efficiency of the quad driven by the lo balun, small rf input
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/hagmix_top.spice

.param vrf=0.02 vlo=0.6325

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 {vrf} 77.5g)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {vlo} 77g)
rlo lo_src lo_in 50
xport rf_in rf 0 rf_port
xroute_p lo_pb lo_p 0 lo_route
xroute_n lo_nb lo_n 0 lo_route
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb 0 0 vcc 0 core
xlo lo_in lo_pb lo_nb ib_lo 0 vcc 0 lo_balun
xif if_p if_n out_p out_n ib_if ib_cm vl vif vcc 0 vcc 0 vcc sinks_wait vcc 0 if_buffer
rload out_p out_n 100
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif 0 vcc 0 vcc 0 vcc vcc vcc 0 bias_ptat
cib_rf ib_rf 0 30f
cvbl vbl 0 30f
cib_cm ib_cm 0 30f
cib_lo ib_lo 0 30f
cib_if ib_if 0 30f
cvqb vqb 0 15f

* if nodes held at their operating point, as in core_ac.sp
vhold_p hold_p 0 dc 0
vhold_n hold_n 0 dc 0
rhold_p if_p hold_p 1e12
rhold_n if_n hold_n 1e12

* solver options from the mixing benches' list (hagmix.mixing), tried in turn
.option $SOLVER

.control
$OPTRAN
set wr_singlescale
set wr_vecnames
op
let if_p_dc = v(if_p)
let if_n_dc = v(if_n)
alter vhold_p dc = $&if_p_dc
alter vhold_n dc = $&if_n_dc
alter rhold_p = 1e-3
alter rhold_n = 1e-3

save i(vhold_p) i(vhold_n) v(rf_src)

* lo starts from the lo-off operating point. after 5 ns the efficiency is within 0.2 % of its
* value after 15 ns (tt), when the quad's self-heating has settled
tran 0.5p 7n 5n 0.5p
linearize
wrdata core_eta.dat i(vhold_p) i(vhold_n) v(rf_src)
.endc
.end
