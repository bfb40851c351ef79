* ============================================================================
* model_rig.inc  Gain stage with its loop opened, settling surroundings
* ============================================================================

.param rst_on = 0
.param shift  = 0.5
.param code   = 16
.csparam high = {vdd}

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
* VIB1 and VIBU are meters on the OTA's and the DAC's bias ports.

VDDA    VDDA    0       {vdd}
VEN     EN_SRC  0       {vdd}
REN     EN_SRC  EN      1k
VBENCH  VBENCH  0       {vdd}
XIREF   IREF    VBENCH  bench_iref
XBIAS   VDDA 0 IREF EN IBCOL IB1_GEN IB2 IBU_GEN IBCMP             bias_gen
XDCOL   IBCOL   IBCOL   0       0       sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VIB1    IB1_GEN IB1     0
VIBU    IBU_GEN IBU     0

* ----------------------------------------------------------------------------
* Phase controls, trim code and the sample's half unit, held by DC levels
* ----------------------------------------------------------------------------

VRST    RST_SRC 0       {vdd * rst_on}
VAMP    AMP_SRC 0       {vdd * (1 - rst_on)}
VCAL    CAL_SRC 0       0
RRST    RST_SRC RSTPH   1k
RAMP    AMP_SRC AMP     1k
RCAL    CAL_SRC CAL     1k

VD0     D0_SRC  0       {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
VD1     D1_SRC  0       {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
VD2     D2_SRC  0       {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
VD3     D3_SRC  0       {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
VD4     D4_SRC  0       {vdd * (floor(code / 16) - 2 * floor(code / 32))}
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
VVCM    VCM_SRC 0       dc 0.30 ac 0
RVCM    VCM_SRC VCM     20k
CVCM    VCM     0       1p

* ----------------------------------------------------------------------------
* Gain stage leaf blocks, loop opened at the OTA's output
* ----------------------------------------------------------------------------
* VI and II are the voltage and current injections of the two-run
* Middlebrook method. X has no DC path in amplify, so a noiseless 1 GOhm
* from OUT through VSHIFT sets its level, with its pole below 200 Hz.

Xota    VDDA 0 VCM X OTA_OUT IB1 IB2 EN TRIMA TRIMB              ota
Xdac    VDDA 0 IBU EN D0 D1 D2 D3 D4 DH TRIMA TRIMB              trim_dac
Xsc     VDDA 0 COL VREFC X OUT RSTPH AMP CAL                     sc_network

VI      OUT     OTA_OUT dc 0 ac 0
II      0       OUT     dc 0 ac 0
VSHIFT  OUT     FB      dc {shift}
RFB     FB      X       1G noisy=0

* ----------------------------------------------------------------------------
* Comparator on OUT, idle, and the next stage's 1 pF
* ----------------------------------------------------------------------------

RAZ     AZ      0       1k
RLATCH  LATCH   0       1k
Xcmp    VDDA 0 OUT VCM IBCMP EN AZ LATCH COMP                    comparator

XMLN    OUT     EN      LOAD    0       sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP    OUT     0       LOAD    VDDA    sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL1    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL2    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL3    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL4    LOAD    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
