gain_loop_range: loop gain of the gain stage at the top of the IREF range
* ============================================================================
* gain_loop_range.sp  Gain-stage phase margin with IREF at 1.2 uA
* ============================================================================

.include $ROOT/benches/lib/loop_run.inc

* Highest reference of the operating range
.param iref = 1.2u

.end
