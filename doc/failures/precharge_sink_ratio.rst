.. ==============================================================================
.. precharge_sink_ratio.rst: boost sink ratio off across corners
.. ==============================================================================

Boost sink ratio off across corners
===================================

Cause
-----

The boost of mirror_bias lands the lines at the diode's current density only
if its sink carries exactly its share of ibias. Two versions of the NMOS
mirror under the sink missed that share.

The first built a 1:16 mirror from a diode of W = 4 um and an output of
W = 64 um. The kit's models are binned by width, and the two devices fell in
different bins (3 to 5 um and 7 um up). The ratio came out at 16.97 at tt, and
the legs ran 8 to 14% over their final current at every corner.

The second put both devices above 7 um at L = 0.5. The output's drain sits at
the line level, from 0.36 V at sf to 0.95 V at ff, while the diode sits at its
own gate voltage of 0.73 to 0.80 V. The ratio then moved from -6.2% at sf to
+2.5% at ff, and the leg current at the end of the precharge from -5.3% to
+5.0%.

Fix
---

The mirror is 1:8 from a 100 uA copy, with W = 14 and 112 um at L = 1. Both
devices fall in the same bin, and the longer channel holds the ratio within
-3.5% to +1.0% over the line levels of the five corners and the temperature
ends.

Run
---

The column deck that ``signoff sim`` writes for each corner, with the mirror
subcircuit replaced, in ngspice:

===================  ===================  ==================  ==================
Corner               W 4 and 64 um,       W 8 and 128 um,     W 14 and 112 um,
                     overshoot (%)        landing (%)         landing (%)
===================  ===================  ==================  ==================
tt                   14.2                 2.2                 0.6
ss                   12.4                 2.8                 1.7
ff                   11.5                 5.0                 2.2
sf                   9.1                  5.3                 3.0
fs                   8.4                  2.3                 0.3
===================  ===================  ==================  ==================
