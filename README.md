# Hailux

Hailux is a self-calibrating column readout channel for a duty-cycled, always-on vision sensor, on SKY130 at 1.8 V (1.62 to 1.98 V, −20 to 85 °C). A 3T pixel drives the column line against a current sink. A switched-capacitor stage amplifies the column against a dark reference column by four, so the 250 mV pixel swing becomes a 1 V step into the next stage's 1 pF. Its OTA is a two-stage Miller amplifier whose input pair and second stage are composite cascodes, after the composite-cascode op amp of *High Gain Low Power Operational Amplifier Design and Compensation Techniques* (L. Li, Brigham Young University, 2007, sections 5.2 to 5.5). At every wake-up a SAR loop trims the OTA offset through a 5-bit current DAC, using a preamp-latch comparator with output offset storage, and delivers a calibrated, settled sample within 12 µs of enable at a 5 MHz clock.

The circuits are hand-written ngspice netlists on the SKY130 PDK, the controller is synthesisable SystemVerilog cosimulated in ngspice through d_cosim and Verilator, and the measurements are Python.

## 1 Block diagram

```
             VDDA
  PD ──┤ pixel3t ├── COL ──┬── column_load
   (VRST, RST, SEL)        │
                           ▼
  VREFC ─────────────▶ sc_network ── X ──▶ ota ──────────┬── OUT ──▶ next stage (1 pF)
  VCM ───────────────────────────────────▶ (+)   ▲        │
                                                 │        ▼
                                  trim_dac ──────┘   comparator ◀── VCM
                                     ▲                    │ COMP
                                     │ TRIM[4:0], HALF    ▼
  CLK, EN, RST_N ──────────────────────────────────▶ hailux_ctrl (SAR and sequencer)
  IREF ──▶ bias_gen ──▶ bias currents to column_load, ota, trim_dac, comparator
```

The output follows OUT = VCM + 4 (VREFC − COL) + offset, with VCM = 0.30 V. The blocks are listed in the following table.

| Block | File | Content |
|---|---|---|
| pixel3t | circuits/pixel3t.spice | lvt reset and follower, select switch, own reset drain for a flushed reset |
| column_load | circuits/column_load.spice | weak-inversion 1.5 µA sink, switched off at its gate |
| bias_gen | circuits/bias_gen.spice | composite-cascode mirror from IREF, start-up kick on IB_OTA2, IREF opened in power-down |
| ota | circuits/ota.spice, layout/ota.tcl | composite-cascode lvt pair and second stage, Miller capacitor with nulling resistor, OUT pulled to VSSA in power-down; drawn |
| trim_dac | circuits/trim_dac.spice, layout/trim_dac.tcl | 5-bit binary current steering with a steered half unit and common-mode cancellation; drawn |
| sc_network | circuits/sc_network.spice | CS (4 × 250 fF) and CF on MIM, switches and their drivers |
| comparator | circuits/comparator.spice | preamp with output offset storage, latch, hold stage |
| gain_stage | circuits/gain_stage.spice | parent of ota, trim_dac and sc_network |
| hailux_channel | circuits/hailux_channel.spice | parent of bias_gen, column_load, gain_stage and comparator |
| hailux_ctrl | rtl/hailux_ctrl.sv | SAR and sequencer, half-unit steering HALF, end-of-range flag TRIM_LIMIT |

## 2 Wake-up sequence

The controller runs from a 5 MHz clock, and its figures hold from 4.75 to 5.25 MHz. EN low powers every block down at once, without a clock, and the rise of EN passes two flip-flops before any state or output flip-flop sees it. The sequence, in cycles of 200 ns at 5 MHz, is given in the following table.

| Step | Cycles | Action |
|---|---|---|
| Synchronise | 3 | EN crosses two flip-flops, and the state leaves power-down on the third edge |
| Start | 11 | BIAS_EN high, TRIM at 10000, AZ high; for 9 cycles CS is on neither column (pixel reset window), then 2 cycles of reset on VREFC, in which HALF moves the half unit into TRIMB |
| Autozero | 2 | comparator inputs on VCM, preamp offset stored, AZ falls at the end |
| SAR, 5 bits | 26 | each bit: trial code, 2 reset (3 in bit 3), 2 amplify with CS on VREFC, then 1 cycle to latch and decide, still in amplify |
| Sample | 13 | 2 reset on VREFC, then amplify on COL, READY after 11 cycles |
| Total | 55 | 11.0 µs at most at 5 MHz (10.85 µs for EN halfway between clock edges), 11.58 µs at 4.75 MHz |

AZ is held high through the start window, so the preamp forgets the rail that OUT sat at while the stage was open, and a wake-up does not depend on the one before it. TRIM_LIMIT rises with the sample phase when the search ended at code 0 or 31, which marks a stuck comparator, an offset beyond the trim's reach, or one within a step of either end of it. The trim code is not kept across power-down.

The search ends on the highest code whose trial lies below the comparator's threshold. HALF steers the DAC's half unit into TRIMB from the start window's reset to the end of the search and into TRIMA from the sample's first reset on, so the sample lies half a step above its last trial and the residual lies within half a trim step of the threshold on either side. HALF changes only on edges that enter a reset phase, because a trim current that changes after the reset switch has opened is not stored on CS and reaches OUT with the noise gain of about five (doc/design_notes.rst, note 2.9). It moves at the start window's reset, six cycles before the first trial is stored, because OUT needs about 0.7 µs to settle from the move at ff_hot with IREF at 0.8 µA (note 3.11).

The pixel row, with its own reset drain VRST, is reset by a flush: VRST is held low for the first 0.3 µs of a 1.3 µs RST pulse, and the soft reset then runs for 1 µs. RST must be high only while BIAS_EN is high, at least 0.3 µs after BIAS_EN rises, and while RSTPH, AMP and CAL are low, which the start window provides. The testbenches' row driver starts RST 0.35 µs after BIAS_EN and ends it at once if BIAS_EN falls.

The dark reference column that drives VREFC is part of the testbenches. Its pixel stores the reset level on a MIM capacitor in place of the photodiode junction, because the junction's dark current drooped VREFC by 0.78 mV/µs at ff_hot during the search (calibrate testbench at ff_hot with the reference pixel's schematic, before the change; doc/design_notes.rst, note 6.3).

### 2.1 Power-down, over-range and mode changes

In power-down (EN low) every bias gate sits at its off rail, the IREF input is open, the comparator's latch is reset and OUT is pulled to VSSA by the OTA. A floating OUT had risen to about 1.86 V on the output devices' leakage at fs, 1.98 V and 85 °C (the power-down run of the review of the first cut, on the schematic; doc/design_notes.rst, note 2.6).

A pixel brighter than full scale drives OUT to the supply rail, so the next stage reads a clipped full-scale value and never a folded one. The channel keeps no trace of it, because the flushed reset empties the photodiode and every wake-up autozeroes the comparator and searches the trim again from code 16. EN may fall at any point of the sequence. The sequence then restarts from the next rise of EN, and the 12 µs count from that rise.

## 3 Results

Every figure below comes from one run, the CI run of commit c6b21bd (`.ci/run` on a clean clone, which runs `make test`, 29 minutes on 8 cores). signoff/ota.toml and signoff/trim_dac.toml ended in SIGNOFF PASS. signoff/hailux.toml ended in SIGNOFF OPEN with its four planted faults caught, because its one failed row, settle_margin_range, stands on the pending list. In signoff/hailux.toml the OTA and the trim DAC are simulated as extracted from their layouts (capacitance only) and every other block as its schematic with estimated wire loads, which signoff reports as met on the schematic. The row model_settling_agreement sets the Python model against that netlist, and the logic rows come from the controller's testbenches and its OpenROAD flow. Each cell is the worst figure at that corner, over 20 fixed-seed mismatch samples where the row asks for them, for trim_reach the larger magnitude of mean ± 3 sigma, and for the pre-trim rows, first_trial_mean and offset_after_cal_mean the mean or the sigma of the 20 samples. A row held at more than one supply or temperature gives the worst of them. The table was typed out from that run's spec folder by doc/results_table.py. A sample's mismatch draw follows the order of the devices in the netlist, so a testbench whose netlist changed (the redrawn OTA's extraction numbers its devices anew) draws other values for the same seed than in earlier runs.

| Row | Limit | Unit | tt | ss_cold | ff_hot | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| ota_dc_gain | ≥ 78 | dB | 92.58 | 90.99 | 90.51 | 80.56 | met on the schematic |
| gain_settling | ≤ 2 | us | 1.216 | 1.274 | 1.156 | 1.559 | met on the schematic |
| loop_phase_margin | ≥ 55 | deg | 66.86 | 69.44 | 61.3 | 71.05 | met on the schematic |
| wakeup_time | ≤ 12 | us | 10.85 | 10.85 | 10.85 | 10.85 | met on the schematic |
| offset_after_cal | ≤ 10 | mV | 1.387 | 0.8979 | 1.158 | 0.8917 | met on the schematic |
| active_current | ≤ 60 | uA | 41.23 |  |  |  | met on the schematic |
| powerdown_current | ≤ 500 | nA |  |  | 18.49 |  | met on the schematic |
| transfer_error_typical | ≤ 20 | mV | 0.7423 |  |  |  | met on the schematic |
| sample_error | ≤ 20 | mV | 0.6866 | 0.3562 | 0.8092 | 0.6816 | met on the schematic |
| bias_startup | ≤ 2 | us | 1.002 | 0.9853 | 1.083 | 1.231 | met on the schematic |
| model_settling_agreement | ≤ 15 | % | 5.924 | 4.615 | 5.983 | 3.728 | met on the schematic |
| logic_bench | ≤ 0 |  | 0 |  |  |  | met |
| logic_reset | ≤ 0 |  | 0 |  |  |  | met |
| logic_setup_slack | ≥ 0 | ns | 17.44 |  |  |  | met |
| logic_hold_slack | ≥ 0 | ns | 0.1035 |  |  |  | met |
| logic_route_violations | ≤ 0 |  | 0 |  |  |  | met |
| chain_noise | ≤ 300 | uV | 342.7 | 311.9 | 394.2 | 367.9 | missed on the schematic (stretch) |
| ota_dc_gain_typical | ≥ 90 | dB | 92.58 |  |  |  | met on the schematic (stretch) |
| model_phase_margin | ≥ 85 | deg | 92.58 |  |  |  | met on the schematic |
| bias_ratio_error | ≤ 10 | % | 2.775 | 2.303 | 4.508 | 2.976 | met on the schematic |
| column_settling | ≤ 2 | us | 1.459 | 1.513 | 1.417 | 1.867 | met on the schematic |
| column_headroom | ≥ 0 | mV | 415.2 | 167.9 | 676.9 | 274.8 | met on the schematic |
| trim_reach | ≥ -0.75 and ≤ 0.75 |  | 0.2906 | 0.3087 | 0.2717 |  | met on the schematic |
| comparator_offset | ≤ 1.4 | mV | 0.3711 | 0.4102 | 0.3711 | 0.4492 | met on the schematic |
| reference_drift | ≤ 1 | mV | 0.0219 | 0.0031 | 0.035 | 0.0005 | met on the schematic |
| image_lag | ≤ 1 | mV | 0 | 0 | 0 | 0 | met on the schematic |
| reset_isolation | ≤ 0 | ns | 0 | 0 | 0 | 0 | met on the schematic |
| ready_settled | ≤ 1 | mV | 0.00886 | 0.01842 | 0.00152 | 0.1366 | met on the schematic |
| settle_margin | ≥ 0.3 | us | 0.7408 | 0.6868 | 0.7831 | 0.3328 | met on the schematic |
| settle_margin_range | ≥ 0.1 | us |  |  |  | -0.06193 | missed on the schematic |
| settle_margin_range_dark | ≥ 0.1 | us |  |  |  | 0.8477 | met on the schematic |
| ready_settled_range | ≤ 1 | mV |  |  |  | 0.7926 | met on the schematic |
| loop_phase_margin_iref_high | ≥ 55 | deg |  | 62.31 | 61.83 |  | met on the schematic |
| first_trial_range | ≥ -0.2 and ≤ 0.2 | mV |  |  | -0.03235 | -0.01613 | met on the schematic |
| reset_isolation_range | ≤ 0 | ns |  |  |  | 0 | met on the schematic |
| wakeup_time_late | ≤ 12 | us | 11 | 11 | 11 | 11 | met on the schematic |
| wakeup_cycles_late | ≤ 55 |  | 55 | 55 | 55 | 55 | met on the schematic |
| sample_error_late | ≤ 20 | mV | 0.6852 | 0.3564 | 0.8063 | 0.6815 | met on the schematic |
| reset_isolation_late | ≤ 0 | ns | 0 | 0 | 0 | 0 | met on the schematic |
| ready_settled_late | ≤ 1 | mV | 0.00858 | 0.01822 | 0.00112 | 0.1365 | met on the schematic |
| reset_lead | ≥ 0.3 | us | 0.3546 | 0.3546 | 0.3545 | 0.3546 | met on the schematic |
| reset_lead_late | ≥ 0.3 | us | 0.3546 | 0.3546 | 0.3545 | 0.3546 | met on the schematic |
| reset_unbiased | ≤ 0 | ns | 0 | 0 | 0 | 0 | met on the schematic |
| reset_unbiased_late | ≤ 0 | ns | 0 | 0 | 0 | 0 | met on the schematic |
| wakeup_repeat | ≤ 1 | mV | 0.0011 | 0.002621 | 0.0003501 | 0.02139 | met on the schematic |
| overrange_clip | ≥ 1.3 | V | 1.8 | 1.62 | 1.979 | 1.618 | met on the schematic |
| overrange_recovery | ≤ 1 | mV | 4.997e-05 | 8.703e-05 | 0.001765 | 0.0003592 | met on the schematic |
| mode_change_error | ≤ 1 | mV | 0.001184 | 0.001853 | 0.002953 | 0.004628 | met on the schematic |
| mode_change_ready | ≤ 12 | us | 10.9 | 10.9 | 10.9 | 10.9 | met on the schematic |
| powerdown_delay | ≤ 20 | ns | 3.959 | 3.956 | 3.963 | 3.96 | met on the schematic |
| decision_error | ≤ 0.25 |  | 0.1589 | 0.06258 | 0.08608 | 0.0002097 | met on the schematic |
| trim_limit_clear | ≤ 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| first_trial_mean | ≥ -0.2 and ≤ 0.2 | mV | -0.04882 | -0.0577 | -0.02482 | -0.01086 | met on the schematic |
| pretrim_offset_mean | ≥ -10 and ≤ 10 | mV | 1.432 | 1.016 | 1.903 | 0.6126 | met on the schematic |
| pretrim_offset_sigma | ≤ 2.7 | mV | 2.023 | 2.082 | 1.946 | 2.067 | met on the schematic (stretch) |
| offset_after_cal_mean | ≥ -0.37 and ≤ 0.37 | mV | 0.02791 | 0.1609 | 0.04399 | 0.02734 | met on the schematic |
| offset_after_cal_tight | ≤ 1.5 | mV | 1.387 | 0.8979 | 1.158 | 0.8917 | met on the schematic (stretch) |
| loop_phase_margin_cold_high | ≥ 55 | deg |  | 68.78 |  |  | met on the schematic |
| loop_phase_margin_tt_cold_high | ≥ 55 | deg | 67.1 |  |  |  | met on the schematic |
| powerdown_current_fs | ≤ 500 | nA |  |  |  | 54.88 | met on the schematic |
| powerdown_current_fs_stretch | ≤ 100 | nA |  |  |  | 54.88 | met on the schematic (stretch) |

Every binding row and every own row but settle_margin_range is met. settle_margin_range, the full-light sample at fs_hot with IREF at 0.8 µA and the clock at 5.25 MHz, settles 0.062 µs after READY, against at least 0.1 µs before it, and stands in signoff/pending (doc/design_notes.rst, note 2.17). The stretch row chain_noise is missed at every corner (311.9 to 394.2 µV against 300 µV) and stands in signoff/pending too. Its testbench drives VREFC from the reference column with the storage node floating, whose sink then gives the largest part of the reset-phase noise (note 2.18). The stretch rows pretrim_offset_sigma (1.95 to 2.08 mV against 2.7 mV) and offset_after_cal_tight (1.387 mV against 1.5 mV) are met in this draw, but a sigma of 20 samples is uncertain by about 16%, and another draw of 20 samples gave 3.36 mV at tt and 3.45 mV at fs_hot on an earlier netlist, so their pass is one draw's and not a property of the design. The stretch row ota_dc_gain_typical is met (92.58 dB), since the output branch's power-down switch runs as a cascode near VCM (note 2.11).

The rows from model_phase_margin on are the project's own. They hold the model's amplify-phase margin, each bias output's final current against IREF times its ratio, settling from the real pixel, line and sink at trim codes 16, 0 and 31, sink saturation at full light (against the larger of BSIM's vdsat and 4 UT), the trim's reach over mismatch and the comparator's threshold at the last of five decisions. Then follow the flushed reset's reference drift, lag and reset window, the settling of OUT from READY on and READY's margin over the sample's settling, the operating range of section 3.5, the wake-up with EN just after a clock edge, two wake-ups against each other, over-range clipping and recovery, and EN falling in each phase. The last rows hold the largest decision error of the search in the channel, the end-of-range flag, the first trial's mean, the pre-trim offset's mean and spread, the calibrated offset's mean and a 1.5 mV worst, the phase margin at ss and at tt with 1.98 V and -20 C, where the reset crossover is highest, and the power-down current at fs, 1.98 V and 85 °C, where it is worst. The gain stage's loop rows take the worst of both phases and, in the reset phase, of trim codes 0, 16 and 31, with VREFC and COL driven by the reference column and a selected pixel as in the channel.

### 3.1 Drawn blocks

The OTA and the trim DAC are drawn by one Magic script each (layout/ota.tcl, layout/trim_dac.tcl) from the kit's device generators. `make layout` writes build/layout/ota.gds and build/layout/trim_dac.gds, which are never committed. The figures of the same run are given in the following table.

| Block | Area | Wiring | DRC | LVS | Row on the extraction |
|---|---|---|---|---|---|
| ota | 18,203 µm² | 1,011 fF | no error | 33 devices, 10 ports match | ota_dc_gain, 80.56 dB worst (fs_hot) |
| trim_dac | 25,889 µm² | 2,419 fF | no error | 153 devices, 12 ports match | trim_reach, 0.309 worst (ss_cold) |

The input pair is a common centroid in two diffusion islands with dummies tied to their own midpoints, and the DAC's unit array places each bit symmetrically about its centre inside a ring of dummies. doc/ota_layout.png and doc/trim_dac_layout.png are pictures of the two layouts, made by doc/layout_png.py.

### 3.2 Model and column population

The Python model (hailux/model.py) holds the channel's equations: the pre-trim offset, the trim step proportional to absolute temperature and the 5-bit search, the static gain error of the finite loop gain, two-pole settling with slewing and the nulling resistor's zero, and a noise estimate of both phases. The command bench `model` takes its parameters at each corner from an operating-point, AC and noise deck of the gain stage, with the extracted OTA and DAC, and from the netlist (the loop's DC gain, crossover, second pole and zero fitted to the AC loop gain near the crossover, the feedback factor, and the slew rate from a bench copy of the tail unit and the Miller capacitor). It then runs the transistor step at codes 16, 6 and 26 as the reference, which no parameter is taken from. The model's settling against that step in the same run is given in the following table, typed out by `doc/results_table.py SPEC signoff/hailux.toml --model`.

| Corner | t_tran 16 (us) | t_model 16 (us) | t_tran 6 (us) | t_model 6 (us) | t_tran 26 (us) | t_model 26 (us) | error (%) | crossover (MHz) | pole 2 (MHz) | zero (MHz) | feedback | slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.184 | 1.2 | 1.216 | 1.288 | 1.178 | 1.235 | 5.924 | 0.9871 | 4.197 | 3.487 | 0.1652 | 6.251 |
| ss_cold | 1.242 | 1.238 | 1.274 | 1.332 | 1.238 | 1.27 | 4.615 | 0.9964 | 11.91 | 5.509 | 0.1686 | 5.443 |
| ff_hot | 1.126 | 1.143 | 1.157 | 1.226 | 1.118 | 1.18 | 5.983 | 0.9636 | 100.1 | 9630 | 0.161 | 7.206 |
| fs_hot | 1.515 | 1.515 | 1.554 | 1.612 | 1.506 | 1.558 | 3.728 | 0.7672 | 5.583 | 4.19 | 0.1667 | 5.604 |

The model is within 0.5% of the transistors or slower than them at every corner and code, by up to 6.0%. At ff_hot the fit sets the second pole (100 MHz) and the zero (9.6 GHz) far above the fitted band, so the model's loop there is in effect one pole. Its slew rate is the first stage's, so it holds only while the second stage slews well above it, as it does with the specified 1 pF (doc/design_notes.rst, notes 7.1 to 7.4).

`make population` draws 10,000 columns a corner from the model. The pre-trim offset and the trim step come from the 20 trim_range samples of the same corner, and the decision threshold, the scatter of the trials about their line (the DAC's step errors and what OUT still moves at the latch) and the sample's shift over its last trial come from the 20 calibrate samples. From this run, the pre-trim output offset has a sigma of 1.95 to 2.08 mV over the corners (each uncertain by about 16%), and after calibration the model's mean is 0.003 to 0.131 mV and its worst 1.88 mV (tt), with no column beyond the trim's reach. Every transistor sample of a corner lies inside the model's range at that corner, which tests/test_model.py checks on the run's figures kept in tests/cases/population_inputs.json. doc/population.rst holds the record and doc/offset_population.png the histograms.

### 3.3 Controller logic

The figures of this section come from the CI run of commit c6b21bd. The controller's self-checking testbench (benches/logic/hailux_ctrl_tb.sv) runs 359 wake-ups against a behavioural comparator that decides on the sign of the offset less the trim's correction, with the half unit in TRIMB through the search and in TRIMA in the sample. They cover every final code at -20, 25 and 85 °C, 200 random offsets, offsets beyond both ends of the reach, a stuck comparator, and EN falling after each clock edge of the sequence. It checked the sample's residual against half a step 4,965 times, HALF against its schedule and the cycles from EN to READY against 55 (55 at the longest), and reported no failure. The Icarus reset test made 350 checks of every output through and after RST_N low and found no unknown value. The OpenROAD flow (flow/run_flow.sh, the stock flow on sky130hd with the slow and fast libraries, a 5% derate and the 5 MHz clock) placed and routed 244 cells (1,952 µm²), with a setup slack of 17.443 ns and a hold slack of 0.104 ns, the worst of the slow and fast corners, and detailed routing ended with no violation. The kit's fastest library stops at 1.95 V, so hold at 1.98 V is not timed (doc/design_review.rst, finding 21).

### 3.4 Planted faults

Each planted fault is a patch in tests/faults that signoff applies to a copy of the project. In the CI run of commit c6b21bd every one was caught, as listed in the following table.

| Fault | Slip | Caught by |
|---|---|---|
| ota_pair_finger.patch | one lower pair finger of the OTA layout wired to the other side | lvs in signoff/ota.toml |
| bias_ota2_unit.patch | one mirror unit of IB_OTA2 left out | loop_phase_margin, 48.3 degrees at ff_hot |
| out_route_load_unit.patch | the wire load estimate on OUT typed as 15 pF for 15 fF | loop_phase_margin, 20.0 degrees at ff_hot |
| out_route_load_unit.patch, planted again as out_route_load_unit_model | the same slip | model_phase_margin, the phase margin of the model's loop fitted to the amplify phase's AC loop gain, 73.4 degrees at tt against at least 85 (92.6 without the slip) |
| sar_decision_level.patch | the search clears the trial bit on the wrong comparator level | logic_bench, 23,819 failures |

### 3.5 Operating range

The clock runs from 4.75 to 5.25 MHz and IREF from 0.8 to 1.2 µA, together. The sequence is counted in cycles while the bias and the column settle in microseconds and slow as IREF falls, so the sample settles slowest at fs_hot with IREF at 0.8 µA and the clock at 5.25 MHz, where READY comes 2.095 µs after the sample's amplify edge. The rows settle_margin_range, settle_margin_range_dark, ready_settled_range, reset_isolation_range and first_trial_range of the table hold that point (testbenches column_settle_range and wakeup_range), and at 4.75 MHz the 55 cycles from EN to READY take 11.58 µs, which wakeup_cycles_late counts at every corner. At the top of the range, loop_phase_margin_iref_high holds the reset-phase margin with IREF at 1.2 µA (testbench gain_loop_range), 66.0 and 62.3 degrees at ss_cold with 1.62 and 1.98 V and 61.8 and 62.5 degrees at ff_hot with the same supplies. settle_margin_range is missed (−0.062 µs), and the dark sample's margin at the same point is 0.848 µs.

## 4 Use

The project needs the tools in the following table. The versions are those that each tool reported on the machine where the times of this section were measured.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6c | sign-off of each configuration in signoff/, with extraction, DRC and LVS of the drawn blocks |
| ngspice | 45, with its `vlnggen` script | every testbench, and the controller's cosimulation through d_cosim |
| Verilator | 5.046 | the controller's cosimulation library, built by `vlnggen` |
| Icarus Verilog | 13.0 | logic_bench and logic_reset |
| Yosys | 0.69 | synthesis in the OpenROAD flow |
| Magic | 8.3.629 | the OTA and trim DAC layouts, and their extraction |
| Netgen | 1.5.321 | LVS of the drawn blocks |
| KLayout | 0.30.8 | DRC of the drawn blocks, and doc/layout_png.py |
| OpenROAD | 26Q2, with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow) | logic_flow, the controller's place and route |
| Python | 3.11.7 (3.11 or later), with numpy, scipy, matplotlib and pytest | measurements, model, tests and plots |

The SKY130 PDK must lie under `$PDK_ROOT` (default /opt/pdk). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, which `make test` prints.

`.ci/run` installs make, g++, python3-venv and time with apt, and `make` installs numpy, scipy, matplotlib and pytest into its own environment, build/venv, from pyproject.toml. Every other tool of the table, the flow scripts and the PDK must come with the machine, and `.ci/run` only checks that they are there before it runs `make test`.

Run the main job, the whole column's wake-up and full-light sample at the typical corner:

    make wakeup

It prints a line as it starts each step (the Python environment, the cosimulated controller, the layouts and the run) and ends by drawing the wake-up plot from the run's folder and printing the PNG's path. The time of each step, from a fresh clone of commit 2db7ac9 on one core with pip's cache already filled, is given in the following table. The run is a single simulation, so more cores do not shorten it.

| Step | Time | Leaves |
|---|---|---|
| Python environment | 30 s | build/venv |
| Controller | 22 s | build/cosim/hailux_ctrl.so |
| Layouts | 3 s | build/layout/ota.gds and trim_dac.gds |
| Wake-up at tt, with the extraction of the OTA and trim DAC | 192 s | build/signoff/hailux.sim.wakeup, with each run's deck, log and wakeup.txt |
| Plot | 4 s | build/signoff/hailux.sim.wakeup/wakeup.png |
| Total | 251 s | |

A second `make wakeup` rebuilds nothing and takes the run's time alone.

Pass the tests (pytest, and `signoff run` on every configuration in signoff/, side by side):

    make test

It took 29 minutes on 8 cores in the last CI run (section 4.1). A line is printed as each configuration's run ends, with its exit status, verdict line and minutes, and the whole logs follow once all have ended. It leaves each configuration's log in build/logs and its report and spec folder in build/signoff/NAME. `make pytest` runs the tests alone, in 26 s on one core.

`make crossings` runs the shortest testbenches at the crossings of the ranges, two cases at a time, and writes doc/crossings.rst, outside CI.

`make second-draw` runs calibrate on a second draw of 20 mismatch samples (seed 1) at the four corners and writes doc/second_draw.rst, outside CI. Its 80 runs took 40 minutes on four cores of this machine, while other runs used the other cores.

The datasheet, doc/datasheet.md, gives the pins, operating conditions, results over the corners and plots of the channel. `make plots RUN=SPEC_FOLDER` draws its plots from the spec folder of a finished `make test`, and `make population RUN=SPEC_FOLDER RUN_NAME=...` draws 10,000 columns a corner from the model with the offset spread of that run's mismatch samples and writes doc/population.rst and doc/offset_population.png. Both read build/signoff/hailux/spec by default. The times of `make crossings`, `make plots` and `make population` were not measured for this section.

### 4.1 CI budget

One CI run's simulation work is the sum over every configuration of run count times run time. The single-run times in the following table were measured at tt with `signoff sim ... --corner tt -j 1`, one run at a time on one core held for it, while the other cores of the same 8-core machine ran other work, so they are not idle-core figures. The benches as they stood at commit 0fed070 were measured that way, and the benches that later work added or changed (calibrate, column_settle, column_settle_range, wakeup, wakeup_late, wakeup_range, mode_change and wakeup_repeat) on commit 3d71f45, with three or four runs side by side on cores held for them. gain_loop and gain_loop_range, which now run the reset phase at three trim codes, were measured on commit c6b21bd on an otherwise idle machine.

| Configuration | Bench | Runs | s a run | CPU-min |
|---|---|---|---|---|
| hailux | calibrate | 80 | 97 | 129 |
| hailux | trim_range | 80 | 33 | 44 |
| hailux | comparator_offset | 80 | 25 | 33 |
| hailux | wakeup_repeat | 4 | 611 | 41 |
| hailux | mode_change | 4 | 469 | 31 |
| hailux | wakeup, wakeup_late | 8 | 190 | 25 |
| hailux | wakeup_range (new) | 2 | 180 | 6 |
| hailux | column_transfer | 1 | 660 | 11 |
| hailux | column_settle | 4 | 160 | 11 |
| hailux | column_settle_range (new) | 1 | 80 | 1 |
| hailux | gain_settle | 4 | 158 | 11 |
| hailux | model, and its new fault at tt | 5 | 125 | 10 |
| hailux | supply | 3 | 105 | 5 |
| hailux | gain_loop (6, and 8 fault reruns), gain_loop_range (4) | 18 | 18 | 5 |
| hailux | bias_startup, column_headroom, noise, column_frames, ota_ac | 20 | 41, 26, 20, 8, 16 | 4 |
| hailux | logic_flow, logic_bench, logic_reset, logic fault | 4 | 158, 2, 1, 2 | 3 |
| trim_dac | trim_range | 60 | 33 | 33 |
| ota | ota_ac, layout checks and fault | 4 | 16 | 1 |
| | total | | | about 404 |

The CI runs of commits 6450567 and c6b21bd on this 8-core machine took 26 and 29 minutes from start to end (signoff/hailux.toml alone 25.1 and 28.2 minutes) and 191 and 213 CPU-minutes (user and system time of every process that `make test` waited for, as .ci/run prints it, builds and pytest included). Both meet the aim of 35 minutes on 8 cores. The first meets the aim of 200 CPU-minutes and the second misses it by 13 CPU-minutes. The two runs differ only by the two runs of loop_phase_margin_iref_high at ff_hot, about one CPU-minute, so the rest of the difference is the machine's. The table's single-run times, taken under load, add up to about twice the CPU time of those runs. On a 2-core machine the second run's work alone would take at least 107 minutes, close to CI's 120 minutes.

## 5 Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice testbenches, their shared pieces in benches/lib and their post scripts, the model's command bench, and the controller's testbenches in benches/logic |
| hailux/ | Python measurements of settling, offset and wake-up time, the channel's model and its column population, and the reader of the sign-off configurations that doc/'s generators use |
| layout/ | Magic scripts of the drawn OTA and trim DAC |
| mk/ | make rules of the cosimulation and the layouts |
| flow/ | the OpenROAD flow's settings, constraints and script for the controller |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, and in tests/faults the planted faults |
| doc/ | datasheet, design review, design notes, crossings table, column population record, plots and layout pictures, and their generators |
