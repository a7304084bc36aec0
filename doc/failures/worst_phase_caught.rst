.. ==============================================================================
.. worst_phase_caught.rst: worst-phase wake case caught by the synchroniser
.. ==============================================================================

Worst-phase wake case caught by the synchroniser
================================================

Cause
-----

The wake case for the worst clock phase sets the release of pd so that rst_n
rises just after a rising clock edge at the macro's clk pin, and the
synchroniser must then wait a whole period for the next edge. At ss a release
that put rst_n 0.46 ns after the edge (both at half the supply) was still
taken by that edge: the flop's clock reaches its master latch later than the
pin, and rst_n's slow rise clears the recovery window in time. Ready came
249.3 ns after release, the best phase and not the worst, and a row on the
phase alone passed it.

Fix
---

The release is placed 0.78 ns after the edge at ss and 0.87 ns at fs, and the
bench prints the time from rst_n's release to mirror enable. A project row at
each corner holds that wait at 18 ns or more, so a release that the
synchroniser still catches fails, and another holds the phase at 1.5 ns or
less. In the CI run on commit 0e77e5b the wait was 20.4 ns at ss and 19.9 ns
at fs, and ready came 269.0 and 268.2 ns after release.

Run
---

``signoff sim signoff/frafuse.toml wake_phase --corner ss --at pattern=0 --at
release_time=T`` with T = 36.3, 36.5 and 36.6 ns (phase 0.46, 0.70 and
0.78 ns; ready 249.3, 269.1 and 269.0 ns), and at fs with T = 36.9 and
37.2 ns (phase 0.58 and 0.87 ns; ready 268.5 and 268.2 ns), on the work tree
that became commit 0e77e5b.
