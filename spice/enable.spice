* enable: input detector and wake-up sequencer

.subckt enable en ib_seq sinks_wait on off on_if off_if on_hdr on_sink off_sink soft on_lo off_lo vcc vss
xinput en on_en off_en vcc vss enable_input
xsequence ib_seq on_en off_en sinks_wait on off on_if off_if on_hdr on_sink off_sink soft on_lo off_lo vcc vss sequencer
cw_on_en on_en vss 2f
cw_off_en off_en vss 2f
.ends enable
