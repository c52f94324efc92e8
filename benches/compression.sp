hagmix gain compression at -15 dBm rf against the -30 dBm small-signal gain
.include ../spice/hagmix.spice

* klu takes about a quarter off the transient. It is set here and not in the shared options,
* because .noise breaks under klu.
.option klu

* open-circuit peak of the rf source: -30 dBm available is 20 mV, -15 dBm is 112.5 mV
.param vrf=0.02
.param vlo=0.6325

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 {vrf} 77.5g)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 {vlo} 77g)
rlo lo_src lo_in 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(rf_src)

tran 0.5p 17n 15n 0.5p
linearize
wrdata out_small.dat v(out_p) v(out_n)
wrdata port_small.dat v(rf_src)

alterparam vrf=0.1125
reset
tran 0.5p 17n 15n 0.5p
linearize
wrdata out_large.dat v(out_p) v(out_n)
wrdata port_large.dat v(rf_src)
.endc
.end
