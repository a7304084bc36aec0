.. ==============================================================================
.. latch_deck_time_step.rst: latch flip points set by the time step
.. ==============================================================================

Latch flip points set by the time step
======================================

Cause
-----

The first latch_offset deck swept each fuse side with a 50 ps maximum step
and the default tolerances of ngspice. A decision of the latch takes about
100 ps at ff, so the step placed the flip points, and not the latch alone. At
ff the deck read the low-side flip points of the first latch 7.5 to 7.8 mV
below those of the same deck with reltol = 1e-4 and trtol = 2, and those of
the latch now in the netlist 3.3 to 7.3 mV below (seeds 1 to 4). The error
changed from sample to sample, so it reached the sigma as well. Held flat at
44 mV, the first latch read low and then high on every later strobe with a
50 ps step, alternated with a 40 ps step, and stayed low with a 25 ps step.

Fix
---

The bisection deck sets reltol = 2e-4 and trtol = 3 before each transient and
leaves the step to them, with at most 200 ps between points. Steps of 10 ps
and 5 ps agree within 0.01 mV, and these settings agree with a 10 ps step
within one bisection step (0.23 mV at most on six samples at tt, ff and ss).

Run
---

The first deck and a copy with the tighter tolerances, at ff with seeds 1 to
4, both with sense_latch as now in the netlist and enable tied high. The first
latch gave a sigma of 8.14 mV at ff through the first deck and 7.39 mV through
the bisection deck, with the same 30 seeds.
