hagmix model: conversion gain and compression at 77.5 GHz rf, 77 GHz lo
.include model_params.spice

.param prf=-30 plo=0
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param vlo={sqrt(8*50*1e-3*pwr(10,plo/10))}

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 {vrf} 77.5g)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {vlo} 77g)
rlo lo_src lo_in 50
rload out_p out_n 100
nmix rf_in lo_in out_p out_n vcc 0 hagmix_model

.control
pre_osdi $OSDI
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(rf_src)

* available rf power in dBm, from the model bench, the lowest for the small-signal gain.
* the if pole settles within the first 0.5 ns, and the 0.2 ps step keeps the linearized
* source within 0.05 % of its amplitude
foreach level $LEVELS
  alterparam prf = $level
  reset
  tran 0.5p 2.5n 0.5n 0.2p
  linearize
  wrdata model_out_$level v(out_p) v(out_n)
  wrdata model_port_$level v(rf_src)
end
.endc
.end
