* ============================================================================
* dark_rig.inc  Channel and controller on a dark column, no active pixel
* ============================================================================
* The including deck drives en_s and sets the run's timing.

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
REN    en_s   en 1k

* ----------------------------------------------------------------------------
* Dark reference column and its row
* ----------------------------------------------------------------------------
* VREFC comes from the reference column with its flushed reset, so it has
* its own level at each corner and droops during the search as in the
* channel.
XROW   bias_en rst_s drn_s row_driver
RRST   rst_s  rst 1k
CRST   rst    0  20f                                    $ wire load estimate
RDRN   drn_s  vrst 1k
CDRN   vrst   0  20f                                    $ wire load estimate
VSEL   sel    0  pwl(0 0 0.3u 0 0.305u {vdd})
XREF   vrefc vrst rst sel bias_en vbench reference_column_short

* ----------------------------------------------------------------------------
* Active column
* ----------------------------------------------------------------------------
* The active pixel is left out to keep the mismatch run short. COL follows
* VREFC through a follower's 20 kOhm and the line's 50 fF, so the sample is
* a dark pixel read near VCM, where the search left the offset.
ECOL   col_s  0  vrefc 0 1
RCOL   col_s  col  20k
CCOL   col    0    50f                                  $ wire load estimate

* ----------------------------------------------------------------------------
* Channel, controller and next stage
* ----------------------------------------------------------------------------
XIREF  iref vbench bench_iref
XVCM   vcm bench_vcm
XCH    vdda 0 iref bias_en col vrefc vcm out rstph amp cal az latch comp d0 d1 d2 d3 d4 hailux_channel
XCTRL  clk rst_n en comp bias_en rstph amp cal az latch d0 d1 d2 d3 d4 ready trim_limit hailux_ctrl_bench
XNEXT  out vdda bench_next_stage
