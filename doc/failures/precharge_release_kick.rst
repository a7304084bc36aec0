.. ==============================================================================
.. precharge_release_kick.rst: releasing the boost kicks the legs
.. ==============================================================================

Releasing the boost kicked the legs
===================================

Cause
-----

At the end of the precharge cycle the lines of mirror_bias move from the boost
back to the diode branch. Every switch that opens or closes on vbp injects
charge, and 1 mV on vbp moves each leg by about 1%. The table below gives four
earlier orders of release with their worst result.

=======================================  ==========================
Release                                  Worst result
=======================================  ==========================
lines released before they rejoin        8.0% over at ff
vbc on the boost while it rejoins        8.0% over at ff, -20 C
vbc short opened first                   10.1% over at ff, -20 C
slow gate fall on the shorts             settling_ns 14.6 at ss
=======================================  ==========================

In the first, every switch ran on precharge and its inverse, and the lines
floated for an instant while the switches injected their charge. In the
second, the vbc line was joined to bias_c while the shorts still tied it to
vbp, so bias_c pulled vbp down. In the last, a pull-down of L = 4 um slowed
the fall of the shorts' gate, and the copy stopped while the boost was still
on the lines.

Fix
---

Three inverters order the release. The lines first rejoin bias_p and bias_c,
then leave the boost through transmission gates of 8 um, and only then is the
sink's gate cleared. The copy is stopped by the same signal as the shorts, so
the sink holds its current until the boost is off the lines. The leg current
now moves by -3.4% to +2.5% across the release.

Run
---

The column deck that ``signoff sim`` writes for each condition, with the mirror
subcircuit replaced, in ngspice, at the five corners, tt at -20 and 85 C, ss
and sf at 85 C, ff and fs at -20 C. The results above are leg_overshoot_pct
and settling_ns of those runs.
