hagmix power-down supply current by block, en at 0 V, lo and rf idle
.include ../spice/hagmix.spice

* the macro, judged
vcc vcc 0 {vdd}
rlo lo_in 0 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 0
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

* its blocks again with a supply each, for the shares at the operating point. routes are left
* out, since they carry no dc current, and the lines keep the names of the top level
vcc_core vcc_core 0 {vdd}
vcc_lo vcc_lo 0 {vdd}
vcc_if vcc_if 0 {vdd}
vcc_bias vcc_bias 0 {vdd}
vcc_enable vcc_enable 0 {vdd}
rlo_share lo_in_share 0 50
rrf_share rf_in_share 0 50
rload_share out_p_share out_n_share 100
ren_share en_src en_share 1k
xport rf_in_share rf 0 rf_port
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb off vcc_core 0 core
xlo lo_in_share lo_p lo_n ib_lo off_lo vcc_lo 0 lo_balun
xif if_p if_n out_p_share out_n_share ib_if ib_cm on_if off_if vcc_if 0 if_buffer
xbias ib_rf ib_lo ib_if ib_cm vbl vqb ib_seq on off on_if on_lo lift_on soft vcc_bias 0 bias_ptat
xen en_share ib_seq on off on_if off_if soft on_lo off_lo lift_on vcc_enable 0 enable

.option reltol=1e-4 rshunt=1e12 gmin=1e-11

.control
option noinit
set wr_singlescale
set wr_vecnames
* a failed operating point stops the run instead of falling back to a transient one, which would
* never reach the leakage-set state
optran 1 1 1 0 1u 0

op
wrdata dc_currents i(vcc) i(vcc_core) i(vcc_lo) i(vcc_if) i(vcc_bias) i(vcc_enable)
.endc
.end
