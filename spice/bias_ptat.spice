.subckt bias_ptat ib_rf ib_lo ib_if ib_cm vbl vqb vl vif ib_seq on off on_if off_if on_lo soft vcc vss

* core mirror
xmp1 pgate pgate vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=2 as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA a unit, long channel for a steady ratio
xmp2 ngate pgate vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=2 as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA a unit

* gate-coupled pair
xmn3 ngate ngate base1 vss sg13_hv_nmos w=10u l=4u ng=1 m=2 as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA a unit, moderate inversion
xmn4 pgate ngate top2 vss sg13_hv_nmos w=10u l=4u ng=1 m=2 as=3p ad=3p ps=20.6u pd=20.6u ; matches xmn3

* delta-vbe pair
* self-heating is off in every hbt of this cell. none dissipates more than 0.1 mW (under 0.3 K),
* and the thermal node returned nan in the zero-current operating point at -40 c.
xq1 base1 base1 vss vss npn13G2 Nx=2 selft=0 ; 20 uA per nx
xq2a base2 base2 vss vss npn13G2 Nx=8 selft=0 ; with xq2b, area ratio 8 to xq1
xq2b base2 base2 vss vss npn13G2 Nx=8 selft=0
xr1 top2 base2 vss rppd w=2e-6 l=10.37e-6 ; 1.37 kohm, delta-vbe of 55 mV at 40 uA

* start-up
xmsense sense pgate vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=1 as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA once the core runs
xrsense sense vss vss rhigh w=0.5e-6 l=150e-6 ; about 480 kohm, 7 uA standing current
xmstart ngate sense start vcc sg13_hv_pmos w=1u l=2u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; a moderate kick: 2 um by 1 um overshoots ngate by 0.3 V at wake-up, and the sinks' cascodes with it
* the start-up is stopped in power-down by a switch in series, not by holding sense high,
* so the sense resistor carries nothing
xmstart_off start off vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* degenerated copy of the core current
* the output mirrors carry 0.2 V of emitter drop, which cuts the 14 % sigma of the
* hbt area mismatch to about 2 %. the if-node current is the difference of ib_rf and
* ib_if copies, so an undegenerated mirror moved the if nodes by 0.2 V sigma.
xmpref refb pgate vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=2 as=3p ad=3p ps=20.6u pd=20.6u ; 40 uA, two units
xqref refb refb eref vss npn13G2 Nx=2 selft=0 ; 20 uA per nx, as xq1
xreref eref vss vss rppd w=2e-6 l=38.2e-6 ; 5 kohm, 0.2 V at 40 uA

* ptat sinks
xqrf colrf refb erf vss npn13G2 Nx=5 selft=0 ; 100 uA at the density of xqref
xrerf erf vss vss rppd w=2e-6 l=15.1e-6 ; 2 kohm, 0.2 V
xqif colif refb eif vss npn13G2 Nx=5 selft=0 ; 100 uA at the density of xqref
xreif eif vss vss rppd w=2e-6 l=15.1e-6 ; 2 kohm
xqlo collo refb elo vss npn13G2 Nx=1 selft=0 ; 20 uA ptat part of ib_lo
xrelo elo vss vss rppd w=2e-6 l=76.6e-6 ; 10 kohm
xmcrf ib_rf ngate colrf vss sg13_hv_nmos w=10u l=1u ng=1 m=5 as=3p ad=3p ps=20.6u pd=20.6u ; short, small gate load, collector near 1 V
xmcif ib_if ngate colif vss sg13_hv_nmos w=10u l=1u ng=1 m=5 as=3p ad=3p ps=20.6u pd=20.6u ; as xmcrf
xmclo ib_lo ngate collo vss sg13_hv_nmos w=10u l=1u ng=1 m=5 as=3p ad=3p ps=20.6u pd=20.6u ; as xmcrf, carries all of ib_lo

* vbe branch of ib_lo
xmctat ctatd ngate ctat vss sg13_hv_nmos w=10u l=4u ng=1 m=4 as=3p ad=3p ps=20.6u pd=20.6u ; density of xmn3, source at vbe of q1
xrctat ctat vss vss rppd w=1e-6 l=35.8e-6 ; 9.3 kohm, 80 uA at 27 c
xmpc1 ctatd ctatd vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=4 as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA a unit
xmpc2 ctatb ctatd vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=4 as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA a unit
* the vbe current goes out through an hbt mirror, so ib_lo has the headroom of the ptat sinks
xqctat ctatb ctatb ectat vss npn13G2 Nx=4 selft=0 ; 20 uA per nx
xrectat ectat vss vss rppd w=2e-6 l=18.96e-6 ; 2.5 kohm, 0.2 V
xqlo2 collo ctatb elo2 vss npn13G2 Nx=4 selft=0 ; 80 uA, matches xqctat
xrelo2 elo2 vss vss rppd w=2e-6 l=18.96e-6 ; 2.5 kohm

* flat sink for the if common-mode reference, a copy of ib_lo
xqcm colcm refb ecm vss npn13G2 Nx=1 selft=0 ; 20 uA ptat part
xrecm ecm vss vss rppd w=2e-6 l=76.6e-6 ; 10 kohm
xqcm2 colcm ctatb ecm2 vss npn13G2 Nx=4 selft=0 ; 80 uA vbe part
xrecm2 ecm2 vss vss rppd w=2e-6 l=18.96e-6 ; 2.5 kohm
xmccm ib_cm ngate colcm vss sg13_hv_nmos w=10u l=1u ng=1 m=5 as=3p ad=3p ps=20.6u pd=20.6u ; as xmcrf

* bleed reference of the rf stage: a ptat sink less a vbe current, so the bleeds rise with
* temperature as fast as q1's current does and the quad current stays flat
xmblref vbl vbl vcc vcc sg13_hv_pmos w=20e-6 l=1e-6 ng=4 as=6e-12 ad=6e-12 ps=40.6e-6 pd=40.6e-6 ; fingers of the bleeds, 1:12
xqbl colbl refb ebl vss npn13G2 Nx=12 selft=0 ; 230 uA ptat at the density of xqref
xrebl ebl vss vss rppd w=2e-6 l=6.4e-6 ; 870 ohm, 0.2 V
xmcbl vbl ngate colbl vss sg13_hv_nmos w=10u l=1u ng=1 m=12 as=3p ad=3p ps=20.6u pd=20.6u ; as xmcrf
xmpbl vbl ctatd vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=5 as=3p ad=3p ps=20.6u pd=20.6u ; 100 uA vbe current out of the sink

* v2 regulator
xmdrive drive pgate vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=1 as=3p ad=3p ps=20.6u pd=20.6u ; 20 uA ptat into xqsense
xqsense sense_c tap vss vss npn13G2 Nx=4 selft=0 ; 5 uA per nx, where k vbe best fits the vqb temperature slope
* cascode at the core's nmos gate level holds xqsense near one vbe of vce while drive rises to vcc
* before the loop closes (supply start-up, wake-up). in regulation it sits in triode.
xmcasc drive ngate sense_c vss sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u ; small, so its gate capacitance adds no pole inside the vqb loop
xrtop v2 tap vss rppd w=1e-6 l=138e-6 ; 36 kohm, 2.36 vbe with xrbot plus the ptat drop
xrbot tap vss vss rppd w=1e-6 l=101.3e-6 ; 26.4 kohm
* a ptat current drawn from the tap adds its drop on xrtop to v2, which flattens the
* temperature slope of vqb: q1 keeps more vce at 125 c and q4 less at -40 c
xqinj tap refb einj vss npn13G2 Nx=1 selft=0 ; 18 uA ptat
xreinj einj vss vss rppd w=1e-6 l=45e-6 ; 11.8 kohm
* the well of xmshunt is tied to v2. on vcc its back bias adds about 0.5 V to vsg,
* which saturates xqsense at 3.6 V and 125 c.
xmshunt vss shunt_gate v2 v2 sg13_hv_pmos w=100u l=0.5u ng=10 m=1 as=30p ad=30p ps=200.6u pd=200.6u ; up to 2 mA at vsg below 1.4 V
xccomp drive vss cap_cmim w=26e-6 l=26e-6 ; 1 pF, dominant pole of the v2 loop
* the loop-gain bench splits the loop across this link
xrlink drive shunt_gate vss rsil w=1e-6 l=0.5e-6 ; 12 ohm

* vqb divider
* the series switch cuts the divider in power-down; its 10 ohm is taken off xrvcc
xmdiv_off top off vcc vcc sg13_hv_pmos w=200u l=0.45u ng=20 m=1 as=60p ad=60p ps=400.6u pd=400.6u
xrvcc top vqr vss rppd w=4e-6 l=9.48e-6 ; 652 ohm, with the switch the 668 ohm that puts the source impedance near 250 ohm
xrv2 vqr v2 vss rppd w=4e-6 l=6.07e-6 ; 410 ohm, a vcc slope of 0.38 holds q4 near 1.47 V at 3.6 V and -40 c

* the regulated level reaches the quad bases only once the if stage is on, because the rf stage's
* current must stand first. until then vqb, and a and b with it, sit at a third of vcc
xmvqb vqb off_if vqr vcc sg13_hv_pmos w=200u l=0.45u ng=20 m=1 as=60p ad=60p ps=400.6u pd=400.6u ; 13 ohm at 2.8 V
* split like the divider's slope, so that a fast supply edge leaves vqb near its hold level
xcvqb vqb vss cap_cmim w=66e-6 l=66e-6 ; 7 pF
xcvqb_vcc vcc vqb cap_cmim w=43e-6 l=43e-6 ; 3 pF

* hold levels: vqb at a third of vcc for the quad bases and, through the core's switches, a and b;
* vl, the if loads' top, at half of vcc; vif, the if followers' outputs, at 0.7. the quad and q1
* then share the supply with no current, and the if followers keep their vce and reverse vbe small.
* 1.5 uA at 3.6 V, since the ladder stays on in power-down. the capacitors hold the same shares
* on a fast supply edge, which the ladder is far too slow to follow
xrladder1 vcc vif vss rhigh w=0.5e-6 l=225e-6 ; 0.72 Mohm
xrladder2 vif vl vss rhigh w=0.5e-6 l=150e-6 ; 0.48 Mohm
xrladder3 vl vqb vss rhigh w=0.5e-6 l=127.5e-6 ; 0.41 Mohm
xrladder4 vqb vss vss rhigh w=0.5e-6 l=247.5e-6 ; 0.79 Mohm
xcvif vcc vif cap_cmim w=26e-6 l=26e-6 ; 1 pF against the follower outputs behind their sense resistors
xcvl vl vss cap_cmim w=26e-6 l=26e-6 ; 1 pF against the header's drain and the if nodes
* while the bias runs and the if stage is off, a stiff copy of the vqb level takes vqb down from the
* regulated level at shut-down in about 20 ns, before the bias goes, and holds it while the rf stage's
* current rises at wake-up. 0.4 mA at 3.6 V, drawn in those two stages alone
xmhold_top hold_top off hold_if vcc sg13_hv_pmos w=8u l=0.45u ng=2 m=1 as=2.4p ad=1.4p ps=12.4u pd=7.4u
xmhold_if hold_if on_if vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 m=1 as=2.4p ad=1.4p ps=12.4u pd=7.4u
xrhold_top hold_top hold vss rppd w=1e-6 l=23e-6 ; 6 kohm
xrhold_bottom hold hold_bottom vss rppd w=1e-6 l=11.5e-6 ; 3 kohm
xmhold_bottom hold_bottom on vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmhold vqb off_if hold vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1 as=2.4p ad=1.4p ps=12.4u pd=7.4u

* bias line of the sequencer, 20 uA once the core runs
xmseq ib_seq pgate vcc vcc sg13_hv_pmos w=10u l=3u ng=1 m=1 as=3p ad=3p ps=20.6u pd=20.6u

* power-down: core, regulator and their diode references held at their off rails
xmoff_pgate pgate on vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmoff_ctatd ctatd on vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmoff_ngate ngate off vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmoff_base1 base1 off vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoff_base2 base2 off vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoff_refb refb off vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoff_ctatb ctatb off vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoff_drive drive off vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bias lines held at vcc until their stage of the wake-up
xmoff_ib_lo ib_lo on_lo vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 m=1 as=2.4p ad=1.4p ps=12.4u pd=7.4u
xmoff_ib_if ib_if on_if vcc vcc sg13_hv_pmos w=10u l=0.45u ng=2 m=1 as=2.4p ad=1.4p ps=12.4u pd=7.4u
* the rf stage's current and the bleeds are let go as soft rises, so the quad current arrives over
* many time constants of the if common-mode loop. the clamps are sized to pass their line's whole
* current with the diode still off, and the larger bleed clamp lets go later
xmsoft_ib_rf ib_rf soft vcc vcc sg13_hv_pmos w=3u l=1u ng=1 m=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
xmsoft_vbl vbl soft vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3p ad=3p ps=20.6u pd=20.6u

* wire-load estimates
cw_start start vss 2f
cw_sense_c sense_c vss 2f
cw_top top vss 2f
cw_vqr vqr vss 2f
cw_vif vif vss 2f
cw_vl vl vss 2f
cw_hold hold vss 2f
cw_hold_top hold_top vss 2f
cw_hold_if hold_if vss 2f
cw_hold_bottom hold_bottom vss 2f
cw_ib_rf ib_rf vss 2f
cw_ib_lo ib_lo vss 2f
cw_ib_if ib_if vss 2f
cw_ib_cm ib_cm vss 2f
cw_vbl vbl vss 2f
cw_colcm colcm vss 2f
cw_colbl colbl vss 2f
cw_ecm ecm vss 2f
cw_ecm2 ecm2 vss 2f
cw_ebl ebl vss 2f
cw_vqb vqb vss 2f
cw_vcc vcc vss 2f
cw_pgate pgate vss 2f
cw_ngate ngate vss 2f
cw_base1 base1 vss 2f
cw_top2 top2 vss 2f
cw_base2 base2 vss 2f
cw_sense sense vss 2f
cw_colrf colrf vss 2f
cw_colif colif vss 2f
cw_collo collo vss 2f
cw_ctat ctat vss 2f
cw_ctatd ctatd vss 2f
cw_ctatb ctatb vss 2f
cw_drive drive vss 2f
cw_shunt_gate shunt_gate vss 2f
cw_tap tap vss 2f
cw_v2 v2 vss 2f
cw_refb refb vss 2f
cw_eref eref vss 2f
cw_erf erf vss 2f
cw_eif eif vss 2f
cw_elo elo vss 2f
cw_ectat ectat vss 2f
cw_elo2 elo2 vss 2f
cw_einj einj vss 2f
.ends bias_ptat
