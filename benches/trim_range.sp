trim_range: trim reach, trim step and comparator offset of one mismatch sample
* ============================================================================
* trim_range.sp  Trim reach, trim step and comparator offset
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/benches/lib/bench_sources.inc

.param code = 16
.param vd   = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}
XIREF  iref vbench bench_iref
XBIAS  vdda 0 iref en ib_col ib_ota1 ib_ota2 ib_dac ib_cmp bias_gen
XLOAD  col ib_col en 0 column_load

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* One trial is a calibration step: 400 ns of reset, then amplify with CS on
* VREFC. The comparator autozeroes over the reset and latches at 600 ns.
VEN    en_s    0  {dvdd}
REN    en_s    en    1k
VRSTPH rstph_s 0  pwl(0 {dvdd} 0.4u {dvdd} 0.403u 0)
RRSTPH rstph_s rstph 1k
VAMP   amp_s   0  pwl(0 0 0.4u 0 0.403u {dvdd})
RAMP   amp_s   amp   1k
VCAL   cal_s   0  {dvdd}
RCAL   cal_s   cal   1k
VAZ    az_s    0  pwl(0 0 0.05u 0 0.053u {dvdd} 0.45u {dvdd} 0.453u 0)
RAZ    az_s    az    1k
VLATCH latch_s 0  pwl(0 0 0.6u 0 0.603u {dvdd} 0.8u {dvdd} 0.803u 0)
RLATCH latch_s latch 1k
VD0    d0_s    0  {dvdd * (floor(code / 1)  - 2 * floor(code / 2))}
VD1    d1_s    0  {dvdd * (floor(code / 2)  - 2 * floor(code / 4))}
VD2    d2_s    0  {dvdd * (floor(code / 4)  - 2 * floor(code / 8))}
VD3    d3_s    0  {dvdd * (floor(code / 8)  - 2 * floor(code / 16))}
VD4    d4_s    0  {dvdd * (floor(code / 16) - 2 * floor(code / 32))}
RD0    d0_s    d0    1k
RD1    d1_s    d1    1k
RD2    d2_s    d2    1k
RD3    d3_s    d3    1k
RD4    d4_s    d4    1k

* The half unit stays in TRIMB, as in every trial of the search, because the
* pre-trim offset and the reach that the rows judge are what the search
* sees. The sample at the same code lies half a step higher.
VDH    dh_s    0  0
RDH    dh_s    dh    1k

* ----------------------------------------------------------------------------
* Gain stage on dark columns
* ----------------------------------------------------------------------------
VCOLS  col_s   0  0.63
RCOL   col_s   col    20k
CCOL   col     0      50f                                 $ wire load estimate
VREFS  vrefc_s 0  0.60
RREF   vrefc_s vrefc  20k
CREF   vrefc   0      50f                                 $ wire load estimate
XVCM   vcm bench_vcm
XSTAGE vdda 0 col vrefc vcm out rstph amp cal en ib_ota1 ib_ota2 ib_dac d0 d1 d2 d3 d4 dh gain_stage
XNEXT  out vdda bench_next_stage

* ----------------------------------------------------------------------------
* Comparator on a bench input
* ----------------------------------------------------------------------------
* INP stands for OUT at VCM + vd, behind the stage's output resistance and
* with the next stage's 1 pF.
VINP   inp_s   0  {0.30 + vd}
RINP   inp_s   inp   2k
CINP   inp     0     1p
XCMP   vdda 0 inp vcm ib_cmp en az latch comp comparator
CCOMP  comp    0     5f                                   $ controller input

.control
set num_threads=1
option method=gear
save v(out) v(vcm) v(comp)

* Every trial leaves its vectors in tran1, destroyed after use, so the
* search state lives in the const plot.
setplot const
let span  = 20e-3
let low   = -span
let high  = span
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let level = vector(3)
let trial = 0

* ----------------------------------------------------------------------------
* Trials
* ----------------------------------------------------------------------------
* The first three trials also step the trim through codes 0, 16 and 31.
* The comparator search runs 10 trials to 0.04 mV over +-20 mV.
while trial < 10
  if trial < 3
    let next_code = codes[trial]
  else
    let next_code = 16
  end
  let middle = (low + high) / 2
  alterparam code = $&next_code
  alterparam vd = $&middle
  reset
  tran 1n 0.9u
  meas tran out_level avg v(out) from=0.8u to=0.9u
  meas tran vcm_level avg v(vcm) from=0.8u to=0.9u
  let decision = v(comp)[length(v(comp)) - 1]
  setplot const
  if trial < 3
    let level[trial] = tran1.out_level - tran1.vcm_level
  end
  if tran1.decision > 0.9
    let high = middle
  else
    let low = middle
  end
  destroy all
  let trial = trial + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let pre_offset_mv = 1e3 * level[1]
let reach_down_mv = 1e3 * (level[1] - level[0])
let reach_up_mv   = 1e3 * (level[2] - level[1])
let trim_step_mv  = 1e3 * (level[2] - level[0]) / 31
if level[1] > 0
  let reach_ratio = pre_offset_mv / reach_down_mv
else
  let reach_ratio = pre_offset_mv / reach_up_mv
end
let comparator_offset_mv = 1e3 * (low + high) / 2
let comparator_steps = abs(comparator_offset_mv) / trim_step_mv
print pre_offset_mv reach_down_mv reach_up_mv trim_step_mv reach_ratio
print comparator_offset_mv comparator_steps
.endc

.end
