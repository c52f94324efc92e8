hagmix model fit: large-signal rf current of the core at 77.5 GHz, quad held switched
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/hagmix_top.spice

.param vrf=0.02

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 {vrf} 77.5g)
rrf rf_src rf_in 50
xport rf_in rf 0 rf_port
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb 0 0 vcc 0 core
xif if_p if_n out_p out_n ib_if ib_cm vl vif vcc 0 vcc 0 vcc sinks_wait vcc 0 if_buffer
rload out_p out_n 100
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif 0 vcc 0 vcc 0 vcc vcc vcc 0 bias_ptat
vref_lo ib_lo vcc 0
cib_rf ib_rf 0 30f
cvbl vbl 0 30f
cib_cm ib_cm 0 30f
cvqb vqb 0 15f

eq_p lo_pq 0 vqb 0 1
eq_n lo_nq 0 vqb 0 1
vstate_p lo_p lo_pq dc 0.3
vstate_n lo_n lo_nq dc -0.3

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
set if_p_dc = $&if_p_dc
set if_n_dc = $&if_n_dc
save i(vhold_p) i(vhold_n) v(rf_src)

* open-circuit rf peaks, from the model bench
foreach level $LEVELS
  alterparam vrf = $level
  reset
  alter vhold_p dc = $if_p_dc
  alter vhold_n dc = $if_n_dc
  alter rhold_p = 1e-3
  alter rhold_n = 1e-3
  tran 0.5p 1.2n 0 0.5p
  linearize
  wrdata core_large_$level i(vhold_p) i(vhold_n) v(rf_src)
end
.endc
.end
