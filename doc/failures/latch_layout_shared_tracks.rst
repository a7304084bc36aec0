.. ==============================================================================
.. latch_layout_shared_tracks.rst: drawn latch offset from shared track order
.. ==============================================================================

Drawn latch took a systematic offset from its routing channel
=============================================================

Cause
-----

The first drawn sense_latch routed the cross-coupled pair, the resets and the
output inverters through one channel whose tracks ran the full width in one
order: out_clear above the drain track and out_set below it, with evaluate_n
on one track only. Each half of the latch is the mirror image of the other,
but a shared track order is not, so the two outputs saw different neighbours.
Magic's extraction gave out_clear 0.27 fF more wiring than out_set, and the
two outputs 1.03 and 0.92 fF of coupling to evaluate_n. A single vvdd spine on
the left edge had also given inp 0.27 fF more than inn.

The outputs are the most sensitive nodes. Added as capacitors to the extracted
netlist, 0.11 fF between out_set and evaluate_n moved the mean flip point by
+5.6 mV, and 0.275 fF from out_set to vss moved it by +3.7 mV. With mismatch
off, the extracted latch flipped at +41.47 and -23.62 mV (mean 8.93 mV)
against +39.11 and -15.03 mV (mean 12.04 mV) for the schematic, a systematic
offset of -3.1 mV that no sigma shows. Averaging every wiring capacitor with
its mirror image restored a mean of 12.15 mV, so the drawing and not the
devices was at fault.

Fix
---

out_clear and out_set share one track split at the axis, so that each half
of the channel is the mirror of the other. The cross coupling, which must
cross from one half to the other, passes under the tracks in two poly links,
each beside one evaluate_n track and both over the n-well. Every track of a
net is drawn as long as its longest one, supply spines run on both edges, and
clear_n and set_n take the top track of the logic channel with no strobe
phase beside them. With the final sizes, mismatch off and equal source
impedances on both inputs, the extracted latch flips at -0.13, +0.005 and
-0.18 mV at tt, ss and ff, against -0.02, -0.01 and +0.20 mV for the
schematic.

Run
---

``signoff sim signoff/sense_latch.toml latch_offset --corner tt --samples 2``
on the extracted and on the schematic latch, then each sample's deck rerun by
hand in ngspice with the mismatch switch off, and for the last figures with
the fuse side at the reference resistance and a bisection of 14 tests. These
reruns are design runs outside the sign-off.
