hagmix model fit: large-signal swing of the if nodes, 500 MHz differential current injected there
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/hagmix_top.spice

.param iif=1e-5

vcc vcc 0 {vdd}
rrf rf_in 0 50
xport rf_in rf 0 rf_port
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb 0 0 vcc 0 core
cif_p if_p 0 15f
cif_n if_n 0 15f
xif if_p if_n out_p out_n ib_if ib_cm vl vif vcc 0 vcc 0 vcc sinks_wait vcc 0 if_buffer
rload out_p out_n 100
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif 0 vcc 0 vcc 0 vcc vcc vcc 0 bias_ptat
vref_lo ib_lo vcc 0
cib_rf ib_rf 0 30f
cvbl vbl 0 30f
cib_cm ib_cm 0 30f
cib_if ib_if 0 30f
cvqb vqb 0 15f

* quad held switched, as the lo holds it most of each period: the lo lines follow vqb with an
* offset
eq_p lo_pq 0 vqb 0 1
eq_n lo_nq 0 vqb 0 1
vstate_p lo_p lo_pq dc 0.3
vstate_n lo_n lo_nq dc -0.3

* the quad's if current: iif into one if node and out of the other, a difference of 2 iif
iinject if_p if_n dc 0 sin(0 {iif} 0.5g)

* solver options from the mixing benches' list (hagmix.mixing), tried in turn
.option $SOLVER

.control
$OPTRAN
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)

* current peaks, from the model bench
foreach level $LEVELS
  alterparam iif = $level
  reset
  tran 5p 6n 0 5p
  linearize
  wrdata if_path_large_$level v(if_p) v(if_n)
end
.endc
.end
