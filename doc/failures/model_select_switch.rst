.. ==============================================================================
.. model_select_switch.rst: model settling slow with an ideal row switch
.. ==============================================================================

Model settling slow with an ideal row switch
============================================

Cause
-----

The first form of the read-path model switched the fuse path at the row's
half-supply crossing and charged the bitline as a single RC node, with the
capacitance and resistance that the node's admittance gives at the read point
(74.0 fF and 5.37 kohm at tt). It settled in 1.47 ns against the transistor
column's 1.26 ns, 16.5% slow and over the 15% limit. After the first 0.7 ns
the transistor bitline follows that RC node to within 0.05 uA of charging
current. The difference lies in the first 0.6 ns, while the row line is still
rising. The select conducts little there, so less of the leg current is lost
to the fuse, and the rising gate draws channel charge from the bitline. The
excess charging current peaks at 11 uA and carries about 5 fC in all.

Fix
---

Three changes brought the model to the transistors. The row's gate in the
model rises and falls as straight ramps with the row line's own 10% to 90%
times (over 0.8), each crossing half the supply the driver's own delay after
the logic edge, all four from the block simulation of the row line. The
select conducts in triode, G = G_on (v_gs - v_t) / (v_gs,read - v_t), with
its source on the fuse pin, and v_t is fitted through the select's resistance
at full and at three-quarter gate drive. While the channel is on, the rising
or falling gate injects the gate-to-bitline capacitance (4.56 fF at tt, from
the AC transfer at the read point) times its slope into the bitline.

A first try with one ramp for both edges, starting at the logic edge, and a
select whose turn-on level was fixed at the gate rather than against the fuse
pin, settled 6.0% fast at tt but 52% fast at sf and 26% fast at fs. The
intact row then let go of the bitline up to 0.2 ns too early against the new
row, and the skewed corners are where the row driver's rising and falling
edges differ most (0.98 ns and 0.25 ns ramps at sf).

At tt the model as built settled in 1.241 ns against the transistor column's
1.260 ns (1.5%). At ff and fs it agreed within 4.0% and 4.4%. At ss and sf,
the two cold corners at 1.62 V, it settled in 0.59 and 0.57 ns against 1.39
and 1.64 ns. There the transistor column's slowest row is row 0, whose select
coincides with the end of the precharge, and the leg current's kick at the
precharge's release moves both sense nodes for over a nanosecond. The model's
leg current was then a first-order rise with the mirror's time constant, with
no precharge, so it did not show that row. The blown rows agreed within 41% and
28% there.

The model's leg current now rises to its precharge level in the precharge
cycle and is kicked and recovers at the release as in the start-up block deck
(see the design-failure note on the model's precharge release). The model then
agrees within 1.5% at tt, 4.1% at ff, 4.3% at fs, 6.5% at sf and 7.0% at ss.

Run
---

The column bench at tt with a 10 ps step and the node admittances of the
extracted column. The switch forms were first compared in Python against the
transistor run's own row waveforms. The figures of the model as built are
from ``signoff sim signoff/frafuse.toml model --corner tt`` and ``--corner
ss,ff,sf,fs`` on commit 9bb3b2e, and each row's settling from the same runs' waveforms.
The figures with the precharge come from the same command at each corner on
the work tree of commit ecca64a with the sequencer of one synchroniser flop.
