wakeup: whole column from power-down to a calibrated full-light sample
* ============================================================================
* wakeup.sp  Whole-column wake-up, calibration and first sample
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/column_rig.inc

.param iph   = 1n
.param swing = 0.245

* ----------------------------------------------------------------------------
* Enable and row timing
* ----------------------------------------------------------------------------
* EN rises at 0.45 us, halfway between clock edges.
VEN    en_s   0  pwl(0 0 0.45u 0 0.452u {dvdd})

* Both pixels share one flushed reset with one falling edge: VRST is low for
* the first 0.3 us of the 1.3 us RST pulse. The reset falls inside the
* controller's start window, where BIAS_EN is high, so both followers carry
* their read current, and CS is on neither column.
VRST   rst_s  0  pulse(0 {vdd} 1.0u 5n 5n 1.3u 100u)
VDRN   drn_s  0  pulse({vdd} 0 1.0u 5n 5n 0.3u 100u)
VSEL   sel_s  0  pwl(0 0 0.5u 0 0.505u {vdd})

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Light falls on the pixel from the end of reset until 8.5 us, ahead of the
* sample. The bench's photocurrent fades out as the column reaches the swing
* asked for, so full light is the same swing at every corner, whatever the
* photodiode's capacitance and the follower's gain.
VLIGHT light 0 pwl(0 0 2.3u 0 2.31u 1 8.5u 1 8.51u 0)
BPH    pd 0 I = {iph} * v(light) * 0.5 * (1 - tanh((v(vrefc) - v(col) - {swing}) / 2m))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(rst) v(rstph) v(cal)
tran 5n 12.5u 0 5n
wrdata wakeup.txt v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(rst) v(rstph) v(cal)
.endc

.end
