* ============================================================================
* ota.spice  Two-stage composite-cascode Miller OTA
* ============================================================================

.subckt ota VDDA VSSA INP INN OUT IB1 IB2 EN TRIMA TRIMB

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* EN low pulls both pfet diodes to VDDA and both nfet gate nets to VSSA.

XMENN   ENB   EN    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP   ENB   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF1  IB1   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF2  IB2   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF3  MIR   ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF4  STG1  ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tail, 0.5 uA diode mirrored by five units
* ----------------------------------------------------------------------------

XMB1    IB1   IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt keeps the IB1 pin within 0.8 V of VDDA at ss
XMT1    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Input pair, composite cascodes
* ----------------------------------------------------------------------------
* Composite cascodes as in High Gain Low Power Operational Amplifier Design
* and Compensation Techniques, sections 5.2 to 5.4. The lower device of each
* side runs in triode and the upper one, six times its aspect ratio,
* saturated near weak inversion. TRIMA and TRIMB are the
* midpoints, where the trim currents enter a few tens of kOhm. TRIMA is on the
* INN side, whose drain is the mirror diode, so current added there raises OUT.

XM1A    TRIMA INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32      $ lower, area for matching
XM2A    MIR   INN   TRIMA VDDA  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48  $ upper
XM1B    TRIMB INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32      $ lower, area for matching
XM2B    STG1  INP   TRIMB VDDA  sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48  $ upper

* ----------------------------------------------------------------------------
* Mirror load, composite cascodes
* ----------------------------------------------------------------------------
* The long lower devices keep the load in moderate inversion, so its gm and
* mismatch count for less than the pair's.

XM3A    NMA   MIR   VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4A    MIR   MIR   NMA   VSSA  sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM3B    NMB   MIR   VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4B    STG1  MIR   NMB   VSSA  sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* ----------------------------------------------------------------------------
* Second stage, 17 uA composite cascode
* ----------------------------------------------------------------------------
* The stage runs well above the first, because in reset OUT carries CS as
* well as the next stage. The output mirror repeats the diode's lower and
* upper devices sixteen times as fingers.

XM5     SMID  STG1  VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM6     OUT   STG1  SMID  VSSA  sky130_fd_pr__nfet_01v8_lvt w=96 l=0.75 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96

XM7     PMD   IB2   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8     IB2   IB2   PMD   VDDA  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM9     PMO   IB2   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
XM10    OUT   IB2   PMO   VDDA  sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=74.24 as=74.24 pd=530.56 ps=530.56

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* 0.6 pF rather than 1 pF, because the composite pair gives about 22 uS and
* not the 31 uS of a pair deep in weak inversion. The 27 kOhm nulling resistor
* puts the zero in the left half plane near the reset-phase second pole.

XCC     OUT   CZ    sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
XRZ     CZ    STG1  VSSA  sky130_fd_pr__res_high_po_0p35 l=30

* wire load estimate
CWSTG1  STG1  VSSA  5f
CWTAIL  TAIL  VSSA  5f
CWTRA   TRIMA VSSA  5f
CWTRB   TRIMB VSSA  5f
CWOUT   OUT   VSSA  10f

.ends ota
