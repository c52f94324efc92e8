hagmix wake-up and shut-down, lo and rf idle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

* the supply ramps in 1 us with en low, which reaches every held node of the power-down state;
* en, from 1.2 V logic through 1 kohm with 1 ns edges, rises at 2 us and falls at 3.2 us
vcc vcc 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 2u 0 2.001u 1.2 3.2u 1.2 3.201u 0)
ren en_src en 1k
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
set wr_singlescale
set wr_vecnames
* the quad's pair currents and the rf stage's branch currents give the bleed currents, since
* every hbt of the extracted core keeps its name. the reference currents are read in the blocks'
* diodes, past the clamps of their lines.
save i(vcc) v(vcc) v(en) v(xdut.vqb) v(xdut.if_p) v(xdut.if_n) v(xdut.a) v(xdut.b) @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie] @q.xdut.xcore.xrf_xq1a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1d.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4d.qnpn13g2[ic] @n.xdut.xlo.xmpr.nsg13_hv_pmos[ids] @n.xdut.xif.xm_ref.nsg13_hv_pmos[ids]
save v(xdut.on) v(xdut.on_if) v(xdut.soft) v(xdut.on_lo) v(xdut.xen.xsequence.ramp)
tran 1n 4.4u 0 1n
wrdata wake_record i(vcc) v(vcc) v(en) v(xdut.vqb) v(xdut.if_p) v(xdut.if_n) v(xdut.a) v(xdut.b) @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie] @q.xdut.xcore.xrf_xq1a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1d.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4d.qnpn13g2[ic] @n.xdut.xlo.xmpr.nsg13_hv_pmos[ids] @n.xdut.xif.xm_ref.nsg13_hv_pmos[ids] v(xdut.on) v(xdut.on_if) v(xdut.soft) v(xdut.on_lo) v(xdut.xen.xsequence.ramp)
.endc
.end
