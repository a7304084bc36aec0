.. ==============================================================================
.. corner_crossings.rst: short benches at the crossings of the ranges
.. ==============================================================================

Corner crossings
================

1 Runs
------

The locked corners pair each process corner with one supply, one temperature
and one passive corner. The shortest bench of each block was also run at
conditions that they do not reach: fast and hot at the low supply, and the
slow and fast process corners each with the opposite passive corner (the
kit's res and cap sections swapped as in frafuse/kit.py). Slow and cold with
res high is the locked ss corner itself.

``make crossings`` (frafuse/crossings.py, make center's kept simulators) ran
the header, column_dc and column benches at the five conditions below, on the
schematic netlists and the sizes of commit 0e77e5b. It
simulates the schematic of the column and the latch, because it takes its
cells from netlist/ and not from signoff's extraction. The latch was run with
its 30 fixed-seed mismatch samples at ff, 1.62 V, 85 C, extracted, with
``signoff sim signoff/frafuse.toml latch_offset latch_timing --corner ff
--at vdd=1.62 --samples 30`` on commit 207e851, whose latch is the same.

2 Results
---------

Every figure below meets the row of its bench, and the column read every bit
right at every condition. The ss rows are at 1.62 V and the ff rows with res
high at 1.98 V.

======================  ==========  ============================================
Condition               Bench       Figures
======================  ==========  ============================================
ff, 1.62 V, 85 C        header      drop 22.1 mV, off 1.64 nA, rail 4.3 ns,
                                    reset 54.8 ns, pulse ok
ss, res low, -20 C      header      drop 25.5 mV, off 0.04 nA, rail 7.2 ns,
                                    reset 54.3 ns, pulse ok
ss, res low, 85 C       header      drop 24.8 mV, off 0.19 nA, rail 7.0 ns,
                                    reset 52.5 ns, pulse ok
ff, res high, -20 C     header      drop 17.6 mV, off 0.14 nA, rail 2.9 ns,
                                    reset 69.3 ns, pulse ok
ff, res high, 85 C      header      drop 17.5 mV, off 2.28 nA, rail 3.1 ns,
                                    reset 71.9 ns, pulse ok
ff, 1.62 V, 85 C        column_dc   flatness 0.29%, ibias pin 0.575 V
ss, res low, -20 C      column_dc   flatness 0.25%, ibias pin 0.384 V
ss, res low, 85 C       column_dc   flatness 0.26%, ibias pin 0.537 V
ff, res high, -20 C     column_dc   flatness 0.21%, ibias pin 0.779 V
ff, res high, 85 C      column_dc   flatness 0.23%, ibias pin 0.931 V
ff, 1.62 V, 85 C        column      80.0 mV, settling 0.67 ns, start 23.7 ns,
                                    overshoot 0.48%, bitline 0.318 V
ss, res low, -20 C      column      71.7 mV, settling 0.96 ns, start 25.6 ns,
                                    overshoot 0.08%, bitline 0.298 V
ss, res low, 85 C       column      77.1 mV, settling 0.58 ns, start 23.1 ns,
                                    overshoot 0.97%, bitline 0.311 V
ff, res high, -20 C     column      101.0 mV, settling 0.59 ns, start 22.2 ns,
                                    overshoot 2.91%, bitline 0.352 V
ff, res high, 85 C      column      96.5 mV, settling 0.74 ns, start 20.6 ns,
                                    overshoot 3.52%, bitline 0.376 V
ff, 1.62 V, 85 C        latch       sigma 4.80 mV over 30 samples, flip points
                                    +36.3 to +55.6 mV and -35.2 to -15.0 mV,
                                    decision at most 0.96 ns
======================  ==========  ============================================

The reset hold runs from 52.5 ns (ss with res low, hot), 2.5 ns over the
50 ns that the host's bias deadline needs, to 71.9 ns (ff with res high, hot).
With the worst clock phase and the nine cycles to ready, the longest of them
would put ready about 275 ns after release, but no wake run was made at these
conditions. The smallest differential is
71.7 mV at the same condition, against 78.9 mV at the worst locked corner.

3 Not run
---------

The column and the header at these conditions were not run extracted, and
the column was not run with mismatch there. The wake bench was not run at any
of these conditions.
