hagmix hbt stress through the supply start-up, the wake-up and the shut-down at 3.6 V
.include ../spice/hagmix.spice

* the records run without the lo, at steps of a nanosecond. the lo's crest lift of each device
* comes from a short lo-driven run at the mixing operating point and is added to every sample
* where the device conducts (python3 -m hagmix.post stress).
* the wake-up starts from the power-down state that a 1 us supply ramp with en low leaves by 2 us
.param ramp=10u before=1.2 after=1.2 edge=50n lo=0
vsup vcc 0 pwl(0 {3.6*(ramp == 0 ? 1 : 0)} {ramp == 0 ? 1u : ramp} 3.6)
ven en_src 0 pwl(0 {before} {edge} {before} {edge + 1n} {after} {edge + 1.2u} {after} {edge + 1.2u + 1n} {before})
ren en_src en 1k
vlo lo_src 0 dc 0 sin(0 {0.8933*lo} 77g)
rlo lo_src lo_in 50
vrf rf_src 0 dc 0 sin(0 {0.1125*lo} 77.5g)
rrf rf_src rf_in 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option reltol=1e-4

.control
option noinit
* a failed operating point stops the run instead of falling back to a transient one
optran 1 1 1 0 1u 0

* supply start-up, en high from the start
reset
save nointernals
tran 10n 20u 0 10n
write stress_supply.raw

* power-down, wake-up at 2 us and shut-down at 3.2 us in one record, which never needs the mixing
* operating point at 3.6 V (at slow_cold its newton steps ran the hbt thermal nodes to nan)
alterparam ramp=1u
alterparam before=0
alterparam edge=2u
reset
save nointernals
tran 1n 4.4u 0 1n
write stress_wake.raw

* lo at +3 dBm and rf at -15 dBm from the lo-off mixing operating point, at the vce bench's step.
* a gmin of 10 ps keeps that operating point's newton steps off nan in the hbt thermal nodes at
* slow_cold; it leaks 10 pA a volt, beside milliamperes
option gmin=1e-11
alterparam ramp=0
alterparam before=1.2
alterparam lo=1
reset
save nointernals
option interp
tran 0.5p 4n 0 0.2p
write stress_lo.raw
.endc
.end
