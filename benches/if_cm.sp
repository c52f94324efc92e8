hagmix if common-mode loop: loop gain broken at the if-node source gates, whole macro as load
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

* loop break
* middlebrook's double injection across the rsil link, as in the vqb loop bench, keeps the
* gate load of the sources in place
vinj xdut.xif.feed xdut.xif.amp_out dc 0 ac 0
iinj 0 xdut.xif.amp_out dc 0 ac 0

.control
op
let if_cm = (v(xdut.if_p) + v(xdut.if_n))/2
let drop = v(vcc) - if_cm
echo "if_cm_v = $&if_cm"
echo "if_drop_v = $&drop"

* saturation margin of the if-node sources: source-drain voltage less its saturation value
let margin_p = abs(@n.xdut.xif.xm_feed_p.nsg13_hv_pmos[vds]) - abs(@n.xdut.xif.xm_feed_p.nsg13_hv_pmos[vdss])
let margin_n = abs(@n.xdut.xif.xm_feed_n.nsg13_hv_pmos[vds]) - abs(@n.xdut.xif.xm_feed_n.nsg13_hv_pmos[vdss])
let margin = margin_p
if margin_n lt margin
  let margin = margin_n
end
let source_ma = abs(@n.xdut.xif.xm_feed_p.nsg13_hv_pmos[ids])*1e3
echo "if_source_margin_v = $&margin"
echo "if_source_ma = $&source_ma"

* voltage injection
alter vinj ac=1
ac dec 20 1k 20e9
let v_return = v(xdut.xif.amp_out)

* current injection
alter vinj ac=0
alter iinj ac=1
ac dec 20 1k 20e9
let i_forward = -i(vinj)

* loop gain from the two injections
let t_voltage = -ac1.v_return/(ac1.v_return + 1)
let t_current = (1 - i_forward)/i_forward
let loop = (t_voltage*t_current - 1)/(2 + t_voltage + t_current)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let gain_db = loop_db[0]
echo "if_cm_loop_gain_db = $&gain_db"

* the margin needs negative feedback at low frequency and a fall through unity, or none is printed
let low_real = real(loop[0])
if low_real gt 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  meas ac last_hz when loop_db=0 fall=last
  meas ac last_deg find loop_deg at=last_hz
  let unity_mhz = unity_hz/1e6
  let margin = 180 + unity_deg
  if last_deg lt unity_deg
    let margin = 180 + last_deg
  end
  echo "if_cm_unity_mhz = $&unity_mhz"
  echo "if_cm_phase_margin_deg = $&margin"
else
  echo "note: the loop is positive feedback at low frequency"
end
.endc
.end
