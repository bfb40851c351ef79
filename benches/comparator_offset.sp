comparator_offset: stored offset of the comparator at the last of five decisions
* ============================================================================
* comparator_offset.sp  Comparator threshold after output offset storage
* ============================================================================

.include $ROOT/benches/lib/bench_sources.inc

.param vd = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA   vdda   0  {vdd}
VBENCH vbench 0  {vdd}
XIREF  iref vbench bench_iref
XBIAS  vdda 0 iref en ib_col ib_ota1 ib_ota2 ib_dac ib_cmp bias_gen

* The other outputs carry a copy of the input device that each one feeds
XLCOL  col ib_col en 0 column_load
RCOL   vdda col 200k
XLOTA1 ib_ota1 ib_ota1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOTA2 ib_ota2 ib_ota2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDAC  ib_dac  ib_dac  vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Autozero ends at 0.45 us. Five latches follow 1 us apart, as the search's
* five decisions do, and the last rises 4.8 us after autozero ends.
VEN    en_s    0  {dvdd}
REN    en_s    en    1k
VAZ    az_s    0  pwl(0 0 0.05u 0 0.053u {dvdd} 0.45u {dvdd} 0.453u 0)
RAZ    az_s    az    1k
VLATCH latch_s 0  pulse(0 {dvdd} 1.25u 3n 3n 0.2u 1u 5)
RLATCH latch_s latch 1k

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
* INP stands for OUT behind the stage's output resistance and with the next
* stage's 1 pF. The first four decisions see a search closing in on VCM from
* 24 mV, because a large decision kicks the storage nodes, and the last sees
* VCM + vd.
XVCM   vcm bench_vcm
VINP   inp_s   0  pwl(0 0.30 0.85u 0.30 0.853u 0.276 1.85u 0.276 1.853u 0.312
+                    2.85u 0.312 2.853u 0.294 3.85u 0.294 3.853u 0.303
+                    4.85u 0.303 4.853u {0.30 + vd})
RINP   inp_s   inp   2k
CINP   inp     0     1p
XCMP   vdda 0 inp vcm ib_cmp en az latch comp comparator
CCOMP  comp    0     5f                                   $ controller input

.control
set num_threads=1
option method=gear
save v(comp)

* Every trial leaves its vectors in tran1, destroyed after use, so the
* search state lives in the const plot.
setplot const
let span  = 20e-3
let low   = -span
let high  = span
let trial = 0

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------
* Ten trials bisect +-20 mV to 0.04 mV
while trial < 10
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 1n 5.5u 0 10n
  let decision = v(comp)[length(v(comp)) - 1]
  setplot const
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
let offset_signed_mv = 1e3 * (low + high) / 2
let offset_mv = abs(offset_signed_mv)
print offset_signed_mv offset_mv
.endc

.end
