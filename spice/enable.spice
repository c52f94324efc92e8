* enable: input detector and wake-up sequencer

.subckt enable en ib_seq on off on_if off_if soft on_lo off_lo lift_on vcc vss
xinput en on_en off_en vcc vss enable_input
xsequence ib_seq on_en off_en on off on_if off_if soft on_lo off_lo lift_on vcc vss sequencer
cw_on_en on_en vss 2f
cw_off_en off_en vss 2f
.ends enable
