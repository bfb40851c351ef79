wakeup_late: whole-column wake-up with EN just after a clock edge
* ============================================================================
* wakeup_late.sp  Whole-column wake-up, EN just after a clock edge
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/lib/reference_column.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/row_driver.inc
.include $ROOT/benches/lib/column_rig.inc

* EN rises 8 ns after the third rising clock edge (0.5 us at 5 MHz), past
* the synchroniser's sampling point, so it waits a full cycle longer than in
* wakeup.
VEN    en_s   0  pwl(0 0 {2.5/fclk + 8n} 0 {2.5/fclk + 10n} {dvdd})

.include $ROOT/benches/lib/wakeup_run.inc

.end
