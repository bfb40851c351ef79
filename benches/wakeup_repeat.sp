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
* Each frame of 64.5 cycles (12.9 us at 5 MHz) is one wake-up: EN rises at
* 2.25 cycles and stays high for 56.75, which leaves 1.55 us of power-down
* before the next.
VEN    en_s   0  pulse(0 {dvdd} {2.25/fclk} 2n 2n {56.75/fclk} {64.5/fclk})
VSEL   sel_s  0  pwl(0 0 0.3u 0 0.305u {vdd})

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Full light (245 mV on the column) in frames 1, 2 and 4. Frame 3 has five
* times the photocurrent and no swing limit, so the pixel discharges far
* beyond full scale and OUT clips. The photocurrent fades as PD nears 0.1 V,
* where a real photodiode would forward-bias, because the bench source
* would otherwise pull PD negative and stall the run.
VLIGHT light  0 pulse(0 1 {14/fclk} 10n 10n {28.5/fclk} {64.5/fclk})
VGAIN  bright 0 pwl(0 1 {129/fclk} 1 {129/fclk + 10n} 5 {193.5/fclk} 5 {193.5/fclk + 10n} 1)
VSWING swing  0 pwl(0 0.245 {129/fclk} 0.245 {129/fclk + 10n} 1.5 {193.5/fclk} 1.5 {193.5/fclk + 10n} 0.245)
BPH    pd 0 I = {iph} * v(light) * v(bright) * 0.5 * (1 - tanh((v(vrefc) - v(col) - v(swing)) / 2m))
+              * 0.5 * (1 + tanh((v(pd) - 0.1) / 20m))

* Record to just after the fourth fall of EN
.csparam record_end = {253/fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4) v(trim_limit)
tran 5n $&record_end 0 5n
wrdata repeat.txt v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4) v(trim_limit)
.endc

.end
