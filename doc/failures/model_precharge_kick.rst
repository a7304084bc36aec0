.. ==============================================================================
.. model_precharge_kick.rst: model of the leg current's kick at the precharge release
.. ==============================================================================

Model settling off at the cold corners with a stepped release
=============================================================

Cause
-----

At ss and sf the transistor column's slowest row is row 0, because the release
of the precharge kicks the leg current 6% to 7% below its settled level about
1 ns after the precharge's falling edge, and the current recovers with a time
constant near 5 ns. Row 0 is selected in the same cycle, and the reference node
follows the dip. The differential of row 0 then stays on a plateau close to
the 5 mV band for over a nanosecond, and at ss it peaks only 0.023 mV above the
band. The settling figure at ss therefore moves by about 0.9 ns when the row-0
differential moves by a few hundredths of a millivolt in either run.

The model's leg current was given the precharge level, the kick and a
first-order recovery, all from the leg current of the start-up block deck. The
table below gives the forms that were tried, with the model's row-0 settling
against the transistor column's 1.393 ns at ss and 1.637 ns at sf.

=============================================================  ===========  ===========
Form of the release                                            ss           sf
=============================================================  ===========  ===========
step at half of the kick, recovery fitted to the row's end     1.754 ns     1.849 ns
the same with a lag of the legs, fitted from the release       1.616 ns     1.818 ns
recovery fitted from 2 to 8 ns after the release               0.516 ns     1.735 ns
lag fitted from the kick's half-way point                      1.490 ns     1.744 ns
=============================================================  ===========  ===========

The transistor current is rounder at its lowest point than a step onto one
exponential. A recovery fitted up to the row's end follows the tail, where
the time constant is shortest, and left the model 0.05% to 0.08% of the leg
current too low between 1.8 and 3 ns after the release, which put its plateau
0.03 mV over the transistors' and its settling 26% late at ss. Fitting the
recovery where row 0 settles cured that, but the lag was then fitted over the
switches' own spike of 1.5% in the first 0.8 ns, which pulled the kick late
and 0.05% shallow. The plateau fell to 4.991 mV, inside the band, and the
model settled 63% early at ss.

Fix
---

The leg current holds its precharge level until RELEASE_DELAY after the
precharge's falling edge. It is then kicked onto a recovery to the settled
current with time constant SETTLE_TIME, which the legs follow with the lag
KICK_TIME. The recovery is a least-squares fit over 2 to 8 ns after the
release, against the current at row 0's deselect. The delay and the lag are a
least-squares fit from the moment the current is half-way from its precharge
level to the recovery, which leaves the spike out. The model's row-0 plateau
at ss then peaks at 5.022 mV against the transistors' 5.023 mV. At ff the
current rings through its final level after the kick, no decay fits the
window, and the fit ends on its slowest time constant of 40 ns with an
amplitude of 0.2%, which leaves the figure there to row 1.

The settling of the model as built and of the transistor column is given
below for every corner.

======  ==========  ===========  =======
Corner  Model       Transistors  Error
======  ==========  ===========  =======
tt      1.241 ns    1.259 ns     1.5%
ss      1.490 ns    1.393 ns     7.0%
ff      1.309 ns    1.257 ns     4.1%
sf      1.744 ns    1.637 ns     6.5%
fs      1.375 ns    1.437 ns     4.3%
======  ==========  ===========  =======

Run
---

``signoff sim signoff/frafuse.toml model --corner ss`` and ``--corner sf`` for
each form, on the work tree of commit ecca64a with the sequencer of one
synchroniser flop, and the plateaus from the same runs' waveforms. The
clean-clone CI run on commit 0e77e5b printed the figures of the table at every
corner.
