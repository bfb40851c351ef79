supply: whole-column supply current, active and in power-down
* ============================================================================
* supply.sp  Active and power-down supply current of the column
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/column_line.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Power-down until 4 us, then the stage alternates 1 us of reset and 1 us of
* amplify while the comparator autozeroes and latches once a microsecond,
* as in calibration. Every control comes through 1 kOhm with 3 ns edges.
VEN    en_s    0  pwl(0 0 4u 0 4.003u {dvdd})
REN    en_s    en    1k
VSEL   sel_s   0  pwl(0 0 4u 0 4.003u {vdd})
RSEL   sel_s   sel   1k
VRSTPH rstph_s 0  pulse(0 {dvdd} 4.2u 3n 3n 997n 2u)
RRSTPH rstph_s rstph 1k
VAMP   amp_s   0  pulse(0 {dvdd} 5.2u 3n 3n 997n 2u)
RAMP   amp_s   amp   1k
VCAL   cal_s   0  pwl(0 0 4u 0 4.003u {dvdd})
RCAL   cal_s   cal   1k
VAZ    az_s    0  pulse(0 {dvdd} 4.2u 3n 3n 397n 1u)
RAZ    az_s    az    1k
VLATCH latch_s 0  pulse(0 {dvdd} 4.8u 3n 3n 197n 1u)
RLATCH latch_s latch 1k
VD4    d4_s    0  pwl(0 0 4u 0 4.003u {dvdd})
RD4    d4_s    d4    1k
RD3    d3      0     1k
RD2    d2      0     1k
RD1    d1      0     1k
RD0    d0      0     1k
RDH    dh      0     1k
VRST   rst     0  0
VDRN   vrst    0  {vdd}

* ----------------------------------------------------------------------------
* Pixel, column and channel
* ----------------------------------------------------------------------------
XPIX   vdda 0 vrst rst sel pd pixtop pixel3t
XPD    0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XLINE  pixtop col vdda 0 column_line
VREFC  vrefc_s 0  0.6
RREFC  vrefc_s vrefc 20k
XIREF  iref_src vbench bench_iref
VIREF  iref_src iref 0                                   $ current into the IP
XVCM   vcm bench_vcm
XCH    vdda 0 iref en col vrefc vcm out rstph amp cal az latch comp d0 d1 d2 d3 d4 dh hailux_channel
XNEXT  out vdda bench_next_stage
CCOMP  comp 0 5f                                         $ controller input

.control
set num_threads=1
save i(vdda) i(viref)
tran 5n 14u 0 5n
meas tran vdda_down  avg i(vdda) from=3u to=4u
meas tran iref_down  avg i(viref) from=3u to=4u
meas tran vdda_up    avg i(vdda) from=10u to=14u
meas tran iref_up    avg i(viref) from=10u to=14u
let powerdown_vdda_na = -1e9 * vdda_down
let powerdown_iref_na = 1e9 * iref_down
let powerdown_na      = powerdown_vdda_na + powerdown_iref_na
let active_vdda_ua    = -1e6 * vdda_up
let active_iref_ua    = 1e6 * iref_up
let active_ua         = active_vdda_ua + active_iref_ua
print powerdown_na powerdown_vdda_na powerdown_iref_na
print active_ua active_vdda_ua active_iref_ua
.endc

.end
