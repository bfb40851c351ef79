* ============================================================================
* bias_gen.spice  Composite-cascode bias mirror with power-down
* ============================================================================

.subckt bias_gen VDDA VSSA IREF EN IB_COL IB_OTA1 IB_OTA2 IB_DAC IB_CMP

* Enable buffer
XMEN1P   ENB    EN    VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN1N   ENB    EN    VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ small, drives only switch gates
XMEN2P   ENI    ENB   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2N   ENI    ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference input switch
* The IREF path is opened in power-down so that the reference source delivers
* no current into the IP.
XMSW     IREF   ENI   NDIO   VSSA  sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ l 0.5 for low leakage when open

* NMOS composite-cascode units, 0.5 uA each
* Every unit is a triode lower device (w 1 l 4) under a saturated upper
* device (w 2 l 1), gates shared, so the upper W/L is eight times the lower.

* Reference diode
XMNL1    NMID1  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU1    NDIO   NDIO  NMID1  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL2    NMID2  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU2    NDIO   NDIO  NMID2  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_OTA1
XMNL3    NMID3  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU3    IB_OTA1 NDIO  NMID3  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_OTA2
XMNL4    NMID4  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU4    IB_OTA2 NDIO  NMID4  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL5    NMID5  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU5    IB_OTA2 NDIO  NMID5  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_DAC, two units
* The trim step scales with this current over the OTA pair's gm, and the
* 4 uA tail needs twice the first cut's 0.5 uA for a 2 mV step.
XMNL6    NMID6  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU6    IB_DAC NDIO  NMID6  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL10   NMID10 NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU10   IB_DAC NDIO  NMID10 VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_CMP
XMNL7    NMID7  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU7    IB_CMP NDIO  NMID7  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL8    NMID8  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU8    IB_CMP NDIO  NMID8  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_COL source branch
XMNL9    NMID9  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU9    PDIO   NDIO  NMID9  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS composite cascode for IB_COL
* lvt devices leave the NMOS branch below PDIO enough drain voltage at 1.62 V.
XMPL1    PMID1  PDIO  VDDA   VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU1    PDIO   PDIO  PMID1  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL2    PMID2  PDIO  VDDA   VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPU2    IB_COL PDIO  PMID2  VDDA  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down clamps
XMOFFN   NDIO   ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ l 0.5 for low leakage in operation
XMOFFP   PDIO   ENI   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IB_COL is held at VDDA in power-down, because column_load has no supply and
* uses this level to pull its own mirror gate to VSSA.
XMHOLD   IB_COL ENI   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up kick on IB_OTA2
* The OTA's output mirror puts several pF on IB2, which 1 uA alone took
* 2.2 us to settle at ss_cold. KICK = NOR(ENB, DLY) is high for about 0.3 us
* after EN rises and turns on a long nfet that sinks a few uA more, and the
* mirror alone makes the last approach. Six extra mirror units in its place
* upset NDIO and with it every other output. DLY is emptied in power-down,
* so the kick is armed again after a short EN low.
XRDLY    ENI    DLY   VSSA  sky130_fd_pr__res_high_po_0p35 w=0.35 l=404   $ 450 kOhm
XCDLY    DLY    VSSA  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                $ 1 pF
XMDLYC   DLY    ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1    KICK   ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2    KICK   DLY   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1    KMID   ENB   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP2    KICK   DLY   KMID   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKICK   IB_OTA2 KICK VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ long, so the kick is a few uA

* wire load estimate
CWCOL    IB_COL  VSSA  10f
CWOTA1   IB_OTA1 VSSA  10f
CWOTA2   IB_OTA2 VSSA  10f
CWDAC    IB_DAC  VSSA  10f
CWCMP    IB_CMP  VSSA  10f

.ends bias_gen
