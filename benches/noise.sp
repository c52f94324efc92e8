hagmix ssb noise figure estimate from .noise with the quad held switched and balanced
.include ../spice/hagmix.spice

vcc vcc 0 {vdd}
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50
xport rf_in rf 0 rf_port
xcore rf a b lo_p lo_n if_p if_n ib_rf vbl vqb vl vqb 0 0 vcc 0 core
cif_p if_p 0 15f
cif_n if_n 0 15f
xif if_p if_n out_p out_n ib_if ib_cm vl vif vcc 0 vcc 0 vcc sinks_wait vcc 0 if_buffer
rload out_p out_n 100
xbias ib_rf ib_lo ib_if ib_cm vbl vqb vl vif 0 vcc 0 vcc 0 vcc vcc vcc 0 bias_ptat
vref_lo ib_lo vcc 0

* quad state: the lo lines follow vqb with an offset, zero for balanced
eq_p lo_pq 0 vqb 0 1
eq_n lo_nq 0 vqb 0 1
vstate_p lo_p lo_pq dc 0.3
vstate_n lo_n lo_nq dc -0.3

* differential test current into the if nodes for the transimpedances
iinject if_p if_n dc 0 ac 0

.control
* switched: rf-band noise factor of the rf stage
noise v(if_p,if_n) vrf lin 1 77.5e9 77.5e9 1
print all > noise_rf.txt

* switched: rf to if-node transfer, if-node transimpedance at rf and at if
ac lin 1 77.5e9 77.5e9
let h_rf = mag(v(if_p)-v(if_n))
echo "h_rf $&h_rf" > transfer.txt
alter vrf ac=0
alter iinject ac=1
ac lin 1 77.5e9 77.5e9
let z_rf = mag(v(if_p)-v(if_n))
echo "z_rf $&z_rf" >> transfer.txt
ac lin 1 0.5e9 0.5e9
let z_if = mag(v(out_p)-v(out_n))
echo "z_if $&z_if" >> transfer.txt
alter iinject ac=0
alter vrf ac=1

* if-band output noise, switched and balanced
noise v(out_p,out_n) vrf lin 1 0.5e9 0.5e9 1
print all > noise_if_switched.txt
alter vstate_p dc=0
alter vstate_n dc=0
noise v(out_p,out_n) vrf lin 1 0.5e9 0.5e9 1
print all > noise_if_balanced.txt
.endc
.end
