.. ============================================================================
.. design_review.rst  Findings of the architecture review
.. ============================================================================

=========================
Hailux design review
=========================

1 Method
========

The architecture was reviewed by reading and hand calculation against the
specification before any block was designed. Each finding below was worked
through as a concrete failing case. Two of them (the pfet thresholds of
finding 4 and the dark column level of finding 2) were confirmed afterwards
with single-device runs at ss, 1.62 V and -20 C. The architecture carries
every fix. A second review of the architecture, also by reading, added the
cases of section 3.

2 First review
==============

The findings of the first review, their fixes and the runs that cover them
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A dark reference pixel held in reset settles 0.1 to 0.3 V above a
       pulsed pixel at ss_cold, which pushes the full-light output past
       1.7 V.
     - serious
     - The reference pixel receives the active pixel's RST pulse with the
       same falling edge and has no photocurrent.
     - wakeup (sample_error_mv at full light, every corner), column_transfer
       (vrefc_minus_col_dark_mv at tt)
   * - 2
     - Without body effect the dark column was over-estimated. With it, narrow
       devices at 3 uA leave 0.30 V dark and 0.05 V at full light, and the
       sink leaves saturation.
     - serious
     - The column is budgeted at ss_cold with body effect. A wide follower in
       weak inversion at 1.5 uA gives about 0.59 V dark. The sink is switched
       off at its gate, never by a series switch.
     - own row column_headroom (sink Vds - Vdsat at full light, every corner)
   * - 3
     - In reset CS still hangs on OUT, so the load is 2.15 to 2.4 pF instead
       of 1.25 pF, and plain Miller compensation gives 30 to 37 degrees at
       unity feedback. Ringing reaches OUT with a gain of four and can flip a
       SAR decision.
     - serious
     - Budget 2.4 pF in reset, run the second stage at 16 uA, add a nulling
       resistor and use two-cycle resets.
     - gain_loop (phase_margin_amplify_deg and phase_margin_reset_deg, every
       corner)
   * - 4
     - A regular pfet input pair needs 1.10 V of source-gate voltage at ss,
       -20 C, leaving 0.22 V for the tail above VCM at 1.62 V.
     - serious
     - The input pair is pfet_01v8_lvt (0.64 V).
     - ota_ac at ss_cold with tail_headroom_mv
   * - 5
     - All 31 DAC units entering the first stage in common mode add or remove
       1.9 uA of a 2.5 uA tail, costing 5 dB of gain or half the slew rate.
     - serious
     - A fixed half-scale current of opposite polarity enters each midpoint.
     - ota_ac at code 16 with the DAC attached, every corner
   * - 6
     - A trim range five times wider than needed lets the trimmed pair sit
       61% unbalanced at ss_cold, and the 1 V step then settles in 2.3 us.
     - serious
     - A 2 mV step and a range of +-31 mV at 25 C, with the systematic offset
       designed below 10 mV.
     - gain_settle (settle_us at code 16 and at the codes that cancel
       +-20 mV, every corner)
   * - 7
     - The trim step follows absolute temperature because the weak-inversion
       pair's gm falls as UT rises, so the range shrinks by 15% cold and the
       step grows by 20% hot.
     - serious
     - The range is sized at -20 C and the residual at 85 C.
     - own row trim_reach (mean and 3 sigma of pre-trim offset over reach,
       20 samples, at tt, ss_cold and ff_hot; fs_hot is not run)
   * - 8
     - Five SAR decisions leave a one-sided residual of up to one step, which
       with the old step and the comparator reaches 10.6 mV at 85 C.
     - serious
     - A fixed half-unit cell centres the residual, the step is 2 mV and the
       comparator's residual after offset storage is held to 1 mV.
     - calibrate (20 samples, every corner), own row comparator_offset
   * - 9
     - Clamping the IREF diode in power-down leaves the bench pushing 1 uA
       through the clamp, twice the power-down limit, and unseen where only
       VDDA is read.
     - serious
     - The IREF path is opened in power-down, and the power-down figure sums
       VDDA and IREF.
     - supply at ff_hot
   * - 10
     - A falling EN takes two to three cycles through the synchroniser while
       the SAR continues.
     - minor
     - EN low forces power-down asynchronously. Only its rise is
       synchronised.
     - logic_bench (EN falling after every clock edge of the sequence) and
       logic_reset
   * - 11
     - Sixty whole-column mismatch runs with cosimulated logic need 9 to 14
       minutes on 8 cores against a 10 minute budget.
     - minor
     - Mismatch benches leave out the pixel and end right after the sample.
     - the calibrate runs' times in a signoff run's folders (about 50 s a
       run at tt, commit c72978c), and the CI wall time of findings 16 and
       36
   * - 12
     - The OTA noise sampled onto CS in the reset phase is the largest term,
       and an amplify-phase .noise run misses it.
     - minor
     - The estimate sums .noise runs of both phases.
     - noise (an estimate from .noise)

3 Second review
===============

The cases of the second review and their outcome are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Failing case
     - Outcome
     - Covered by
   * - 1
     - The dark reference pixel has no photocurrent, so each soft reset
       continues from the last level and the reference climbs from frame to
       frame, which makes lit pixels read too bright.
     - See section 4.
     - column_frames
   * - 2
     - READY rises 2.0 us after amplify starts, which leaves no margin over
       the stage's own settling, and no row catches a sample taken before
       OUT has settled.
     - The wake-up figure is taken at the later of READY and a settled OUT,
       and a row holds OUT within 1 mV of its final value from READY onwards,
       at full light.
     - own row ready_settled, wakeup_us
   * - 3
     - Trim range and comparator offset are simulated but held to no
       requirement, so parts beyond 3.2 sigma can escape calibration.
     - Own rows hold the pre-trim offset inside 0.75 of the trim's reach at
       mean and 3 sigma, which keeps four sigma inside the range, and the
       comparator offset below one measured trim step in every sample.
     - own rows trim_reach and comparator_offset

4 Flushed reset
===============

The first case of the second review held. A ten-frame run of a lit and a
dark pixel at ss_cold showed the dark reference climbing by 41 mV on PD and
35 mV on its column, against a lit pixel that stayed within 2 mV, which is
about 140 mV at OUT. The pixel's reset drain therefore became its own row
line (VRST, so pixel3t's ports are VDDA VSSA VRST RST SEL PD COL), and every
reset starts with a flush: VRST is held low for the first 0.3 us of the
1.3 us RST pulse, and the soft reset then runs for 1 us from an emptied
photodiode. The climb after ten frames is now under 0.01 mV at ss_cold and
0.14 mV at ff_hot on the column, held by the own row reference_drift
(column_frames). The lit pixel still resets about 14 mV lower on its column,
because its photocurrent flows during the soft reset. That difference is
part of the signal and is the same in every frame.

5 Review of the flushed reset
=============================

The flushed reset changes the architecture, so it was reviewed in the same
way, by reading, hand calculation and short two-pixel runs, against the
specification and the architecture. The findings and their outcome are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the reset ending while SEL was low and the sinks off, PD fell
       from 1.09 V to 0.86 V when the followers turned on. At ss_cold the
       full-light column then sat at 0.105 V, about 4.8 UT above ground,
       at the edge of the sink's saturation, while column_headroom, which
       resets with the sink on, reported 218 mV.
     - serious
     - The controller's start phase holds CS on neither column for nine
       cycles while the bias runs, and the pixel reset falls in that window
       with SEL high and both sinks on. The headroom is judged against the
       larger of BSIM's vdsat and 4 UT.
     - own row column_headroom, wakeup at ss_cold (dark column 0.50 V)
   * - 2
     - In the same order the follower's source floats during the flush, so
       the soft reset's end level depends on the last frame: a pixel after
       a full-light frame read 33 to 36 mV above an always-dark one.
     - serious
     - The same as finding 1.
     - own row image_lag (column_frames, nine lit frames and one dark)
   * - 3
     - Nothing forbids a reset while CS hangs on one column. A flush then
       drags that column down, and the follower's recovery lifts PD 61 to
       191 mV above the soft-reset level, depending on the last frame.
     - serious
     - A sequencing rule: RSTPH, AMP and CAL are low whenever RST is high.
     - own row reset_isolation (wakeup, every corner)

The review found no fault in the flush's completeness, the row line's
current and coupling, the reset device's leakage or the power-down current.
It rated the lit pixel's 14 mV lower reset level, from photocurrent during
the soft reset, as minor, because it acts as about 1 us of extra exposure
and no row of the specification covers it.

6 Review of the layout, model and logic plan
============================================

The plan for the drawn blocks, the model and the logic was reviewed by
reading it against the specification, the netlists, the testbenches and the
controller, with one ngspice deck whose OTA devices were renamed and a Yosys
and Icarus run of the controller. The findings, their fixes and the runs
that cover them are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ota_ac read the tail's vdsat from a device inside the OTA. Extraction
       renumbers the devices, so on the drawn OTA ngspice reports a missing
       vector and signoff voids the run at every corner.
     - serious
     - No testbench reads a device parameter inside a drawn block. The
       tail's Vdsat comes from a bench copy of one tail unit at the OTA's
       IB1 and TAIL voltages, and TAIL is labelled in the layout.
     - ota_ac on the extracted OTA (signoff/ota.toml, four corners), and a
       pytest that fails on any device probe inside the OTA or the DAC
   * - 14
     - A model whose time constant or slew rate is fitted to the transistor
       step repeats that step, so the agreement row could not fail.
     - serious
     - The model takes its parameters from AC, operating-point and noise
       runs and from the netlist, and the transistor step is only the
       reference.
     - model_settling_agreement (every corner), tests/test_model.py with a
       single-pole loop and the reset phase's feedback factor, which reads
       over 15% off
   * - 15
     - A one-row common centroid of the pair puts TRIMA against TRIMB at
       shared diffusion, and an end dummy with its gate on VDDA stays in the
       extraction as two extra devices, so LVS fails.
     - serious
     - Two diffusion islands, [dummy A B B A dummy] and [dummy B A A B
       dummy], with each end dummy tied wholly to its island's midpoint, and
       the upper pair in its own row.
     - LVS in signoff/ota.toml, and the planted fault ota_pair_finger (one
       lower finger wired to the other side), which LVS catches
   * - 16
     - Layout checks, the drawn blocks' own configurations and the larger
       extracted netlists take the CI run past 30 minutes when run one after
       another.
     - minor
     - The three configurations run side by side, and the planted faults
       aim at short testbenches.
     - the wall time that .ci/run prints: 1,773 s at commit 0fed070 on 8
       cores, and 2,042 s for the same commit on 8 cores shared with other
       runs, against the aim of 30 minutes (1,800 s), which the second run
       misses

7 Review of the first cut
=========================

The first cut of the circuits, testbenches, post scripts and controller was
read and run at the locked corners and at crossings of the ranges. The
findings and their outcome are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The case of finding 13, on the landed ota_ac.
     - serious
     - As finding 13.
     - As finding 13.
   * - 18
     - bias_startup judged the generator's own output currents into bench
       diodes of a fifth to a quarter of the real gate area, so it reported
       0.31 us where the DAC's unit current took 1.26 to 1.33 us to come
       within 1%.
     - serious
     - The testbench carries the real blocks on every bias output and
       judges each block's current at its IB port within 1% of its final
       value.
     - bias_startup, every corner

The same review noted five cases that failed no row, and each was taken up.
calibrate drove VREFC from an ideal 0.60 V, while the dark column sits
between about 0.50 V (ss_cold) and 1.04 V (ff_hot) and drooped during the
search; it now takes VREFC from the dark reference column (design note 6.3).
gain_settle and gain_loop left the comparator's input off OUT; both now load
OUT with a comparator instance. The wake-up bench put EN halfway between
clock edges only; wakeup_late puts it just after an edge, and the pixel
row's reset is timed from BIAS_EN (own rows reset_lead and reset_unbiased
at both phases). A stuck comparator ended the search at code 0 or 31 with no
flag; the controller now raises TRIM_LIMIT, held at zero over the mismatch
samples by the own row trim_limit_clear. The pair's lower device ran
saturated at ss_cold. With the OTA mend of design note 2.4 it runs in triode
at every locked corner (Vds 36 to 45 mV against a Vdsat of 91 to 136 mV,
with OUT at mid-range, schematic), as the composite cascode intends.

8 Findings while the model and logic were built
===============================================

The model's column population, the logic bench and the flow showed the
cases in the following table. None fails a row.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The fixed half-unit cell of finding 8 is on during the search too, so
       it shifts the trim's range by a quarter step and the residual stays
       one-sided, up to one step below the comparator's threshold.
     - minor
     - None. The worst offset after calibration is 3.53 mV against 10 mV
       (design note 2.8).
     - population record, calibrate (20 samples, every corner), logic_bench
   * - 20
     - TRIM_LIMIT rises for any search that ends on code 0 or 31, which
       includes offsets within a step of either end of the reach as well as
       a stuck comparator and offsets beyond it.
     - minor
     - None. The flag is documented as the end of the range rather than as
       an error.
     - logic_bench (all 32 final codes, both ends beyond reach, stuck
       comparator)
   * - 21
     - The kit's fastest sky130_fd_sc_hd library is ff_n40C_1v95, below the
       1.98 V maximum, and its slowest ss_100C_1v60 lies beyond the 1.62 V
       and 85 C corner.
     - minor
     - None. The slow corner is pessimistic. Hold at 1.98 V is not timed,
       and the fast corner's 0.11 ns of hold slack is the figure nearest to
       it.
     - logic_flow
   * - 22
     - The model's slew rate is the first stage's. With 15 pF more on OUT the
       second stage slews slower than the first, and the model read 54.6%
       off the transistor step at tt.
     - minor
     - None. With the specified 1 pF the second stage slews about four
       times faster (design note 7.4).
     - model_settling_agreement (every corner), and own row
       model_phase_margin (tt), which the planted wire-load slip
       out_route_load_unit_model fails

9 Third review
==============

The whole channel, with every row of the specification met, was read and
run again: the circuits, testbenches, model, layout scripts, GDS and
datasheet, with single testbench runs, a second mismatch draw, disturbances
of the reference current and the supply, over-range light and changes of EN.
The findings and their outcome are given in the following table. Findings 27
to 29 concern the drawn layouts and finding 31 the supply rejection; no
change of this section covers them yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - At fs_hot the comparator took late decisions of the search 1 to 2 mV
       off its threshold, which no row and not the model saw, so the worst
       offset after calibration reached -3.53 mV.
     - serious
     - The cause was the latch's reset after a large decision, which lifted
       a second-stage storage plate above VDDA, where its lvt switch
       conducted. Each second-stage output carries 54 fF to VSSA and the
       second storage's pfet switches are standard Vt (design note 3.6).
     - decision_error (calibrate, 20 samples, every corner, at most a
       quarter step), comparator_offset (five decisions, the last 4.8 us
       after autozero, 20 samples, every corner, at most 1.4 mV)
   * - 24
     - The search ends on the last code whose trial lies below the
       threshold, so the residual lay between -1 and 0 steps, up to 1.9 mV.
     - serious
     - The half unit is steered by the controller's HALF output, into TRIMB
       through the search and into TRIMA from the sample's first reset, so
       the sample lies half a step above its last trial (design note 2.9).
     - offset_after_cal_mean (within a quarter step of zero, every corner),
       the stretch row offset_after_cal_tight (1.5 mV), logic_bench
   * - 25
     - The model's column population was narrower than the transistor
       samples, whose worst at fs_hot lay beyond the model's worst of 10,000
       columns, and a second mismatch draw missed the 2.7 mV stretch row on
       the pre-trim sigma.
     - serious
     - The population takes the decision threshold, the trials' scatter
       (the DAC's step errors with what OUT still moves at the latch) and
       the sample's shift over its last trial from the calibrate samples of
       the same corner. The datasheet gives the pre-trim sigma with its
       20-sample uncertainty, and the stretch row's pass or miss is stated
       as one draw's.
     - tests/test_model.py (every transistor sample inside the model's
       range at its corner) on the figures of the signoff run of commit
       c434693 committed in tests/cases/population_inputs.json, so a
       netlist change leaves it passing until make population is run on a
       new signoff run; make population itself fails on a sample outside
   * - 26
     - Power-down was judged at ff_hot (66 nA), while fs at 1.98 V and 85 C
       drew 219 nA, most of it the OTA's lvt output pfets leaking into the
       pull-down on OUT.
     - serious
     - A standard-Vt pfet in the OTA's output branch, off in power-down
       (design note 2.11). The datasheet quotes the worst corner.
     - powerdown_current_fs (at most 500 nA) and its stretch row (100 nA),
       at fs_hot with 1.98 V
   * - 27
     - The OTA's upper pair devices have no end dummies, so well proximity
       acts on half of side A only.
     - serious
     - None yet. The upper devices move into two islands with end dummies
       when the OTA is drawn again.
     - nothing yet; pending row ota_layout_compact
   * - 28
     - The DAC's tap rings are strapped in li with four contacts in the
       whole block.
     - serious
     - None yet. Metal1 straps with contacts along every side, when the DAC
       is drawn again.
     - nothing yet; pending row trim_dac_layout_compact
   * - 29
     - The OTA uses 10.6% and the DAC 1.8% of their drawn area.
     - serious
     - None yet. Compact layouts with area goals.
     - nothing yet; pending rows ota_layout_compact and
       trim_dac_layout_compact
   * - 30
     - bias_startup read 1.87 us at ss, 1.62 V, -20 C with low resistors and
       capacitors, and gain_settle drove COL from an ideal source, while the
       real follower pulls the column down through its 1.5 uA sink only.
     - serious
     - The start-up kick ends on a replica of the block's diode current,
       with the resistor-capacitor timer as a backstop. A testbench settles
       the sample from the real pixel, line and sink.
     - column_settling (codes 16, 0 and 31, every corner), bias_ratio_error
       (every corner), doc/crossings.rst
   * - 31
     - A 20 mV ripple on VDDA at 1 MHz moved the final trim code by 7 to 10
       codes, and the specification has no supply-rejection row.
     - serious
     - None yet. Rows of supply rejection in both phases and of the code
       under ripple at the search's bit rate.
     - nothing yet; pending row supply_rejection

Of the review's lesser notes, the dark reference column's storage capacitor
is now stated in the datasheet as a requirement on the sensor. The others
(the ideal copy of VREFC on COL in the calibrate rig, the order in which
sc_network opens the VREFC switch and the reset switch, the compression of
OUT beyond full scale, and the missing integration figures) are not acted
on here.

10 Review of the plan for the calibration, modes and layouts
============================================================

The plan's section on work beyond the specification was read against the
built circuits, controller and testbenches before any of it was built. Each
finding changed the plan. Findings 33 and 34 concern modes that are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A half-unit cell switched by CAL changes the trim current after the
       reset switch has opened, so the change reaches OUT with the noise
       gain of about five and each trial sits 2.5 steps below the sample in
       place of half a step.
     - serious
     - HALF changes only on edges that enter a reset phase, or with BIAS_EN
       (design note 2.9).
     - logic_bench (HALF moves only while RSTPH is high, the sample's
       residual within half a step), offset_after_cal_mean
   * - 33
     - A held sample droops through CS's open column-side switch, 8 to 80 mV
       in 20 us at ff_hot.
     - serious
     - None yet. A HOLD state and a T-switch whose middle node is held at
       VCM.
     - nothing yet; pending row held_sample
   * - 34
     - A trim code kept across power-down is used without any mark that a
       search completed it.
     - serious
     - None yet. A VALID bit with a cold wake-up unless it is set.
     - nothing yet; pending row warm_code_valid
   * - 35
     - A start-up kick that ends when IB_OTA2 crosses a fixed level never
       ends at one end of the corners, because IB_OTA2 settles 1.0 to 1.6 V
       below VDDA.
     - serious
     - The kick ends on whichever comes first of a replica of the block's
       diode at a fraction of its final current and the resistor-capacitor
       timer.
     - bias_ratio_error (each output's final current against IREF times
       its ratio, every corner)
   * - 36
     - Ending calibrate at its last decision would void offset_after_cal,
       and the configurations' work grew towards 400 CPU-minutes, about 3
       hours on two cores.
     - serious
     - calibrate keeps its sample. trim_range simulates codes 0, 16 and 31
       only, and the comparator's threshold search has its own testbench of
       the comparator and the bias generator alone.
     - the wall time that .ci/run prints, as finding 16 (2,042 s in the
       second of those runs, over the 1,800 s aim)

11 Fourth review
================

After the calibration work, the channel was run again from a clean clone
and read as a whole. One reviewer read the circuits, benches and
controller and ran column_settle and wakeup variants at fs_hot, and a
second followed the README as a new user and the datasheet as an
integrator. The stress runs of the design (a second mismatch draw, ripple
on every supply, a fast clock, the reference current, mismatch at two
crossings, over-range light and EN events) were repeated on the landed
design. The findings and their outcome are given in the following table.
Finding 40 concerns the supply rejection, which no change of this section
covers.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - READY came 0.011 us after the real-column sample settled to 0.1% at
       fs_hot, and before it with IREF 10% low or the clock 1% fast; the
       settling bench took READY as a fixed 2.0 us.
     - serious
     - The OTA's tail and the DAC's reference 6% stronger (design note
       2.15) and READY 11 cycles after the sample's amplify edge (note
       1.12). A sink boost driven by the column's own kick (note 1.9)
       shortened the settling but moved the calibrated offset's mean at
       ff_hot beyond its row, and was removed (note 1.13). The 27 um
       nulling resistor of note 2.17 meets settle_margin, and
       settle_margin_range is not met yet. The settling bench takes READY from the
       controller's cycle count and the bench clock.
     - settle_margin (column_settle, every corner, at least 0.3 us),
       settle_margin_range and settle_margin_range_dark (column_settle_range
       at fs_hot, 0.8 uA, 5.25 MHz, at least 0.1 us), ready_settled_range
       and reset_isolation_range (wakeup_range at fs_hot, 0.8 uA,
       5.25 MHz); those missed stand in signoff/pending with their figures
   * - 38
     - The first trial read 0.7 to 1 mV low at ff_hot and fs_hot, so the
       calibrated offset's mean leaned +0.4 to +0.6 mV on a second draw;
       the half unit put the sample up to 1.21 mV above its last trial at
       ff_hot.
     - serious
     - The cause was the half unit's move at the first trial's reset
       (note 3.7). HALF now moves at the start window's reset, and bit 3,
       which follows the DAC's major carry, has three reset cycles (notes
       3.8 and 3.11). The half unit's excess over half a step comes from
       later trials that still rise at their latch (note 3.9) and is not
       mended. calibrate prints it as half_shift_steps.
     - first_trial_mean (calibrate, 20 samples, every corner, within
       0.2 mV), first_trial_range (wakeup_range at ff_hot and fs_hot, 0.8
       uA, 5.25 MHz), offset_after_cal_mean, make second-draw
       (doc/second_draw.rst, outside CI)
   * - 39
     - Both circuit faults failed only loop_phase_margin, and the README's
       model figures for the wire-load fault came from a hand run on an
       older commit.
     - serious
     - An own row on the phase margin of the model's fitted loop at tt,
       and the wire-load fault planted a second time against it.
     - model_phase_margin with the fault out_route_load_unit_model, in
       CI's faults check
   * - 40
     - A 10 mV sine at 1 MHz on every analog supply moved the final code
       by 9 at tt and 6 at fs_hot and the sample by 10 to 16 mV.
     - serious
     - None yet. Rejection rows in both phases and a mend of the stage's
       supply path.
     - nothing yet (signoff/pending, supply_rejection)
   * - 41
     - doc/results_table.py wrote the descriptions of bias_ratio_error and
       decision_error with bare pipes, so both datasheet rows split.
     - moderate
     - Every cell is escaped on writing, and both rows were typed out
       again.
     - tests/test_results_table.py (a row with pipes, its cells counted
       against the header)
   * - 42
     - Coverage cells of this table named runs and corners that do not
       run, and CI's wall time was not set against the 30-minute aim.
     - moderate
     - The cells of findings 7, 16, 25 and 36 name what runs, with the
       measured wall times.
     - this table, read against signoff/hailux.toml
   * - 43
     - signoff/pending and the datasheet omitted supply ripple and the
       layout findings, and the datasheet gave no exposure window, no
       behaviour of OUT after READY and no clock or IREF range.
     - moderate
     - Own pending rows for findings 27 to 29, 31, 33 and 34, and the
       datasheet's section 4.1 and its operating range.
     - signoff/pending, doc/datasheet.md
   * - 44
     - The README omitted tools and times, and make wakeup was silent for
       minutes.
     - moderate
     - The tool list with versions, what .ci/run installs and checks, the
       commands' times, a line for each step of make wakeup with the
       wake-up plot at its end, and a line as each configuration of make
       test ends.
     - README section 4, make wakeup on a fresh clone
   * - 45
     - With IREF 0.4 us late at ss_cold the start-up replicas latched on
       the kick alone, and start-up took 1.58 us.
     - minor
     - None in the circuit. Two replicas gated by the reference slowed
       the start-up with IREF on time (note 6.8). The backstop timer ends
       both kicks within 0.35 us of EN, and the datasheet asks for IREF
       within 0.2 us of EN, where start-up takes 1.684 us at fs_hot.
     - bias_startup_late, run by hand with signoff sim (no row reads it)

12 Review of the plan for the operating range
=============================================

One reviewer read the plan's section on the operating range against the
landed controller, benches and records, by hand calculation. Each finding
changed the plan before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - 12 us at 4.75 MHz allows 57 cycles, and a first-trial mend in every
       bit would have added five.
     - serious
     - A budget of 55 cycles cold, the first trial's mend at no cost in
       cycles (HALF moved earlier), one cycle for bit 3 and one for the
       sample.
     - logic_bench (fails any wake-up above 55 cycles), wakeup_cycles_late
       (every corner)
   * - 47
     - DAC step errors scatter the trials by 0.2 to 0.4 mV, so a bound of
       0.2 mV on each sample's first trial fails with settled trials.
     - serious
     - The row holds the mean over 20 samples, and calibrate prints each
       sample's distance.
     - first_trial_mean, tests/test_decisions.py (a known record with a
       low first trial and scattered later ones)
   * - 48
     - The clock and IREF ranges were tested one axis at a time, so the
       joint point at fs_hot was never run.
     - serious
     - Rows at fs_hot with IREF 0.8 uA and the clock at 5.25 MHz together.
     - settle_margin_range, settle_margin_range_dark, ready_settled_range,
       reset_isolation_range, first_trial_range, and at the other end of
       the range loop_phase_margin_iref_high (IREF 1.2 uA at ss_cold and
       ff_hot, design note 2.17)
   * - 49
     - The first trial's cause is timed in microseconds and slows as IREF
       falls, so a mend sized at 5 MHz and 1 uA leaves the lean at 0.8 uA.
     - serious
     - The mend was sized at ff_hot and fs_hot with 0.8 uA and 5.25 MHz
       (note 3.7).
     - first_trial_range
   * - 50
     - The new rows would push CI past its budget.
     - serious
     - The range's rows run at fs_hot alone, the first trial's at ff_hot
       and fs_hot, the model's row at tt, and the second draw in a make
       target.
     - the CI budget table of README section 4.1 and the wall time that
       .ci/run prints

13 Loop testbench against the channel's reference
=================================================

The gain stage's loop testbench was read against the channel's own drive of
VREFC. The finding is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - gain_loop fed VREFC through an ideal 20 kOhm, so the reference
       pixel's floating follower, leaving CS unloaded in reset, never
       entered the loop.
     - serious
     - VREFC driven as in the channel, nulling resistor 27 um (note
       2.17).
     - loop_phase_margin rows
