gain_loop: loop gain of the gain stage in amplify and reset
* ============================================================================
* gain_loop.sp  Phase margin of the gain-stage feedback loop
* ============================================================================

.include $ROOT/benches/lib/loop_run.inc

.end
