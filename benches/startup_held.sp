hagmix bias start-up: the core released from its zero-current state with the supply up
.include ../spice/hagmix.spice

* judged in benches/startup.sp against benches/startup_copy.sp, whose final values the command
* bench gives it with this deck's figures. the held state is reached by a transient from zero: its
* operating point, with the gate lines fixed by .ic, failed at fast_cold with every option set
* (failure notes). the supply is up at 1 us, the core is released at 2 us and read at 3 us
vsup vcc 0 pwl(0 0 1u {vdd})
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

* idle ports
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100

* bench switches hold the core's gate lines at zero current (the pmos line at vcc) until 2 us; off,
* they leak no more than the 1e12 ohm shunt
vhold hold 0 pwl(0 1 2u 1 2.001u 0)
shold_n xdut.xbias.ngate 0 hold 0 hold_switch
shold_p xdut.xbias.pgate vcc hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* a shunt of 1e12 ohm at most, whose picoamperes are far below what could start the core
.option reltol=1e-4 rshunt=1e12

.control
option noinit
* from all nodes at zero with the supply, so no operating point is needed. the bias currents are
* read at the drains of the output devices of bias_ptat, 1 us after the release. a measure that
* fails leaves its line out, and the command bench then gives no value to benches/startup.sp. steps
* of 2 ns at most: with 10 ns the run stopped on a timestep at slow_hot as the sequencer ran
save v(vcc) v(xdut.if_p) v(xdut.if_n)
save @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide] @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide] @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
tran 2n 3.2u 0 2n uic
let current_rf = @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide]
let current_lo = @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide]
let current_if = @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
let if_cm = (v(xdut.if_p) + v(xdut.if_n))/2
let drop = v(vcc) - if_cm
foreach out rf lo if
  meas tran held find current_$out at=3u
  echo "held_$out = $&held"
end
meas tran held find if_cm at=3u
echo "held_cm = $&held"
meas tran held find drop at=3u
echo "held_drop = $&held"
.endc
.end
