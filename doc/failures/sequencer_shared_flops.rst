.. ==============================================================================
.. sequencer_shared_flops.rst: sequencer outputs merged onto one flop
.. ==============================================================================

Sequencer outputs merged onto one flop
======================================

Cause
-----

park and precharge have the same next state (high in cycle 0 only), and so do
mirror_en and ref_sel (high in cycles 0 to 9). The first synthesis run merged
each pair into one flop and joined the second port to the first. A SPICE
subcircuit can't give two ports one node without a short, and the two lines
would also have shared one drive.

Fix
---

flow/synth.tcl sets the keep attribute on every flop after ``proc``, so every
output keeps a flop of its own.

Run
---

``TMPDIR=/tmp yosys -c flow/synth.tcl`` wrote ``assign precharge = park`` and
``assign mirror_en = ref_sel`` into build/sequencer/sequencer.v before the
fix. After it the netlist holds 16 sky130_fd_sc_hd__dfrtp_1 and 5
sky130_fd_sc_hd__dfrtn_1 and no assignment between ports.
