latch_timing: sense latch decision time and nominal offset
* ==============================================================================
* latch_timing.sp: sense latch without mismatch, every corner
* ==============================================================================

.include latch_sweep.spice

.end
