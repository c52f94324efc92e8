hagmix mixing state reached from a supply ramp, en high, for the operating point's first guess
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$BLOCKS
.include $ROOT/spice/enable.spice
.include $ROOT/spice/hagmix_top.spice

vcc vcc 0 pwl(0 0 100n {vdd})
ven en_src 0 1.2
ren en_src en 1k
rlo lo_in 0 50
rrf rf_in 0 50
rload out_p out_n 100
xdut rf_in lo_in out_p out_n en vcc 0 hagmix

.option $SOLVER

.control
* from all nodes at zero with the supply, so no operating point is needed; the sequencer has
* finished well before 3 us at every corner. steps of 1 ns at most: with 5 ns the run stopped on a
* timestep at fast_hot_high as the LO balun came on
save vcc
tran 1n 3u 0 1n uic
wrnodev warm_nodes.txt
.endc
.end
