hagmix bias start-up: a copy brought to its conducting state by a kick, for the final values of benches/startup.sp
.include ../spice/hagmix.spice

* from all nodes at zero, so no operating point is needed: the supply ramps in 100 ns, and a bench
* current into the core's nmos gate line starts the core whatever its own start-up circuit does,
* so that a start-up left open still reads against a conducting copy. its operating point, from the
* nodesets of the mixing state, failed at slow_hot without a shunt and with the start-up left open
vsup vcc 0 pwl(0 0 100n {vdd})
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix
ikick 0 xdut.xbias.ngate pwl(0 0 200n 0 210n 5u 1u 5u 1.01u 0)

* idle ports
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100

btemp tsense 0 v=temper

* the start-up deck's options, so that the copy and the released cases are solved alike
.option reltol=1e-4 rshunt=1e12

.control
option noinit

* the bias currents are read at the drains of the output devices of bias_ptat, which stays a
* schematic. a measure that fails leaves its line out, and the command bench then gives no
* value to benches/startup.sp. steps of 2 ns at most, as the sequencer needs
save v(vcc) v(tsense) v(xdut.if_p) v(xdut.if_n)
save @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide] @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide] @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
tran 2n 20u 0 2n uic
let current_rf = @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide]
let current_lo = @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide]
let current_if = @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
let if_cm = (v(xdut.if_p) + v(xdut.if_n))/2
let drop = v(vcc) - if_cm
foreach out rf lo if
  meas tran final avg current_$out from=19u to=20u
  echo "copy_final_$out = $&final"
end
meas tran final avg if_cm from=19u to=20u
echo "copy_final_cm = $&final"
meas tran final avg drop from=19u to=20u
echo "copy_final_drop = $&final"
meas tran temperature find v(tsense) at=19.5u
echo "copy_celsius = $&temperature"
.endc
.end
