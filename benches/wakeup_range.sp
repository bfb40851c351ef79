wakeup_range: whole column from power-down to a calibrated full-light sample at 0.8 uA and 5.25 MHz
* ============================================================================
* wakeup_range.sp  Whole-column wake-up at 0.8 uA and 5.25 MHz
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/lib/reference_column.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/row_driver.inc
.include $ROOT/benches/lib/column_rig.inc

* EN rises 2.25 cycles in (0.45 us at 5 MHz), halfway between a falling and
* a rising clock edge.
VEN    en_s   0  pwl(0 0 {2.25/fclk} 0 {2.25/fclk + 2n} {dvdd})

.include $ROOT/benches/lib/wakeup_run.inc

* Lowest reference and fastest clock of the operating range together
.param iref = 0.8u
.param fclk = 5.25e6

.end
