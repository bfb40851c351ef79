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

* IB_OTA1, one unit 1.06 wide
* The OTA's tail runs 4.24 uA for a faster sample (design notes 2.14 and
* 2.15).
XMNL3    NMID3  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1.06 l=4 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
XMNU3    IB_OTA1 NDIO  NMID3  VSSA  sky130_fd_pr__nfet_01v8 w=2.12 l=1 nf=1 ad=0.6148 as=0.6148 pd=4.82 ps=4.82

* IB_OTA2
XMNL4    NMID4  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU4    IB_OTA2 NDIO  NMID4  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNL5    NMID5  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNU5    IB_OTA2 NDIO  NMID5  VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IB_DAC, two units
* The trim step scales with this current over the OTA pair's gm, and the
* tail needs twice the first cut's 0.5 uA for a 2 mV step. The units are
* 1.06 wide, as IB_OTA1's.
XMNL6    NMID6  NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1.06 l=4 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
XMNU6    IB_DAC NDIO  NMID6  VSSA  sky130_fd_pr__nfet_01v8 w=2.12 l=1 nf=1 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
XMNL10   NMID10 NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1.06 l=4 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
XMNU10   IB_DAC NDIO  NMID10 VSSA  sky130_fd_pr__nfet_01v8 w=2.12 l=1 nf=1 ad=0.6148 as=0.6148 pd=4.82 ps=4.82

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

* Start-up kicks on IB_OTA2 and IB_DAC
* The OTA's output mirror puts about 2 pF on IB2 and the DAC's units about
* 2 pF on IBU, and 1 uA alone slewed them down from VDDA in up to 1.9 and
* 1.5 us. A kick sinks several uA more from its output until a replica of
* the block's input diode, its gate on that output, sources more than one
* reference unit (0.5 uA). The mirror alone then makes the last approach. A
* trip level on the output's voltage would not do, because IB_OTA2 settles
* anywhere from 1.0 V (ss_cold) to 1.6 V (ff_hot) below VDDA. Six extra
* mirror units in place of a kick upset NDIO and with it every other output.
* Each replica and its latch draw from their own RLAT node, which is opened
* in power-down, because the two lvt replicas leaked 9 nA into the clamps on
* SENSE2 and SENSE6 at fs, 1.98 V and 85 C.
* At high supply and cold the kicks are strongest and the comparators trip
* late, so the outputs run past their final currents (up to 3.7 times on
* IB_OTA2 and 4.5 times on IB_DAC) before the mirrors pull them back. That
* falls inside the controller's start window, where no block is used.

* Backstop timer
* KICK = NOR(ENB, DLY) is high for 0.2 to 0.4 us after EN rises (450 kOhm
* and 1 pF) and ends both kicks if a replica never trips. DLY is emptied in
* power-down, so the kicks are armed again after a short EN low.
XRDLY    ENI    DLY   VSSA  sky130_fd_pr__res_high_po_0p35 w=0.35 l=404   $ 450 kOhm
XCDLY    DLY    VSSA  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                $ 1 pF
XMDLYC   DLY    ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1    KICK   ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2    KICK   DLY   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP1    KMID   ENB   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP2    KICK   DLY   KMID   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* IB_OTA2 kick
* The replica is the OTA's XM7 and XM8 at 0.55 scale, so it trips at 0.9 of
* the final current. SENSE2 then latches high until power-down and switches
* the reference unit off. The latch is needed because the OTA's second
* stage, as it turns on, pulls IB2 back up by about 10 mV at fs_hot, which
* restarted an unlatched kick. The reference unit's switch sits at its drain.
* At its source it left a node that the off stack charged for microseconds,
* which dragged NDIO, and the comparator's bias with it, by about 10 uV
* during the search.
XMRPL2   RMID2  IB_OTA2 RLAT2 VDDA  sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMRPU2   SENSE2 IB_OTA2 RMID2 VDDA  sky130_fd_pr__pfet_01v8_lvt w=8.8 l=2 nf=1 ad=2.552 as=2.552 pd=18.18 ps=18.18
XMRNS2   SENSE2 RUN2  RNTOP2 VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRNU2   RNTOP2 NDIO  RNMID2 VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNL2   RNMID2 NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRCL2   SENSE2 ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIN2   RUN2   SENSE2 VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIP2   RUN2   SENSE2 VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRLA2   RLAT2  ENB   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLB2   SENSE2 RUN2  RLAT2  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKICK2  IB_OTA2 KICK KS2    VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 10 uA at ss_cold, enough before the timer ends
XMKRUN2  KS2    RUN2  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* IB_DAC kick
* The replica is two w 1 l 2 fingers, which carry about as much as 16 of the
* DAC's 22 diode units, so it trips near 0.7 of the final current. Copies of
* the l 8 unit would have added 36 um2 of gate to IBU for the same current.
XMRP6    SENSE6 IB_DAC RLAT6  VDDA  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMRNS6   SENSE6 RUN6  RNTOP6 VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRNU6   RNTOP6 NDIO  RNMID6 VSSA  sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRNL6   RNMID6 NDIO  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRCL6   SENSE6 ENB   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIN6   RUN6   SENSE6 VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIP6   RUN6   SENSE6 VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRLA6   RLAT6  ENB   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRLB6   SENSE6 RUN6  RLAT6  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKICK6  IB_DAC KICK  KS6    VSSA  sky130_fd_pr__nfet_01v8 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 5 uA at ss_cold
XMKRUN6  KS6    RUN6  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load estimate
CWCOL    IB_COL  VSSA  10f
CWOTA1   IB_OTA1 VSSA  10f
CWOTA2   IB_OTA2 VSSA  10f
CWDAC    IB_DAC  VSSA  10f
CWCMP    IB_CMP  VSSA  10f
CWSEN2   SENSE2  VSSA  5f
CWSEN6   SENSE6  VSSA  5f

.ends bias_gen
