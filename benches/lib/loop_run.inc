* ============================================================================
* loop_run.inc  Gain-stage loop and its measurement in both phases
* ============================================================================
* The including deck may set iref after this file to move the reference.

.include $ROOT/benches/lib/bench_sources.inc

.param rst_on = 0
.param shift  = 0.5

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
* Phase controls, held by DC levels
* ----------------------------------------------------------------------------

VRST    RST_SRC 0       {vdd * rst_on}
VAMP    AMP_SRC 0       {vdd * (1 - rst_on)}
VCAL    CAL_SRC 0       0
RRST    RST_SRC RSTPH   1k
RAMP    AMP_SRC AMP     1k
RCAL    CAL_SRC CAL     1k

* ----------------------------------------------------------------------------
* Trim code 16, half unit in TRIMA as in the sample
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
* Gain stage leaf blocks, wired as in the gain stage
* ----------------------------------------------------------------------------
* The probe breaks the loop between the OTA's OUT pin (OTA_OUT) and the
* network's OUT. VI is the series voltage injection and II the shunt current
* injection of the two-run Middlebrook method.

Xota    VDDA 0 VCM X OTA_OUT IB1 IB2 EN TRIMA TRIMB              ota
Xdac    VDDA 0 IBU EN D0 D1 D2 D3 D4 DH TRIMA TRIMB              trim_dac
Xsc     VDDA 0 COL VREFC X OUT RSTPH AMP CAL                     sc_network

VI      OUT     OTA_OUT dc 0 ac 1
II      0       OUT     dc 0 ac 0

* X has no DC path in amplify, so 1 GOhm and VSHIFT set its level and place
* OUT mid-range. Their pole is below 200 Hz, far under the crossover.
VSHIFT  OUT     FB      dc {shift}
RFB     FB      X       1G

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
save v(OUT) v(OTA_OUT) v(X) i(VI)
set margin_0 = -1
set margin_1 = -1
set crossover_0 = -1
set crossover_1 = -1

* phase 0 is amplify with OUT near 0.8 V, phase 1 is reset
foreach phase 0 1
  if $phase = 1
    alterparam rst_on = 1
    alterparam shift = 0
  else
    alterparam rst_on = 0
    alterparam shift = 0.5
  end
  reset

  * voltage injection, then current injection
  alter @VI[acmag] = 1
  alter @II[acmag] = 0
  ac dec 40 10 1g
  set injection = $curplot
  let driver = v(OTA_OUT)
  let network = v(OUT)
  alter @VI[acmag] = 0
  alter @II[acmag] = 1
  ac dec 40 10 1g

  let voltage_gain = -{$injection}.driver / {$injection}.network
  let current_gain = i(VI) / (1 - i(VI))
  let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  if $phase = 1
    wrdata loop_reset.txt loop_db loop_phase
  else
    wrdata loop_amplify.txt loop_db loop_phase
  end
  let crossover = -1
  let phase_at = -180
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at find loop_phase at=crossover
  if crossover > 0
    let margin = 180 + phase_at
    let crossover_mhz = crossover / 1e6
    set margin_$phase = "$&margin"
    set crossover_$phase = "$&crossover_mhz"
  end
end

echo "crossover_amplify_mhz = $crossover_0"
echo "crossover_reset_mhz = $crossover_1"
echo "phase_margin_amplify_deg = $margin_0"
echo "phase_margin_reset_deg = $margin_1"
let worst = min($margin_0, $margin_1)
echo "phase_margin_deg = $&worst"
.endc
