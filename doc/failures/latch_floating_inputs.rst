.. ==============================================================================
.. latch_floating_inputs.rst: sampled latch inputs misread an intact fuse
.. ==============================================================================

Sampled latch inputs misread an intact fuse
===========================================

Cause
-----

A version of sense_latch put the bitline and the reference node onto the input
pair's gates through minimum-size switches that opened just before the tail
turned on, so that the tail's kick would land on two equal isolated nodes. In
the column bench at ff (1.98 V, 85 C) it read row 2, an intact fuse with 64 mV
of differential, as blown. The saved waveforms showed why. The isolated gates
followed their drains through the gate-drain capacitance, so the side that
began to win turned its own pair device off, and the differential on the gates
fell from 64 mV to 9 mV within 0.4 ns. The pair's drains were not reset
either, and kept the last decision's levels about 40 mV apart, which tipped
the next decision towards the previous one. With its drains reset as well, the
version still misread two rows at ff and -20 C.

Fix
---

The inputs are wired straight to the pair again, with an inverted PMOS as
large as the pair on each input, and both drains of the pair are reset to vss
with the outputs. The tail's kick now lands hardest on the input behind the
larger resistance. For an intact fuse that is the reference node and for a
blown fuse the bitline, which in both cases is the node that must be higher,
so the kick adds to the read's margin. The latch_offset sweep was widened to
-100 to +120 mV, because with the source impedances of 0.6 and 5.3 kohm the
flip point moves by tens of mV in that direction.

Run
---

The column bench through make center's kept processes at the starting sizes:
the sampled version gave data_errors = 1 at ff, and 2 at ff and -20 C once its
drains were reset. The
version now in the netlist gave 0 at all seven conditions (the five corners,
ss at 85 C and ff at -20 C). A nominal run of the latch_offset deck at tt, at the starting sizes, gave
offset_low_mv = 41.4 and offset_high_mv = -12.6.
