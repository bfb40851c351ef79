trim_range: trim reach and trim step of one mismatch sample
* ============================================================================
* trim_range.sp  Trim reach and trim step
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/benches/lib/bench_sources.inc

.param code = 16

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}
XIREF  iref vbench bench_iref
XBIAS  vdda 0 iref en ib_col ib_ota1 ib_ota2 ib_dac ib_cmp bias_gen
XLOAD  col ib_col en 0 column_load
XLCMP  ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ comparator's bias diode, two units
XLCMP2 ib_cmp ib_cmp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* One trial is a calibration step: 400 ns of reset, then amplify with CS on
* VREFC.
VEN    en_s    0  {dvdd}
REN    en_s    en    1k
VRSTPH rstph_s 0  pwl(0 {dvdd} 0.4u {dvdd} 0.403u 0)
RRSTPH rstph_s rstph 1k
VAMP   amp_s   0  pwl(0 0 0.4u 0 0.403u {dvdd})
RAMP   amp_s   amp   1k
VCAL   cal_s   0  {dvdd}
RCAL   cal_s   cal   1k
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

.control
set num_threads=1
option method=gear
save v(out) v(vcm)

* Every trial leaves its vectors in tran1, destroyed after use, so the
* levels live in the const plot.
setplot const
let codes = vector(3)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let level = vector(3)
let trial = 0

* ----------------------------------------------------------------------------
* Trials at codes 0, 16 and 31
* ----------------------------------------------------------------------------
while trial < 3
  let next_code = codes[trial]
  alterparam code = $&next_code
  reset
  tran 1n 0.9u
  meas tran out_level avg v(out) from=0.8u to=0.9u
  meas tran vcm_level avg v(vcm) from=0.8u to=0.9u
  setplot const
  let level[trial] = tran1.out_level - tran1.vcm_level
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
print pre_offset_mv reach_down_mv reach_up_mv trim_step_mv reach_ratio
.endc

.end
