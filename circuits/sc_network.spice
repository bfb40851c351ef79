* ============================================================================
* sc_network.spice  Gain-of-4 capacitor network, switches and drivers
* ============================================================================

.subckt sc_network VDDA VSSA COL VREFC X OUT RSTPH AMP CAL

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* Unit 11.03 x 11.03 um is 250 fF at 2 fF/um2 after the kit's 0.15 um edge
* growth. CS is four units, so the gain is set by matching and not by area.
* Top plates (first terminal) face X, the quiet summing node.

XCF    X  OUT  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03    $ CF 250 fF
XCS1   X  BOT  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03    $ CS unit 1 of 4
XCS2   X  BOT  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03    $ CS unit 2 of 4
XCS3   X  BOT  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03    $ CS unit 3 of 4
XCS4   X  BOT  sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03    $ CS unit 4 of 4

* wire load estimate
CWX    X    VSSA  6f     $ summing node, short and shielded
CWOUT  OUT  VSSA  15f    $ output route to the next stage
CWBOT  BOT  VSSA  25f    $ met3 bottom plates of CS to substrate

* ----------------------------------------------------------------------------
* Reset switch across CF
* ----------------------------------------------------------------------------
* X and OUT both sit at VCM (0.30 V) in reset, so a lone nfet suffices.
* Minimum size keeps the charge injected onto X small, and the trim removes
* what is left because the calibration opens the same switch.

XMRST  X  RST_ON  OUT  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bottom-plate switches
* ----------------------------------------------------------------------------
* Transmission gates, because VREFC and COL range from 0.3 to 1.0 V over
* light and corners. 2 um devices give about 2 kOhm, 2 ns against CS.

XMREFN  BOT  REF_ON   VREFC  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREFP  BOT  REF_OFF  VREFC  VDDA  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCOLN  BOT  COL_ON   COL    VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCOLP  BOT  COL_OFF  COL    VDDA  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* RST_ON = RSTPH, REF_ON = RSTPH | CAL, COL_ON = AMP & !CAL & !RSTPH.
* The controller moves RSTPH and AMP on the same clock edge. COL_ON passes
* two more stages, with long-channel inverters, so the reset switch and the
* VREFC gate are open before CS meets COL. Every logic device is 0.5 um long,
* because a minimum-length pfet leaks tens of nA at ff, 1.98 V and 85 C.

* reset driver
XMR1N  RST_B   RSTPH  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1P  RST_B   RSTPH  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2N  RST_ON  RST_B  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2P  RST_ON  RST_B  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference driver, NOR2 then inverter
XMF1N  REF_OFF  RSTPH    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2N  REF_OFF  CAL      VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1P  REF_MID  RSTPH    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMF2P  REF_OFF  CAL      REF_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMF3N  REF_ON   REF_OFF  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3P  REF_ON   REF_OFF  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* column driver, inverter, NOR3, two slow inverters, inverter
XMC1N  AMP_B   AMP    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1P  AMP_B   AMP    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2N  COL_P   AMP_B  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3N  COL_P   CAL    VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4N  COL_P   RSTPH  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2P  COL_M1  AMP_B  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMC3P  COL_M2  CAL    COL_M1 VDDA sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMC4P  COL_P   RSTPH  COL_M2 VDDA sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMC5N  COL_D1  COL_P  VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ delay stage
XMC5P  COL_D1  COL_P  VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ delay stage
XMC6N  COL_D2  COL_D1 VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ delay stage
XMC6P  COL_D2  COL_D1 VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ delay stage
XMC7N  COL_OFF COL_D2 VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC7P  COL_OFF COL_D2 VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMC8N  COL_ON  COL_OFF VSSA VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC8P  COL_ON  COL_OFF VDDA VDDA  sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends sc_network
