bias_startup: bias generator start-up from power-down
* ============================================================================
* bias_startup.sp  Bias generator start-up from power-down
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD   VDDA  0  {vdd}
VBNCH VBNCH 0  {vdd}
VLOAD VLOAD 0  {vdd}

* ----------------------------------------------------------------------------
* Reference current from a bench PMOS mirror
* ----------------------------------------------------------------------------
IREFB RDIO  0  1u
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
* Device under test, ammeters on every output
* ----------------------------------------------------------------------------
XDUT  VDDA 0 IREF EN BCOL BOTA1 BOTA2 BDAC BCMP bias_gen
VACOL BCOL  LCOL  0
VAO1  LOTA1 BOTA1 0
VAO2  LOTA2 BOTA2 0
VADAC LDAC  BDAC  0
VACMP LCMP  BCMP  0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Column sink on a bench column line
XCOL  COL LCOL EN 0 column_load
XRCOL VCOLS COL 0 sky130_fd_pr__res_high_po w=0.35 l=5
VCOLS VCOLS 0 0.6

* PMOS diodes as in the blocks, with the gate area of their mirror outputs
* The loads sit on their own supply, so i(VDD) is the generator's own current.
* The output devices have drain tied to source, so they add gate
* capacitance and draw no current.
XLO1D LOTA1 LOTA1 VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=2  l=1 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLO1G VLOAD LOTA1 VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9   as=2.9   pd=20.58  ps=20.58   $ tail of 2.5 uA
XLO2D LOTA2 LOTA2 VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XLO2G VLOAD LOTA2 VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ second stage of 16 uA
XLDCD LDAC  LDAC  VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=2  l=1 nf=1 ad=0.58  as=0.58  pd=4.58   ps=4.58
XLDCG VLOAD LDAC  VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=8  l=4 nf=1 ad=2.32  as=2.32  pd=16.58  ps=16.58   $ DAC units
XLCMD LCMP  LCMP  VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=4  l=1 nf=1 ad=1.16  as=1.16  pd=8.58   ps=8.58
XLCMG VLOAD LCMP  VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64  as=4.64  pd=32.58  ps=32.58   $ preamp and latch
CLO1  LOTA1 0 10f   $ wire load estimate
CLO2  LOTA2 0 10f   $ wire load estimate
CLDAC LDAC  0 10f   $ wire load estimate
CLCMP LCMP  0 10f   $ wire load estimate
CLCOL LCOL  0 10f   $ wire load estimate

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vacol) i(vao1) i(vao2) i(vadac) i(vacmp) v(en) i(vdd) i(varef) i(vcols)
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

* Worst relative error of the five outputs
let ecol  = abs(i(vacol)/icol  - 1)
let eota1 = abs(i(vao1)/iota1  - 1)
let eota2 = abs(i(vao2)/iota2  - 1)
let edac  = abs(i(vadac)/idac  - 1)
let ecmp  = abs(i(vacmp)/icmp  - 1)
let worst = ecol
let worst = (worst + eota1 + abs(worst - eota1))/2
let worst = (worst + eota2 + abs(worst - eota2))/2
let worst = (worst + edac  + abs(worst - edac))/2
let worst = (worst + ecmp  + abs(worst - ecmp))/2

meas tran en_high find v(en) at=4u
let en_half = 0.5*en_high
meas tran ten    when v(en)=en_half rise=1
meas tran tlast  when worst=0.01 fall=last from=2u to=11.9u
let startup_us = (tlast - ten)*1e6

* An output still outside the band at the end gives no start-up time.
meas tran worst_end find worst at=11.9u
if worst_end > 0.01
  let startup_us = 1000
end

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
print startup_us ib_col_ua ib_ota1_ua ib_ota2_ua ib_dac_ua ib_cmp_ua active_ua col_sink_ua
print pd_iref_na pd_vdda_na pd_col_na end_iref_na end_vdda_na end_col_na
.endc

.end
