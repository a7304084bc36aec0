.. ==============================================================================
.. latch_extracted_loading.rst: wiring load of the drawn latch
.. ==============================================================================

Wiring load slowed the drawn latch and raised its offset spread
===============================================================

Cause
-----

The first LVS-clean sense_latch contacted every source and drain region with
a strap of met1 and met2 over its whole height, took the tail node on a track
between the two drain tracks of the input pair, and ran the drain track of
the core channel below the output track, so that the long drain verticals
passed beside the output verticals. Magic's extraction put 7.9 fF of wiring
on each drain node and 5.0 fF on each output.

Two failures followed, both symmetric. At ss the latch decided in 1.50 ns
against 0.98 ns for the schematic, and in the bisection of latch_offset the
test 0.2 mV from the flip point had not settled 4 ns after its strobe, so the
flip point was void. At ff, 30 samples gave a sigma of 8.86 mV against 7.37 mV
for the schematic, over the 8 mV row. A 10 mV gate offset on one device, with
mismatch off and equal source impedances, showed why: it moved the flip point
by 3.8 mV for a cross-coupled PMOS and by 1.4 mV for a cross-coupled NMOS in
the extracted latch, and by 2.8 and 0.9 mV in the schematic, while the input
pair moved it by 10 mV in both. Removing the wiring capacitance of the outputs
and of the tail node from the extracted netlist restored the schematic's
figures; removing that of the drains made them worse.

Fix
---

Each signal region is contacted by one stack at its channel end. The tail
node crosses the pair's channel straight and is joined on a short bus below
the pair. The drain track is the top track of the core channel, and the
output inverters sit beside the cross-coupled pair. At the sizes of that time
this gave 6.2 fF on each drain and 4.0 fF on each output. With the
cross-coupled PMOS widened to 8 um and the tail still at 4 um, 30 samples of the
extracted latch give a sigma of 4.81, 4.53 and 5.37 mV at tt, ss and ff
(schematic 5.03, 4.79 and 5.39 mV) with no void, and a worst decision time of
0.99, 1.71 and 0.70 ns (schematic 0.76, 1.33 and 0.54 ns). The extracted
decision time stays about 30% longer than the schematic's. With the tail at
6 um, as now, they give 4.99, 4.38 and 5.55 mV (tt, ss, ff) and decide in at
most 1.56 ns at ss.

Run
---

``signoff sim signoff/sense_latch.toml latch_offset --corner CORNER`` with 30
samples, with and without ``--schematic``; the extracted figure at tt comes
from ``signoff run signoff/sense_latch.toml --only drc,lvs,pex,spec``. The gate-offset and
capacitance-removal runs were made in ngspice on a copy of one
sample's deck with the mismatch switch off; they are design runs outside the
sign-off.
