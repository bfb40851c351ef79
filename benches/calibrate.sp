calibrate: wake-up calibration of the channel without the pixel, mismatch
* ============================================================================
* calibrate.sp  Offset after the wake-up calibration, mismatch samples
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Clock, reset and enable
* ----------------------------------------------------------------------------
VCLK   clk_s  0  pulse(0 {dvdd} 100n 2n 2n 98n 200n)
RCLK   clk_s  clk  100
VRSTN  rstn_s 0  pwl(0 0 0.1u 0 0.102u {dvdd})
RRSTN  rstn_s rst_n 1k
VEN    en_s   0  pwl(0 0 0.45u 0 0.452u {dvdd})
REN    en_s   en 1k

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------
* The pixels are left out. Each column is a follower's 20 kOhm with the
* line's 50 fF, at the dark level, and the active one also carries the sink.
VCOLS  col_s   0  0.63
RCOL   col_s   col    20k
CCOL   col     0      50f                                 $ wire load estimate
VREFS  vrefc_s 0  0.60
RREF   vrefc_s vrefc  20k
CREF   vrefc   0      50f                                 $ wire load estimate

* ----------------------------------------------------------------------------
* Channel, controller and next stage
* ----------------------------------------------------------------------------
XIREF  iref vbench bench_iref
XVCM   vcm bench_vcm
XCH    vdda 0 iref bias_en col vrefc vcm out rstph amp cal az latch comp d0 d1 d2 d3 d4 hailux_channel
XCTRL  clk rst_n en comp bias_en rstph amp cal az latch d0 d1 d2 d3 d4 ready hailux_ctrl_bench
XNEXT  out vdda bench_next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ready) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4)
tran 5n 11u 0 5n
wrdata calibrate.txt v(ready) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4)
.endc

.end
