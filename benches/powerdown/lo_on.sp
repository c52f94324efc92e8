hagmix lo input return loss at 77 GHz, mixing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice
* the mixing operating point from the nodesets of a supply-ramp transient (hagmix.decks)
$WARM

vcc vcc 0 {vdd}
vlo lo_src 0 dc 0 ac 1
rlo lo_src lo_in 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
$OPTRAN
* reflection from the port voltage behind the 50 ohm source: gamma = 2 v(lo_in) / v(lo_src) - 1
ac lin 1 77g 77g
let return_loss = -db(2*v(lo_in) - 1)
echo "lo_return_loss_on_db = $&return_loss"
.endc
.end
