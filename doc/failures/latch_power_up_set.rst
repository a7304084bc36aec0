.. ==============================================================================
.. latch_power_up_set.rst: data high before the first strobe
.. ==============================================================================

Data high before the first strobe
=================================

Cause
-----

The NAND latch that holds each column's result powers up in either state
while vvdd ramps, and nothing cleared it before the first strobe. In a copy of
the column bench that records data from the start of the rail ramp to the
first strobe, data rose to 1.98 V at ff and stayed there until the first
strobe. At tt the latch happened to power up clear (0.11 V). Every output of
the macro must be low until it is driven.

Fix
---

sense_latch has an enable input, the third input of the NAND that makes q_n.
While enable is low q_n is held high, so data is low and q is low. In
sense_column enable is ref_sel, which is high from cycle 0 to cycle 9. Data is
therefore low through the rail ramp and the reset hold, holds each row's
result while its load pulse is high, and returns low after the read. The
latch no longer starts a transient from a metastable operating point either.

Run
---

The copy of the column bench gave at most 63 mV on data before the first
strobe at tt and 55 mV at ff, both during the rail ramp. The column bench gave
data_errors = 0 at all five corners.
