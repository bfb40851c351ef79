# Hailux column readout channel

## 1 Description

Hailux is a self-calibrating readout channel for one column of a duty-cycled, always-on vision sensor, on SKY130 at 1.8 V. A 3T pixel drives the column line against the channel's current sink. A switched-capacitor stage amplifies the column against a dark reference column by four, so the 250 mV pixel swing becomes a 1 V step into the next stage's 1 pF. Its OTA is a two-stage Miller amplifier whose input pair and second stage are composite cascodes. At every wake-up a SAR loop trims the OTA offset through a 5-bit current DAC, judged by a preamp-latch comparator with output offset storage, and a calibrated, settled sample follows within 12 µs of enable at a 5 MHz clock.

The output follows OUT = VCM + 4 (VREFC − COL) + offset. A dark pixel gives OUT near VCM, and full light gives OUT near VCM + 1 V.

The IP consists of two parts. The analog channel (hailux_channel) holds the bias generator, the column sink, the gain stage with its OTA and trim DAC, and the comparator. The controller (hailux_ctrl) is synthesisable SystemVerilog and runs the wake-up sequence and the SAR search. The pixel array, the sensor's row driver and the dark reference column are outside the IP.

## 2 Pins

### 2.1 Analog channel

The ports of hailux_channel are listed in the following table. Digital inputs come from hailux_ctrl and switch between VSSA and the logic supply, which equals VDDA in every testbench.

| Pin | Type | Direction | Voltage range | Description |
|---|---|---|---|---|
| VDDA | supply | input | 1.62 to 1.98 V | analog supply |
| VSSA | ground | input | 0 V | analog ground |
| IREF | analog | input | VSSA to VDDA | 1 µA reference current into the bias generator, opened in power-down |
| EN | digital | input | VSSA to VDDA | bias enable, from BIAS_EN |
| COL | analog | input | VREFC − 0.25 V to VREFC | column line of the active pixel, loaded by the channel's sink |
| VREFC | analog | input | VSSA to VDDA | dark reference column |
| VCM | analog | input | 0.30 V | common-mode reference of the gain stage and the comparator |
| OUT | analog | output | VSSA to VDDA, linear from VCM to VCM + 1 V | sample to the next stage |
| RSTPH | digital | input | VSSA to VDDA | reset phase, CF shorted and CS on VREFC |
| AMP | digital | input | VSSA to VDDA | amplify phase, CS on COL |
| CAL | digital | input | VSSA to VDDA | calibration amplify phase, CS on VREFC |
| AZ | digital | input | VSSA to VDDA | comparator autozero |
| LATCH | digital | input | VSSA to VDDA | comparator decision |
| COMP | digital | output | VSSA to VDDA | comparator result, high when OUT is above VCM |
| D0 to D4 | digital | input | VSSA to VDDA | trim code, from TRIM[4:0] |
| DH | digital | input | VSSA to VDDA | half unit into TRIMA when high, from HALF |

### 2.2 Controller

The ports of hailux_ctrl are listed in the following table. All are digital and swing between ground and the logic supply.

| Pin | Type | Direction | Description |
|---|---|---|---|
| CLK | digital | input | 5 MHz clock |
| RST_N | digital | input | asynchronous reset, active low |
| EN | digital | input | channel enable, asynchronous power-down when low |
| COMP | digital | input | comparator result |
| BIAS_EN | digital | output | to the channel's EN |
| RSTPH, AMP, CAL | digital | output | gain-stage phases |
| AZ, LATCH | digital | output | comparator autozero and decision |
| TRIM[4:0] | digital | output | trim code, to D4 to D0 |
| HALF | digital | output | half unit of the trim, to DH, low through the search |
| READY | digital | output | the sample on OUT is calibrated and settled |
| TRIM_LIMIT | digital | output | the search ended at code 0 or 31 |

## 3 Operating conditions

### 3.1 Default conditions

Figures are given at the conditions in the following table unless a row states otherwise. Each load and source below is part of the testbenches.

| Quantity | Condition |
|---|---|
| Process, supply, temperature | tt, VDDA = 1.8 V, 25 °C |
| CLK | 5 MHz, 2 ns edges, through 100 Ω |
| EN | rises halfway between clock edges |
| IREF | 1 µA from a long-channel PMOS mirror on its own supply, through 10 kΩ |
| VCM | 0.30 V through 1 kΩ, with 10 pF to ground |
| COL | pixel3t follower on a column wire ladder with the unselected pixels' junctions |
| VREFC | a dark reference column of the same pixel and sink, with the same reset pulse, whose pixel stores its reset level on a 1.3 µm square MIM capacitor |
| OUT | next stage of 1 pF (cap_mim_m3_1) behind a closed transmission gate |
| Controller outputs | 1 kΩ and 3 ns edges on the logic supply |

The dark reference column is a requirement on the sensor. Its pixel must hold its reset level through the search and the sample, which a photodiode junction does not do at 85 °C, because its dark current drooped VREFC by 0.78 mV/µs at ff_hot (calibrate testbench with a photodiode in the reference pixel, before its storage capacitor was added). The testbenches' reference pixel stores the level on a MIM capacitor of about 3.6 fF in place of the junction.

### 3.2 Corners

Every figure at a corner is taken at one of the corners in the following table. The fs_hot corner is the weakest crossing of the specified ranges.

| Corner | Process | VDDA | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 °C | typical |
| ss_cold | ss | 1.62 V | −20 °C | high |
| ff_hot | ff | 1.98 V | 85 °C | low |
| fs_hot | fast n, slow p | 1.62 V | 85 °C | high |

## 4 Wake-up sequence

A rise of EN starts the sequence in the following table, in cycles of the 200 ns clock.

| Step | Cycles | Action |
|---|---|---|
| Synchronise | 3 | EN crosses two flip-flops, and the state leaves power-down on the third edge |
| Start | 11 | BIAS_EN high, TRIM at 10000 and AZ high, CS on neither column for 9 cycles (pixel reset window), then 2 cycles of reset on VREFC |
| Autozero | 2 | comparator inputs on VCM, preamp offset stored, AZ falls at the end |
| SAR | 25 | HALF low, per bit a trial code, 2 cycles of reset, 2 of amplify with CS on VREFC, 1 to latch and decide |
| Sample | 12 | HALF high, 2 cycles of reset on VREFC, then amplify on COL, READY after 10 cycles |

The 53 cycles end in READY. The time from the rise of EN to a settled sample is given by the rows wakeup_time (EN halfway between clock edges) and wakeup_time_late (EN just after a clock edge) in section 5.1. AZ stays high through the start window, so the preamp forgets the rail at which OUT sat while the stage was open. TRIM_LIMIT rises with the sample phase when the search ended at code 0 or 31, which marks a stuck comparator or an offset beyond the trim's reach. The trim code is not kept across power-down.

HALF is high from the rise of BIAS_EN, low from the edge that enters the search to its end, and high again from the sample's first reset. Every trial therefore lies half a step below the sample at the same code, and the sample's residual lies within half a step of the comparator's threshold. HALF changes only on edges that enter a reset phase, because a trim current that changes after the reset switch has opened is not stored on CS and reaches OUT with the noise gain of about five.

The sensor's row driver must reset the pixel row by a flush inside the start window. VRST is held low for the first 0.3 µs of a 1.3 µs RST pulse, and the soft reset then runs for 1 µs. RST must be high only while BIAS_EN is high, at least 0.3 µs after BIAS_EN rises, and while RSTPH, AMP and CAL are low. The testbenches' row driver starts RST 0.35 µs after BIAS_EN rises and ends it at once if BIAS_EN falls.

![Wake-up at tt](wakeup.png)

*Figure 4.1. Wake-up of the whole column at tt with a full-light pixel. The dashed line is 12 µs after the rise of EN. Schematic with the extracted OTA and trim DAC (S+X), wakeup.txt of the wakeup testbench in the CI run of commit c93606a (`.ci/run` on a clean clone), drawn by `make plots`.*

## 5 Electrical characteristics

### 5.1 Results

The rows of the specification and the project's own rows are given in the following table. Each corner's figure is the worst of the row at that corner, over 20 fixed-seed mismatch samples where the row asks for them. For trim_reach it is the larger magnitude of mean ± 3 sigma, and for the pre-trim rows it is the mean or the sigma of the 20 samples. Least and Greatest are the least and the greatest of the four corners' figures, and Typical is the figure at tt. A row held at fewer corners has no Typical figure where tt is not among them. The table was typed out by `doc/results_table.py build/signoff/hailux/spec signoff/hailux.toml --datasheet` from the spec folder of the CI run of commit c93606a (`.ci/run` on a clean clone), in which all three configurations ended in SIGNOFF PASS.

The Source column gives the netlist behind each figure, as listed below.

- S+X is the schematic with estimated wire loads, with the OTA and the trim DAC extracted from their layouts (capacitance only).
- S is the schematic with estimated wire loads.
- X is the extracted layout.
- M is the Python model, compared with the extracted transistors.
- L is the controller's RTL bench, reset test or OpenROAD flow.

The Status column is the run's own. A configuration of kind models reports every row as judged on the schematic, including those rows whose OTA and trim DAC are extracted.

| Row | Parameter | Limit | Least | Typical | Greatest | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| ota_dc_gain | OTA open-loop DC gain, extracted OTA | ≥ 78 | 80.71 | 88.96 | 89.96 | dB | S+X | met on the schematic |
| gain_settling | gain stage 0.1% settling of a 1 V output step into 1 pF, extracted OTA | ≤ 2 | 1.204 | 1.295 | 1.678 | us | S+X | met on the schematic |
| loop_phase_margin | phase margin of the gain stage's own feedback loop, extracted OTA | ≥ 55 | 61.41 | 66.12 | 69.66 | deg | S+X | met on the schematic |
| wakeup_time | enable to calibrated, settled sample at a 5 MHz clock, whole column | ≤ 12 | 10.45 | 10.45 | 10.45 | us | S+X | met on the schematic |
| offset_after_cal | output-referred offset after calibration, worst of 20 mismatch samples | ≤ 10 | 1.456 | 2.046 | 3.531 | mV | S+X | met on the schematic |
| active_current | active supply current, whole column | ≤ 60 | 41.36 | 41.36 | 41.36 | uA | S+X | met on the schematic |
| powerdown_current | analog power-down current, whole column | ≤ 500 | 66.08 |  | 66.08 | nA | S+X | met on the schematic |
| transfer_error_typical | worst output error against 4 x (reference - column) over four light levels, whole column | ≤ 20 | 1.777 | 1.777 | 1.777 | mV | S+X | met on the schematic |
| sample_error | error of the first sample after wake-up against 4 x (reference - column), whole column | ≤ 20 | 1.709 | 1.775 | 3.548 | mV | S+X | met on the schematic |
| bias_startup | enable to every bias current within 1% of its final value | ≤ 2 | 1.365 | 1.431 | 1.499 | us | S+X | met on the schematic |
| model_settling_agreement | model 0.1% settling time against the extracted transistors | ≤ 15 | 4.478 | 8.088 | 11.36 | % | M | met on the schematic |
| logic_bench | self-checking logic bench failures | ≤ 0 | 0 | 0 | 0 |  | L | met |
| logic_reset | outputs unknown after reset | ≤ 0 | 0 | 0 | 0 |  | L | met |
| logic_setup_slack | worst setup slack, slow and fast corners | ≥ 0 | 17.5 | 17.5 | 17.5 | ns | L | met |
| logic_hold_slack | worst hold slack, slow and fast corners | ≥ 0 | 0.1128 | 0.1128 | 0.1128 | ns | L | met |
| logic_route_violations | detailed-route violations | ≤ 0 | 0 | 0 | 0 |  | L | met |
| chain_noise | readout-chain noise referred to the column input, without pixel reset noise, estimate from .noise | ≤ 300 | 198.9 | 224.4 | 250.8 | uV | S+X | met on the schematic (stretch) |
| ota_dc_gain_typical | OTA open-loop DC gain at the typical corner | ≥ 90 | 88.96 | 88.96 | 88.96 | dB | S+X | missed on the schematic (stretch) |
| column_headroom | column sink Vds - Vdsat at full light, Vdsat at least 4 UT | ≥ 0 | 168 | 415.2 | 675.8 | mV | S | met on the schematic |
| trim_reach | pre-trim output offset over the trim's reach on its side, mean and 3 sigma | ≥ -0.75 and ≤ 0.75 | 0.3349 | 0.3591 | 0.3827 |  | S+X | met on the schematic |
| comparator_offset | comparator offset after offset storage, in trim steps, absolute | ≤ 1 | 0.1793 | 0.1991 | 0.2916 |  | S+X | met on the schematic |
| reference_drift | dark reference column's reset level, frame 10 against frame 1, flushed reset | ≤ 1 | 0.0005 | 0.0219 | 0.035 | mV | S | met on the schematic |
| image_lag | reset level of a pixel after nine lit frames against a dark pixel, on the column | ≤ 1 | 0 | 0 | 0 | mV | S | met on the schematic |
| reset_isolation | time during the pixels' reset with CS on a column (RSTPH, AMP or CAL high) | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| ready_settled | largest excursion of OUT from its final value after READY, full light | ≤ 1 | 0.01067 | 0.05505 | 0.5634 | mV | S+X | met on the schematic |
| wakeup_time_late | enable just after a clock edge to calibrated, settled sample, whole column | ≤ 12 | 10.6 | 10.6 | 10.6 | us | S+X | met on the schematic |
| sample_error_late | first sample's error with enable just after a clock edge, whole column | ≤ 20 | 1.709 | 1.776 | 3.549 | mV | S+X | met on the schematic |
| reset_isolation_late | time during the pixels' reset with CS on a column, enable just after a clock edge | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| ready_settled_late | largest excursion of OUT from its final value after READY, enable just after a clock edge | ≤ 1 | 0.01019 | 0.05487 | 0.5647 | mV | S+X | met on the schematic |
| reset_lead | rise of BIAS_EN to the pixels' reset, row timed from BIAS_EN | ≥ 0.3 | 0.3545 | 0.3546 | 0.3546 | us | S+X | met on the schematic |
| reset_lead_late | rise of BIAS_EN to the pixels' reset, enable just after a clock edge | ≥ 0.3 | 0.3545 | 0.3546 | 0.3546 | us | S+X | met on the schematic |
| reset_unbiased | time during the pixels' reset with BIAS_EN low | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| reset_unbiased_late | time during the pixels' reset with BIAS_EN low, enable just after a clock edge | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| wakeup_repeat | second wake-up's sample error against the first's, full light, 1.55 us apart | ≤ 1 | 0.00135 | 0.008105 | 0.08742 | mV | S+X | met on the schematic |
| overrange_clip | OUT for a pixel far beyond full scale, at least the full-scale level (no fold-back) | ≥ 1.3 | 1.618 | 1.8 | 1.979 | V | S+X | met on the schematic |
| overrange_recovery | full-light sample error after an over-range frame against the one before it | ≤ 1 | 3.479e-05 | 8.019e-05 | 0.002275 | mV | S+X | met on the schematic |
| mode_change_error | sample error after EN fell in the start window, SAR or sample, against a clean wake-up | ≤ 1 | 0.001275 | 0.001275 | 0.00369 | mV | S+X | met on the schematic |
| mode_change_ready | new rise of EN to READY after EN fell in the start window, SAR or sample | ≤ 12 | 10.5 | 10.5 | 10.5 | us | S+X | met on the schematic |
| powerdown_delay | fall of EN to fall of BIAS_EN, without a clock edge | ≤ 20 | 3.953 | 3.956 | 3.96 | ns | S+X | met on the schematic |
| trim_limit_clear | end-of-range flag after calibration, every mismatch sample | ≤ 0 | 0 | 0 | 0 |  | S+X | met on the schematic |
| pretrim_offset_mean | mean pre-trim output offset over 20 mismatch samples, the systematic part | ≥ -10 and ≤ 10 | 0.7252 | 1.455 | 1.954 | mV | S+X | met on the schematic |
| pretrim_offset_sigma | sigma of the pre-trim output offset over 20 mismatch samples, against the 2.7 mV of the design budget | ≤ 2.7 | 2.522 | 2.589 | 2.668 | mV | S+X | met on the schematic (stretch) |
| loop_phase_margin_cold_high | phase margin of the gain stage's own loop at ss, 1.98 V and -20 C, extracted OTA | ≥ 55 | 63.4 |  | 63.4 | deg | S+X | met on the schematic |

No binding row is unmet. The stretch row ota_dc_gain_typical is missed, because the OTA was sized to meet the binding gain row at fs_hot, and it gates nothing. The noise figure is an estimate from .noise runs of the reset and amplify phases, because ngspice has no periodic noise analysis and its devices are silent in transient. The active current is specified at tt alone and the power-down current at ff_hot alone.

The row model_settling_agreement is the model's 0.1% settling time against the transistor step of the same run (section 5.5). The logic rows come from the controller's testbenches and its OpenROAD flow (section 5.4), which are run once, at no analog corner, and are listed under tt.

### 5.2 Gain-stage settling

Figure 5.1 shows the settling of the 1 V output step at every corner. Settling is timed from the 50% rise of AMP to the last exit of OUT from ±1 mV of its final value, at the middle trim code and at the codes that cancel ±20 mV of offset. The worst of the three codes at each corner is the row gain_settling.

![Gain-stage settling](gain_settling.png)

*Figure 5.1. OUT at code 16 (top) and OUT less its final value at three trim codes (bottom, ±1 mV band shaded) against the time from the 50% rise of AMP, at every corner. Schematic with the extracted OTA and trim DAC (S+X), settle_mid.txt, settle_plus20.txt and settle_minus20.txt of the gain_settle testbench in the CI run of commit c93606a (`.ci/run` on a clean clone), drawn by `make plots`.*

### 5.3 Loop gain

Figure 5.2 shows the loop gain of the gain stage's own feedback loop in both phases, broken at the OTA's output and measured by the two-run Middlebrook method. In the amplify phase the loop crosses 0 dB at 0.925 MHz with 93.45 degrees of margin at tt. In the reset phase CF is shorted and OUT carries CS as well as the next stage, so the loop crosses at 6.04 MHz with the smaller margin, which is the row loop_phase_margin at tt.

![Loop gain](gain_loop.png)

*Figure 5.2. Loop gain and phase of the amplify and the reset phase at tt, trim code 16. Schematic with the extracted OTA and trim DAC (S+X), loop_amplify.txt and loop_reset.txt of the gain_loop testbench in the CI run of commit c93606a (`.ci/run` on a clean clone), drawn by `make plots`.*

### 5.4 Controller logic

The controller's self-checking testbench runs 357 wake-ups against a behavioural comparator that decides on the sign of the offset less the trim's correction, with a step of 1.6 mV at 25 °C proportional to absolute temperature. They cover every final code at −20, 25 and 85 °C, 200 random offsets from a fixed seed, offsets beyond both ends of the reach, a comparator stuck high and stuck low, and EN falling after each clock edge of the sequence and rising again. Every cycle is compared with the sequence of section 4. The Icarus reset test checks every output after each clock edge while RST_N is held low with EN high and low, and after its release. The kit's stock OpenROAD flow places and routes the controller on sky130hd with both libraries in the following table, a derate of 0.95 and 1.05 on cells and nets and the 200 ns clock. The figures of the CI run of commit c93606a are given in that table.

| Corner | Library | Setup slack | Hold slack |
|---|---|---|---|
| slow | sky130_fd_sc_hd ss_100C_1v60 | 17.497 ns | 0.595 ns |
| fast | sky130_fd_sc_hd ff_n40C_1v95 | 18.804 ns | 0.113 ns |

The testbench reported no failure, the reset test found no unknown output in 350 checks, and detailed routing ended with no violation. The routed controller has 220 cells (1,755 µm² of standard cells, of which 28 are flip-flops) and the flow took 84 s on two cores. The slow library lies beyond the 1.62 V and 85 °C corner, so its setup slack is pessimistic. The kit's fastest library stops at 1.95 V, so hold at 1.98 V is not timed.

### 5.5 Model agreement

The Python model gives the 0.1% settling time of the gain stage from parameters that its command bench takes at each corner from an operating-point, AC and noise deck of the gain stage and from the netlist. The loop's DC gain, crossover, second pole and zero come from a fit to the AC loop gain between a third of the crossover and three times it, the feedback factor from the AC run, and the slew rate from a bench copy of the tail unit at the labelled TAIL net and the Miller capacitor. The bench then runs the transistor step at codes 16, 6 and 26 as the reference, and no parameter is taken from it. Both times run from the 50% rise of AMP to the last exit from ±1 mV of the run's own final value. The figures are given in the following table, typed out by `doc/results_table.py SPEC signoff/hailux.toml --model` from the spec folder of the CI run of commit c93606a. The error column is the worst of the three codes, which is the row model_settling_agreement.

| Corner | t_tran 16 (us) | t_model 16 (us) | t_tran 6 (us) | t_model 6 (us) | t_tran 26 (us) | t_model 26 (us) | error (%) | crossover (MHz) | pole 2 (MHz) | zero (MHz) | feedback | slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.252 | 1.299 | 1.294 | 1.398 | 1.24 | 1.329 | 8.088 | 0.9248 | 6.115 | 4.198 | 0.1653 | 5.831 |
| ss_cold | 1.338 | 1.354 | 1.381 | 1.46 | 1.328 | 1.381 | 5.743 | 0.9311 | 12.65 | 4.705 | 0.1686 | 5.034 |
| ff_hot | 1.165 | 1.247 | 1.205 | 1.341 | 1.152 | 1.28 | 11.36 | 0.9061 | 3.415 | 3.244 | 0.1611 | 6.775 |
| fs_hot | 1.617 | 1.633 | 1.66 | 1.735 | 1.604 | 1.668 | 4.478 | 0.7228 | 6.921 | 4.067 | 0.1669 | 5.219 |

The model is slower than the transistors at every corner and code, by 1.0% to 11.4%. Its slew rate is the first stage's, so the model holds only while the second stage, with 24 µA, slews well above it, as it does with the specified 1 pF on OUT.

## 6 Offset before and after calibration

The pre-trim offset is measured over 20 fixed-seed mismatch samples at each corner on the channel's transistors. Its systematic part is the row pretrim_offset_mean and its spread the row pretrim_offset_sigma. The trim's reach covers mean ± 3 sigma of that spread with margin, as the row trim_reach shows, and no mismatch sample ended the search at either end of the range (row trim_limit_clear). After calibration the worst of the 20 samples at each corner is the row offset_after_cal.

The column population is given by the Python model. `make population` draws 10,000 columns at each corner, with the mean and sigma of the pre-trim offset and of the comparator's offset, and the trim step, taken from the 20 mismatch samples of the same corner, and runs the controller's search on each column. Its figures from the CI run of commit c93606a are given in the following table (doc/population.rst), output-referred, in mV.

| Corner | Step | Before trim mean | Sigma | Worst | After calibration mean | Sigma | Worst | Beyond reach |
|---|---|---|---|---|---|---|---|---|
| tt | 1.638 | 1.420 | 2.580 | 11.711 | −0.868 | 0.504 | −2.219 | 0% |
| ss_cold | 1.497 | 1.004 | 2.651 | 10.584 | −0.808 | 0.467 | −2.040 | 0% |
| ff_hot | 1.802 | 1.960 | 2.518 | 11.875 | −0.913 | 0.539 | −2.233 | 0% |
| fs_hot | 1.884 | 0.705 | 2.687 | 10.142 | −1.007 | 0.578 | −2.577 | 0% |

The search ends on the highest code whose output lies below the comparator's threshold, so the offset after calibration is one-sided, up to one step below that threshold, with a mean near minus half a step. The DAC's fixed half unit is on during the search as well, so it shifts the trim's range by a quarter step and does not centre the residual. The 20 transistor samples of the same run give a mean of −1.08 mV at tt and a worst of −3.53 mV at fs_hot, which the model does not reach, because it carries only the trim step and the comparator's threshold. Figure 6.1 shows the histograms.

![Offset population](offset_population.png)

*Figure 6.1. Output-referred offset before trim and after calibration over 10,000 columns at each corner. Model (M), from `make population` on the spec folder of the CI run of commit c93606a (`.ci/run` on a clean clone), as recorded in doc/population.rst.*

## 7 Over-range and mode changes

At the lowest supply the full-scale column swing is still amplified within the limit of the row sample_error, which is met at ss_cold and fs_hot, both at 1.62 V. The transfer over four light levels (row transfer_error_typical) was run at tt alone, so the linearity between dark and full scale at 1.62 V rests on the full-light sample.

A pixel brighter than full scale drives OUT to the supply rail, so the next stage reads a clipped full-scale value and never a folded one (row overrange_clip). The channel keeps no trace of it, because the flushed reset empties the photodiode and every wake-up autozeroes the comparator and searches the trim again from code 16. The next full-light sample after an over-range frame is given by the row overrange_recovery.

EN may fall at any point of the sequence. The channel then powers down at once, without a clock edge (row powerdown_delay), and the sequence restarts from the next rise of EN, so the 12 µs count from that rise. The rows mode_change_error and mode_change_ready give the sample error and the time to READY after EN fell in the start window, the SAR and the sample phase.

## 8 Power-down

In power-down (EN low) every bias gate sits at its off rail and the reference current path is opened. The state of every output and the load on every input are given in the following table. The supply current in this state is the row powerdown_current, summed over VDDA and IREF.

| Pin | State in power-down |
|---|---|
| OUT | pulled to VSSA by the OTA |
| COMP | low, the comparator's latch is reset |
| IREF | open |
| COL | high impedance, the column sink is off at its gate |
| VREFC, VCM | high impedance, the gain stage's switches are open and VCM drives only MOS gates |
| BIAS_EN, RSTPH, AMP, CAL, AZ, LATCH | low, cleared without a clock |
| TRIM[4:0], HALF | 00000 and low, cleared without a clock |
| READY, TRIM_LIMIT | low, cleared without a clock |

OUT is pulled down because a floating OUT rises toward VDDA on the output devices' leakage at fast n, slow p, 1.98 V and 85 °C.

## 9 Drawn blocks

The OTA and the trim DAC are drawn by one Magic script each (layout/ota.tcl, layout/trim_dac.tcl) from the kit's device generators. Each is judged in a configuration of its own. signoff/ota.toml simulates the extracted OTA, and signoff/trim_dac.toml the extracted trim DAC with the extracted OTA, and every other block of their testbenches is its schematic. The figures of the CI run of commit c93606a (`.ci/run` on a clean clone) are given in the following table.

| Block | Area | Wiring capacitance | DRC | LVS | Row on the extraction (X) |
|---|---|---|---|---|---|
| ota | 18,508 µm² | 970 fF | no violation | 32 devices and 10 ports match | ota_dc_gain, met at every corner with the figures of section 5.1 |
| trim_dac | 24,024 µm² | 2,255 fF | no violation | 140 devices and 11 ports match | trim_reach, met at its three corners with the figures of section 5.1 |

The input pair is a common centroid in two diffusion islands, with dummies tied to their own island's midpoint. The DAC's unit array places each bit symmetrically about its centre inside a ring of dummies. Density and antenna rules were not run.

![OTA layout](ota_layout.png)

*Figure 9.1. OTA layout, drawn by layout/ota.tcl. Picture by doc/layout_png.py from build/layout/ota.gds, made again at commit 7d320d8 with the same bytes as the committed file.*

![Trim DAC layout](trim_dac_layout.png)

*Figure 9.2. Trim DAC layout, drawn by layout/trim_dac.tcl. Picture by doc/layout_png.py from build/layout/trim_dac.gds, made again at commit 7d320d8 with the same bytes as the committed file.*
