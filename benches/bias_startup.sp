bias_startup: bias start-up from power-down, judged in the blocks
* ============================================================================
* bias_startup.sp  Bias start-up into the real blocks
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/benches/lib/bench_sources.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The blocks sit on their own supply, so i(VDD) is the generator's own
* current.
VDD   VDDA  0  {vdd}
VBNCH VBNCH 0  {vdd}
VBLK  VBLK  0  {vdd}

* ----------------------------------------------------------------------------
* Reference current from a bench PMOS mirror
* ----------------------------------------------------------------------------
* iref (bench_sources.inc) may be moved by 20% either way to check the
* kicks' replicas.
IREFB RDIO  0  {iref}
XMR1  RDIO  RDIO VBNCH VBNCH sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2  ROUT  RDIO VBNCH VBNCH sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF ROUT  RIN  0 sky130_fd_pr__res_high_po w=0.35 l=5   $ about 6 kOhm source resistance
VAREF RIN   IREF 0

* ----------------------------------------------------------------------------
* Enable, 5 ns edges through a series resistor, high from 2 us to 12 us
* ----------------------------------------------------------------------------
VENS  ENS 0 pulse(0 {vdd} 2u 5n 5n 10u 20u)
XREN  ENS EN 0 sky130_fd_pr__res_high_po w=1 l=2.5         $ about 1.5 kOhm
CEN   EN  0 5f                                             $ wire load estimate

* ----------------------------------------------------------------------------
* Generator, ammeters at the blocks' IB ports
* ----------------------------------------------------------------------------
XDUT  VDDA 0 IREF EN BCOL BOTA1 BOTA2 BDAC BCMP bias_gen
VACOL BCOL  LCOL  0
VAO1  LOTA1 BOTA1 0
VAO2  LOTA2 BOTA2 0
VADAC LDAC  BDAC  0
VACMP LCMP  BCMP  0

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* The gain stage sits in reset with CS on VREFC at trim code 16, and the
* comparator watches OUT against VCM, as in the start window.
XCOL  COL LCOL EN 0 column_load
XRCOL VCOLS COL 0 sky130_fd_pr__res_high_po w=0.35 l=5
VCOLS VCOLS 0 0.6

XVCM  VCM bench_vcm
VREFS REFS 0 0.6
RREF  REFS VREFC 20k
VHI   HI   0 {vdd}
RRST  HI   RSTPH 1k
RAMP  AMP  0 1k
RCAL  CAL  0 1k
RD0   D0   0 1k
RD1   D1   0 1k
RD2   D2   0 1k
RD3   D3   0 1k
RD4   HI   D4 1k
RDH   HI   DH 1k
RAZ   AZ    0 1k
RLAT  LATCH 0 1k

XSTG  VBLK 0 COL VREFC VCM OUT RSTPH AMP CAL EN LOTA1 LOTA2 LDAC D0 D1 D2 D3 D4 DH gain_stage
XCMP  VBLK 0 OUT VCM LCMP EN AZ LATCH COMP comparator
XNEXT OUT VBLK bench_next_stage

* ----------------------------------------------------------------------------
* Sense copies
* ----------------------------------------------------------------------------
* The generator's outputs are current sources, so a port current settles as
* soon as the generator does, while the block's own diode is still charging
* its mirror's gates. Each port therefore drives one bench copy of the
* block's input unit, whose drain current is the current that the block's
* mirror outputs see. The copies add one unit of gate area to each port.
XSO1  SO1   LOTA1 VBLK VBLK sky130_fd_pr__pfet_01v8_lvt w=2   l=4 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ OTA tail unit
XSO2L SO2M  LOTA2 VBLK VBLK sky130_fd_pr__pfet_01v8_lvt w=4   l=1 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58    $ OTA second-stage lower
XSO2U SO2   LOTA2 SO2M VBLK sky130_fd_pr__pfet_01v8_lvt w=16  l=2 nf=2 ad=4.64  as=4.64  pd=33.16 ps=33.16   $ OTA second-stage upper
XSDAC SDAC  LDAC  VBLK VBLK sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58    $ DAC unit
XSCMP SCMP  LCMP  VBLK VBLK sky130_fd_pr__pfet_01v8_lvt w=2   l=2 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ comparator unit
XSCOL SCOL  LCOL  0    0    sky130_fd_pr__nfet_01v8     w=5   l=1 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58   $ column sink unit
VSO1  SO1   0 0
VSO2  SO2   0 0
VSDAC SDAC  0 0
VSCMP SCMP  0 0
VSCOL VBLK  SCOL 0

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vacol) i(vao1) i(vao2) i(vadac) i(vacmp) v(en) i(vdd) i(varef) i(vcols)
save i(vscol) i(vso1) i(vso2) i(vsdac) i(vscmp)
tran 2n 16u 0 5n

* Power-down currents, before EN rises
meas tran iref_off avg i(varef) from=1.5u to=1.9u
meas tran vdda_off avg i(vdd)   from=1.5u to=1.9u
meas tran col_off  avg i(vcols) from=1.5u to=1.9u

* Power-down again after EN falls
meas tran iref_end avg i(varef) from=15u to=16u
meas tran vdda_end avg i(vdd)   from=15u to=16u
meas tran col_end  avg i(vcols) from=15u to=16u

* Active current of the generator, IREF included
meas tran vdda_on avg i(vdd)   from=11u to=12u
meas tran iref_on avg i(varef) from=11u to=12u

* Final values
meas tran icol  avg i(vacol) from=11u to=12u
meas tran iota1 avg i(vao1)  from=11u to=12u
meas tran iota2 avg i(vao2)  from=11u to=12u
meas tran idac  avg i(vadac) from=11u to=12u
meas tran icmp  avg i(vacmp) from=11u to=12u
meas tran isink avg i(vcols) from=11u to=12u

* Final values in the blocks
meas tran scol  avg i(vscol) from=11u to=12u
meas tran sota1 avg i(vso1)  from=11u to=12u
meas tran sota2 avg i(vso2)  from=11u to=12u
meas tran sdac  avg i(vsdac) from=11u to=12u
meas tran scmp  avg i(vscmp) from=11u to=12u

* Start-up of each block
let ecol  = abs(i(vscol)/scol  - 1)
let eota1 = abs(i(vso1)/sota1  - 1)
let eota2 = abs(i(vso2)/sota2  - 1)
let edac  = abs(i(vsdac)/sdac  - 1)
let ecmp  = abs(i(vscmp)/scmp  - 1)
meas tran en_high find v(en) at=4u
let en_half = 0.5*en_high
meas tran ten    when v(en)=en_half rise=1
meas tran tcol   when ecol=0.01  fall=last from=2u to=11.9u
meas tran tota1  when eota1=0.01 fall=last from=2u to=11.9u
meas tran tota2  when eota2=0.01 fall=last from=2u to=11.9u
meas tran tdac   when edac=0.01  fall=last from=2u to=11.9u
meas tran tcmp   when ecmp=0.01  fall=last from=2u to=11.9u
let col_us  = (tcol  - ten)*1e6
let ota1_us = (tota1 - ten)*1e6
let ota2_us = (tota2 - ten)*1e6
let dac_us  = (tdac  - ten)*1e6
let cmp_us  = (tcmp  - ten)*1e6

* Worst of the five
let worst = ecol
let worst = (worst + eota1 + abs(worst - eota1))/2
let worst = (worst + eota2 + abs(worst - eota2))/2
let worst = (worst + edac  + abs(worst - edac))/2
let worst = (worst + ecmp  + abs(worst - ecmp))/2
meas tran tlast  when worst=0.01 fall=last from=2u to=11.9u
let startup_us = (tlast - ten)*1e6

* An output still outside the band at the end gives no start-up time.
meas tran worst_end find worst at=11.9u
if worst_end > 0.01
  let startup_us = 1000
end

* Final currents against IREF times each output's ratio. A kick left on
* adds a few uA to its output, far beyond the mirror's own error.
* IB_OTA1 and IB_DAC come from units 1.06 times as wide as the others.
let rcol  = abs(icol/(0.5*iref_on)  - 1)
let rota1 = abs(iota1/(0.53*iref_on) - 1)
let rota2 = abs(iota2/iref_on - 1)
let rdac  = abs(idac/(1.06*iref_on) - 1)
let rcmp  = abs(icmp/iref_on  - 1)
let rworst = rcol
let rworst = (rworst + rota1 + abs(rworst - rota1))/2
let rworst = (rworst + rota2 + abs(rworst - rota2))/2
let rworst = (rworst + rdac  + abs(rworst - rdac))/2
let rworst = (rworst + rcmp  + abs(rworst - rcmp))/2
let ratio_error_pct = rworst*100

let ib_col_ua  = icol*1e6
let ib_ota1_ua = iota1*1e6
let ib_ota2_ua = iota2*1e6
let ib_dac_ua  = idac*1e6
let ib_cmp_ua  = icmp*1e6
let pd_iref_na = iref_off*1e9
let pd_vdda_na = -vdda_off*1e9
let pd_col_na  = -col_off*1e9
let end_iref_na = iref_end*1e9
let end_vdda_na = -vdda_end*1e9
let end_col_na  = -col_end*1e9
let active_ua  = (iref_on - vdda_on)*1e6
let col_sink_ua = -isink*1e6
print startup_us col_us ota1_us ota2_us dac_us cmp_us ratio_error_pct
print ib_col_ua ib_ota1_ua ib_ota2_ua ib_dac_ua ib_cmp_ua active_ua col_sink_ua
print pd_iref_na pd_vdda_na pd_col_na end_iref_na end_vdda_na end_col_na
.endc

.end
