.. ==============================================================================
.. latch_layout_stale_sizes.rst: drawn latch behind its schematic
.. ==============================================================================

Drawn latch behind its schematic
================================

Cause
-----

The drawing script of sense_latch keeps its own table of device sizes beside
those that it reads from sizes.spice. The schematic's tail was widened from
W = 4 to 6 um and its set and clear inverters' NMOS from W = 1 to 2 um after
the latch was drawn, and the table kept the old widths. LVS failed in both
configurations of the drawn blocks (XMtail, XMinvert_cn and XMinvert_sn).

Fix
---

The table was first brought to the schematic's widths, and DRC and LVS
passed. The table has since gone: the layout script reads every device's
width and length from the netlists (layout/schematic.py) and keeps only its
finger counts, and it stops on a device that the netlist and the drawing do
not share. The drawn cells came out unchanged (KLayout's LayoutDiff found no
difference in either cell), and DRC and LVS pass in both configurations
(``signoff run signoff/sense_latch.toml --only drc,lvs`` and the same for
sense_column).

Run
---

``signoff run signoff/sense_latch.toml`` and ``signoff run
signoff/sense_column.toml``, before and after; then
``signoff sim signoff/sense_latch.toml latch_offset --corner CORNER --samples 30``
at tt, ff and ss on the extracted latch: sigma 4.99, 5.55 and 4.38 mV.
