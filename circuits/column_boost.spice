* ============================================================================
* column_boost.spice  Kick-driven sink boost on the signal column
* ============================================================================

.subckt column_boost VDDA VSSA COL IBN EN RSTPH AMP CAL

* ----------------------------------------------------------------------------
* Share of IB_COL
* ----------------------------------------------------------------------------
* One diode unit beside column_load's two takes a third of IB_COL, so the
* column's six sink units carry 1.0 uA and the three boost units below the
* other 0.5 uA. The pass and pull devices repeat column_load's power-down.
XMD     IBN   BDS   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPASS  IBN   EN    BDS   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL  BDS   IBN   EN    VSSA  sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Boost bias, a copy of the sink's gate
* ----------------------------------------------------------------------------
* BD is a diode of its own, fed through a pfet mirror, so that charge coupled
* onto the boost gate never reaches column_load's gate. Four units make it
* stiff enough to recover from CC's switching within the reset phase.
XMCOPY  PB    BDS   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPD    PB    PB    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO1   BD    PB    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2   BD    PB    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO3   BD    PB    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO4   BD    PB    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOFF  PB    EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBD1   BD    BD    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBD2   BD    BD    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBD3   BD    BD    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBD4   BD    BD    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Boost units and coupling
* ----------------------------------------------------------------------------
* In the sample's amplify phase BG floats on CC, so BG follows COL above its
* level before the edge, and the units' weak-inversion current grows
* steeply with the kick. BG returns to BD when COL does, so the boost ends
* without a tail, and a dark column, which gets no kick, sees only the
* units' steady 0.5 uA.
XMB1    COL   BG    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2    COL   BG    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3    COL   BG    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCC     CB    BG    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                   $ 200 fF against about 80 fF on BG
XMTIE   BD    TIE   BG    VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPULB  BG    IBN   EN    VSSA  sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CC reaches COL only in the sample's reset and amplify phases. Elsewhere,
* and through the pixels' reset, CB sits on VSSA, because COL's large
* swings there would have moved BD and with it the boost's share of the
* sink, which shifted the pixel's soft-reset level.
XMCBN   CB    SMP   COL   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCBP   CB    SMPB  COL   VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCBG   CB    SMPB  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Phase decode
* ----------------------------------------------------------------------------
* SMP = (RSTPH | AMP) & !CAL, TIE = !(AMP & !CAL). Every logic device is
* 0.5 um long for low leakage at ff and 85 C.

* CAL inverter
XMI1N   CALB  CAL   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P   CALB  CAL   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TIE, NAND2
XMT1N   TIE   AMP   TMID  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2N   TMID  CALB  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT1P   TIE   AMP   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT2P   TIE   CALB  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SMP, NOR2 then NOR2 with CAL
XMS1N   IDLE  RSTPH VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2N   IDLE  AMP   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1P   SMID  RSTPH VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS2P   IDLE  AMP   SMID  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS3N   SMP   IDLE  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4N   SMP   CAL   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3P   SMID2 IDLE  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS4P   SMP   CAL   SMID2 VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SMP inverter
XMS5N   SMPB  SMP   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5P   SMPB  SMP   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimate
CWBG    BG    VSSA  5f
CWBD    BD    VSSA  5f

.ends column_boost
