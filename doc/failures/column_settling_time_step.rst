.. ==============================================================================
.. column_settling_time_step.rst: column settling read on the time step's grid
.. ==============================================================================

Column settling read on the time step's grid
============================================

Cause
-----

The column bench finds the settling time as the last sample outside the
5 mV band, with a maximum step of 0.1 ns. The figure therefore moves in steps
of up to 0.1 ns and is read early by up to one step. At tt the bench printed
1.16 ns, and the same deck with a 10 ps step gave 1.26 ns. sense_settling has
more than 13 ns of margin at ss, so the row's verdict does not change, but the
model's 15% agreement could not be judged against such a figure.

Fix
---

The model bench runs the column bench itself with a 10 ps step and finds the
band's last exit by interpolation between samples (frafuse/measure.py), for
the model and the transistors alike. The column bench's own sense_settling
figure keeps its 0.1 ns step, because its run time counts at every corner, so
its figure can be up to 0.1 ns early. This was not changed.

Run
---

The column bench at tt through ``signoff sim``, and a copy of its deck with
``tran 0.01n``.
