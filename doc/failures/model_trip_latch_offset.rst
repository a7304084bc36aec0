.. ==============================================================================
.. model_trip_latch_offset.rst: model trips off by the latch sweep's offset
.. ==============================================================================

Model trips 0.27 kohm above the transistor column
=================================================

Cause
-----

The first model with three reference paths put every trip a constant
0.27 kohm above the transistor trip bench's at tt (2.656, 1.268 and
3.715 kohm against 2.380, 0.997 and 3.441 kohm, 27% apart in the intact-margin
read). The model's latch offset came from the latch sweep deck, whose two
inputs sit behind unequal resistances, a 600 ohm fuse on the bitline side and
about 2.4 kohm on the reference side. The latch's kickback then moves the two
inputs by different amounts, and the flip points land at +50.1 and -26.4 mV,
whose mean, 11.8 mV, was taken as the offset. In the column both inputs see
the same resistance at the trip, and the trip bench flips at a bitline minus
reference of about -0.1 mV in all three modes.

The same mean of 11.9 mV at tt (18.6 mV at ff, 3.1 mV at ss) from the latch
offset bench was carried in the plan's trip budget as a one-signed shift of
70 to 430 ohm. The trip bench shows no such shift in the column: the normal
trip at tt is 2.380 kohm against the 2.387 kohm reference.

Fix
---

The model bench runs a second copy of the latch sweep with both inputs behind
the reference resistance, and takes LATCH_OFFSET from it (0.012 mV at tt). The
decision time still comes from the original sweep. The model's trips then came
within 0.79% of the transistors' at tt and 1.2% at ss (runs of the model bench
with signoff sim at those corners while the mode was built). The locked
latch_offset row is unchanged, because it judges the spread of the offset over
mismatch samples, and the spread is what moves the trips from sample to sample.
