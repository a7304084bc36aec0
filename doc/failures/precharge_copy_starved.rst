.. ==============================================================================
.. precharge_copy_starved.rst: switches in the copy branch starve the boost
.. ==============================================================================

Switches in the copy branch starved the boost
=============================================

Cause
-----

The precharge of mirror_bias pulls the bias lines with a sink that mirrors a
copy of the diode branch, so the copy must carry the diode's own current. The
first version stopped the copy with an NMOS switch of W = 2 um in its drain,
in series with an NMOS diode of W/L = 2/0.5. That diode sat at 0.885 V at tt,
which left the switch almost no overdrive, and the copy carried 32.7 uA in
place of 50 uA. The sink then drew 296 uA in place of 400 uA, the lines landed
25 mV above the diode at tt, and at ss they had not landed when the precharge
ended.

A later version had a transmission gate in the same place, ahead of a 1:8
mirror at L = 1. At ss the gate's drop and the sink diode's 0.83 V left the
copy's cascode with 32 mV across it, and the copy ran 4.4% below the diode.

Fix
---

The copy is stopped at its cascode gate, which is switched between bias_c and
vvdd, and its drain goes straight to the sink's diode. Over the five corners
and the temperature ends the copy now lies 1.0 to 2.0% below the diode.

Run
---

The first version ran through ``signoff sim`` on the column bench at the five
corners. The second ran as the column deck that ``signoff sim`` writes for
each condition, with the mirror subcircuit replaced, in ngspice.

=====================  =========================  ==================
Version                Condition                  leg_landing_pct
=====================  =========================  ==================
drain switch, 2 um     tt                         22.3
drain switch, 2 um     ss                         98.9
transmission gate      ss                         4.5
gate switch            ss                         1.7
=====================  =========================  ==================
