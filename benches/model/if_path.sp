hagmix model fit: if transimpedance from the quad collectors to the 100 ohm load, 10 MHz to 1 GHz
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/hagmix_top.spice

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
cib_rf ib_rf 0 30f
cvbl vbl 0 30f
cib_cm ib_cm 0 30f
cib_if ib_if 0 30f
cvqb vqb 0 15f

* quad state: the lo lines follow vqb with an offset, zero for balanced
eq_p lo_pq 0 vqb 0 1
eq_n lo_nq 0 vqb 0 1
vstate_p lo_p lo_pq dc 0.3
vstate_n lo_n lo_nq dc -0.3

iinject if_p if_n dc 0 ac 1

* solver options from the mixing benches' list (hagmix.mixing), tried in turn
.option $SOLVER

.control
$OPTRAN
set wr_singlescale
set wr_vecnames
ac lin 991 10e6 1e9
let z_switched = v(out_p) - v(out_n)
alter vstate_p dc=0
alter vstate_n dc=0
ac lin 991 10e6 1e9
let z_balanced = v(out_p) - v(out_n)

* weighted by the time the lo leaves each pair unswitched, as in the if_ac bench
let unswitched = 2/pi*atan(0.1/sqrt(0.6^2 - 0.1^2))
let z = (1 - unswitched)*ac1.z_switched + unswitched*z_balanced
let z_re = real(z)
let z_im = imag(z)
wrdata if_path.dat z_re z_im
.endc
.end
