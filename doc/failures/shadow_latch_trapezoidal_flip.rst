.. ==============================================================================
.. shadow_latch_trapezoidal_flip.rst: host latch flipped in the wake bench
.. ==============================================================================

Host shadow latch flipped with its gate low
===========================================

Cause
-----

The first clean-clone CI run with the margin-read mode (commit 2585e30) read
8 bits wrong at sf with the complement pattern: every row-1 bit read 0. The
waveforms of the same deck, run by hand with signoff's start-up file, showed
row 1 read right and captured right. Each row-1 shadow latch (the host's
sky130_fd_sc_hd__dlxtp_1 in the bench, on the ideal host supply) held its 1
from load1's fall at 185.5 ns, and then flipped to 0 at 247.5 ns, during row
3's strobe, with its gate at 0 V and its D input still low. No physical path
does that. The kit's cell netlists carry no junction or wire capacitance, so
the latch's storage node is almost bare, and the trapezoidal rule rang on it
when the macro's supply dipped at the strobe. The same deck read no bit wrong
when ngspice ran with its default threads, which only changes the rounding,
so the case sat on a numerical edge that the margin mode's added cells had
moved it onto.

Fix
---

Every wake deck is integrated by Gear (.option method=gear), written by the
deck generator. With Gear, and also with reltol=1e-4 or trtol=1 under the
trapezoidal rule, the failing run read 0 bits wrong. Release to ready moved
by 0.02 ns and the read energy by 0.1%. Gear was kept because it ran fastest
of the three (235 s against 305 and 354 s on one core).
