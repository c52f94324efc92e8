hagmix model: if response with the lo held, 10 MHz to 1 GHz
.include model_params.spice

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50
vlo lo_in 0 dc 1
rload out_p out_n 100
nmix rf_in lo_in out_p out_n vcc 0 hagmix_model

.control
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames
ac lin 991 10e6 1e9
let gain = db(v(out_p) - v(out_n))
wrdata model_ac.dat gain
.endc
.end
