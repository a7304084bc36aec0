.. ==============================================================================
.. model_startup_floating_bitline.rst: mirror time constant read off a floating bitline
.. ==============================================================================

Mirror time constant read off a floating bitline
================================================

Cause
-----

To give the model the row line's falling edge as well as its rising one, the
model's start-up deck was changed so that row 0 fell two cycles after it rose.
Nothing replaced it on the bitline, because the park had already been released.
The column's fuse leg then pulled the floating bitline towards vvdd and left
saturation, and the kick on vbp and vbc moved the probed load leg out of its 2%
band again. The mirror time constant read 16.4 to 16.8 ns at ss, ff, sf and
fs instead of 5.3 to 6.9 ns, and settling_error_pct read 1161% to 1617% over
the five corners.

Fix
---

Row 1 rises on the edge on which row 0 falls, as in the sequence, so the
bitline is held by exactly one row throughout. The time constants returned to
the values of the deck without the falling edge (5.77 ns at tt).

Run
---

``signoff sim signoff/frafuse.toml model --corner tt,ss,ff,sf,fs`` with the
deck as first changed and again as fixed, before the model's first commit.
