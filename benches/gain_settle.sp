gain_settle: 1 V output step of the gain stage at three trim codes
* ============================================================================
* gain_settle.sp  Gain-stage step settling into the next stage
* ============================================================================

.include $ROOT/benches/lib/bench_sources.inc

.include $ROOT/circuits/gain_stage.spice
.option reltol=1e-4
.csparam high = {vdd}

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------

VDDA    VDDA    0       {vdd}
VEN     EN_SRC  0       {vdd}
REN     EN_SRC  EN      1k

* The bias generator from the bench reference. The column sink's output
* ends in a bench diode, and the comparator is the real block below.
VBENCH  VBENCH  0       {vdd}
XIREF   IREF    VBENCH  bench_iref
XBIAS   VDDA 0 IREF EN IBCOL IB1 IB2 IBU IBCMP                   bias_gen
XDCOL   IBCOL   IBCOL   0       0       sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Phase clocks
* ----------------------------------------------------------------------------
* Two cycles of reset from t = 0, then amplify. RSTPH and AMP move on the
* same edge, as the controller drives them.

VRST    RST_SRC 0       pwl(0 {vdd} 400n {vdd} 402n 0)
VAMP    AMP_SRC 0       pwl(0 0 400n 0 402n {vdd})
VCAL    CAL_SRC 0       0
RRST    RST_SRC RSTPH   1k
RAMP    AMP_SRC AMP     1k
RCAL    CAL_SRC CAL     1k

* ----------------------------------------------------------------------------
* Trim code, set per run, and the sample's half unit in TRIMA
* ----------------------------------------------------------------------------

VD0     D0_SRC  0       0
VD1     D1_SRC  0       0
VD2     D2_SRC  0       0
VD3     D3_SRC  0       0
VD4     D4_SRC  0       {vdd}
VDH     DH_SRC  0       {vdd}
RD0     D0_SRC  D0      1k
RD1     D1_SRC  D1      1k
RD2     D2_SRC  D2      1k
RD3     D3_SRC  D3      1k
RD4     D4_SRC  D4      1k
RDH     DH_SRC  DH      1k

* ----------------------------------------------------------------------------
* Column, reference and VCM, each through its follower's resistance
* ----------------------------------------------------------------------------
* COL sits 250 mV below VREFC, which asks for a 1 V step at OUT.

VREF    REF_SRC 0       0.70
RREF    REF_SRC VREFC   20k
CREF    VREFC   0       50f
VCOL    COL_SRC 0       0.45
RCOL    COL_SRC COL     20k
CCOL    COL     0       50f
VVCM    VCM_SRC 0       0.30
RVCM    VCM_SRC VCM     20k
CVCM    VCM     0       1p

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xstage  VDDA 0 COL VREFC VCM OUT RSTPH AMP CAL EN IB1 IB2 IBU D0 D1 D2 D3 D4 DH gain_stage

* ----------------------------------------------------------------------------
* Comparator on OUT, idle between decisions
* ----------------------------------------------------------------------------
* OUT carries the comparator's input as in the channel. AZ and LATCH are
* low, so its input switch joins OUT to the preamp gate.

RAZ     AZ      0       1k
RLATCH  LATCH   0       1k
Xcmp    VDDA 0 OUT VCM IBCMP EN AZ LATCH COMP                    comparator

* ----------------------------------------------------------------------------
* Next stage, sampling switch and 1 pF
* ----------------------------------------------------------------------------

XMLN    OUT     EN      LOAD    0       sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP    OUT     0       LOAD    VDDA    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL1    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL2    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL3    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL4    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(OUT) v(AMP)

* code 16, mid-range
tran 1n 3.6u
wrdata settle_mid.txt v(out) v(amp)

* code 6, which cancels +20 mV of offset
alter VD4 dc = 0
alter VD2 dc = $&high
alter VD1 dc = $&high
tran 1n 3.6u
wrdata settle_plus20.txt v(out) v(amp)

* code 26, which cancels -20 mV of offset
alter VD4 dc = $&high
alter VD3 dc = $&high
alter VD2 dc = 0
tran 1n 3.6u
wrdata settle_minus20.txt v(out) v(amp)
.endc

.end
