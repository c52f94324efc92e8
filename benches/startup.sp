hagmix bias start-up with every block as the reference's load
.include ../spice/hagmix.spice

* the supply ramps from 0 V to vdd in 10 us. the copy released from a conducting state, whose final
* values this case is judged against, is benches/startup_copy.sp, and the core released with the
* supply already up is benches/startup_held.sp; the command bench fills in their figures below.
* as cases of one circuit, the operating point failed or a macro released from zero settled 2.3 %
* away from its copy; as runs of one deck, the held case's operating point failed at two corners.
vsup vcc 0 pwl(0 0 10u {vdd})
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

* idle ports
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100

* core gate lines and bases at zero with every node at the start of the ramp
.ic v(xdut.xbias.ngate)=0 v(xdut.xbias.pgate)=0
.nodeset v(xdut.xbias.base1)=0 v(xdut.xbias.top2)=0 v(xdut.xbias.base2)=0

btemp tsense 0 v=temper

* at slow_hot the rf stage stops at 20 ns with timestep too small unless reltol is tightened. a
* shunt of 1e12 ohm at most, whose picoamperes are far below what could start the core
.option reltol=1e-4 rshunt=1e12

.control
option noinit

* the bias currents are read at the drains of the output devices of bias_ptat, which stays
* a schematic

* every figure reads as a failure unless its measure succeeds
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

let final_rf = $COPY_FINAL_RF
let final_lo = $COPY_FINAL_LO
let final_if = $COPY_FINAL_IF
let held_rf = $HELD_RF
let held_lo = $HELD_LO
let held_if = $HELD_IF
let design_rf = 100u*($COPY_CELSIUS + 273.15)/300.15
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
let final_cm = $COPY_FINAL_CM
let final_drop = $COPY_FINAL_DROP
let held_cm = $HELD_CM
let held_drop = $HELD_DROP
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
