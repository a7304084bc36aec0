.. ==============================================================================
.. header_release_spread.rst: reset released too early at sf
.. ==============================================================================

Reset released too early at sf
==============================

Cause
-----

The release delay of pd_header charges a capacitor through a res_high_po
resistor from the buffered pd, and an inverter detects the end of the delay.
The first capacitor was an inverted PMOS with its well on vdd, which keeps its
full capacitance only while the delay node is more than a threshold below vdd.
The first detector inverter had an hvt PMOS, which put its trip point low. At
sf (slow PMOS, 1.62 V, -20 C) both effects shortened the delay, and rst_n was
released 42.9 ns after pd fell, against 64.4 ns at fs. The host's bias needs
50 ns.

Fix
---

The detector's PMOS is now a regular device, which raises the trip point
towards mid-supply and is on in power-down, so it adds no leakage. That alone
gave 45.4 ns at sf. The capacitor is now a PMOS in accumulation, with gate on
the delay node and well, source and drain on vss. At tt, sf and fs its
capacitance stays between 1.2 and 1.9 pF from 0.3 to 1.5 V, where the inverted
PMOS fell to 0.4 pF.

Run
---

A copy of bench/header.sp run through ``signoff sim`` at the five corners
printed reset_release_ns from 42.9 (sf) to 64.4 (fs) at first, 45.4 to 69.4
with the regular-PMOS detector, and 59.6 to 81.8 with the accumulation
capacitor. ``signoff sim signoff/frafuse.toml header --corner ff --at
temp=-20`` prints 58.5, the shortest found.
