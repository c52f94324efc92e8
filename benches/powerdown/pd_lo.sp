hagmix power-down with the lo at +3 dBm, en at 0 V, rf idle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

* the supply ramps in 1 us with en low and the lo starts at 1.2 us. the power-down operating point
* did not converge on its own at fast_hot_high, so this run starts at 0 V; every gate and base is
* held by then, so only nodes that hold no gate or base can stand elsewhere than at the operating
* point of the supply sweep
vcc vcc 0 pwl(0 0 1u {vdd})
vlo lo_src 0 dc 0 sin(0 0.8933 77g 1.2u)
rlo lo_src lo_in 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 0
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
* steps of up to 1 ns before the lo starts, then as its 77 GHz asks
tran 1n 1.2013u 0 1n
write pd_lo.raw all
.endc
.end
