hagmix lo input return loss at 77 GHz, mixing and power-down
.include ../spice/hagmix.spice

.param en_level=1.2
vcc vcc 0 {vdd}
vlo lo_src 0 dc 0 ac 1
rlo lo_src lo_in 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 {en_level}
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.control
optran 1 1 1 0 1u 0

* reflection from the port voltage behind the 50 ohm source: gamma = 2 v(lo_in) / v(lo_src) - 1
alterparam en_level=1.2
reset
ac lin 1 77g 77g
let lo_return_loss_on_db = -db(2*v(lo_in) - 1)
echo "lo_return_loss_on_db = $&lo_return_loss_on_db"

alterparam en_level=0
reset
ac lin 1 77g 77g
let lo_return_loss_off_db = -db(2*v(lo_in) - 1)
echo "lo_return_loss_off_db = $&lo_return_loss_off_db"
.endc
.end
