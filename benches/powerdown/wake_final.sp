hagmix mixing operating point, the final state of the wake-up
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice
* the mixing operating point from the nodesets of a supply-ramp transient (hagmix.decks)
$WARM

vcc vcc 0 {vdd}
ven en_src 0 1.2
ren en_src en 1k
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
set wr_singlescale
set wr_vecnames
$OPTRAN
* a few ns from the operating point, whose first sample the post step reads
save i(vcc) v(vcc) v(en) v(xdut.vqb) v(xdut.if_p) v(xdut.if_n) v(xdut.a) v(xdut.b) @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie] @q.xdut.xcore.xrf_xq1a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1d.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4d.qnpn13g2[ic] @n.xdut.xlo.xmpr.nsg13_hv_pmos[ids] @n.xdut.xif.xm_ref.nsg13_hv_pmos[ids]
tran 1n 4n 0 1n
wrdata wake_final i(vcc) v(vcc) v(en) v(xdut.vqb) v(xdut.if_p) v(xdut.if_n) v(xdut.a) v(xdut.b) @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie] @q.xdut.xcore.xrf_xq1a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1d.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4d.qnpn13g2[ic] @n.xdut.xlo.xmpr.nsg13_hv_pmos[ids] @n.xdut.xif.xm_ref.nsg13_hv_pmos[ids]
.endc
.end
