.. ==============================================================================
.. header_long_nfet_ss.rst: 20 um nfet stops ngspice at ss
.. ==============================================================================

Long nfet stopped the header bench at ss
========================================

Cause
-----

The rail-sense comparator of pd_header first used nfet_01v8 at L = 20 um for
its tail and for the load of its second stage. At the ss corner (-20 C) the
kit's BSIM4 parameter check rejects that length with a fatal error, so ngspice
could not find an operating point and every node of the header came out as
nan.

Fix
---

Both devices use L = 15 um, which every corner accepts. Their current is about
3 uA at 1.62 V.

Run
---

A copy of bench/header.sp run through ``signoff sim`` at ss stopped with
"Transient op failed, timestep too small". A single nfet_01v8 of W = 0.42 um
at the ss corner showed the fatal parameter check at L = 20 um and none at
L = 15 um. After the change the header bench ran at all five corners.
