* ============================================================================
* ota.spice  Two-stage composite-cascode Miller OTA
* ============================================================================

.subckt ota VDDA VSSA INP INN OUT IB1 IB2 EN TRIMA TRIMB

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* EN low pulls both pfet diodes to VDDA, both nfet gate nets to VSSA and OUT
* to VSSA. A floating OUT rose to about 1.86 V on the output pfets' leakage
* at fs, 1.98 V and 85 C, and returned it through the comparator's switches.
* The lvt output pfets then leaked about 155 nA into the pull-down, so a
* regular-Vt pfet (XMCUT) in series with their drain opens in power-down.

XMENN   ENB   EN    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP   ENB   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF1  IB1   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF2  IB2   EN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF3  MIR   ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF4  STG1  ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF5  OUT   ENB   VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tail, 0.5 uA diode mirrored by eight units
* ----------------------------------------------------------------------------

XMB1    IB1   IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt keeps the IB1 pin within 0.8 V of VDDA at ss
XMT1    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8    TAIL  IB1   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Input pair, composite cascodes
* ----------------------------------------------------------------------------
* Composite cascodes as in High Gain Low Power Operational Amplifier Design
* and Compensation Techniques, sections 5.2 to 5.4. The lower device of each
* side runs in triode and the upper one, of the same size, saturated near
* weak inversion. The upper devices are 2 um long because at fs_hot the
* lvt pfet threshold falls to about 0.36 V, and a shorter upper device left
* TRIMB too close to STG1 for saturation. TRIMA and TRIMB are the
* midpoints, where the trim currents enter a few tens of kOhm. TRIMA is on the
* INN side, whose drain is the mirror diode, so current added there raises OUT.

XM1A    TRIMA INN   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32      $ lower, area for matching
XM2A    MIR   INN   TRIMA VDDA  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ upper, 2 um to lift TRIMA
XM1B    TRIMB INP   TAIL  VDDA  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32      $ lower, area for matching
XM2B    STG1  INP   TRIMB VDDA  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ upper, 2 um to lift TRIMB

* ----------------------------------------------------------------------------
* Mirror load, composite cascodes
* ----------------------------------------------------------------------------
* The load is sized for a low diode voltage, so MIR and STG1 sit 0.2 V or
* more below the pair's midpoints at every corner.

XM3A    NMA   MIR   VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ lower, wide enough to hold MIR near 0.5 V
XM4A    MIR   MIR   NMA   VSSA  sky130_fd_pr__nfet_01v8_lvt w=32 l=3 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32  $ upper, long for output resistance
XM3B    NMB   MIR   VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B    STG1  MIR   NMB   VSSA  sky130_fd_pr__nfet_01v8_lvt w=32 l=3 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* ----------------------------------------------------------------------------
* Second stage, 24 uA composite cascode
* ----------------------------------------------------------------------------
* The stage runs well above the first, because in reset OUT carries CS as
* well as the next stage. The output mirror repeats the diode's lower and
* upper devices 24 times as fingers.

XM5     SMID  STG1  VSSA  VSSA  sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5  $ lower, wide for a low STG1
XM6     OUT   STG1  SMID  VSSA  sky130_fd_pr__nfet_01v8_lvt w=288 l=0.5 nf=36 ad=83.52 as=83.52 pd=596.9 ps=596.9  $ upper, short to keep STG1 capacitance down

XM7     PMD   IB2   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8     IB2   IB2   PMD   VDDA  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM9     PMO   IB2   VDDA  VDDA  sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=24 ad=27.84 as=27.84 pd=205.9 ps=205.9
XM10    POUT  IB2   PMO   VDDA  sky130_fd_pr__pfet_01v8_lvt w=384 l=2 nf=48 ad=111.4 as=111.4 pd=795.8 ps=795.8  $ 2 um for gain at OUT = 1.3 V and 1.62 V

* XMCUT opens the output branch in power-down. With OUT near VCM its source
* sits a threshold above its grounded gate, so there it runs saturated, as a
* cascode, and the gain at low output levels rises by about 3 dB.
XMCUT   OUT   ENB   POUT  VDDA  sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6   $ regular Vt, off in power-down

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* About 0.7 pF with the 4.24 uA tail. Above its zero the nulling resistor
* holds the OTA's gain near gm1 Rz, which the reset phase sees with a
* feedback factor near one, so a long resistor lets the reset loop cross over
* on the higher poles. 27 um (27.8 kOhm at tt, 30.0 kOhm at ss_cold) keeps
* the reset crossover at 7.5 MHz or less at ss, 1.98 V and -20 C, where the
* 38 um resistor gave 11.4 MHz and 43 degrees. A shorter one moves the zero
* away from the second pole and costs margin at ff and 85 C (note 2.17).

XCC     OUT   CZ    sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
XRZ     CZ    STG1  VSSA  sky130_fd_pr__res_high_po_0p35 l=27

.ends ota
