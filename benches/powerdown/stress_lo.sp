hagmix lo crest lift of every hbt at 3.6 V, lo at +3 dBm and rf at -15 dBm
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice
* the mixing operating point from the nodesets of a supply-ramp transient (hagmix.decks)
$WARM

vsup vcc 0 3.6
ven en_src 0 1.2
ren en_src en 1k
vlo lo_src 0 dc 0 sin(0 0.8933 77g)
rlo lo_src lo_in 50
vrf rf_src 0 dc 0 sin(0 0.1125 77.5g)
rrf rf_src rf_in 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
$OPTRAN
* from the lo-off mixing operating point, at the vce bench's step
save nointernals
option interp
tran 0.5p 4n 0 0.2p
write stress_lo.raw
.endc
.end
