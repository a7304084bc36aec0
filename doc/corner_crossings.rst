.. ==============================================================================
.. corner_crossings.rst: short benches at the crossings of the ranges
.. ==============================================================================

Corner crossings
================

1 Runs
------

The shortest bench of each block was run once outside CI, on the schematic
netlists and the sizes of commit 4aff20e, at conditions that the locked
corners do not reach. Slow and cold is the locked ss corner itself (1.62 V,
-20 C, res high), so the new cases are fast and hot at the low supply, and the
process corners paired with the opposite passive corner. The first set was run
with ``signoff sim signoff/frafuse.toml BENCH --corner ff --at vdd=1.62``. The
second set used make center's kept simulators (frafuse/spice.py) on
bench/column.sp, with the kit's res and cap sections swapped as in
frafuse/kit.py.

2 Results
---------

Every figure below met its row, and the column read every bit right.

======================  ===================  ========================================
Condition               Bench                Figures
======================  ===================  ========================================
ff, 1.62 V, 85 C        column               79.2 mV, settling 5.37 ns, start 30.0 ns,
                                             bitline 0.306 V
ff, 1.62 V, -20 C       column               74.0 mV, settling 0.60 ns, start 25.1 ns,
                                             bitline 0.286 V
ff, 1.62 V, 85 C        column_dc            flatness 0.29%, ibias pin 0.576 V
ff, 1.62 V, 85 C        header               drop 22.0 mV, off 1.58 nA, rail 4.3 ns,
                                             reset 62.8 ns, pulse ok
ff, 1.62 V, 85 C        latch_timing         decision 0.70 ns, offsets +39.1 and
                                             -16.4 mV
ss, res low, -20 C      column               71.8 mV, settling 0.45 ns, start 23.7 ns,
                                             bitline 0.296 V
ss, res low, 85 C       column               77.2 mV, settling 4.87 ns, start 29.7 ns,
                                             bitline 0.301 V
ff, res high, 85 C      column               96.5 mV, settling 8.55 ns, start 31.6 ns,
                                             bitline 0.370 V
ff, res high, -20 C     column               101.0 mV, settling 6.52 ns, start 29.5 ns,
                                             bitline 0.344 V
======================  ===================  ========================================

3 Not run
---------

The header bench and column_dc were not run with the passives against the
transistors, because signoff's corners carry the passive corner with the
process and the two benches have no kept-simulator driver. The header's
shortest reset hold comes with fast transistors and low resistance, which is
the locked ff corner (62.2 ns). The latch was not run with mismatch at these
conditions.
