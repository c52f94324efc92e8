hagmix model fit: rf branch currents of the core at 77.5 GHz, quad held switched each way
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/hagmix_top.spice

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50
xport rf_in rf 0 rf_port
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb 0 0 vcc 0 core
xif if_p if_n out_p out_n ib_if ib_cm vl vif vcc 0 vcc 0 vcc sinks_wait vcc 0 if_buffer
rload out_p out_n 100
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif 0 vcc 0 vcc 0 vcc vcc vcc 0 bias_ptat
vref_lo ib_lo vcc 0
cib_rf ib_rf 0 30f
cvbl vbl 0 30f
cib_cm ib_cm 0 30f
cvqb vqb 0 15f

* quad state: the lo lines follow vqb with an offset
eq_p lo_pq 0 vqb 0 1
eq_n lo_nq 0 vqb 0 1
vstate_p lo_p lo_pq dc 0.3
vstate_n lo_n lo_nq dc -0.3

* if nodes: left to the buffer for the operating point, then held there, so the
* hold sources read the quad collector currents
vhold_p hold_p 0 dc 0
vhold_n hold_n 0 dc 0
rhold_p if_p hold_p 1e12
rhold_n if_n hold_n 1e12

* solver options from the mixing benches' list (hagmix.mixing), tried in turn
.option $SOLVER

.control
$OPTRAN
op
let if_p_dc = v(if_p)
let if_n_dc = v(if_n)
echo "if_p_dc $&if_p_dc" > core_ac.txt
echo "if_n_dc $&if_n_dc" >> core_ac.txt
alter vhold_p dc = $&if_p_dc
alter vhold_n dc = $&if_n_dc
alter rhold_p = 1e-3
alter rhold_n = 1e-3

* lo_p high: pair a into if_p, pair b into if_n
ac lin 1 77.5e9 77.5e9
let p_re = real(i(vhold_p))
let p_im = imag(i(vhold_p))
let n_re = real(i(vhold_n))
let n_im = imag(i(vhold_n))
echo "high_p $&p_re $&p_im" >> core_ac.txt
echo "high_n $&n_re $&n_im" >> core_ac.txt

* lo_n high: pair b into if_p, pair a into if_n
alter vstate_p dc = -0.3
alter vstate_n dc = 0.3
ac lin 1 77.5e9 77.5e9
let p_re = real(i(vhold_p))
let p_im = imag(i(vhold_p))
let n_re = real(i(vhold_n))
let n_im = imag(i(vhold_n))
echo "low_p $&p_re $&p_im" >> core_ac.txt
echo "low_n $&n_re $&n_im" >> core_ac.txt
.endc
.end
