hagmix peak collector-emitter voltage of every hbt at +3 dBm lo and -15 dBm rf
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 sin(0 0.1125 77.5g)
rrf rf_src rf_in 50
vlo lo_src 0 dc 0 sin(0 0.8933 77g)
rlo lo_src lo_in 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.control
set filetype=binary
* every node from t = 0, so the lo turn-on from the lo-off operating point is covered
* the inner nodes of the devices are left out, they would triple the raw file
save nointernals
* a 0.5 ps step reads the turn-on crest of q4 about 10 mV low and 0.2 ps about 3 mV low,
* so the step is 0.2 ps and the output is interpolated onto a 0.5 ps grid
option interp
tran 0.5p 17n 0 0.2p
write vce.raw
.endc
.end
