hagmix power-down operating point, en at 0 V, lo and rf idle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

vcc vcc 0 {vdd}
rlo lo_in 0 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 0
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
set wr_singlescale
set wr_vecnames
* a failed operating point stops the run instead of falling back to a transient one, which would
* never reach the leakage-set state
$OPTRAN

* the operating point as the end of a sweep of the supply, each point starting from the last
let supply = @vcc[dc]
dc vcc 0.1 $&supply 0.05
write pd_op.raw all
wrdata pd_current i(vcc)
.endc
.end
