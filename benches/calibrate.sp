calibrate: wake-up calibration against the dark reference column, mismatch
* ============================================================================
* calibrate.sp  Offset after the wake-up calibration, mismatch samples
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/reference_column.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/row_driver.inc
.include $ROOT/benches/lib/dark_rig.inc

VEN    en_s   0  pwl(0 0 0.45u 0 0.452u {dvdd})

* The record ends 2 cycles after READY, and the sample is read over its last
* 200 ns.
.csparam record_end = {58.5/fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* LATCH and COMP give the search's decisions against OUT - VCM
save v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4) v(trim_limit) v(latch) v(comp)
tran 5n $&record_end 0 5n
wrdata calibrate.txt v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4) v(trim_limit) v(latch) v(comp)
.endc

.end
