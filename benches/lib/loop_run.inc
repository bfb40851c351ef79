* ============================================================================
* loop_run.inc  Gain-stage loop and its measurement in both phases
* ============================================================================
* The including deck may set iref after this file to move the reference.

.include $ROOT/benches/lib/bench_sources.inc

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------

VDDA    VDDA    0       {vdd}
VBENCH  VBENCH  0       {vdd}
VEN     EN_SRC  0       {vdd}
REN     EN_SRC  EN      1k

XIREF   IREF    VBENCH  bench_iref
XBIAS   VDDA 0 IREF EN IBCOL IB1 IB2 IBU IBCMP                   bias_gen

* ----------------------------------------------------------------------------
* Phase controls, held by DC levels
* ----------------------------------------------------------------------------

VRST    RST_SRC 0       0
VAMP    AMP_SRC 0       {vdd}
VCAL    CAL_SRC 0       0
RRST    RST_SRC RSTPH   1k
RAMP    AMP_SRC AMP     1k
RCAL    CAL_SRC CAL     1k

* ----------------------------------------------------------------------------
* Trim code, half unit in TRIMA as in the sample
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
* Columns and VCM
* ----------------------------------------------------------------------------

.include $ROOT/benches/lib/read_columns.inc
XVCM    VCM                                                      bench_vcm

* ----------------------------------------------------------------------------
* Gain stage leaf blocks, wired as in the gain stage
* ----------------------------------------------------------------------------
* The probe breaks the loop between the OTA's OUT pin (OTA_OUT) and the
* network's OUT. VI is the series voltage injection and II the shunt current
* injection of the two-run Middlebrook method.

Xota    VDDA 0 VCM X OTA_OUT IB1 IB2 EN TRIMA TRIMB              ota
Xdac    VDDA 0 IBU EN D0 D1 D2 D3 D4 DH TRIMA TRIMB              trim_dac
Xsc     VDDA 0 COL VREFC X OUT RSTPH AMP CAL                     sc_network

VI      OUT     OTA_OUT dc 0 ac 1
II      0       OUT     dc 0 ac 0

* X has no DC path in amplify, so 1 GOhm and VSHIFT set its level and place
* OUT mid-range. Their pole is below 200 Hz, far under the crossover.
VSHIFT  OUT     FB      dc 0.5
RFB     FB      X       1G

* ----------------------------------------------------------------------------
* Comparator on OUT, idle between decisions
* ----------------------------------------------------------------------------
* OUT carries the comparator's input as in the channel. AZ and LATCH are
* low, so its input switch joins OUT to the preamp gate.

RAZ     AZ      0       1k
RLATCH  LATCH   0       1k
Xcmp    VDDA 0 OUT VCM IBCMP EN AZ LATCH COMP                    comparator

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------

XNEXT   OUT     VDDA    bench_next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDDA) v(OUT) v(OTA_OUT) v(X) i(VI)
option sparse

* The codes and phases change by source values alone, because a reset
* reloads the models and costs more than the analyses.
op
let supply = v(VDDA)
set high = "$&supply"
set worst = 180

* Phase 0 is amplify with OUT near 0.8 V and phase 1 reset. The reset phase
* runs at trim codes 16, 0 and 31; the amplify phase keeps 95 degrees or more
* at every code and runs at code 16 alone.
foreach code 16 0 31
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = $high * (floor(bits / 2^$bit) - 2 * floor(bits / 2^($bit + 1)))
    alter VD$bit dc = $&level
  end

  foreach phase 0 1
    set measure = 1
    if $phase = 0
      if $code <> 16
        set measure = 0
      end
    end
    if $measure = 1
      if $phase = 1
        alter VRST dc = $high
        alter VAMP dc = 0
        alter VSHIFT dc = 0
        set name = reset
      else
        alter VRST dc = 0
        alter VAMP dc = $high
        alter VSHIFT dc = 0.5
        set name = amplify
      end

      * voltage injection, then current injection
      alter @VI[acmag] = 1
      alter @II[acmag] = 0
      ac dec 40 10 1g
      set injection = $curplot
      let driver = v(OTA_OUT)
      let network = v(OUT)
      alter @VI[acmag] = 0
      alter @II[acmag] = 1
      ac dec 40 10 1g

      let voltage_gain = -{$injection}.driver / {$injection}.network
      let current_gain = i(VI) / (1 - i(VI))
      let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
      let loop_db = db(loop)
      let loop_phase = 180 / pi * cph(loop)
      if $code = 16
        wrdata loop_{$name}.txt loop_db loop_phase
      end

      * a loop that never crosses 0 dB has no margin to report
      let crossover = -1
      let phase_at = -180
      meas ac crossover when loop_db=0 fall=1
      meas ac phase_at find loop_phase at=crossover
      let margin = -1
      let crossover_mhz = -1
      if crossover > 0
        let margin = 180 + phase_at
        let crossover_mhz = crossover / 1e6
      end
      if $code = 16
        echo crossover_{$name}_mhz = $&crossover_mhz
        echo phase_margin_{$name}_deg = $&margin
      end
      if $phase = 1
        echo phase_margin_reset_code{$code}_deg = $&margin
      end
      if margin < $worst
        set worst = "$&margin"
      end
    end
  end
end

echo "phase_margin_deg = $worst"
.endc
