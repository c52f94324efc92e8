bias_ptat start-up testbench

* block reference devices and quad bases
.subckt startup_load vcc lrf llo lif vqb
xmrf lrf lrf vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u ; reference device of rf_stage
xmlo llo llo vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u ; reference device of lo_balun
xmif lif lif vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u ; reference device of if_buffer
xrb1 vqb bases 0 rppd w=1e-6 l=3.66e-6 ; 1 kohm base resistor
xrb2 vqb bases 0 rppd w=1e-6 l=3.66e-6 ; 1 kohm base resistor
xrb3 vqb bases 0 rppd w=1e-6 l=3.66e-6 ; 1 kohm base resistor
xrb4 vqb bases 0 rppd w=1e-6 l=3.66e-6 ; 1 kohm base resistor
* base node held at 1.8 V through 10 kohm
rhold bases hold 10k
chold bases 0 1p
vhold hold 0 1.8
.ends startup_load

* case a: supply ramps from 0 V to vdd in 10 us
vsupa vcca 0 pwl(0 0 10u {vdd})
xa ib_rf_a ib_lo_a ib_if_a vqb_a vcca 0 bias_ptat
vpa_rf lrf_a ib_rf_a 0
vpa_lo llo_a ib_lo_a 0
vpa_if lif_a ib_if_a 0
xloada vcca lrf_a llo_a lif_a vqb_a startup_load

* case b: supply at vdd from the start, core released from its zero-current state
vsupb vccb 0 {vdd}
xb ib_rf_b ib_lo_b ib_if_b vqb_b vccb 0 bias_ptat
vpb_rf lrf_b ib_rf_b 0
vpb_lo llo_b ib_lo_b 0
vpb_if lif_b ib_if_b 0
xloadb vccb lrf_b llo_b lif_b vqb_b startup_load
* the pmos gate line of the core sits at vdd when no current flows
.ic v(xb.ngate)=0 v(xb.base1)=0 v(xb.top2)=0 v(xb.base2)=0 v(xb.pgate)={vdd}

* final currents from a copy released from a conducting state, with no help from its start-up circuit
vsupf vccf 0 {vdd}
xf ib_rf_f ib_lo_f ib_if_f vqb_f vccf 0 bias_ptat
vpf_rf lrf_f ib_rf_f 0
vpf_lo llo_f ib_lo_f 0
vpf_if lif_f ib_if_f 0
xloadf vccf lrf_f llo_f lif_f vqb_f startup_load
.ic v(xf.ngate)=1.95 v(xf.pgate)={vdd-1.3}

btemp tsense 0 v=temper

.control
save v(vcca) v(vqb_a) v(tsense) i(vpa_rf) i(vpa_lo) i(vpa_if) i(vpb_rf) i(vpb_lo) i(vpb_if) i(vpf_rf) i(vpf_lo) i(vpf_if)
option noinit
tran 10n 20u 0 10n

* every figure reads as a failure unless its measure succeeds
foreach out rf lo if
  let final_$out = 0
  let ramp_$out = 0
  let held_$out = 0
  let pp_$out = 1
end
let vfinal = 0
let tcelsius = 0
let vqb_final = 0

* sample times
meas tran vfinal find v(vcca) at=19.5u
meas tran tcelsius find v(tsense) at=19.5u
let tsample = 10u*3.0/vfinal + 1u
let design_rf = 100u*(tcelsius + 273.15)/300.15
let design_lo = 100u
let design_if = design_rf

* final currents
meas tran final_rf avg i(vpf_rf) from=19u to=20u
meas tran final_lo avg i(vpf_lo) from=19u to=20u
meas tran final_if avg i(vpf_if) from=19u to=20u

* case a, 1 us after the supply passes 3.0 V
meas tran ramp_rf find i(vpa_rf) at=$&tsample
meas tran ramp_lo find i(vpa_lo) at=$&tsample
meas tran ramp_if find i(vpa_if) at=$&tsample

* case b, 1 us after release
meas tran held_rf find i(vpb_rf) at=1u
meas tran held_lo find i(vpb_lo) at=1u
meas tran held_if find i(vpb_if) at=1u

* ripple over the last 5 us of case a
meas tran pp_rf pp i(vpa_rf) from=15u to=20u
meas tran pp_lo pp i(vpa_lo) from=15u to=20u
meas tran pp_if pp i(vpa_if) from=15u to=20u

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

meas tran vqb_final find v(vqb_a) at=19.5u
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
