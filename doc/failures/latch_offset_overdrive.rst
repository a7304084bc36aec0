.. ==============================================================================
.. latch_offset_overdrive.rst: latch offset over the limit at ff
.. ==============================================================================

Latch offset over the limit at ff
=================================

Cause
-----

The first sense_latch had its cross-coupled PMOS at W = 2, L = 0.15 um and its
cross-coupled NMOS at W = 1, L = 0.15 um. With the 30 fixed seeds at ff
(1.98 V, 85 C) its offset sigma was 8.14 mV, over the specification's 8 mV.

Each device's share was found from its sensitivity. A nominal run of the
latch_offset deck at ff with a 20 mV source in series with one gate gives the
move of the flip points per mV of threshold, and that times the kit's
threshold sigma of the device is its share of the offset sigma. The input
pair gave 4.6 mV, the cross-coupled PMOS 5.0 mV, the cross-coupled NMOS
1.5 mV and the drain resets 0.9 mV, 7.0 mV in all. The tail is switched fully
on, so the pair's source rises to 1.7 V within 0.1 ns while its gates sit at
0.1 to 0.3 V. At that overdrive the pair gains only about three before the
cross-coupled pairs regenerate, and their threshold mismatch reaches the input
divided by little more than that. The input capacitors have no share. Without
them the total was 5.24 mV against 5.29 mV for the same latch, while the flip
points moved apart to +92 and -54 mV.

The versions tried are listed below with the same total at ff and the decision
time of the latch_timing deck at ss.

=================================================  ========  ===========
Version                                            Total     Decision ss
=================================================  ========  ===========
first version, tail W = 4, L = 0.15 um             7.0 mV    1.12 ns
tail W = 1, L = 1 um                               4.7 mV    3.4 ns
cross-coupled PMOS W = 2, L = 0.3 um               9.8 mV    1.36 ns
cross-coupled PMOS as pfet_01v8_hvt                7.9 mV    1.18 ns
resets driven from strobe_n, ahead of the tail     7.3 mV    1.17 ns
NMOS capacitor W = 2, L = 1 um on each pair drain  7.1 mV    1.41 ns
PMOS W = 8, L = 0.15 um, NMOS W = 2, L = 0.3 um    5.3 mV    1.25 ns
=================================================  ========  ===========

A weaker tail raises the pair's gain but misses the 2 ns decision at ss.
Longer or high-threshold cross-coupled PMOS lose more in sensitivity than
they gain in matching.

Fix
---

The cross-coupled PMOS are W = 8 um at L = 0.15 um. At minimum length their
sensitivity stays near 0.33 as they widen, so their share falls with the
square root of the width, to 2.6 mV. The cross-coupled NMOS are W = 2,
L = 0.3 um (1.0 mV). The tail was kept at first. The wider PMOS slowed the decision
at ss from 1.12 to 1.36 ns. Wider devices on the path of a high data (set and
clear inverters, q pull-ups, q_n pull-down stack and output buffer) brought
it back to 1.25 ns.

Run
---

``signoff sim signoff/frafuse.toml latch_offset --corner ff --samples 30``
gave 8.14 mV for the first version with the sweep deck first committed. The
same latch and seeds gave 7.39 mV through the bisection deck now committed,
whose tolerances no longer move the flip points (see the note on the latch
deck's time step). With the tail at W = 4 um that version gave 5.39 mV at
ff, 5.03 mV at tt and 4.79 mV at ss on the schematic, and ``latch_timing``
at most 1.25 ns (ss). Once drawn, the latch decided in up to 1.71 ns at ss in
the latch_offset bench, so the tail was widened to W = 6 um, as now in the
netlist. The 30 samples then give 5.61, 5.16 and 4.83 mV on the schematic and
5.55, 4.99 and 4.38 mV extracted (ff, tt, ss), and the extracted latch decides
in at most 1.56 ns at ss in the latch_offset bench and 1.49 ns in
``latch_timing``. The shares come from nominal runs of the bisection deck at
ff, one for each device with 20 mV in series with its gate.
