hagmix conversion gain, rf imbalance, lo isolation and power
.include ../spice/hagmix.spice

* klu takes about a quarter off the transient. It is set here and not in the shared options,
* because .noise breaks under klu.
.option klu

.param prf=-30 plo=0
.param vrf={sqrt(8*50*1e-3*pwr(10,prf/10))}
.param vlo={sqrt(8*50*1e-3*pwr(10,plo/10))}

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
save v(out_p) v(out_n) v(rf_in) v(rf_src) v(lo_src) i(vcc) v(xdut.if_p) v(xdut.if_n)
save @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie]
save @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie]

* the lo starts from the lo-off operating point. At 15 ns the hbt self-heating and the rf stage's
* bias (ib_rf and vb, which the lo's turn-on kicks) still hold the gain about 0.04 dB and the
* power 0.09 mW under their settled values at tt.
tran 0.5p 17n 15n 0.5p
linearize
wrdata out.dat v(out_p) v(out_n)
wrdata port.dat v(rf_in) v(rf_src)
wrdata quad.dat @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie]
wrdata supply.dat i(vcc)
wrdata if_nodes.dat v(xdut.if_p) v(xdut.if_n)
.endc
.end
