latch_offset: sense latch input offset and decision time, with mismatch
* ==============================================================================
* latch_offset.sp: sense latch offset under fixed-seed mismatch
* ==============================================================================

* The kit's models, with their mismatch, come from signoff's header.
.include latch_sweep.spice

.end
