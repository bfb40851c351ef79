* ============================================================================
* channel_rig.inc  Supplies, clocks, row driver, channel and controller
* ============================================================================
* The including rig adds the columns and drives sel. The deck drives en_s
* and sets the run's timing.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Clock, reset and enable
* ----------------------------------------------------------------------------
* 5 MHz clock with 2 ns edges through 100 Ohm. A deck that sets fclk after
* its includes runs the sequence at another clock (not --at, as for iref in
* bench_sources.inc), and every bench time tied to the sequence is given in
* cycles.
.param fclk = 5e6
VCLK   clk_s  0  pulse(0 {dvdd} {0.5/fclk} 2n 2n {0.5/fclk - 2n} {1/fclk})
RCLK   clk_s  clk  100
VRSTN  rstn_s 0  pwl(0 0 0.1u 0 0.102u {dvdd})
RRSTN  rstn_s rst_n 1k
REN    en_s   en 1k

* ----------------------------------------------------------------------------
* Row driver
* ----------------------------------------------------------------------------
XROW   bias_en rst_s drn_s row_driver
RRST   rst_s  rst 1k
CRST   rst    0  20f                                    $ wire load estimate
RDRN   drn_s  vrst 1k
CDRN   vrst   0  20f                                    $ wire load estimate

* ----------------------------------------------------------------------------
* Channel, controller and next stage
* ----------------------------------------------------------------------------
XIREF  iref vbench bench_iref
XVCM   vcm bench_vcm
XCH    vdda 0 iref bias_en col vrefc vcm out rstph amp cal az latch comp d0 d1 d2 d3 d4 dh hailux_channel
XCTRL  clk rst_n en comp bias_en rstph amp cal az latch d0 d1 d2 d3 d4 dh ready trim_limit hailux_ctrl_bench
XNEXT  out vdda bench_next_stage
