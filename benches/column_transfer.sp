column_transfer: whole column, four wake-ups at four light levels
* ============================================================================
* column_transfer.sp  Whole-column transfer over four light levels
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/column_rig.inc

.param iph   = 1n

* ----------------------------------------------------------------------------
* Enable and row timing
* ----------------------------------------------------------------------------
* Each 14 us frame is one wake-up: EN rises at 0.45 us, halfway between clock
* edges, and falls at 12.9 us.
VEN    en_s   0  pulse(0 {dvdd} 0.45u 2n 2n 12.45u 14u)

* Both pixels share one flushed reset with one falling edge: VRST is low for
* the first 0.3 us of the 1.3 us RST pulse. The reset falls inside the
* controller's start window, where BIAS_EN is high, so both followers carry
* their read current, and CS is on neither column.
VRST   rst_s  0  pulse(0 {vdd} 1.0u 5n 5n 1.3u 14u)
VDRN   drn_s  0  pulse({vdd} 0 1.0u 5n 5n 0.3u 14u)
VSEL   sel_s  0  pwl(0 0 0.5u 0 0.505u {vdd})

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Light falls on the pixel from the end of reset until 8.5 us of each frame.
* The bench's photocurrent fades out as the column reaches the frame's swing
* (0, 80, 160 and 245 mV), so the levels are alike at every corner.
VLIGHT light 0 pulse(0 1 2.3u 10n 10n 6.2u 14u)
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
