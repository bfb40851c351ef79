ota_ac: open-loop gain of the OTA with the trim DAC at code 16
* ============================================================================
* ota_ac.sp  OTA open-loop gain, bandwidth and tail headroom
* ============================================================================

.include $ROOT/benches/lib/bench_sources.inc

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------

VDDA    VDDA    0       {vdd}
VEN     EN_SRC  0       {vdd}
REN     EN_SRC  EN      1k

* The bias generator from the bench reference, with bench diodes on the
* outputs that this bench leaves unused
VBENCH  VBENCH  0       {vdd}
XIREF   IREF    VBENCH  bench_iref
XBIAS   VDDA 0 IREF EN IBCOL IB1 IB2 IBU IBCMP                   bias_gen
XDCOL   IBCOL   IBCOL   0       0       sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDCMP   IBCMP   IBCMP   VDDA    VDDA    sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Trim code 16, half unit in TRIMA as in the sample
* ----------------------------------------------------------------------------

VD0     D0_SRC  0       0
VD1     D1_SRC  0       0
VD2     D2_SRC  0       0
VD3     D3_SRC  0       0
VD4     D4_SRC  0       {vdd}
VDH     DH_SRC  0       {vdd}
RD0     D0_SRC  D0      1k
RD1     D1_SRC  D1      1k
RD2     D2_SRC  D2      1k
RD3     D3_SRC  D3      1k
RD4     D4_SRC  D4      1k
RDH     DH_SRC  DH      1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xota    VDDA 0 INP INN OUT IB1 IB2 EN TRIMA TRIMB                ota
Xdac    VDDA 0 IBU EN D0 D1 D2 D3 D4 DH TRIMA TRIMB              trim_dac

* ----------------------------------------------------------------------------
* Input and DC servo
* ----------------------------------------------------------------------------
* INP carries the AC drive at VCM. The 1 GOhm and 1 F hold INN at the DC
* level that balances the OTA, and VSHIFT places OUT that far above INN, so
* both inputs stay near VCM while OUT is moved across its range.

VCM     VCM_SRC 0       dc 0.3 ac 1
RCM     VCM_SRC INP     1k
VSHIFT  OUT     FB      dc 0.5
RFB     FB      INN     1G
CFB     INN     0       1

* ----------------------------------------------------------------------------
* Tail headroom reference
* ----------------------------------------------------------------------------
* A bench copy of one tail unit, at the OTA's IB1 and TAIL voltages, gives
* the tail's Vdsat. A probe inside the OTA would void the run once the block
* is extracted, because extraction renumbers its devices.

ETAIL   TCOPY   0       xota.tail 0  1
XMTCOPY TCOPY   IB1     VDDA    VDDA    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
BUT     UT      0       V = 8.617e-5 * (temper + 273.15)

* ----------------------------------------------------------------------------
* Amplify-phase load, the next stage's 1 pF and CF
* ----------------------------------------------------------------------------

XCL1    OUT     0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL2    OUT     0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL3    OUT     0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL4    OUT     0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCL5    OUT     0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
set num_threads=1
save v(VDDA) v(OUT) v(INP) v(INN) v(xota.tail) v(UT) @m.xmtcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* offset and tail headroom at the reset-phase output level
alter VSHIFT dc = 0
op
let offset_mv = 1000 * (v(INN) - v(INP))
let tail_vdsat = max(abs(@m.xmtcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat]), 4 * v(UT))
let headroom_mv = 1000 * (v(VDDA) - v(xota.tail) - tail_vdsat)
echo "ota_offset_mv = $&offset_mv"
echo "tail_headroom_mv = $&headroom_mv"

* gain at three output levels
setplot const
let worst = 1000
foreach level 0.0 0.5 1.0
  alter VSHIFT dc = $level
  ac dec 20 1 1g
  let gain = db(v(OUT))
  let dc_gain = gain[0]
  echo "output level $level V above VCM, dc gain $&dc_gain dB"
  if dc_gain < worst
    let const.worst = dc_gain
  end
end
echo "dc_gain_db = $&const.worst"

* unity-gain frequency at mid-range
alter VSHIFT dc = 0.5
ac dec 50 1k 1g
let gain = db(v(OUT))
let ugf = -1
meas ac ugf when gain=0
let gbw_mhz = ugf / 1e6
echo "gbw_mhz = $&gbw_mhz"
.endc

.end
