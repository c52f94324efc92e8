two untied hbts and one tied
.subckt three vcc vss
xq1 c1 b1 e1 vss npn13G2 Nx=1
xrb1 vcc b1 vss rppd w=1e-6 l=4e-6
xre1 e1 vss vss rppd w=1e-6 l=4e-6
xrc1 vcc c1 vss rppd w=1e-6 l=4e-6
xq2 c2 b2 e2 vss npn13G2 Nx=1
xrb2 vcc b2 vss rppd w=1e-6 l=4e-6
xre2 e2 vss vss rppd w=1e-6 l=4e-6
xrc2 vcc c2 vss rppd w=1e-6 l=4e-6
xq3 c3 b3 e3 vss npn13G2 Nx=1
xrb3 b3 vss vss rppd w=1e-6 l=4e-6
xre3 e3 vss vss rppd w=1e-6 l=4e-6
xrc3 vcc c3 vss rppd w=1e-6 l=4e-6
xra a vss vss rppd w=1e-6 l=1e-6
xrb b vss vss rppd w=1e-6 l=1e-6
.ends three

xdut vcc 0 three
vcc vcc 0 3.6
.end
