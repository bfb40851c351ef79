noise: readout-chain noise at the column input, estimate from .noise
* ============================================================================
* noise.sp  Readout-chain noise estimate, reset and amplify phases
* ============================================================================
* ngspice has no periodic noise analysis, so the switched stage is taken in
* its two phases, each held by DC levels, and the figure is an estimate. When
* the reset switch opens, CS freezes the noise of X against VREFC, which
* reaches OUT with the gain of four, as a column signal would. The noise of
* the amplify phase is sampled at OUT by the next stage. Both are integrated
* from 1 kHz, below which the calibration at each wake-up removes the drift,
* to 1 GHz, and summed in power at the column input. The pixels' own reset
* noise is left out, because their PD nodes float after the reset.

.include $ROOT/benches/lib/bench_sources.inc

.param rst_on = 1
.param shift  = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}
VEN    en_s   0  {vdd}
REN    en_s   en 1k
XIREF  iref vbench bench_iref
XBIAS  vdda 0 iref en ibcol ib_ota1 ib_ota2 ib_dac ib_cmp bias_gen
XDCMP  ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ comparator's diode

* ----------------------------------------------------------------------------
* Phase controls, trim code 16 and the sample's half unit
* ----------------------------------------------------------------------------
VRSTPH rstph_s 0  {vdd * rst_on}
RRSTPH rstph_s rstph 1k
VAMP   amp_s   0  {vdd * (1 - rst_on)}
RAMP   amp_s   amp   1k
RCAL   cal     0     1k
RD0    d0      0     1k
RD1    d1      0     1k
RD2    d2      0     1k
RD3    d3      0     1k
VD4    d4_s    0  {vdd}
RD4    d4_s    d4    1k
VDH    dh_s    0  {vdd}
RDH    dh_s    dh    1k

* ----------------------------------------------------------------------------
* Active and reference columns
* ----------------------------------------------------------------------------
.include $ROOT/benches/lib/read_columns.inc

* ----------------------------------------------------------------------------
* Gain stage leaf blocks, wired as in the gain stage
* ----------------------------------------------------------------------------
* X has no DC path in amplify, so a noiseless 1 GOhm from OUT through
* VSHIFT sets its level. Its pole lies below 1 kHz.
XVCM   vcm bench_vcm
Xota   vdda 0 vcm x out ib_ota1 ib_ota2 en trima trimb ota
Xdac   vdda 0 ib_dac en d0 d1 d2 d3 d4 dh trima trimb trim_dac
Xsc    vdda 0 col vrefc x out rstph amp cal sc_network
VSHIFT out fb {shift}
RFB    fb  x  1G noisy=0
XNEXT  out vdda bench_next_stage

.control
set num_threads=1
option sparse

* The active pixel's photodiode is left out of both figures, with its reset
* noise. Its dark current's shot noise on a node that floats from 1 kHz
* gave 0.98 mV at OUT (tt), while in the channel PD floats for about 10 us
* and gathers far less than one electron of it.

* reset phase, X against VREFC
noise v(x, vrefc) vpd dec 20 1k 1g 1
setplot noise2
let reset_sampled = sqrt(onoise_total^2 - "onoise_total_d.xpd.dsky130_fd_pr__diode_pw2nd_05v5"^2)
setplot const
let reset_sampled_uv = 1e6 * noise2.reset_sampled

* amplify phase, OUT placed near full light
alterparam rst_on = 0
alterparam shift = 0.9
reset
noise v(out) vpd dec 20 1k 1g 1
setplot noise4
let amplify_out = sqrt(onoise_total^2 - "onoise_total_d.xpd.dsky130_fd_pr__diode_pw2nd_05v5"^2)
setplot const
let amplify_out_uv = 1e6 * noise4.amplify_out

let amplify_input_uv = amplify_out_uv / 4
let input_noise_uv = sqrt(reset_sampled_uv^2 + amplify_input_uv^2)
print reset_sampled_uv amplify_out_uv amplify_input_uv input_noise_uv
.endc

.end
