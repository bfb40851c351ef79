column_headroom: column sink headroom at full light, pixel on a 1 mm column
* ============================================================================
* column_headroom.sp  Column sink headroom at full light
* ============================================================================

.include $ROOT/benches/lib/column_line.inc

.param iph = 1n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   VDDA  0  {vdd}
VBNCH VBNCH 0  {vdd}
VLOAD VLOAD 0  {vdd}

* ----------------------------------------------------------------------------
* Reference current and bias generator
* ----------------------------------------------------------------------------
IREFB RDIO  0  1u
XMR1  RDIO  RDIO VBNCH VBNCH sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2  ROUT  RDIO VBNCH VBNCH sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF ROUT  IREF 0 sky130_fd_pr__res_high_po w=0.35 l=5

VENS  ENS 0 pulse(0 {vdd} 0.2u 5n 5n 1 2)
XREN  ENS EN 0 sky130_fd_pr__res_high_po w=1 l=2.5
CEN   EN  0 5f                                             $ wire load estimate

XBIAS VDDA 0 IREF EN IBN LOTA1 LOTA2 LDAC LCMP bias_gen

* Other bias outputs into PMOS diodes
XLO1D LOTA1 LOTA1 VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLO2D LOTA2 LOTA2 VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLDCD LDAC  LDAC  VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCMD LCMP  LCMP  VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Row drivers, 5 ns edges through series resistors
* ----------------------------------------------------------------------------
* Flushed reset: VRST is low for the first 0.3 us of the 1.3 us RST pulse.
VRSTS RSTS 0 pulse(0 {vdd} 2u 5n 5n 1.3u 100u)
XRRST RSTS RST 0 sky130_fd_pr__res_high_po w=1 l=2.5
CRST  RST  0 20f                                           $ wire load estimate
VDRNS DRNS 0 pulse({vdd} 0 2u 5n 5n 0.3u 100u)
XRDRN DRNS VRST 0 sky130_fd_pr__res_high_po w=1 l=2.5
CDRN  VRST 0 20f                                           $ wire load estimate
VSELS SELS 0 pulse(0 {vdd} 0.2u 5n 5n 1 2)
XRSEL SELS SEL 0 sky130_fd_pr__res_high_po w=1 l=2.5
CSEL  SEL  0 20f                                           $ wire load estimate

* ----------------------------------------------------------------------------
* Selected pixel and its photodiode
* ----------------------------------------------------------------------------
XPIX  VDDA 0 VRST RST SEL PD C0 pixel3t
XPD   0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
IPH   PD 0 pulse(0 {iph} 6u 5n 5n 5u 100u)

* ----------------------------------------------------------------------------
* Column line and sink
* ----------------------------------------------------------------------------
XLINE C0 C6 VDDA 0 column_line
XCOL  C6 IBN EN 0 column_load

* Thermal voltage at the run's temperature. In weak inversion the sink
* saturates only some 4 UT above its source, more than BSIM's vdsat there.
BUT   UT 0 V = 8.617e-5 * (temper + 273.15)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(c6) v(pd) v(ut) @m.xcol.xms1.msky130_fd_pr__nfet_01v8[vdsat]

* Three passes scale the photocurrent until the column falls 250 mV
let pass = 0
repeat 3
  tran 2n 14u 0 5n
  meas tran dark  avg v(c6) from=5u  to=5.5u
  meas tran light avg v(c6) from=13.5u to=14u
  let scale = 0.25/(dark - light)
  let iph_next = @iph[pulse][1]*scale
  if pass < 2
    alter @iph[pulse] = [ 0 $&iph_next 6u 5n 5n 5u 100u ]
  end
  let pass = pass + 1
end

meas tran vds_light   avg v(c6) from=13.5u to=14u
meas tran vdsat_light avg @m.xcol.xms1.msky130_fd_pr__nfet_01v8[vdsat] from=13.5u to=14u
meas tran pd_dark     avg v(pd) from=5u to=5.5u
meas tran ut_run      avg v(ut) from=13.5u to=14u
let saturation  = max(vdsat_light, 4*ut_run)
let col_dark_v  = dark
let col_light_v = light
let swing_mv    = (dark - light)*1000
let headroom_mv = (vds_light - saturation)*1000
let vdsat_mv    = vdsat_light*1000
let saturation_mv = saturation*1000
let iph_na      = @iph[pulse][1]*1e9
print col_dark_v col_light_v swing_mv headroom_mv vdsat_mv saturation_mv pd_dark iph_na
.endc

.end
