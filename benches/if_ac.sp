hagmix if transimpedance from the quad's if nodes to the 100 ohm load, quad held switched and balanced
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
rrf rf_in 0 50
xport rf_in rf 0 rf_port
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb 0 0 vcc 0 core
cif_p if_p 0 15f
cif_n if_n 0 15f
xif if_p if_n out_p out_n ib_if ib_cm vl vif vcc 0 vcc 0 vcc sinks_wait vcc 0 if_buffer
rload out_p out_n 100
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif 0 vcc 0 vcc 0 vcc vcc vcc 0 bias_ptat
vref_lo ib_lo vcc 0

* quad state: the lo lines follow vqb with an offset, zero for balanced
eq_p lo_pq 0 vqb 0 1
eq_n lo_nq 0 vqb 0 1
vstate_p lo_p lo_pq dc 0.3
vstate_n lo_n lo_nq dc -0.3

* differential test current into the if nodes
iinject if_p if_n dc 0 ac 1

.control
* switched, 1 MHz steps so that 500 MHz is the 491st point
ac lin 991 10e6 1e9
let z_switched = v(out_p) - v(out_n)

* balanced
alter vstate_p dc=0
alter vstate_n dc=0
ac lin 991 10e6 1e9
let z_balanced = v(out_p) - v(out_n)

* weighted by the time the lo leaves each pair unswitched, as in the noise estimate
* the control language has no asin
let unswitched = 2/pi*atan(0.1/sqrt(0.6^2 - 0.1^2))
let z = (1 - unswitched)*ac1.z_switched + unswitched*z_balanced
let band = db(z[0,490])
let band_switched = db(ac1.z_switched[0,490])
let band_balanced = db(z_balanced[0,490])
let flatness = vecmax(band) - vecmin(band)
let flatness_switched = vecmax(band_switched) - vecmin(band_switched)
let flatness_balanced = vecmax(band_balanced) - vecmin(band_balanced)
let z_10mhz = mag(z[0])
let z_500mhz = mag(z[490])
echo "if_flatness_db = $&flatness"
echo "if_flatness_switched_db = $&flatness_switched"
echo "if_flatness_balanced_db = $&flatness_balanced"
echo "if_z_10mhz_ohm = $&z_10mhz"
echo "if_z_500mhz_ohm = $&z_500mhz"

* -3 dB point of the switched state; a pole beyond the sweep fails the measure and prints nothing
alter vstate_p dc=0.3
alter vstate_n dc=-0.3
ac dec 50 10e6 50e9
let relative = db(v(out_p) - v(out_n)) - db(v(out_p)[0] - v(out_n)[0])
meas ac if_pole_hz when relative=-3 fall=1
let pole_ghz = if_pole_hz/1e9
echo "if_pole_ghz = $&pole_ghz"
.endc
.end
