hagmix power-down with the lo at +3 dBm, en at 0 V, rf idle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

vcc vcc 0 {vdd}
vlo lo_src 0 dc 0 sin(0 0.8933 77g)
rlo lo_src lo_in 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 0
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
* 1.3 ns from the power-down operating point, the supply current averaged over its last 77 periods
optran 1 1 1 0 1u 0
tran 0.5p 1.3n 0 0.5p
write pd_lo.raw all
.endc
.end
