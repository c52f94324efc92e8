* hagmix top level with its blocks

.include rf_stage.spice
.include quad.spice
.include core.spice
.include lo_balun.spice
.include if_buffer.spice
.include bias_ptat.spice
.include enable_input.spice
.include sequencer.spice
.include enable.spice
.include hagmix_top.spice
