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
| IREF | analog | input | VSSA to VDDA | reference current into the bias generator, 1 µA (0.8 to 1.2 µA), opened in power-down |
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
| CLK | digital | input | clock, 5 MHz (4.75 to 5.25 MHz) |
| RST_N | digital | input | asynchronous reset, active low |
| EN | digital | input | channel enable, asynchronous power-down when low |
| COMP | digital | input | comparator result |
| BIAS_EN | digital | output | to the channel's EN |
| RSTPH, AMP, CAL | digital | output | gain-stage phases |
| AZ, LATCH | digital | output | comparator autozero and decision |
| TRIM[4:0] | digital | output | trim code, to D4 to D0 |
| HALF | digital | output | half unit of the trim, to DH, low from the start window's reset through the search |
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
| VREFC | a dark reference column of the same pixel and sink, with the same reset pulse, whose pixel stores its reset level on a 1.3 µm square MIM capacitor; the gain stage's phase margin and noise are stated with this column on VREFC, its storage node floating once the row's reset has ended |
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

### 3.3 Clock and reference range

The channel is specified for a clock from 4.75 to 5.25 MHz and an IREF from 0.8 to 1.2 µA, together. The sequence is counted in cycles while the bias and the column settle in microseconds and slow as IREF falls, so the slowest point is fs_hot with IREF at 0.8 µA and the clock at 5.25 MHz, where READY comes 2.095 µs after the sample's amplify edge. The rows held there are given in the following table, from the CI run of commit c6b21bd (testbenches column_settle_range, wakeup_range and gain_loop_range, schematic with the extracted OTA and trim DAC). Each is a testbench that sets IREF and the clock after its includes.

| Row | Limit | Corner | Figure |
|---|---|---|---|
| settle_margin_range | ≥ 0.1 µs | fs_hot, 0.8 µA, 5.25 MHz | −0.062 µs, missed (signoff/pending) |
| settle_margin_range_dark | ≥ 0.1 µs | fs_hot, 0.8 µA, 5.25 MHz | 0.848 µs |
| ready_settled_range | ≤ 1 mV | fs_hot, 0.8 µA, 5.25 MHz | 0.793 mV |
| reset_isolation_range | ≤ 0 ns | fs_hot, 0.8 µA, 5.25 MHz | 0 ns |
| first_trial_range | within ±0.2 mV | ff_hot and fs_hot, 0.8 µA, 5.25 MHz | −0.032 and −0.016 mV |
| loop_phase_margin_iref_high | ≥ 55° | ss_cold and ff_hot at 1.62 and 1.98 V, 1.2 µA | 66.0° and 62.3° at ss_cold, 61.8° and 62.5° at ff_hot |

At 4.75 MHz the 55 cycles from EN to READY take 11.58 µs, within the 12 µs of the wake-up (row wakeup_cycles_late counts them at every corner). At 0.8 µA and 5.25 MHz the full-light sample at fs_hot settles to 0.1% only 0.062 µs after READY, so a next stage that samples at READY there takes a sample not yet settled to 0.1%, and the row stands in signoff/pending. The bias start-up was not run at 0.8 or 1.2 µA in this work.

## 4 Wake-up sequence

A rise of EN starts the sequence in the following table, in clock cycles (200 ns at 5 MHz).

| Step | Cycles | Action |
|---|---|---|
| Synchronise | 3 | EN crosses two flip-flops, and the state leaves power-down on the third edge |
| Start | 11 | BIAS_EN high, TRIM at 10000 and AZ high, CS on neither column for 9 cycles (pixel reset window), then 2 cycles of reset on VREFC with HALF low |
| Autozero | 2 | comparator inputs on VCM, preamp offset stored, AZ falls at the end |
| SAR | 26 | HALF low, per bit a trial code, 2 cycles of reset (3 in bit 3), 2 of amplify with CS on VREFC, 1 to latch and decide |
| Sample | 13 | HALF high, 2 cycles of reset on VREFC, then amplify on COL, READY after 11 cycles |

The 55 cycles end in READY, 11.58 µs after EN at 4.75 MHz. The time from the rise of EN to a settled sample is given by the rows wakeup_time (EN halfway between clock edges) and wakeup_time_late (EN just after a clock edge) in section 5.1. AZ stays high through the start window, so the preamp forgets the rail at which OUT sat while the stage was open. TRIM_LIMIT rises with the sample phase when the search ended at code 0 or 31, which marks a stuck comparator or an offset beyond the trim's reach. The trim code is not kept across power-down.

HALF is high from the rise of BIAS_EN, low from the edge that enters the start window's reset to the end of the search, and high again from the sample's first reset. Every trial therefore lies half a step below the sample at the same code, and the sample's residual lies within half a step of the comparator's threshold. HALF changes only on edges that enter a reset phase, because a trim current that changes after the reset switch has opened is not stored on CS and reaches OUT with the noise gain of about five.

The sensor's row driver must reset the pixel row by a flush inside the start window. VRST is held low for the first 0.3 µs of a 1.3 µs RST pulse, and the soft reset then runs for 1 µs. RST must be high only while BIAS_EN is high, at least 0.3 µs after BIAS_EN rises, and while RSTPH, AMP and CAL are low. The testbenches' row driver starts RST 0.35 µs after BIAS_EN rises and ends it at once if BIAS_EN falls.

![Wake-up at tt](wakeup.png)

*Figure 4.1. Wake-up of the whole column at tt with a full-light pixel. The dashed line is 12 µs after the rise of EN. Schematic with the extracted OTA and trim DAC (S+X), wakeup.txt of the wakeup testbench in the CI run of commit c6b21bd, drawn by `make plots`.*

### 4.1 Use in a sensor

The pixel integrates from the end of the row's reset. The sample's amplify edge comes 41 cycles after the rise of BIAS_EN (11 of the start, 2 of autozero, 26 of the search and 2 of the sample's reset). With the testbenches' row driver of section 4, which ends the reset 1.65 µs after the rise of BIAS_EN, the exposure up to the amplify edge is

    T_exposure = 41 / f_CLK − 1.65 µs

The row's reset must end before RSTPH rises at the end of the start window's 9 idle cycles, so its margin is 9 / f_CLK − 1.65 µs, which stays positive up to a clock of 5.45 MHz. Both are fixed by the cycle counts of rtl/hailux_ctrl.sv and the row driver's delays (benches/lib/row_driver.inc), and are given over the clock range in the following table.

| CLK | Exposure to the amplify edge | Margin of the row's reset in the start window |
|---|---|---|
| 4.75 MHz | 6.98 µs | 245 ns |
| 5.00 MHz | 6.55 µs | 150 ns |
| 5.25 MHz | 6.16 µs | 64 ns |

IREF must flow within 0.2 µs of the rise of EN. The bias generator's start-up kicks end 0.18 to 0.35 µs after EN whether or not the reference has arrived, so a later IREF leaves the mirror to bring the bias currents in alone. With a 1 µA IREF 0.2 µs late the bias currents settled within 1.684 µs of EN at fs_hot, and with IREF 0.4 µs late within 2.004 µs, just over the 2 µs of the row bias_startup (bias_startup_late testbench, schematic generator with the extracted OTA and trim DAC, circuits of commit e0630eb; design note 6.8).

After READY the controller keeps AMP high until EN falls, so CS stays on COL and OUT keeps following OUT = VCM + 4 (VREFC − COL) + offset. Light that still falls on the pixel after the amplify edge, a new reset of the row or a change of SEL reaches OUT with a gain of four. The next stage must therefore take its sample at READY, before the sensor changes the row, and the exposure ends, in effect, at that sample. The testbenches end the light before the amplify edge, and the row ready_settled holds OUT within 1 mV of its final value from READY on under that condition.

Supply ripple is not yet held by any row (signoff/pending, supply_rejection). Whole-column runs of the fourth design review on commit 0fed070 (schematic with the extracted OTA and trim DAC) put a 10 mV sine on every analog supply, pixels and both columns included, with the results in the following table. The comparator's decisions followed OUT in every case, so the error enters through the gain stage's supply path. Until that is mended, the figures of section 5 hold for supplies without such ripple.

| Ripple | Final trim code moved by | Error of OUT |
|---|---|---|
| 10 mV at 1 MHz | 9 codes at tt, 6 at fs_hot | sample 10 to 16 mV off |
| 10 mV at 250 kHz | 2 codes | mean after READY 11 to 14 mV off |

## 5 Electrical characteristics

### 5.1 Results

The rows of the specification and the project's own rows are given in the following table. Each corner's figure is the worst of the row at that corner, over 20 fixed-seed mismatch samples where the row asks for them. For trim_reach it is the larger magnitude of mean ± 3 sigma, and for the pre-trim rows and offset_after_cal_mean it is the mean or the sigma of the 20 samples. Least and Greatest are the least and the greatest of the four corners' figures, and Typical is the figure at tt. A row held at fewer corners has no Typical figure where tt is not among them. The table was typed out by `doc/results_table.py build/signoff/hailux/spec signoff/hailux.toml --datasheet` from the spec folder of the CI run of commit c6b21bd (`.ci/run` on a clean clone), in which signoff/ota.toml and signoff/trim_dac.toml ended in SIGNOFF PASS and signoff/hailux.toml in SIGNOFF OPEN, with its one failed row, settle_margin_range, on the pending list.

The Source column gives the netlist behind each figure, as listed below.

- S+X is the schematic with estimated wire loads, with the OTA and the trim DAC extracted from their layouts (capacitance only).
- S is the schematic with estimated wire loads.
- X is the extracted layout.
- M is the Python model, compared with the extracted transistors.
- L is the controller's RTL bench, reset test or OpenROAD flow.

The Status column is the run's own. A configuration of kind models reports every row as judged on the schematic, including those rows whose OTA and trim DAC are extracted.

| Row | Parameter | Limit | Least | Typical | Greatest | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| ota_dc_gain | OTA open-loop DC gain, extracted OTA | ≥ 78 | 80.56 | 92.58 | 92.58 | dB | S+X | met on the schematic |
| gain_settling | gain stage 0.1% settling of a 1 V output step into 1 pF, extracted OTA | ≤ 2 | 1.156 | 1.216 | 1.559 | us | S+X | met on the schematic |
| loop_phase_margin | phase margin of the gain stage's own feedback loop, extracted OTA | ≥ 55 | 61.3 | 66.86 | 71.05 | deg | S+X | met on the schematic |
| wakeup_time | enable to calibrated, settled sample at a 5 MHz clock, whole column | ≤ 12 | 10.85 | 10.85 | 10.85 | us | S+X | met on the schematic |
| offset_after_cal | output-referred offset after calibration, worst of 20 mismatch samples | ≤ 10 | 0.8917 | 1.387 | 1.387 | mV | S+X | met on the schematic |
| active_current | active supply current, whole column | ≤ 60 | 41.23 | 41.23 | 41.23 | uA | S+X | met on the schematic |
| powerdown_current | analog power-down current, whole column | ≤ 500 | 18.49 |  | 18.49 | nA | S+X | met on the schematic |
| transfer_error_typical | worst output error against 4 x (reference - column) over four light levels, whole column | ≤ 20 | 0.7423 | 0.7423 | 0.7423 | mV | S+X | met on the schematic |
| sample_error | error of the first sample after wake-up against 4 x (reference - column), whole column | ≤ 20 | 0.3562 | 0.6866 | 0.8092 | mV | S+X | met on the schematic |
| bias_startup | enable to every bias current within 1% of its final value | ≤ 2 | 0.9853 | 1.002 | 1.231 | us | S+X | met on the schematic |
| model_settling_agreement | model 0.1% settling time against the extracted transistors | ≤ 15 | 3.728 | 5.924 | 5.983 | % | M | met on the schematic |
| logic_bench | self-checking logic bench failures | ≤ 0 | 0 | 0 | 0 |  | L | met |
| logic_reset | outputs unknown after reset | ≤ 0 | 0 | 0 | 0 |  | L | met |
| logic_setup_slack | worst setup slack, slow and fast corners | ≥ 0 | 17.44 | 17.44 | 17.44 | ns | L | met |
| logic_hold_slack | worst hold slack, slow and fast corners | ≥ 0 | 0.1035 | 0.1035 | 0.1035 | ns | L | met |
| logic_route_violations | detailed-route violations | ≤ 0 | 0 | 0 | 0 |  | L | met |
| chain_noise | readout-chain noise referred to the column input, without pixel reset noise, estimate from .noise | ≤ 300 | 311.9 | 342.7 | 394.2 | uV | S+X | missed on the schematic (stretch) |
| ota_dc_gain_typical | OTA open-loop DC gain at the typical corner | ≥ 90 | 92.58 | 92.58 | 92.58 | dB | S+X | met on the schematic (stretch) |
| model_phase_margin | phase margin of the model's loop, fitted to the amplify phase's AC loop gain near its crossover | ≥ 85 | 92.58 | 92.58 | 92.58 | deg | M | met on the schematic |
| bias_ratio_error | worst \|final bias current / (IREF x ratio) - 1\| over the outputs; the mirror alone stays within 5%, a start-up kick left on adds over 1000% | ≤ 10 | 2.303 | 2.775 | 4.508 | % | S+X | met on the schematic |
| column_settling | gain stage 0.1% settling of the full-light sample from the real pixel, line and sink, trim codes 16, 0 and 31, less the column's droop, extracted OTA | ≤ 2 | 1.417 | 1.459 | 1.867 | us | S+X | met on the schematic |
| column_headroom | column sink Vds - Vdsat at full light, Vdsat at least 4 UT | ≥ 0 | 167.9 | 415.2 | 676.9 | mV | S | met on the schematic |
| trim_reach | pre-trim output offset over the trim's reach on its side, mean and 3 sigma | ≥ -0.75 and ≤ 0.75 | 0.2717 | 0.2906 | 0.3087 |  | S+X | met on the schematic |
| comparator_offset | comparator threshold after offset storage at the last of five decisions, 4.8 us after autozero, absolute; below the smallest trim step of every corner | ≤ 1.4 | 0.3711 | 0.3711 | 0.4492 | mV | S | met on the schematic |
| reference_drift | dark reference column's reset level, frame 10 against frame 1, flushed reset | ≤ 1 | 0.0005 | 0.0219 | 0.035 | mV | S | met on the schematic |
| image_lag | reset level of a pixel after nine lit frames against a dark pixel, on the column | ≤ 1 | 0 | 0 | 0 | mV | S | met on the schematic |
| reset_isolation | time during the pixels' reset with CS on a column (RSTPH, AMP or CAL high) | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| ready_settled | largest excursion of OUT from its final value after READY, full light | ≤ 1 | 0.00152 | 0.00886 | 0.1366 | mV | S+X | met on the schematic |
| settle_margin | READY less the 0.1% settling of the full-light sample from the real column, slowest of trim codes 16, 0 and 31 | ≥ 0.3 | 0.3328 | 0.7408 | 0.7831 | us | S+X | met on the schematic |
| settle_margin_range | READY less the 0.1% settling of the full-light sample, trim code 0, IREF 0.8 uA, clock 5.25 MHz | ≥ 0.1 | -0.06193 |  | -0.06193 | us | S+X | missed on the schematic |
| settle_margin_range_dark | READY less the 0.1% settling of the dark sample, trim code 0, IREF 0.8 uA, clock 5.25 MHz | ≥ 0.1 | 0.8477 |  | 0.8477 | us | S+X | met on the schematic |
| ready_settled_range | largest excursion of OUT from its final value after READY, full light, IREF 0.8 uA, clock 5.25 MHz | ≤ 1 | 0.7926 |  | 0.7926 | mV | S+X | met on the schematic |
| loop_phase_margin_iref_high | phase margin of the gain stage's own loop with IREF at 1.2 uA, at both supplies, trim codes 0, 16 and 31, extracted OTA | ≥ 55 | 61.83 |  | 62.31 | deg | S+X | met on the schematic |
| first_trial_range | first trial against the line through the later four trials, whole-column wake-up at 0.8 uA and 5.25 MHz | ≥ -0.2 and ≤ 0.2 | -0.03235 |  | -0.01613 | mV | S+X | met on the schematic |
| reset_isolation_range | time during the pixels' reset with CS on a column, IREF 0.8 uA, clock 5.25 MHz | ≤ 0 | 0 |  | 0 | ns | S+X | met on the schematic |
| wakeup_time_late | enable just after a clock edge to calibrated, settled sample, whole column | ≤ 12 | 11 | 11 | 11 | us | S+X | met on the schematic |
| wakeup_cycles_late | clock cycles from EN, just after an edge, to READY, so the cold wake-up stays within 12 us at 4.75 MHz | ≤ 55 | 55 | 55 | 55 |  | S+X | met on the schematic |
| sample_error_late | first sample's error with enable just after a clock edge, whole column | ≤ 20 | 0.3564 | 0.6852 | 0.8063 | mV | S+X | met on the schematic |
| reset_isolation_late | time during the pixels' reset with CS on a column, enable just after a clock edge | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| ready_settled_late | largest excursion of OUT from its final value after READY, enable just after a clock edge | ≤ 1 | 0.00112 | 0.00858 | 0.1365 | mV | S+X | met on the schematic |
| reset_lead | rise of BIAS_EN to the pixels' reset, row timed from BIAS_EN | ≥ 0.3 | 0.3545 | 0.3546 | 0.3546 | us | S+X | met on the schematic |
| reset_lead_late | rise of BIAS_EN to the pixels' reset, enable just after a clock edge | ≥ 0.3 | 0.3545 | 0.3546 | 0.3546 | us | S+X | met on the schematic |
| reset_unbiased | time during the pixels' reset with BIAS_EN low | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| reset_unbiased_late | time during the pixels' reset with BIAS_EN low, enable just after a clock edge | ≤ 0 | 0 | 0 | 0 | ns | S+X | met on the schematic |
| wakeup_repeat | second wake-up's sample error against the first's, full light, 1.55 us apart | ≤ 1 | 0.0003501 | 0.0011 | 0.02139 | mV | S+X | met on the schematic |
| overrange_clip | OUT for a pixel far beyond full scale, at least the full-scale level (no fold-back) | ≥ 1.3 | 1.618 | 1.8 | 1.979 | V | S+X | met on the schematic |
| overrange_recovery | full-light sample error after an over-range frame against the one before it | ≤ 1 | 4.997e-05 | 4.997e-05 | 0.001765 | mV | S+X | met on the schematic |
| mode_change_error | sample error after EN fell in the start window, SAR or sample, against a clean wake-up | ≤ 1 | 0.001184 | 0.001184 | 0.004628 | mV | S+X | met on the schematic |
| mode_change_ready | new rise of EN to READY after EN fell in the start window, SAR or sample | ≤ 12 | 10.9 | 10.9 | 10.9 | us | S+X | met on the schematic |
| powerdown_delay | fall of EN to fall of BIAS_EN, without a clock edge | ≤ 20 | 3.956 | 3.959 | 3.963 | ns | S+X | met on the schematic |
| decision_error | largest error of the search's five decisions, \|OUT - VCM\| at the latch against the side decided, in trim steps | ≤ 0.25 | 0.0002097 | 0.1589 | 0.1589 |  | S+X | met on the schematic |
| trim_limit_clear | end-of-range flag after calibration, every mismatch sample | ≤ 0 | 0 | 0 | 0 |  | S+X | met on the schematic |
| first_trial_mean | first trial (code 16) against the line through the later four trials, mean of 20 mismatch samples | ≥ -0.2 and ≤ 0.2 | -0.0577 | -0.04882 | -0.01086 | mV | S+X | met on the schematic |
| pretrim_offset_mean | mean pre-trim output offset over 20 mismatch samples, the systematic part | ≥ -10 and ≤ 10 | 0.6126 | 1.432 | 1.903 | mV | S+X | met on the schematic |
| pretrim_offset_sigma | sigma of the pre-trim output offset over 20 mismatch samples, against the 2.7 mV of the design budget | ≤ 2.7 | 1.946 | 2.023 | 2.082 | mV | S+X | met on the schematic (stretch) |
| offset_after_cal_mean | mean signed output offset after calibration over 20 mismatch samples, within a quarter step of zero | ≥ -0.37 and ≤ 0.37 | 0.02734 | 0.02791 | 0.1609 | mV | S+X | met on the schematic |
| offset_after_cal_tight | output-referred offset after calibration, worst of 20 mismatch samples, against the 1.5 mV aimed at | ≤ 1.5 | 0.8917 | 1.387 | 1.387 | mV | S+X | met on the schematic (stretch) |
| loop_phase_margin_cold_high | phase margin of the gain stage's own loop at ss, 1.98 V and -20 C, trim codes 0, 16 and 31, extracted OTA | ≥ 55 | 68.78 |  | 68.78 | deg | S+X | met on the schematic |
| loop_phase_margin_tt_cold_high | phase margin of the gain stage's own loop at tt, 1.98 V and -20 C, trim codes 0, 16 and 31, extracted OTA | ≥ 55 | 67.1 | 67.1 | 67.1 | deg | S+X | met on the schematic |
| powerdown_current_fs | analog power-down current, whole column, at fs, 1.98 V and 85 C | ≤ 500 | 54.88 |  | 54.88 | nA | S+X | met on the schematic |
| powerdown_current_fs_stretch | analog power-down current, whole column, at fs, 1.98 V and 85 C, against a fifth of the limit | ≤ 100 | 54.88 |  | 54.88 | nA | S+X | met on the schematic (stretch) |

Every binding row and every own row but settle_margin_range is met. settle_margin_range, at fs_hot with IREF at 0.8 µA and the clock at 5.25 MHz, is missed at −0.062 µs (section 3.3). The stretch row chain_noise is missed at every corner, 311.9 to 394.2 µV against 300 µV, and gates nothing. Its testbench drives VREFC from the reference column of section 3.1 and leaves the active pixel's photodiode out with its reset noise, and at tt the reference column's sink gives the largest part of the reset phase's 280 µV. The stretch rows pretrim_offset_sigma and offset_after_cal_tight are met in this draw of 20 samples, whose sigma is uncertain by about 16% (section 6). The noise figure is an estimate from .noise runs of the reset and amplify phases, because ngspice has no periodic noise analysis and its devices are silent in transient. The active current is specified at tt alone and the power-down current at ff_hot alone. The power-down current is worst at fs, 1.98 V and 85 °C, which the own row powerdown_current_fs holds. The gain stage's loop rows take the worst of both phases and, in the reset phase, of trim codes 0, 16 and 31.

The row model_settling_agreement is the model's 0.1% settling time against the transistor step of the same run (section 5.5). The logic rows come from the controller's testbenches and its OpenROAD flow (section 5.4), which are run once, at no analog corner, and are listed under tt.

### 5.2 Gain-stage settling

Figure 5.1 shows the settling of the 1 V output step at every corner. Settling is timed from the 50% rise of AMP to the last exit of OUT from ±1 mV of its final value, at the middle trim code and at the codes that cancel ±20 mV of offset. The worst of the three codes at each corner is the row gain_settling.

![Gain-stage settling](gain_settling.png)

*Figure 5.1. OUT at code 16 (top) and OUT less its final value at three trim codes (bottom, ±1 mV band shaded) against the time from the 50% rise of AMP, at every corner. Schematic with the extracted OTA and trim DAC (S+X), settle_mid.txt, settle_plus20.txt and settle_minus20.txt of the gain_settle testbench in the CI run of commit c6b21bd, drawn by `make plots`.*

### 5.3 Loop gain

Figure 5.2 shows the loop gain of the gain stage's own feedback loop in both phases, broken at the OTA's output and measured by the two-run Middlebrook method. VREFC comes from the reference column and COL from a selected pixel, as in section 3.1. In the amplify phase the loop crosses 0 dB at 1.045 MHz with 99.66 degrees of margin at tt. In the reset phase CF is shorted and the feedback factor is near one, so the loop crosses at 6.02 MHz with 66.86 degrees, the smaller margin, which is the row loop_phase_margin at tt. Trim codes 0 and 31 give 68.01 and 67.51 degrees there. Above the Miller zero the OTA's gain is held near gm1 Rz by the nulling resistor, whose 27 µm length keeps the reset crossover low where gm1 is highest, at cold and 1.98 V.

![Loop gain](gain_loop.png)

*Figure 5.2. Loop gain and phase of the amplify and the reset phase at tt, trim code 16. Schematic with the extracted OTA and trim DAC (S+X), loop_amplify.txt and loop_reset.txt of the gain_loop testbench in the CI run of commit c6b21bd, drawn by `make plots`.*

### 5.4 Controller logic

The controller's self-checking testbench runs 359 wake-ups against a behavioural comparator that decides on the sign of the offset less the trim's correction, with a step of 1.6 mV at 25 °C proportional to absolute temperature. The trial's correction has the half unit in TRIMB and the sample's in TRIMA, and the sample's residual is checked against half a step. They cover every final code at −20, 25 and 85 °C, 200 random offsets from a fixed seed, offsets beyond both ends of the reach, a comparator stuck high and stuck low, and EN falling after each clock edge of the sequence and rising again. Every cycle is compared with the sequence of section 4. The Icarus reset test checks every output after each clock edge while RST_N is held low with EN high and low, and after its release. The kit's stock OpenROAD flow places and routes the controller on sky130hd with both libraries in the following table, a derate of 0.95 and 1.05 on cells and nets and the 200 ns clock. The figures of the CI run of commit c6b21bd are given in that table.

| Corner | Library | Setup slack | Hold slack |
|---|---|---|---|
| slow | sky130_fd_sc_hd ss_100C_1v60 | 17.443 ns | 0.573 ns |
| fast | sky130_fd_sc_hd ff_n40C_1v95 | 18.781 ns | 0.103 ns |

The testbench reported no failure in 4,965 checks of the sample's residual, the reset test found no unknown output in 350 checks, and detailed routing ended with no violation. The routed controller has 244 cells (1,952 µm² of standard cells) and the flow took 69 s. The slow library lies beyond the 1.62 V and 85 °C corner, so its setup slack is pessimistic. The kit's fastest library stops at 1.95 V, so hold at 1.98 V is not timed.

### 5.5 Model agreement

The Python model gives the 0.1% settling time of the gain stage from parameters that its command bench takes at each corner from an operating-point, AC and noise deck of the gain stage and from the netlist. The loop's DC gain, crossover, second pole and zero come from a fit to the AC loop gain between a third of the crossover and three times it, the feedback factor from the AC run, and the slew rate from a bench copy of the tail unit at the labelled TAIL net and the Miller capacitor. The bench then runs the transistor step at codes 16, 6 and 26 as the reference, and no parameter is taken from it. Both times run from the 50% rise of AMP to the last exit from ±1 mV of the run's own final value. The figures are given in the following table, typed out by `doc/results_table.py SPEC signoff/hailux.toml --model` from the spec folder of the CI run of commit c6b21bd. The error column is the worst of the three codes, which is the row model_settling_agreement.

| Corner | t_tran 16 (us) | t_model 16 (us) | t_tran 6 (us) | t_model 6 (us) | t_tran 26 (us) | t_model 26 (us) | error (%) | crossover (MHz) | pole 2 (MHz) | zero (MHz) | feedback | slew (V/us) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.184 | 1.2 | 1.216 | 1.288 | 1.178 | 1.235 | 5.924 | 0.9871 | 4.197 | 3.487 | 0.1652 | 6.251 |
| ss_cold | 1.242 | 1.238 | 1.274 | 1.332 | 1.238 | 1.27 | 4.615 | 0.9964 | 11.91 | 5.509 | 0.1686 | 5.443 |
| ff_hot | 1.126 | 1.143 | 1.157 | 1.226 | 1.118 | 1.18 | 5.983 | 0.9636 | 100.1 | 9630 | 0.161 | 7.206 |
| fs_hot | 1.515 | 1.515 | 1.554 | 1.612 | 1.506 | 1.558 | 3.728 | 0.7672 | 5.583 | 4.19 | 0.1667 | 5.604 |

The model is within 0.5% of the transistors or slower than them at every corner and code, by up to 6.0%. At ff_hot the fit sets the second pole (100 MHz) and the zero (9.6 GHz) far above the fitted band, so the model's loop there is in effect one pole. Its slew rate is the first stage's, so the model holds only while the second stage, with 24 µA, slews well above it, as it does with the specified 1 pF on OUT.

## 6 Offset before and after calibration

The pre-trim offset is measured over 20 fixed-seed mismatch samples at each corner on the channel's transistors. Its systematic part is the row pretrim_offset_mean and its spread the row pretrim_offset_sigma. The trim's reach covers mean ± 3 sigma of that spread with margin, as the row trim_reach shows, and no mismatch sample ended the search at either end of the range (row trim_limit_clear). After calibration the worst of the 20 samples at each corner is the row offset_after_cal.

The pre-trim sigma of 20 samples is uncertain by about 16% (one standard error), and another draw of 20 samples gave 3.36 mV at tt and 3.45 mV at fs_hot on an earlier netlist, against 2.59 and 2.67 mV in its own run. The stretch row pretrim_offset_sigma at 2.7 mV is therefore met or missed by the draw, and its pass in this run is not a property of the design. The figures of the CI run of commit c6b21bd, with their uncertainty, are given in the following table, output-referred, in mV.

| Corner | Pre-trim mean | Pre-trim sigma | Uncertainty of sigma | After calibration mean | Worst |
|---|---|---|---|---|---|
| tt | 1.432 | 2.023 | ±0.328 | 0.028 | −1.387 |
| ss_cold | 1.016 | 2.082 | ±0.338 | 0.161 | −0.898 |
| ff_hot | 1.903 | 1.946 | ±0.316 | 0.044 | 1.158 |
| fs_hot | 0.613 | 2.067 | ±0.335 | 0.027 | 0.892 |

The search ends on the highest code whose trial lies below the comparator's threshold, and the sample lies half a step above its last trial, so the offset after calibration lies within about half a step of the threshold on either side. Its mean at every corner lies within a quarter step of zero (row offset_after_cal_mean). The comparator's own threshold, taken at the last of five decisions 4.8 µs after autozero, stays within 0.45 mV (row comparator_offset), and no decision of the search in the channel lies more than 0.16 steps on the wrong side of its threshold (row decision_error).

The column population is given by the Python model. `make population` draws 10,000 columns at each corner, with the pre-trim offset and the trim step of the 20 trim_range samples of the same corner, and with the decision threshold, the trials' scatter (the DAC's step errors and what OUT still moves at the latch) and the sample's shift over its last trial taken from the 20 calibrate samples. It runs the controller's search on each column. Its figures from the same run are given in the following table (doc/population.rst), output-referred, in mV.

| Corner | Step | Before trim mean | Sigma | Worst | After calibration mean | Sigma | Worst | Beyond reach |
|---|---|---|---|---|---|---|---|---|
| tt | 1.658 | 1.405 | 2.016 | 9.446 | 0.003 | 0.580 | 1.881 | 0% |
| ss_cold | 1.514 | 0.970 | 2.042 | 8.568 | 0.131 | 0.522 | 1.713 | 0% |
| ff_hot | 1.824 | 1.913 | 1.957 | 9.674 | 0.085 | 0.596 | 1.837 | 0% |
| fs_hot | 1.915 | 0.637 | 2.089 | 9.484 | 0.037 | 0.592 | −1.651 | 0% |

Every one of the 20 transistor samples of a corner lies inside the model's range at that corner, which `make population` fails on otherwise and tests/test_model.py checks on the run's figures. The model's worst lies beyond the transistors' at every corner, because it is taken over 500 times as many columns. Figure 6.1 shows the histograms.

![Offset population](offset_population.png)

*Figure 6.1. Output-referred offset before trim and after calibration over 10,000 columns at each corner. Model (M), from `make population` on the spec folder of the CI run of commit c6b21bd, as recorded in doc/population.rst.*

## 7 Over-range and mode changes

At the lowest supply the full-scale column swing is still amplified within the limit of the row sample_error, which is met at ss_cold and fs_hot, both at 1.62 V. The transfer over four light levels (row transfer_error_typical) was run at tt alone, so the linearity between dark and full scale at 1.62 V rests on the full-light sample.

A pixel brighter than full scale drives OUT to the supply rail, so the next stage reads a clipped full-scale value and never a folded one (row overrange_clip). The channel keeps no trace of it, because the flushed reset empties the photodiode and every wake-up autozeroes the comparator and searches the trim again from code 16. The next full-light sample after an over-range frame is given by the row overrange_recovery.

EN may fall at any point of the sequence. The channel then powers down at once, without a clock edge (row powerdown_delay), and the sequence restarts from the next rise of EN, so the 12 µs count from that rise. The rows mode_change_error and mode_change_ready give the sample error and the time to READY after EN fell in the start window, the SAR and the sample phase.

## 8 Power-down

In power-down (EN low) every bias gate sits at its off rail, the reference current path is opened and a standard-Vt switch opens the OTA's output branch. The state of every output and the load on every input are given in the following table. The supply current in this state, summed over VDDA and IREF, is the row powerdown_current at ff_hot (18.49 nA) and the own row powerdown_current_fs at fs, 1.98 V and 85 °C (54.88 nA), where it is worst, both from the CI run of commit c6b21bd with the extracted OTA and DAC.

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

The OTA and the trim DAC are drawn by one Magic script each (layout/ota.tcl, layout/trim_dac.tcl) from the kit's device generators. Each is judged in a configuration of its own. signoff/ota.toml simulates the extracted OTA, and signoff/trim_dac.toml the extracted trim DAC with the extracted OTA, and every other block of their testbenches is its schematic. The figures of the CI run of commit c6b21bd are given in the following table.

| Block | Area | Wiring capacitance | DRC | LVS | Row on the extraction (X) |
|---|---|---|---|---|---|
| ota | 18,203 µm² | 1,011 fF | no violation | 33 devices and 10 ports match | ota_dc_gain, met at every corner with the figures of section 5.1 |
| trim_dac | 25,889 µm² | 2,419 fF | no violation | 153 devices and 12 ports match | trim_reach, met at its three corners with the figures of section 5.1 |

The input pair is a common centroid in two diffusion islands, with dummies tied to their own island's midpoint. The DAC's unit array places each bit symmetrically about its centre inside a ring of dummies. Density and antenna rules were not run.

![OTA layout](ota_layout.png)

*Figure 9.1. OTA layout, drawn by layout/ota.tcl. Picture by doc/layout_png.py from build/layout/ota.gds of commit 6450567.*

![Trim DAC layout](trim_dac_layout.png)

*Figure 9.2. Trim DAC layout, drawn by layout/trim_dac.tcl. Picture by doc/layout_png.py from build/layout/trim_dac.gds, made at commit a2d63e5 and again at commit c434693 with the same bytes.*
