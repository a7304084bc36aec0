.. ==============================================================================
.. center_offset_constant.rst: make center on a guessed offset constant
.. ==============================================================================

make center started on a guessed offset constant
================================================

Cause
-----

The latch-offset margin of make center comes from Pelgrom's law in the input
pair's area. The first search took its constant from the kit's PMOS matching
figure for the pair alone (6.0 mV um) and held it against the plan's 5 mV
budget. The 30-sample latch_offset run at tt with pair_width = 6 then gave a
sigma of 6.70 mV, where that constant predicts 3.5 mV, because the
cross-coupled devices add their own share. With the measured figure the 5 mV
budget is out of reach anywhere in the box (5.2 mV at pair_width = 10), so the
search's offset planes were wrong.

Fix
---

The search was stopped after about 250 evaluations and started again with the
constant fitted from that run (11.6 mV um, all of the sigma put on the pair's
area, which overstates it at large widths) and held against the
specification's 8 mV. The committed record comes from the second search only.

Run
---

``signoff sim signoff/frafuse.toml latch_offset --corner tt`` with 30 samples
at the starting sizes gave sigma 6.70 mV. The clean-clone CI run at the centred
pair_width of 6.68 um gave 6.26 mV.
