.. ==============================================================================
.. release_two_stage.rst: two-stage release delay slower when cold
.. ==============================================================================

Two-stage release delay slower when cold
========================================

Cause
-----

The reset hold of pd_header spread from 59.6 ns at sf to 81.8 ns at fs (55 to
82 ns with the resistor crossings), and most of that spread is the detector
inverter's trip point moving with the sf and fs skews. A delay of two equal
RC stages, the first rising and the second falling, each ending in the same
inverter, sums to RC ln(1/(k(1-k))) for a trip at k of the supply, which is
flat near k = 0.5. Built with a 26 um resistor and a 15 by 15 um accumulation
capacitor a stage, and hvt inverters of 3 um and 1 um, the hold ran from
66.1 ns (ff) to 104.5 ns (ss), wider than before. The two stages did not
share a time constant. The accumulation capacitor is nonlinear, so the falling
stage, which spends its time in the upper part of the supply, saw more
capacitance than the rising one, and the buffered pd (an hvt PMOS of 1 um)
added its resistance to a stage resistor half as long as before. With 52 um
stages on half the capacitor (7.5 um long), and then with the second
capacitor turned round so that both stages swing the same part of its C-V
curve, the hold was 61.3 to 92.2 ns and 55.2 to 87.7 ns. In both the falling
stage took 45 ns at sf against 27.5 to 35 ns at fs, so the pair over-corrected
the skew and left the cold corners long.

Fix
---

One stage stays. The detector inverter is now an hvt PMOS of 3 um over an
NMOS of 1 um, whose trip point moves less between sf and fs (0.40 to 0.52 of
the supply in a DC sweep) than the former regular PMOS of 1.5 um over 0.5 um
(0.43 to 0.58), and the resistor is 58 um long. The hold is 54.6 ns (ff) to
69.2 ns (ss) at the corners and 52.5 to 71.9 ns at the resistor crossings,
against 59.6 to 81.8 ns before.

Run
---

``signoff sim signoff/frafuse.toml header --corner tt,ss,ff,sf,fs`` for each
form, on the work tree that became commit 0e77e5b, the stage times from the same decks with two more measures, and the
crossings from frafuse/crossings.py's header runs alone. The DC trip points
come from an inverter swept on its own at each corner, a deck outside the
project. The single stage as built gave the same holds in the clean-clone CI
run on commit 0e77e5b.
