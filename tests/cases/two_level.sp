two-level netlist for the hbt flattener
.subckt inner c b vss
xq1 c b e vss npn13G2 Nx=2
xr1 e vss vss rppd w=1e-6 l=1e-6
.ends inner
.subckt outer top vss
xa top mid vss inner
xq2 mid mid vss vss npn13G2
+ Nx=1
.ends outer
xdut vcc 0 outer
vcc vcc 0 3.3
.end
