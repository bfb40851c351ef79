column_transfer: whole column, four wake-ups at four light levels
* ============================================================================
* column_transfer.sp  Whole-column transfer over four light levels
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc

.param iph   = 1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Clock, reset and enable
* ----------------------------------------------------------------------------
* 5 MHz clock with 2 ns edges through 100 Ohm. Each 14 us frame is one
* wake-up: EN rises at 0.45 us, halfway between clock edges, and falls at
* 12.9 us.
VCLK   clk_s  0  pulse(0 {dvdd} 100n 2n 2n 98n 200n)
RCLK   clk_s  clk  100
VRSTN  rstn_s 0  pwl(0 0 0.1u 0 0.102u {dvdd})
RRSTN  rstn_s rst_n 1k
VEN    en_s   0  pulse(0 {dvdd} 0.45u 2n 2n 12.45u 14u)
REN    en_s   en 1k

* ----------------------------------------------------------------------------
* Row drivers
* ----------------------------------------------------------------------------
* Both pixels share one flushed reset with one falling edge: VRST is low for
* the first 0.3 us of the 1.3 us RST pulse. The reset falls inside the
* controller's start window, where BIAS_EN is high, so both followers carry
* their read current, and CS is on neither column.
VRST   rst_s  0  pulse(0 {vdd} 1.0u 5n 5n 1.3u 14u)
RRST   rst_s  rst 1k
CRST   rst    0  20f                                    $ wire load estimate
VDRN   drn_s  0  pulse({vdd} 0 1.0u 5n 5n 0.3u 14u)
RDRN   drn_s  vrst 1k
CDRN   vrst   0  20f                                    $ wire load estimate
VSEL   sel_s  0  pwl(0 0 0.5u 0 0.505u {vdd})
RSEL   sel_s  sel 1k
CSEL   sel    0  20f                                    $ wire load estimate

* ----------------------------------------------------------------------------
* Active pixel and column
* ----------------------------------------------------------------------------
* Light falls on the pixel from the end of reset until 8.5 us of each frame.
* The bench's photocurrent fades out as the column reaches the frame's swing
* (0, 80, 160 and 245 mV), so the levels are alike at every corner.
XPIX   vdda 0 vrst rst sel pd pixtop pixel3t
XPD    0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
VLIGHT light 0 pulse(0 1 2.3u 10n 10n 6.2u 14u)
VSWING swing 0 pwl(0 0 14u 0 14.01u 0.08 28u 0.08 28.01u 0.16 42u 0.16 42.01u 0.245)
BPH    pd 0 I = {iph} * v(light) * v(swing) / (v(swing) + 1m) * 0.5 * (1 - tanh((v(vrefc) - v(col) - v(swing)) / 2m))
XLINE  pixtop col vdda 0 column_line

* ----------------------------------------------------------------------------
* Dark reference column
* ----------------------------------------------------------------------------
XPIXR  vbench 0 vrst rst sel pdr reftop pixel3t
XPDR   0 pdr sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XLINER reftop vrefc vbench 0 column_line
XIREFR ibref vbench bench_iref_half
XLOADR vrefc ibref bias_en 0 column_load

.subckt bench_iref_half OUT VBENCH
IHALF  DIODE 0 0.5u
XMD    DIODE DIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO    OUT   DIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_iref_half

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
save v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col)
tran 5n 56u 0 5n
wrdata transfer.txt v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col)
.endc

.end
