hagmix hbt stress through the wake-up and the shut-down at 3.6 V
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

* the supply ramps in 1 us with en low, which reaches every held node of the power-down state;
* en rises at 2 us and falls at 3.2 us
vsup vcc 0 pwl(0 0 1u 3.6)
ven en_src 0 pwl(0 0 2u 0 2.001u 1.2 3.2u 1.2 3.201u 0)
ren en_src en 1k
rlo lo_in 0 50
rrf rf_in 0 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
save nointernals
tran 1n 4.4u 0 1n
write stress_wake.raw
.endc
.end
