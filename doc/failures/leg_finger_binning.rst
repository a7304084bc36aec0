.. ==============================================================================
.. leg_finger_binning.rst: narrow leg fingers left the kit's model bin
.. ==============================================================================

Narrow leg fingers raised the drawn column's read current by 10%
=================================================================

Cause
-----

The first drawn leg pair split each leg into four fingers of 5.22 um, two
ABBA units of two fingers around a shared drain in each row. The kit's
pfet_01v8 model is binned by finger width, and a 5.22 um finger lies in
another bin than the schematic's single leg of 20.89 um and the 24 um diode of
mirror_bias, which stays schematic. The mirror ratio therefore no longer
followed the width ratio.

With the diode at 24 um and 50 uA at tt, and 0.5 V across each leg, one
20.89 um device carried 41.06 uA, four fingers of 5.22 um 45.40 uA (+10.6%)
and two fingers of 10.44 um 42.15 uA (+2.7%). The extracted column showed the
same rise in both legs: at tt the differential read 100.7 mV against 91.2 mV
for the schematic, and at ff the bitline reached 0.390 V against 0.363 V,
close to the 0.4 V that the latch's input range allows.

Fix
---

Each leg is two fingers of 10.44 um, one for each letter of ABBA. The mirror
fingers share their vvdd sources in one diffusion, with field poly dummies at
both ends, and each cascode finger has a diffusion of its own. The extracted
column then read 93.5 mV at tt and a bitline of 0.368 V at ff. The 2.7% that
remains would go only if the diode of mirror_bias were described with the
legs' finger width.

Run
---

``signoff sim signoff/sense_column.toml column --corner tt,ss,ff,sf,fs`` on the
extracted column, and with ``--schematic``. The currents come from a DC deck
run in ngspice at tt on the kit's models, a design run outside the
sign-off.
