hagmix lo input return loss at 77 GHz, power-down
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

* a -30 dBm tone after a 1 us supply ramp with en low, read by its 77 GHz amplitudes: the power-down
* operating point that an ac analysis needs did not converge on its own at fast_hot_high. the tone
* is a pwl whose corners every 0.25 ps hold the solver's steps short while it runs
vcc vcc 0 pwl(0 0 1u {vdd})
vlo lo_src 0 pwl($LO_TONE)
rlo lo_src lo_in 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 0
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
set wr_singlescale
set wr_vecnames
tran 0.25p 1.2006u 1.2u 1n
wrdata lo_off_port v(lo_in) v(lo_src)
.endc
.end
