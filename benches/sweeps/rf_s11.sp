hagmix sweep: rf port reflection from 76 to 81 GHz, lo off
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice
* the mixing operating point from the nodesets of a supply-ramp transient (hagmix.decks)
$WARM

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50
rlo lo_in 0 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.control
set wr_singlescale
set wr_vecnames
ac lin 51 76e9 81e9
let zin = v(rf_in)/(-i(vrf))
let s11 = db((zin-50)/(zin+50))
wrdata rf_s11.dat s11
.endc
.end
