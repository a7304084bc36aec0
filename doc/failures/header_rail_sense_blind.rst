.. ==============================================================================
.. header_rail_sense_blind.rst: rail sense passed a low vvdd
.. ==============================================================================

Rail sense passed a low vvdd
============================

Cause
-----

The first rail sense of pd_header compared vvdd itself with 13/14 of vdd on
an NMOS pair, with a mirror of regular PMOS at L = 1 um. Its inputs sat within
7% of vdd, so the pair's source followed them up to within a few tens of mV of
the mirror node and the pair went into triode. The regular PMOS of the kit
also needs about 1 V of gate drive (it carried 1.4 uA at 1.1 V and tt), so
the mirror barely conducted. Both comparator outputs then rested at the tail
voltage whatever the inputs did, the second stage read that as a good rail,
and rst_n was released with vvdd 8.8% below vdd.

Fix
---

The comparator now sees 2/3 of vvdd against 8/13 of vdd, both taken from
dividers of equal res_high_po units, so its inputs sit near 0.62 vdd and its
threshold is 12/13 of vdd. The mirror is pfet_01v8_lvt, and a park device
holds its output at vdd while the sense is disabled, so the leaky lvt devices
see no drain voltage in power-down.

Run
---

``signoff sim signoff/frafuse.toml header --corner tt --at read_current=400u``
released rst_n at 68.3 ns with vvdd at 1.642 V (8.8% below vdd) before the
fix. After it, sweeps of read_current at tt and fs released rst_n with vvdd
6.6% below vdd, and at fs held it low with vvdd 7.9% below vdd. A copy of the
bench with 3 nF on vvdd, so that the rail ramps slower than the delay,
released rst_n at 185 ns with the rail up at 156 ns (tt).
