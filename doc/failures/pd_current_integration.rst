.. ==============================================================================
.. pd_current_integration.rst: false power-down current from the clock
.. ==============================================================================

False power-down current from the clock
=======================================

Cause
-----

The wake bench measures the power-down current as the average vdd current
over seven clock cycles with the clock running. The first runs printed
-6.3 nA at tt and -16.6 nA at ff, so the macro seemed to return current to
its supply. The clock edges couple into vvdd and from there through the
header's drain capacitance into vdd. Those currents average to zero, but with
ngspice's default tolerances their integral over the window was off by tens
of nA, against about 2 nA of real leakage. The error changed sign with the
integration method, which marks it as numerical.

Fix
---

The wake bench measures the power-down current in a run of its own that ends
before release, with abstol = 1e-14 and chgtol = 1e-17, and then runs the read
with the default tolerances. The tighter tolerances slowed the whole run by
about 2.5 times, which is why they are kept to the power-down window. The
bench's clock and pd stay as they were.

Run
---

A copy of the ff wake deck cut at 295 ns gave these averages of the vdd
current from 150 to 290 ns, as power-down current:

=======================================  ===========
Run                                      pd current
=======================================  ===========
clock running, default tolerances        -16.1 nA
clock running, method gear               27.1 nA
clock running, reltol 1e-4               0.59 nA
clock running, abstol and chgtol         2.11 nA
clock running, all three tightened       2.23 nA
clock held low, default tolerances       2.23 nA
=======================================  ===========
