column_transfer: whole column, four wake-ups at four light levels
* ============================================================================
* column_transfer.sp  Whole-column transfer over four light levels
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/lib/reference_column.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/row_driver.inc
.include $ROOT/benches/lib/column_rig.inc

.param iph   = 1n

* ----------------------------------------------------------------------------
* Enable and select
* ----------------------------------------------------------------------------
* Each 14 us frame is one wake-up: EN rises at 0.45 us, halfway between clock
* edges, and falls at 12.9 us.
VEN    en_s   0  pulse(0 {dvdd} 0.45u 2n 2n 12.45u 14u)

VSEL   sel_s  0  pwl(0 0 0.3u 0 0.305u {vdd})

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Light falls on the pixel from 2.8 us, after the latest end of reset, until
* 8.5 us of each frame. The bench's photocurrent fades out as the column
* reaches the frame's swing (0, 80, 160 and 245 mV), so the levels are alike
* at every corner.
VLIGHT light 0 pulse(0 1 2.8u 10n 10n 5.7u 14u)
VSWING swing 0 pwl(0 0 14u 0 14.01u 0.08 28u 0.08 28.01u 0.16 42u 0.16 42.01u 0.245)
BPH    pd 0 I = {iph} * v(light) * v(swing) / (v(swing) + 1m) * 0.5 * (1 - tanh((v(vrefc) - v(col) - v(swing)) / 2m))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col)
tran 5n 56u 0 5n
wrdata transfer.txt v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col)
.endc

.end
