hagmix model fit: output limit of the if followers, 500 MHz differential drive at the if nodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the if nodes' operating point, from the core's run at this corner
.param vif=$IF_DC vin=0.02

vcc vcc 0 {vdd}
vin_p in_p 0 dc {vif} sin({vif} {vin/2} 0.5g)
vin_n in_n 0 dc {vif} sin({vif} {-vin/2} 0.5g)
xif in_p in_n out_p out_n ib_if ib_cm vl vif vcc 0 vcc 0 vcc sinks_wait vcc 0 if_buffer
rload out_p out_n 100
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif 0 vcc 0 vcc 0 vcc vcc vcc 0 bias_ptat
vref_rf ib_rf vcc 0
vref_lo ib_lo vcc 0
cib_if ib_if 0 30f
cvqb vqb 0 15f

* solver options from the mixing benches' list (hagmix.mixing), tried in turn: with the follower
* sinks a decade narrow (a planted fault), the operating point failed at slow_hot with the defaults
.option $SOLVER

.control
$OPTRAN
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(out_p) v(out_n)

* differential peaks at the if nodes, from the model bench
foreach level $LEVELS
  alterparam vin = $level
  reset
  tran 5p 6n 0 5p
  linearize
  wrdata if_buffer_large_$level v(in_p) v(in_n) v(out_p) v(out_n)
end
.endc
.end
