hagmix wake-up from power-down and shut-down, lo and rf idle
.include ../spice/hagmix.spice

* en from 1.2 V logic through 1 kohm with 1 ns edges. up runs the wake-up, from the power-down
* state that a 1 us supply ramp with en low leaves by 2 us, and down the shut-down from the mixing
* operating point. the leakage-set state itself is the power-down benches' operating point, which
* converges only with a larger gmin than these transients need.
.param up=1 edge={100n + 1.9u*up}
vcc vcc 0 pwl(0 {vdd*(1-up)} 1u {vdd})
ven en_src 0 pwl(0 {1.2*(1-up)} {edge} {1.2*(1-up)} {edge + 1n} {1.2*up})
ren en_src en 1k
rrf rf_in 0 50
rlo lo_in 0 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option reltol=1e-4 gmin=1e-11

.control
option noinit
* a failed operating point stops the run instead of falling back to a transient one
optran 1 1 1 0 1u 0
set wr_singlescale
set wr_vecnames

* the quad's pair currents and the rf stage's branch currents give the bleed currents, since
* every hbt of the extracted core keeps its name. the reference currents are read in the blocks'
* diodes, past the clamps of their lines. reset drops the save list, so it is given after it.
* the post step takes the final state of the wake-up from the mixing operating point that starts
* the shut-down.
foreach edge 1 0
  alterparam up=$edge
  reset
  save v(vcc) i(vcc) v(en) v(xdut.vqb) v(xdut.if_p) v(xdut.if_n) v(xdut.a) v(xdut.b)
  save v(xdut.on) v(xdut.on_if) v(xdut.soft) v(xdut.on_lo) v(xdut.xen.xsequence.ramp)
  save @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie]
  save @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie]
  save @q.xdut.xcore.xrf_xq1a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1b.qnpn13g2[ic]
  save @q.xdut.xcore.xrf_xq1c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1d.qnpn13g2[ic]
  save @q.xdut.xcore.xrf_xq4a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4b.qnpn13g2[ic]
  save @q.xdut.xcore.xrf_xq4c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4d.qnpn13g2[ic]
  save @n.xdut.xlo.xmpr.nsg13_hv_pmos[ids] @n.xdut.xif.xm_ref.nsg13_hv_pmos[ids]
  tran 1n 3.2u 0 1n
  wrdata edge_$edge i(vcc) v(vcc) v(xdut.vqb) v(xdut.if_p) v(xdut.if_n) v(xdut.a) v(xdut.b) @q.xdut.xcore.xquad_xqa1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqa2.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb1.qnpn13g2[ie] @q.xdut.xcore.xquad_xqb2.qnpn13g2[ie] @q.xdut.xcore.xrf_xq1a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq1d.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4a.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4b.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4c.qnpn13g2[ic] @q.xdut.xcore.xrf_xq4d.qnpn13g2[ic] @n.xdut.xlo.xmpr.nsg13_hv_pmos[ids] @n.xdut.xif.xm_ref.nsg13_hv_pmos[ids] v(xdut.on) v(xdut.on_if) v(xdut.soft) v(xdut.on_lo) v(xdut.xen.xsequence.ramp)
end
.endc
.end
