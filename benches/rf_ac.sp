hagmix rf stage at 77.5 GHz, loaded by the quad with the lo off
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 ac 1 sin(0 0.02 77.5g)
rrf rf_src rf_in 50
rlo lo_in 0 50
rload out_p out_n 100
ven en_src 0 1.2
ren en_src en 1k
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.control
set wr_singlescale
set wr_vecnames
ac lin 1 77.5e9 77.5e9
let zin = v(rf_in)/i(vrf)
let s11 = db((-zin-50)/(-zin+50))
echo "rf_s11_db = $&s11"

* ngspice gives hbt terminal currents in transient only, so the branch balance comes from
* a -30 dBm tone read at the quad emitters, whose names survive extraction of the core
save @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie]
save @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie]
tran 0.5p 1.2n 0 0.5p
linearize
wrdata quad.dat @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie]
.endc
.end
