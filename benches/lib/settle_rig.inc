* ============================================================================
* settle_rig.inc  Pixel, column and channel for the sample's settling
* ============================================================================
* The including deck sets the trim code and the light level, and runs the
* records. A deck that sets fclk or iref after its includes moves the
* sequence or the reference (not --at, as in bench_sources.inc).

.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/lib/reference_column.inc

.param iph   = 3n
.param swing = 0.245
.param fclk  = 5e6
.csparam high = {dvdd}
.csparam clock = {fclk}
.csparam record_end = {40/fclk}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Controls, 3 ns edges through 1 kOhm
* ----------------------------------------------------------------------------
* EN rises at 0.1 us. The row's flushed reset runs from 0.45 to 1.75 us with
* CS on neither column, timed by the row driver in absolute time. The stage
* then holds CS on VREFC in reset from 10 cycles on, and the sample's
* amplify edge, where AMP rises as RSTPH falls, comes at 25 cycles (5.0 us
* at 5 MHz). The controller would raise READY 11 cycles later. The record
* runs 15 cycles past the edge, so the final value is taken 4 cycles after
* READY.
VEN    en_s    0  pwl(0 0 0.1u 0 0.103u {dvdd})
REN    en_s    en    1k
VSEL   sel_s   0  pwl(0 0 0.1u 0 0.105u {vdd})
RSEL   sel_s   sel   1k
CSEL   sel     0     20f                                  $ wire load estimate
VRSTS  rst_s   0  pwl(0 0 0.45u 0 0.455u {vdd} 1.75u {vdd} 1.755u 0)
RRST   rst_s   rst   1k
CRST   rst     0     20f                                  $ wire load estimate
VDRNS  drn_s   0  pwl(0 {vdd} 0.45u {vdd} 0.455u 0 0.75u 0 0.755u {vdd})
RDRN   drn_s   vrst  1k
CDRN   vrst    0     20f                                  $ wire load estimate
VRSTPH rstph_s 0  pwl(0 0 {10/fclk} 0 {10/fclk + 3n} {dvdd} {25/fclk} {dvdd} {25/fclk + 3n} 0)
RRSTPH rstph_s rstph 1k
VAMP   amp_s   0  pwl(0 0 {25/fclk} 0 {25/fclk + 3n} {dvdd})
RAMP   amp_s   amp   1k
RCAL   cal     0     1k
RAZ    az      0     1k
RLATCH latch   0     1k

* ----------------------------------------------------------------------------
* Trim code, set per run
* ----------------------------------------------------------------------------
VD0    d0_s    0  0
VD1    d1_s    0  0
VD2    d2_s    0  0
VD3    d3_s    0  0
VD4    d4_s    0  {dvdd}
RD0    d0_s    d0    1k
RD1    d1_s    d1    1k
RD2    d2_s    d2    1k
RD3    d3_s    d3    1k
RD4    d4_s    d4    1k
VDH    dh_s    0  {dvdd}                                  $ half unit in TRIMA, as in the sample
RDH    dh_s    dh    1k

* ----------------------------------------------------------------------------
* Pixel, column and dark reference
* ----------------------------------------------------------------------------
XPIX   vdda 0 vrst rst sel pd pixtop pixel3t
XPD    0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XLINE  pixtop col vdda 0 column_line
XREF   vrefc vrst rst sel en vbench reference_column_short

* ----------------------------------------------------------------------------
* Light
* ----------------------------------------------------------------------------
* Light falls from 10 to 20 cycles and fades out as the column reaches full
* light, so the swing is the same at every corner. It ends 5 cycles ahead
* of the sample, so that the column's droop read just ahead of the edge is
* the photodiode's dark current alone. VLIT at 0 gives the dark sample.
VLIGHT light 0 pwl(0 0 {10/fclk} 0 {10/fclk + 10n} 1 {20/fclk} 1 {20/fclk + 10n} 0)
VLIT   lit   0 1
BPH    pd 0 I = {iph} * v(light) * v(lit) * 0.5 * (1 - tanh((v(vrefc) - v(col) - {swing}) / 2m))

* ----------------------------------------------------------------------------
* Channel and next stage
* ----------------------------------------------------------------------------
XIREF  iref vbench bench_iref
XVCM   vcm bench_vcm
XCH    vdda 0 iref en col vrefc vcm out rstph amp cal az latch comp d0 d1 d2 d3 d4 dh hailux_channel
XNEXT  out vdda bench_next_stage
CCOMP  comp 0 5f                                         $ controller input
