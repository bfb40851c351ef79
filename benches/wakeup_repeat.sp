wakeup_repeat: whole column, four wake-ups with an over-range frame
* ============================================================================
* wakeup_repeat.sp  Repeated wake-ups and recovery from over-range
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/lib/reference_column.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/row_driver.inc
.include $ROOT/benches/lib/column_rig.inc

.param iph = 1n

* ----------------------------------------------------------------------------
* Enable and select
* ----------------------------------------------------------------------------
* Each 12.5 us frame is one wake-up: EN rises at 0.45 us and falls at
* 11.4 us, which leaves 1.55 us of power-down before the next.
VEN    en_s   0  pulse(0 {dvdd} 0.45u 2n 2n 10.95u 12.5u)
VSEL   sel_s  0  pwl(0 0 0.3u 0 0.305u {vdd})

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Full light (245 mV on the column) in frames 1, 2 and 4. Frame 3 has five
* times the photocurrent and no swing limit, so the pixel discharges far
* beyond full scale and OUT clips. The photocurrent fades as PD nears 0.1 V,
* where a real photodiode would forward-bias, because the bench source
* would otherwise pull PD negative and stall the run.
VLIGHT light  0 pulse(0 1 2.8u 10n 10n 5.7u 12.5u)
VGAIN  bright 0 pwl(0 1 25u 1 25.01u 5 37.5u 5 37.51u 1)
VSWING swing  0 pwl(0 0.245 25u 0.245 25.01u 1.5 37.5u 1.5 37.51u 0.245)
BPH    pd 0 I = {iph} * v(light) * v(bright) * 0.5 * (1 - tanh((v(vrefc) - v(col) - v(swing)) / 2m))
+              * 0.5 * (1 + tanh((v(pd) - 0.1) / 20m))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4) v(trim_limit)
tran 5n 49u 0 5n
wrdata repeat.txt v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4) v(trim_limit)
.endc

.end
