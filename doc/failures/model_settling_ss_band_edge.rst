.. ==============================================================================
.. model_settling_ss_band_edge.rst: model settling at ss off the band's edge
.. ==============================================================================

Model settling 26% fast at ss once row 0 left the band's edge
=============================================================

Cause
-----

The mirror's diode width became the parameter diode_width of sizes.spice, so
that the layout and the netlist share it (design review R31). Under signoff's
ngspice settings (ngbehavior=hsa) a kit transistor whose width and length are
both plain numbers conducts 0.9% more than the same transistor with either
one written as an expression (83.72 against 82.97 uA for the diode alone at
ff), so the read current moved by about 1% and row 0's differential at ss,
which had peaked 0.023 mV outside the 5 mV band after the precharge's kick,
now stays inside it. The transistor column's slowest row at ss fell from
1.31 ns (row 0 on the plateau) to 0.70 ns (rows 1 and 3), and the model's
row selects, which settle in 0.41 ns there, were 26.5% fast in the clean-clone
CI run on commit 4916271. At the other corners row 0's kick still sets the
figure and the model agreed within 6.5%.

Attempts
--------

Each attempt was run with `signoff sim signoff/frafuse.toml model --corner
tt,ss,ff,sf,fs` on the working tree of commit 4916271.

1. The row line rose as a linear ramp to vdd in the model, while the kit
   buffer's edge closes in on vdd exponentially (about 0.18 ns at ss). The
   model now slews until a share of vdd is left and then closes in with
   ROW_TAIL, the time constant of the row line from 90% to 99% in the block
   simulation, keeping the measured 10% to 90% time. ss: 15.2% (model
   0.593 ns, transistors 0.700 ns); tt 4.7%, ff 2.0%, sf 6.7%, fs 6.3%.
2. The transistors' reference node rises by about 4 mV at each row select
   and decays over 1.5 ns, which the model lacked. A row line's coupling to
   the reference node, measured at 100 MHz in the block deck, was only 0.01
   to 0.05 fF, and the model with it gave 15.7% at ss.
3. The bump comes from the bitline, through 3.5 fF of wiring between the
   matched bitline and reference trunks, measured the same way. With that
   coupling in the model, row 0's model differential moved outside the band
   at ss in turn and the model settled in 1.48 ns against 0.70 ns (112%),
   while tt came to 3.0%.

The figure at ss jumps between about 0.7 and 1.5 ns on either side of a few
hundredths of a millivolt, so no model of the row select alone holds it. The
model is kept at attempt 1, the best figure (15.2% against 15%), and the row
stands in signoff/pending. The precharge's gentle release in the whole-macro
issue (design review R36 and R37) takes row 0 off the band's edge.

With the drawn mirror bias simulated extracted (clean-clone CI run on commit
559f364) the read current moved again, and the edge moved with it: at ss both
the model and the transistors now have row 0 on the plateau (2.51 against
2.46 ns, 1.9%), while at sf the transistors' row 0 falls inside the band
(0.62 ns) and the model's stays on the plateau (1.98 ns, 216%).
