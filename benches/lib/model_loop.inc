* ============================================================================
* model_loop.inc  Operating point, loop gain and noise of both phases
* ============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse

* ----------------------------------------------------------------------------
* Bias currents and bench copies
* ----------------------------------------------------------------------------

* IB1 and IBU are pfet diodes, so their currents leave the blocks
op
let bias_ib1_a = -i(VIB1)
let bias_ibu_a = -i(VIBU)
let tail_unit_a = i(ETAIL)
echo "bias_ib1_a = $&bias_ib1_a"
echo "bias_ibu_a = $&bias_ibu_a"
echo "tail_unit_a = $&tail_unit_a"

* ----------------------------------------------------------------------------
* Loop gain, amplify (0) then reset (1)
* ----------------------------------------------------------------------------
* Two-run Middlebrook: voltage injection, then current injection. The
* voltage run also gives the OTA's own gain and the feedback factor X/OUT.

* The phases change by source values alone, because a reset reloads the
* models and costs more than the analyses.
foreach phase 0 1
  set name = amplify
  if $phase = 1
    set name = reset
    alter VRST dc = $&high
    alter VAMP dc = 0
    alter VSHIFT dc = 0
  end

  alter @VI[acmag] = 1
  alter @II[acmag] = 0
  ac dec 20 10 100meg
  set injection = $curplot
  let driver = v(OTA_OUT)
  let network = v(OUT)
  let summing = v(X)
  let common = v(VCM)
  let copy_cf = -i(VCFCOPY)
  let copy_cc = -i(VCCCOPY)
  alter @VI[acmag] = 0
  alter @II[acmag] = 1
  ac dec 20 10 100meg

  let voltage_gain = -{$injection}.driver / {$injection}.network
  let current_gain = i(VI) / (1 - i(VI))
  let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
  let feedback = {$injection}.summing / {$injection}.network
  let ota = {$injection}.driver / ({$injection}.common - {$injection}.summing)
  let omega = 2 * pi * real(frequency)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  let feedback_re = real(feedback)
  let feedback_im = imag(feedback)
  let ota_re = real(ota)
  let ota_im = imag(ota)
  let cf_f = imag({$injection}.copy_cf) / omega
  let cc_f = imag({$injection}.copy_cc) / omega
  wrdata loop_$name loop_re loop_im feedback_re feedback_im ota_re ota_im cf_f cc_f
end

* ----------------------------------------------------------------------------
* Noise, reset then amplify
* ----------------------------------------------------------------------------
* The reset phase's noise is read across CS (X against VREFC), where it is
* frozen when the switches open, and the amplify phase's at OUT. VCM is the
* input, so the input-referred spectrum is the OTA's own in the loop.

alter @VI[acmag] = 0
alter @II[acmag] = 0
alter @VVCM[acmag] = 1

noise v(X, VREFC) VVCM dec 10 1k 1g
let reset_total_v = onoise_total
echo "noise_reset_v = $&reset_total_v"

alter VRST dc = 0
alter VAMP dc = $&high
alter VSHIFT dc = 0.5
noise v(OUT) VVCM dec 10 1k 1g
let amplify_total_v = onoise_total
echo "noise_amplify_v = $&amplify_total_v"

* the spectra are in the plot before the totals
setplot previous
let input_density = inoise_spectrum
wrdata noise_amplify.txt input_density
.endc
