hagmix rf stage at 77.5 GHz, loaded by the quad, with and without its balancing capacitor
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50
xport rf_in rf 0 rf_port
xrf rf a_rf b_rf ib_rf vcc 0 rf_stage
vpa a a_rf 0
vpb b b_rf 0
xquad a b lo_p lo_n if_p if_n vqb vcc 0 quad
xroute_p lo_pb lo_p 0 lo_route
xroute_n lo_nb lo_n 0 lo_route
rlo lo_in 0 50
xlo lo_in lo_pb lo_nb ib_lo vcc 0 lo_balun
rload out_p out_n 100
xif if_p if_n out_p out_n ib_if vcc 0 if_buffer
xbias ib_rf ib_lo ib_if vqb vcc 0 bias_ptat

.control
ac lin 1 77.5e9 77.5e9
let zin = v(rf_in)/i(vrf)
let s11 = db((-zin-50)/(-zin+50))
let ratio = i(vpa)/i(vpb)
let amp = db(ratio)
let deg = 180/pi*cph(-ratio)
echo "rf_s11_db = $&s11"
echo "rf_branch_db = $&amp"
echo "rf_branch_deg = $&deg"

* the same run with the balancing capacitor shrunk to nothing
alter c.xrf.xcbal.c1 w=1e-9
ac lin 1 77.5e9 77.5e9
let ratio = i(vpa)/i(vpb)
let amp = db(ratio)
let deg = 180/pi*cph(-ratio)
echo "rf_branch_nocap_db = $&amp"
echo "rf_branch_nocap_deg = $&deg"
.endc
.end
