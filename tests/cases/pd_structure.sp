power-down holding and tie cases
.subckt inductor_q15 p n l=100p
rs p mid r={2*3.14159265*77e9*l/15}
ls mid n {l}
.ends inductor_q15

.subckt ties vcc vss gup goff_gate
* through two resistors via vss
xqvss cvss bvss evss vss npn13G2 Nx=1
xrbvss bvss vss vss rppd w=1e-6 l=4e-6
xrevss evss vss vss rppd w=1e-6 l=4e-6
* base to vcc, emitter to vss
xqrails crails brails erails vss npn13G2 Nx=1
xrbrails vcc brails vss rppd w=1e-6 l=4e-6
xrerails erails vss vss rppd w=1e-6 l=4e-6
* base to emitter through an on switch
xqon con bon eon vss npn13G2 Nx=1
xmon bon gup eon vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xreon eon vss vss rppd w=1e-6 l=4e-6
* base to emitter only through an off switch
xqoff coff boff eoff vss npn13G2 Nx=1
xmoff boff goff_gate eoff vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrboff vcc boff vss rppd w=1e-6 l=4e-6
xreoff eoff vss vss rppd w=1e-6 l=4e-6
.ends ties

.subckt cell vcc vss
* gate held by an inductor and a resistor
xlres gres mid inductor_q15 l=100p
xrres mid vss vss rhigh w=0.5e-6 l=10e-6
xmres dres gres vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gate held only by a diode-connected nmos at zero current
xmdiode gdio gdio vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmuse duse gdio vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* base held only by a diode-connected hbt at zero current
xqdio bdio bdio edio vss npn13G2 Nx=1
xredio edio vss vss rppd w=1e-6 l=4e-6
xquse cuse bdio euse vss npn13G2 Nx=1
* gate held through an on pmos switch
xmon gon gsw vcc vcc sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrsw gsw vss vss rsil w=1e-6 l=2e-6
xmlisten dlisten gon vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* gate behind an off nmos switch
xmoff goff gsw vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdeaf ddeaf goff vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* capacitors, an inductor and a current source are no paths
cgap goff vss 10f
xcgap goff vcc cap_cmim w=5e-6 l=5e-6
lgap gdio gap 1n
igap gap vss 1u
xrup vcc gup vss rppd w=1e-6 l=4e-6
xties vcc vss gup gsw ties
xra a vss vss rppd w=1e-6 l=1e-6
xrb vcc b vss rppd w=1e-6 l=1e-6
.ends cell

xdut vcc 0 cell
vcc vcc 0 3.3
ven en 0 1.2
xmen den en 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.control
op
write pd_op.raw
.endc
.end
