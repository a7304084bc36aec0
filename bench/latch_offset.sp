latch_offset: sense latch input offset and decision time, with mismatch
* ==============================================================================
* latch_offset.sp: sense latch offset under fixed-seed mismatch
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include latch_sweep.spice

.end
