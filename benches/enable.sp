hagmix enable input trip points, hysteresis, currents and output edge

vcc vcc 0 {vdd}
ven drive 0 dc 0 pwl(0 0 1u 0 21u 1.2 22u 1.2 42u 0 44u 0)
rsource drive en 1k
xdut en on off vcc 0 enable_input
xc_on on 0 cap_cmim w=26e-6 l=26e-6
xc_off off 0 cap_cmim w=26e-6 l=26e-6

.control
* the transient fallback of a failed operating point is turned off, so the run stops instead.
* that fallback starts the pwl source at its time-zero level and read the 3.6 V case with en at 0 V.
optran 1 1 1 0 1u 0
save v(en) v(on) v(off) v(vcc) i(vcc) i(ven)

* slow ramp of en, 1.2 V in 20 us each way, trips read where on crosses half the supply
tran 1n 44u 0 1n
let supply = v(vcc)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
meas tran rise_trip find v(en) when v(on)=$&half rise=1
meas tran fall_trip find v(en) when v(on)=$&half fall=1
meas tran on_rise trig v(on) val=$&low rise=1 targ v(on) val=$&high rise=1
meas tran on_fall trig v(on) val=$&high fall=1 targ v(on) val=$&low fall=1
meas tran off_rise trig v(off) val=$&low rise=1 targ v(off) val=$&high rise=1
meas tran off_fall trig v(off) val=$&high fall=1 targ v(off) val=$&low fall=1
let en_rise_v = rise_trip
let en_fall_v = fall_trip
let en_hysteresis_v = rise_trip - fall_trip
let on_rise_ns = on_rise/1n
let on_fall_ns = on_fall/1n
let off_rise_ns = off_rise/1n
let off_fall_ns = off_fall/1n
echo "en_rise_v = $&en_rise_v"
echo "en_fall_v = $&en_fall_v"
echo "en_hysteresis_v = $&en_hysteresis_v"
echo "on_rise_ns = $&on_rise_ns"
echo "on_fall_ns = $&on_fall_ns"
echo "off_rise_ns = $&off_rise_ns"
echo "off_fall_ns = $&off_fall_ns"

* static currents from operating points
* every plot is dropped first, so a failed one leaves no vector to read
* en at 0 V
destroy all
alter ven dc=0
op
let enable_pd_current_ua = -i(vcc)/1u
echo "enable_pd_current_ua = $&enable_pd_current_ua"

* en open
destroy all
alter rsource=1e12
op
let enable_open_current_ua = -i(vcc)/1u
echo "enable_open_current_ua = $&enable_open_current_ua"

* en high
destroy all
alter rsource=1k
alter ven dc=1.2
op
let enable_on_current_ua = -i(vcc)/1u
echo "enable_on_current_ua = $&enable_on_current_ua"

* en at 3.6 V
destroy all
alter ven dc=3.6
op
let en_current_ua = -i(ven)/1u
echo "en_current_ua = $&en_current_ua"
.endc
.end
