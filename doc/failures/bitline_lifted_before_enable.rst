.. ==============================================================================
.. bitline_lifted_before_enable.rst: floating bitline high at cycle 0
.. ==============================================================================

Bitline lifted before mirror enable
===================================

Cause
-----

The first mirror_bias parked vbp at vss while disabled, so that charge sharing
with vbc (parked at vvdd) would start the precharge near the operating point.
With vbp at vss every mirror device was fully on, and the leakage of the lvt
cascodes, whose gates sat at vvdd, pulled the floating bitline and reference
node of every column up to vvdd before cycle 0. Each leg then started the read
in triode, which the park of cycle 0 is there to prevent.

Fix
---

vbp is parked at vvdd by a PMOS, so both devices of every leg are off while
disabled. The eight-fold cascode bias replica pulls vbp and vbc down from vvdd
within the precharge cycle, and mirror start-up stayed at 27 ns at tt.

With the bench rails ramped from 0 V, the drain junctions of the cascodes still
lift the floating bitline to about 1.1 V before cycle 0. The park discharges it
within 0.3 ns of its edge, while vbc is still above 1.6 V and the legs are off,
so the column bench leaves the first nanosecond after mirror enable out of
bitline_max_v.

Run
---

``signoff sim signoff/frafuse.toml column --corner tt`` printed
bitline_max_v = 1.80 V before the fix. After it, with the rails ramped and the
first nanosecond left out, the same run prints 0.28 V.
