* ============================================================================
* comparator.spice  Two-stage preamp, offset storage, StrongARM latch
* ============================================================================

.subckt comparator VDDA VSSA INP INN IB EN AZ LATCH COMP

* ----------------------------------------------------------------------------
* Control buffers
* ----------------------------------------------------------------------------
* Logic devices are 0.5 um long. At 0.15 um each off device leaks about
* 40 nA at ff_hot, which the power-down current cannot afford.
xenb_n   en_b    EN      VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_p   en_b    EN      VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xazb_n   az_b    AZ      VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazb_p   az_b    AZ      VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xazr_n   az_r    az_b    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazr_p   az_r    az_b    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Long-channel pair delays the input switches by a few ns, so the reset
* switches are open before the preamp input leaves INN.
xazdb_n  az_db   az_r    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazdb_p  az_db   az_r    VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xazd_n   az_d    az_db   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazd_p   az_d    az_db   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1   nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Latch clock, gated by EN
xlb_n    latch_b LATCH   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlb_p    latch_b LATCH   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlg_n1   latch_g latch_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg_n2   latch_g en_b    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlg_p1   lg_mid  latch_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlg_p2   latch_g en_b    lg_mid VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlgb_n   latch_x latch_g VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlgb_p   latch_x latch_g VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlr_n    latch_r latch_x VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives tail and four resets
xlr_p    latch_r latch_x VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Unit pfet_01v8_lvt w=2 l=2 carries 0.5 uA, long for mirror matching.
* The IB diode is two units.
xbd1     IB      IB      VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd2     IB      IB      VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboff    IB      EN      VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Two stacked nfet diodes at 0.5 uA set vref (about 1.05 V) for the reset
* switches and the second-stage gates, and vbn for its tail.
xbr      vref    IB      VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2    vref    vref    vbn  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1    vbn     vbn     VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoff    vbn     en_b    VSSA VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Decoupling holds vref while four plates are switched onto it
xcref    vref    VSSA    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------------
* INP side of the first stage sees INN while AZ is high. INN drives its own
* side directly. Transmission gates pass OUT over its whole range.
xsp_n    g1p     az_db   INP  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp_p    g1p     az_d    INP  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsz_n    g1p     az_d    INN  VSSA sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsz_p    g1p     az_db   INN  VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwinp    INP     VSSA    10f  $ wire load estimate
cwinn    INN     VSSA    10f  $ wire load estimate

* ----------------------------------------------------------------------------
* First stage, gain about 6
* ----------------------------------------------------------------------------
* pfet_01v8_lvt pair with its well on VDDA. Body effect lifts the sources,
* which leaves room for the 0.45 V drop across the loads at ff_hot. Tail is
* four units (2 uA).
xt1a     s1      IB      VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1b     s1      IB      VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1c     s1      IB      VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1d     s1      IB      VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1p     a1n     g1p     s1   VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1n     a1p     INN     s1   VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 450 kOhm loads, about 40 ns with the storage capacitor
xr1p     a1p     VSSA    VSSA sky130_fd_pr__res_high_po_0p35 w=0.35 l=404
xr1n     a1n     VSSA    VSSA sky130_fd_pr__res_high_po_0p35 w=0.35 l=404

* ----------------------------------------------------------------------------
* First storage
* ----------------------------------------------------------------------------
* 54 fF storage, about three times the second-stage gate
xc1p     a1p     x1p     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1n     a1n     x1n     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Minimum switches to vref keep the injected charge small
xs1p_n   x1p     az_r    vref    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p_p   x1p     az_b    vref    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n_n   x1n     az_r    vref    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n_p   x1n     az_b    vref    VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Second stage, gain about 8
* ----------------------------------------------------------------------------
* nfet_01v8_lvt pair at 1 uA a side, tail four units of vbn (2 uA)
xt2a     s2      vbn     VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2b     s2      vbn     VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2c     s2      vbn     VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2d     s2      vbn     VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2p     a2n     x1p     s2   VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2n     a2p     x1n     s2   VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 500 kOhm loads. With the hold capacitors below, a step reaches the latch
* input (63%) in about 45 ns at fs_hot, 18 ns without them.
xr2p     VDDA    a2p     VSSA sky130_fd_pr__res_high_po_0p35 w=0.35 l=449
xr2n     VDDA    a2n     VSSA sky130_fd_pr__res_high_po_0p35 w=0.35 l=449

* ----------------------------------------------------------------------------
* Second storage
* ----------------------------------------------------------------------------
* 65 fF storage, about twice the latch input
xc2p     a2p     xp      sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc2n     a2n     xn      sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* 54 fF from each second-stage output to VSSA, so that the storage holds
* xp and xn against a stiff plate when the latch resets. Without them a2p
* and a2n followed the latch's reset kick, which lifted the higher plate up
* to 0.24 V above VDDA at fs_hot, where its pfet switch conducted and took
* up to 3.6 fC from it (design note 3.6). Larger ones hold the plate lower
* still but slow the preamp, which then lags OUT at the first decision.
xca2p    a2p     VSSA    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xca2n    a2n     VSSA    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* The pfet switches are standard Vt. A large decision holds a plate up to
* 0.4 V above vref, within 0.2 V of VDDA, where an off lvt pfet leaks 11 nA
* at fs_hot and a standard one under 1 pA (design note 3.6).
xs2p_n   xp      az_r    vref    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p_p   xp      az_b    vref    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n_n   xn      az_r    vref    VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n_p   xn      az_b    vref    VDDA sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* Input pair and cross-coupled devices are long, because their mismatch is
* divided only by the preamp gain (about 40). Resets are minimum size.
* Weak tail slows the integration phase, which lowers kickback onto the
* storage plates.
xlt      tail    latch_r VSSA VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1      di1     xp      tail VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=1    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2      di2     xn      tail VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=1    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl3      o1      o2      di1  VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4      o2      o1      di2  VSSA sky130_fd_pr__nfet_01v8     w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5      o1      o2      VDDA VDDA sky130_fd_pr__pfet_01v8     w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6      o2      o1      VDDA VDDA sky130_fd_pr__pfet_01v8     w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr1     o1      latch_r VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr2     o2      latch_r VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr3     di1     latch_r VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr4     di2     latch_r VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Hold latch and output
* ----------------------------------------------------------------------------
* o1 falls when INP is above INN. Equal inverters load both latch outputs.
xis_n    set     o1      VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis_p    set     o1      VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xir_n    rst     o2      VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xir_p    rst     o2      VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* q = NOR(rst, qb, en_b), so EN low forces COMP = 0
xq_n1    q       rst     VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_n2    q       qb      VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_n3    q       en_b    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p1    q_m1    rst     VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq_p2    q_m2    qb      q_m1 VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq_p3    q       en_b    q_m2 VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* qb = NOR(set, q)
xqb_n1   qb      set     VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_n2   qb      q       VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_p1   qb_m    set     VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqb_p2   qb      q       qb_m VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Output buffer for the controller input and its wire
xob_n    comp_b  q       VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob_p    comp_b  q       VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo_n     COMP    comp_b  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xo_p     COMP    comp_b  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2    l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
cwcomp   COMP    VSSA    10f  $ wire load estimate

.ends comparator
