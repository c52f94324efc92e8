hagmix peak collector-emitter voltage of every hbt at +3 dBm lo and -15 dBm rf
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 0.1125 77.5g)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 0.8933 77g)
rlo lo_src lo_in 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n vcc 0 hagmix

.control
set filetype=binary
tran 0.5p 17n 15n 0.5p
write vce.raw all
.endc
.end
