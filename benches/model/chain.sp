hagmix model comparison: conversion gain of the whole mixer in transistors at 77.5 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice
* the mixing operating point from the nodesets of a supply-ramp transient (hagmix.decks)
$WARM

.param vrf=0.02 vlo=0.6325

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 {vrf} 77.5g)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {vlo} 77g)
rlo lo_src lo_in 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

* solver options from the mixing benches' list (hagmix.mixing), tried in turn
.option $SOLVER

.control
$OPTRAN
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(rf_src)
tran 0.5p 17n 15n 0.5p
linearize
wrdata out_chain.dat v(out_p) v(out_n)
wrdata port_chain.dat v(rf_src)
.endc
.end
