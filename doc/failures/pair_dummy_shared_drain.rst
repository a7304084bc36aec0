.. ==============================================================================
.. pair_dummy_shared_drain.rst: dummy fingers on a drain are real to LVS
.. ==============================================================================

Dummy fingers on a signal diffusion were real devices to LVS
============================================================

Cause
-----

The input pair's rows were to end in dummy fingers on the same diffusion, so
that the outer fingers see the same poly neighbours as the inner ones. The
outer region of each row is a drain, so such a dummy has its source and drain
on drain_clear or drain_set and its gate on vvdd. Tried on a scratch cell of
one PMOS with two fingers of that kind, netgen kept them: the layout held two
pfet_01v8 where the schematic held one, with two source/drain pins more on
the signal net. A PMOS whose gate, source and drain were all on vvdd was
dropped, and so was a res_high_po strip with both heads on vss.

Fix
---

The pair's rows end in dummy poly over the field, 0.08 um from the
diffusion and tied to vvdd, which forms no device. The input capacitors'
rows, whose regions are all on vvdd, end in dummy fingers with gate, source
and drain on vvdd, which LVS drops. The schematic needs no extra device.

Run
---

``signoff run`` of a scratch configuration with ``--only drc,lvs``: LVS
failed with the shared-drain dummies and matched once they were held in the
scratch schematic, which showed that they are counted as devices.
