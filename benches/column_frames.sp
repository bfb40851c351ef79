column_frames: flushed reset of a lit and a dark pixel over ten frames
* ============================================================================
* column_frames.sp  Reset level of a dark and a lit pixel per frame
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   VDDA  0  {vdd}
VBNCH VBNCH 0  {vdd}

* ----------------------------------------------------------------------------
* Column bias
* ----------------------------------------------------------------------------
* Both sinks take 0.5 uA from one bench diode through matched mirrors, so the
* two columns differ only in their pixels' history.
IREFD DDIO  0  0.5u
XMD1  DDIO  DDIO VBNCH VBNCH sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2  DOUT  DDIO VBNCH VBNCH sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDRK DOUT  IBD  0 sky130_fd_pr__res_high_po w=0.35 l=5
XMD3  LOUT  DDIO VBNCH VBNCH sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRLIT LOUT  IBN  0 sky130_fd_pr__res_high_po w=0.35 l=5

VENS  ENS 0 pulse(0 {vdd} 0.2u 5n 5n 1 2)
XREN  ENS EN 0 sky130_fd_pr__res_high_po w=1 l=2.5
CEN   EN  0 5f                                             $ wire load estimate

* ----------------------------------------------------------------------------
* Row drivers, one flushed reset every 20 us frame
* ----------------------------------------------------------------------------
* RST is high for 1.3 us. VRST is low for the first 0.3 us of it, then the
* soft reset runs for the fixed 1 us.
VRSTS RSTS 0 pulse(0 {vdd} 2u 5n 5n 1.3u 20u)
XRRST RSTS RST 0 sky130_fd_pr__res_high_po w=1 l=2.5
CRST  RST  0 20f                                           $ wire load estimate
VDRNS DRNS 0 pulse({vdd} 0 2u 5n 5n 0.3u 20u)
XRDRN DRNS VRST 0 sky130_fd_pr__res_high_po w=1 l=2.5
CDRN  VRST 0 20f                                           $ wire load estimate
VSELS SELS 0 pulse(0 {vdd} 0.2u 5n 5n 1 2)
XRSEL SELS SEL 0 sky130_fd_pr__res_high_po w=1 l=2.5
CSEL  SEL  0 20f                                           $ wire load estimate

* ----------------------------------------------------------------------------
* Lit pixel and dark reference, each on its own column
* ----------------------------------------------------------------------------
* The lit photocurrent takes the column about 250 mV down in one frame at the
* slow corner. The light goes out before the tenth reset, so that frame shows
* any lag of the lit pixel against the dark one.
XPL   VDDA 0 VRST RST SEL PDL LC0 pixel3t
XDL   0 PDL sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
IPH   PDL 0 pwl(0 0 0.5u 0 0.505u 0.19n 181.9u 0.19n 181.905u 0)
XPR   VDDA 0 VRST RST SEL PDR RC0 pixel3t
XDR   0 PDR sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8

* Column lines, three sections of 333 Ohm and 16.7 fF
RL1 LC0 LC1 333
RL2 LC1 LC2 333
RL3 LC2 LC3 333
CL0 LC0 0 8.3f    $ wire load estimate
CL1 LC1 0 16.7f   $ wire load estimate
CL2 LC2 0 16.7f   $ wire load estimate
CL3 LC3 0 8.3f    $ wire load estimate
RR1 RC0 RC1 333
RR2 RC1 RC2 333
RR3 RC2 RC3 333
CR0 RC0 0 8.3f    $ wire load estimate
CR1 RC1 0 16.7f   $ wire load estimate
CR2 RC2 0 16.7f   $ wire load estimate
CR3 RC3 0 8.3f    $ wire load estimate

XCLL  LC3 IBN EN 0 column_load
XCLR  RC3 IBD EN 0 column_load

* Both photodiodes start discharged, as after a bright scene, so the first
* reset starts from the same level in both pixels.
.ic v(pdl)=0.6 v(pdr)=0.6

.control
set num_threads=1
option method=gear reltol=1e-4
save v(pdl) v(pdr) v(lc3) v(rc3)
tran 2n 203u 0 5n

* Levels 0.5 us after the end of every reset
let frame = 0
repeat 10
  let tsample = 3.8u + frame*20u
  meas tran pdr_now find v(pdr) at=$&tsample
  meas tran pdl_now find v(pdl) at=$&tsample
  meas tran colr_now find v(rc3) at=$&tsample
  meas tran coll_now find v(lc3) at=$&tsample
  if frame = 0
    let pdr_first  = pdr_now
    let colr_first = colr_now
  end
  let pdr_mv  = pdr_now*1000
  let pdl_mv  = pdl_now*1000
  let colr_mv = colr_now*1000
  let coll_mv = coll_now*1000
  echo frame $&frame pd_ref_mv $&pdr_mv pd_lit_mv $&pdl_mv col_ref_mv $&colr_mv col_lit_mv $&coll_mv
  let frame = frame + 1
end

* Lit column swing over the ninth frame
meas tran coll_top find v(lc3) at=163.8u
meas tran coll_end find v(lc3) at=181.9u
let lit_swing_mv = (coll_top - coll_end)*1000

* Frame 10 has no light, so the two pixels must reset alike
let ref_climb_mv       = (pdr_now - pdr_first)*1000
let ref_col_climb_mv   = (colr_now - colr_first)*1000
let reference_drift_mv = abs(ref_col_climb_mv)
let lag_pd_mv          = (pdl_now - pdr_now)*1000
let lag_col_mv         = (coll_now - colr_now)*1000
let lag_mv             = abs(lag_col_mv)
print ref_climb_mv ref_col_climb_mv reference_drift_mv lag_pd_mv lag_col_mv lag_mv lit_swing_mv
.endc

.end
