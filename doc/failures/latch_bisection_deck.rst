.. ==============================================================================
.. latch_bisection_deck.rst: first versions of the latch bisection deck
.. ==============================================================================

First versions of the latch bisection deck
==========================================

Cause
-----

The bisection deck that replaced the linear sweeps of latch_offset failed in
three ways before it agreed with the sweeps.

Braces in a B source are pasted into the expression as text, without
parentheses. The correction source divided by ``{5n + 2*period}`` and so
computed ``(time - 5n + 40n)/20n``, and its first moves were 1/16 of their
size. Every run came out void.

Data was read 4 ns after each test strobe. Within 0.1 mV of the flip point the
latch at ss held both outputs near 0.74 V for 1.5 ns and resolved after about
4 ns, so such a run came out void as well.

The enable driver stood ahead of the latch in the deck. Each mismatch draw
follows the order of the devices in the deck, so with the same seed the latch
took other samples than in the sweep deck, and the two decks differed by up
to 9 mV seed by seed.

Fix
---

Each brace of a B source holds one parameter. Data is read 8.5 ns after the
strobe, and the correction moves only after the strobe has fallen. The enable
driver is the last instance of the deck.

Run
---

With the sweep deck at reltol = 1e-4 and trtol = 2, the two decks gave flip
points within 0.38 mV of each other on seeds 1 to 4 at tt and ff (sense_latch
as now in the netlist). An ideal comparator with a
threshold of +12.3 mV and of -37.9 mV in place of the latch was read as
+12.24 and -38.00 mV, and one with its threshold outside the range printed
void.
