hagmix hbt stress through the supply start-up at 3.6 V, en high
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

vsup vcc 0 pwl(0 0 10u 3.6)
ven en_src 0 1.2
ren en_src en 1k
rlo lo_in 0 50
rrf rf_in 0 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
save nointernals
* 5 ns steps at most: at 10 ns the sequence at slow_cold stopped on a timestep at the quad
tran 5n 20u 0 5n
write stress_supply.raw
.endc
.end
