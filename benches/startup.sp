hagmix bias start-up with every block as the reference's load
.include ../spice/hagmix.spice

* each case is a run of its own on one macro, chosen by these parameters. with the three
* cases as three macros of one circuit, the operating point failed or a macro released
* from zero settled 2.3 % away from its copy.
.param ramp=1 copy=0

vsup vcc 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

* idle ports
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100

* core gate lines held through the operating point and released at t = 0, bases only guessed
.ic v(xdut.xbias.ngate)={1.95*copy} v(xdut.xbias.pgate)={(1-ramp)*(vdd-1.3*copy)}
.nodeset v(xdut.xbias.base1)={0.75*copy} v(xdut.xbias.top2)={0.75*copy} v(xdut.xbias.base2)={0.7*copy}

btemp tsense 0 v=temper

* at slow_hot the rf stage stops at 20 ns with timestep too small unless reltol is tightened.
* with ss transistors and bcs passives at -40 c the held case finds no operating point
* without rshunt, whose 1e12 ohm leaks picoamperes, far below what could start the core.
.option reltol=1e-4 rshunt=1e12

.control
option noinit

* the bias currents are read at the drains of the output devices of bias_ptat, which stays
* a schematic. reset drops the save list, so it is given again before each run.

* every figure reads as a failure unless its measure succeeds
let final = 0
let held = 0
let temperature = 0

* final currents from a copy released from a conducting state, with no help from its start-up circuit
alterparam ramp=0
alterparam copy=1
reset
save v(vcc) v(xdut.vqb) v(tsense) v(xdut.if_p) v(xdut.if_n)
save @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide] @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide] @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
tran 10n 20u 0 10n
let current_rf = @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide]
let current_lo = @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide]
let current_if = @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
foreach out rf lo if
  meas tran final avg current_$out from=19u to=20u
  set final_$out = "$&final"
end
meas tran temperature find v(tsense) at=19.5u
let if_cm = (v(xdut.if_p) + v(xdut.if_n))/2
let drop = v(vcc) - if_cm
meas tran final avg if_cm from=19u to=20u
set final_cm = "$&final"
meas tran final avg drop from=19u to=20u
set final_drop = "$&final"
set tcelsius = "$&temperature"

* case b: supply at vdd from the start, core released from its zero-current state
* the pmos gate line of the core sits at vdd when no current flows
alterparam copy=0
reset
save v(vcc) v(xdut.vqb) v(tsense) v(xdut.if_p) v(xdut.if_n)
save @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide] @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide] @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
tran 10n 20u 0 10n
let current_rf = @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide]
let current_lo = @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide]
let current_if = @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
foreach out rf lo if
  meas tran held find current_$out at=1u
  set held_$out = "$&held"
end
let if_cm = (v(xdut.if_p) + v(xdut.if_n))/2
let drop = v(vcc) - if_cm
meas tran held find if_cm at=1u
set held_cm = "$&held"
meas tran held find drop at=1u
set held_drop = "$&held"

* case a: supply ramps from 0 V to vdd in 10 us, the held gate lines at 0 V as every node
alterparam ramp=1
reset
save v(vcc) v(xdut.vqb) v(tsense) v(xdut.if_p) v(xdut.if_n)
save @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide] @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide] @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
tran 10n 20u 0 10n
let current_rf = @n.xdut.xbias.xmcrf.nsg13_hv_nmos[ide]
let current_lo = @n.xdut.xbias.xmclo.nsg13_hv_nmos[ide]
let current_if = @n.xdut.xbias.xmcif.nsg13_hv_nmos[ide]
foreach out rf lo if
  let ramp_$out = 0
  let pp_$out = 1
end
let vfinal = 0
let vqb_final = 0
meas tran vfinal find v(vcc) at=19.5u
let tsample = 10u*3.0/vfinal + 1u
foreach out rf lo if
  meas tran ramp_$out find current_$out at=$&tsample
  meas tran pp_$out pp current_$out from=15u to=20u
end
meas tran vqb_final find v(xdut.vqb) at=19.5u
let if_cm = (v(xdut.if_p) + v(xdut.if_n))/2
let drop = v(vcc) - if_cm
let ramp_cm = 0
let ramp_drop = 0
meas tran ramp_cm find if_cm at=$&tsample
meas tran ramp_drop find drop at=$&tsample

let final_rf = $final_rf
let final_lo = $final_lo
let final_if = $final_if
let held_rf = $held_rf
let held_lo = $held_lo
let held_if = $held_if
let design_rf = 100u*($tcelsius + 273.15)/300.15
let design_lo = 100u
let design_if = design_rf

* a final current more than 20 % off its design value counts as 100 % error
let ripple = 0
let error_a = 0
let error_b = 0
foreach out rf lo if
  let design = design_$out
  let final = final_$out
  if abs(final - design) gt 0.2*design
    let error_a = 100
    let error_b = 100
    let ripple = 100
  else
    let ea = 100*abs(ramp_$out - final)/final
    let eb = 100*abs(held_$out - final)/final
    let er = 100*pp_$out/final
    if ea gt error_a
      let error_a = ea
    end
    if eb gt error_b
      let error_b = eb
    end
    if er gt ripple
      let ripple = er
    end
  end
end
let error = error_a
if error_b gt error
  let error = error_b
end

* if common mode of the same runs against the copy's, read as the load drop below vcc that the
* loop holds. at 3.6 V the ramp is still rising 1 us after it passes 3.0 V (3.36 V at fast_cold),
* and the if nodes follow vcc, so the voltage itself is printed apart and not judged. a final
* drop more than 0.15 V off its design value of about 0.5 V counts as 100 %, as a loop stuck at
* a rail would give
let final_cm = $final_cm
let final_drop = $final_drop
let held_cm = $held_cm
let held_drop = $held_drop
let cm_error = 100
let cm_voltage_error = 100
if abs(final_drop - 0.5) lt 0.15
  let cm_error = 100*abs(ramp_drop - final_drop)/final_drop
  let eb = 100*abs(held_drop - final_drop)/final_drop
  if eb gt cm_error
    let cm_error = eb
  end
  let cm_voltage_error = 100*abs(ramp_cm - final_cm)/final_cm
  let eb = 100*abs(held_cm - final_cm)/final_cm
  if eb gt cm_voltage_error
    let cm_voltage_error = eb
  end
end
echo "if_cm_error_pct = $&cm_error"
echo "if_cm_voltage_error_pct = $&cm_voltage_error"
echo "if_cm_final_v = $&final_cm"

let ua_rf = final_rf/1u
let ua_lo = final_lo/1u
let ua_if = final_if/1u
echo "ibias_error_pct = $&error"
echo "ibias_ripple_pct = $&ripple"
echo "error_ramp_pct = $&error_a"
echo "error_held_pct = $&error_b"
echo "vqb_v = $&vqb_final"
echo "ib_rf_ua = $&ua_rf"
echo "ib_lo_ua = $&ua_lo"
echo "ib_if_ua = $&ua_if"
.endc
.end
