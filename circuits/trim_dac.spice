* ============================================================================
* trim_dac.spice  5-bit current-steering offset trim DAC
* ============================================================================

.subckt trim_dac VDDA VSSA IBU EN D0 D1 D2 D3 D4 DH TRIMA TRIMB

* The repeated unit lines (XMD, XMR, XMN, XMB and XMSA/XMSB 1 to 15) are
* typed out by trim_dac_units.py. The rest of this file is hand-written.

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* EN low pulls the pfet diode to VDDA and the nfet diode to VSSA.
XMENN    ENB      EN     VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENP    ENB      EN     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFP   IBU      EN     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFN   NBIAS    ENB    VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Unit reference
* ----------------------------------------------------------------------------
* Every current device is the same long, narrow unit in moderate inversion,
* so units match well and add little noise at the OTA midpoints. The 1 uA
* from IBU over 22 diode units gives a 45 nA unit, which moves OUT by about
* 1.6 mV a step at tt with the OTA's composite pair.

* pfet diode, 22 units
XMD1     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD5     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD6     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD7     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD8     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD9     IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD10    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD11    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD12    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD13    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD14    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD15    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD16    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD17    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD18    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD19    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD20    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD21    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD22    IBU      IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nfet diode, fed by 8 units
* NBIAS starts from VSSA at every wake-up and carries the gates of every
* sink. Eight units rather than four settle it before the first trial.
XMR1     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR5     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR6     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR7     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR8     NBIAS    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN5     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN6     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN7     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN8     NBIAS    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Steered bits
* ----------------------------------------------------------------------------
* Dk high steers bit k to TRIMA. Both switch gates are buffered here, so the
* controller's lines see only one inverter input each. The inverters are
* 0.5 um long, because a minimum-length pfet leaks about 40 nA at ff, 1.98 V
* and 85 C, which six of them would spend most of the power-down budget on.

* bit 0, 1 unit
XMI0AN   D0B      D0     VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0AP   D0B      D0     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0BN   D0T      D0B    VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0BP   D0T      D0B    VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW0A    TRIMA    D0B    BIT0     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW0B    TRIMB    D0T    BIT0     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0_1   BIT0     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1, 2 units
XMI1AN   D1B      D1     VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1AP   D1B      D1     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1BN   D1T      D1B    VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1BP   D1T      D1B    VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1A    TRIMA    D1B    BIT1     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1B    TRIMB    D1T    BIT1     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1_1   BIT1     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1_2   BIT1     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2, 4 units
XMI2AN   D2B      D2     VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2AP   D2B      D2     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2BN   D2T      D2B    VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2BP   D2T      D2B    VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2A    TRIMA    D2B    BIT2     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2B    TRIMB    D2T    BIT2     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2_1   BIT2     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2_2   BIT2     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2_3   BIT2     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2_4   BIT2     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3, 8 units
XMI3AN   D3B      D3     VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3AP   D3B      D3     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3BN   D3T      D3B    VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3BP   D3T      D3B    VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3A    TRIMA    D3B    BIT3     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW3B    TRIMB    D3T    BIT3     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3_1   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3_2   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3_3   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3_4   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3_5   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3_6   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3_7   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3_8   BIT3     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 4, 16 units
XMI4AN   D4B      D4     VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4AP   D4B      D4     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4BN   D4T      D4B    VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4BP   D4T      D4B    VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW4A    TRIMA    D4B    BIT4     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW4B    TRIMB    D4T    BIT4     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4_1   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_2   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_3   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_4   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_5   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_6   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_7   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_8   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_9   BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_10  BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_11  BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_12  BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_13  BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_14  BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_15  BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4_16  BIT4     IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half unit, two units in series, steered by DH like a bit
* The search runs with it in TRIMB and the sample with it in TRIMA, half a
* step higher, which centres the sample's residual on the comparator's
* threshold. DH must only move while the reset switch is closed, because a
* change after it opens reaches OUT with the noise gain of about five.
XMIHAN   DHB      DH     VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIHAP   DHB      DH     VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIHBN   DHT      DHB    VSSA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIHBP   DHT      DHB    VDDA     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWHA    TRIMA    DHB    HALF     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWHB    TRIMB    DHT    HALF     VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1     HALF     IBU    HALFM    VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH2     HALFM    IBU    VDDA     VDDA  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Half-scale sinks
* ----------------------------------------------------------------------------
* 15.75 units leave each midpoint, balancing the 31.5 units sourced, so no
* common-mode current enters the first stage at any code. The half and the
* quarter unit are two and four units in series.

* TRIMA
XMSA1    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA2    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA3    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA4    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA5    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA6    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA7    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA8    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA9    TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA10   TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA11   TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA12   TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA13   TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA14   TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSA15   TRIMA    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSAH1   TRIMA    NBIAS  SAH1     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSAH2   SAH1     NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSAQ1   TRIMA    NBIAS  SAQ1     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSAQ2   SAQ1     NBIAS  SAQ2     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSAQ3   SAQ2     NBIAS  SAQ3     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSAQ4   SAQ3     NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIMB
XMSB1    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB2    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB3    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB4    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB5    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB6    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB7    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB8    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB9    TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB10   TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB11   TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB12   TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB13   TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB14   TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSB15   TRIMB    NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBH1   TRIMB    NBIAS  SBH1     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBH2   SBH1     NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBQ1   TRIMB    NBIAS  SBQ1     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBQ2   SBQ1     NBIAS  SBQ2     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBQ3   SBQ2     NBIAS  SBQ3     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBQ4   SBQ3     NBIAS  VSSA     VSSA  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends trim_dac
