hagmix power-down state: held nodes, tied hbts and their voltages, lo at +3 dBm
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
vlo lo_src 0 dc 0 sin(0 0.8933 77g)
rlo lo_src lo_in 50
rrf rf_in 0 50
rload out_p out_n 100
ven en_src 0 0
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option reltol=1e-4 rshunt=1e12 gmin=1e-11

.control
option noinit
set wr_singlescale
set wr_vecnames
* a failed operating point stops the run instead of falling back to a transient one, which would
* never reach the leakage-set state
optran 1 1 1 0 1u 0

* lo off: the operating point, every node
op
write pd_op.raw all

* lo on: 1.3 ns from that point; the supply current is averaged over the last 77 periods
tran 1p 1.3n 0 1p
write pd_lo.raw all
linearize
wrdata lo_current i(vcc)
.endc
.end
