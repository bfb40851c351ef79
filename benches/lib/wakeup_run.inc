* ============================================================================
* wakeup_run.inc  Light and run of the whole-column wake-up
* ============================================================================

.param iph   = 1n
.param swing = 0.245

VSEL   sel_s  0  pwl(0 0 0.3u 0 0.305u {vdd})

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Light falls on the pixel from 14 cycles (2.8 us at 5 MHz), after the latest
* end of reset, until 42.5 cycles, ahead of the sample. The bench's
* photocurrent fades out as the column reaches the swing asked for, so full
* light is the same swing at every corner, whatever the photodiode's
* capacitance and the follower's gain.
VLIGHT light 0 pwl(0 0 {14/fclk} 0 {14/fclk + 10n} 1 {42.5/fclk} 1 {42.5/fclk + 10n} 0)

* Record of 65 cycles (13 us at 5 MHz)
.csparam record_end = {65/fclk}
BPH    pd 0 I = {iph} * v(light) * 0.5 * (1 - tanh((v(vrefc) - v(col) - {swing}) / 2m))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(rst) v(rstph) v(cal) v(bias_en) v(trim_limit) v(d0) v(d1) v(d2) v(d3) v(d4) v(latch) v(comp) v(clk)
tran 5n $&record_end 0 5n
wrdata wakeup.txt v(en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(rst) v(rstph) v(cal) v(bias_en) v(trim_limit) v(d0) v(d1) v(d2) v(d3) v(d4) v(latch) v(comp) v(clk)
.endc
