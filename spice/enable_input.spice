.subckt enable_input en on off vcc vss

* open-pin pull-down
xr_pulldown en vss vss rhigh w=0.5e-6 l=500e-6 ; 1.6 Mohm at tt, 0.97 Mohm on the lowest sheet (bcs, 125 c) for 3.7 uA at 3.6 V

* ratioed input stage
xr_pullup vcc sense vss rhigh w=0.5e-6 l=400e-6 ; 1.3 Mohm, 4.7 uA at most while mixing; its tempco lowers the trip current where the nmos threshold is high
xm_input sense en source vss sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=4 as=3e-12 ad=3e-12 ps=20.6e-6 pd=20.6e-6 ; wide for weak inversion at the 1 to 3 uA trip current, which holds the ss -40 c rising trip under 0.8 V

* hysteresis
* the source resistor is rhigh like the pull-up, so the drop at the trip tracks the sheet
xr_hysteresis source vss vss rhigh w=0.5e-6 l=20e-6 ; 65 kohm, 20 squares to the pull-up's 400, for 0.12 V of hysteresis
xm_bypass source detect vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; a few kohm against 65, minimum size

* level restore
xm_detect_n detect sense vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6 ; small load on the sense node
xm_detect_p detect sense vcc vcc sg13_hv_pmos w=1e-6 l=0.4e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_invert_n invert detect vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_invert_p invert detect vcc vcc sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6
* detect follows the slow rise of the sense node, so the off driver takes a third stage
xm_restore_n restore invert vss vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 as=0.3e-12 ad=0.3e-12 ps=2.6e-6 pd=2.6e-6
xm_restore_p restore invert vcc vcc sg13_hv_pmos w=2e-6 l=0.4e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6

* output drivers
xm_on_n on invert vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; edges near 5 ns into 1 pF
xm_on_p on invert vcc vcc sg13_hv_pmos w=4e-6 l=0.4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6 ; twice the nmos, for the lower hole mobility
xm_off_n off restore vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 as=0.6e-12 ad=0.6e-12 ps=4.6e-6 pd=4.6e-6 ; as xm_on_n
xm_off_p off restore vcc vcc sg13_hv_pmos w=4e-6 l=0.4e-6 ng=1 as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6 ; as xm_on_p

* wire-load estimates
cw_en en vss 2f
cw_sense sense vss 2f
cw_source source vss 2f
cw_detect detect vss 2f
cw_invert invert vss 2f
cw_restore restore vss 2f
cw_on on vss 2f
cw_off off vss 2f

.ends enable_input
