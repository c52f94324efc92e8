hagmix sweep point: conversion gain of the whole mixer in transistors
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice
* the mixing operating point from the nodesets of a supply-ramp transient (hagmix.decks)
$WARM

.param prf=$PRF plo=0
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param vlo={sqrt(8*50*1e-3*pwr(10,plo/10))}

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 {vrf} $FRF)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {vlo} $FLO)
rlo lo_src lo_in 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

* klu, as in the mixer bench
.option klu

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(rf_src)
* lo starts from the lo-off operating point, so 15 ns let the hbt self-heating settle
tran 0.5p $STOP 15n 0.5p
linearize
wrdata out.dat v(out_p) v(out_n)
wrdata port.dat v(rf_src)
.endc
.end
