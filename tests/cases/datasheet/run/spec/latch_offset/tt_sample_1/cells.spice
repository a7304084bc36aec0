* The cells of bench latch_offset
* sense_latch, extracted by Magic
.subckt sense_latch vvdd vss
.ends
