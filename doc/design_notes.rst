.. ============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ============================================================================

=====================
Hailux design notes
=====================

Each note below records a failure met while the blocks and benches were
designed, its cause and the fix. Figures are schematic simulations at the
corner named.

1 Pixel and column
==================

1.1 Dark column too low at ss_cold
----------------------------------

With a w 4 um follower the dark column at ss_cold sat at 0.467 V, leaving
177 mV across the sink, because the lvt follower at 1.5 uA with body effect
runs in moderate inversion. A w 8 um follower gives 0.508 V and 220 mV of
headroom (column_headroom, ss_cold). A larger or shorter reset device
lowered the reset level through more PD capacitance and feedthrough, so it
stays w 1 um, l 0.5 um.

1.2 Soft-reset level scattered with the time step
-------------------------------------------------

At the default relative tolerance and a 20 ns step the PD level at the end
of reset jumped by up to 7 mV from frame to frame, because the subthreshold
tail of a soft reset is sensitive to integration error. The pixel benches
run at reltol 1e-4 with a 5 ns maximum step, which holds the scatter under
0.1 mV.

1.3 Unequal bench currents on the reference column
--------------------------------------------------

A w 2 um output from a w 4 um, l 2 um bench mirror gave 0.667 uA where
0.5 uA was meant, and put a false 10 mV offset between the columns. The
reference column now has its own 0.5 uA reference and a matched w 2 um,
l 4 um pair.

1.4 Dark reference climbing from frame to frame
-----------------------------------------------

A soft reset ends in subthreshold, so a pixel without photocurrent starts
each reset where the last one ended and climbs. Ten frames at ss_cold lifted
the dark reference by 41 mV on PD and 35 mV on its column (about 140 mV at
OUT), while the lit pixel stayed within 2 mV (column_frames before the fix).
The pixel's reset drain became its own row line (VRST), and every reset now
starts with a flush: VRST is held low for the first 0.3 us of a 1.3 us RST
pulse, then the soft reset runs for 1 us. The climb fell to under 0.01 mV
(column_frames, ss_cold), and the own row reference_drift holds it.

1.5 Pixel reset against the channel's state
-------------------------------------------

With the pixels' reset ending while the stage was already in its reset
phase, CS hung on VREFC but not on COL. The two followers then coupled
different amounts of the RST edge back into their photodiodes, and the dark
frame of column_transfer showed VREFC 15 mV above COL at tt. Moving the
reset ahead of EN, with the sinks off and SEL low, removed that offset but,
as the review of section 5 of the design review showed, let PD fall by about
0.2 V when the followers later turned on, which left the sink at ss_cold on
the edge of saturation at full light, and brought back about 33 mV of lag.
The controller's start phase now holds CS on neither column for its first
nine cycles while the bias runs, and the pixel reset falls inside that
window with both followers at their read current. The dark column at
ss_cold is 0.50 V in the wake-up run, as in column_headroom, the lag after
nine lit frames is below the simulator's resolution at every corner
(column_frames, with both sinks on matched bench currents), and the own rows
image_lag and reset_isolation hold both.

1.6 Column kick recovered by the sink alone
-------------------------------------------

READY follows the sample's amplify edge by 10 clock cycles, 1.905 us at
the fastest clock of 5.25 MHz, and the sample from the real column settled
to 0.1% in 1.989 us at fs_hot with 1 uA and 5 MHz (note 2.13) and in
2.293 us at fs_hot with IREF at 0.8 uA (column_settle deck at trim code 0,
working tree of branch hx-settle before the mend). When CS moves from VREFC
onto COL, the column line rises by about 158 mV and only the sink, 1.2 uA
at that IREF, pulls it back, because the follower only sources. COL was
still 25 mV above its level 0.3 us after the edge and 6.6 mV above it
after 0.8 us, and OUT follows it four times over. The mend is note 1.9.

1.7 Timed sink boost
--------------------

An ideal bench current of 8 uA on COL for the first 50 ns of the amplify
phase, enough to take the kick away, shortened the settling at fs_hot,
0.8 uA and code 0 only from 2.293 to 2.232 us. It pulled COL 178 mV below
its level, which the follower then had to restore, and the slow part of
the settling is not the kick's first slew but the last tens of mV of COL,
where the sink and the follower together give little transconductance. An
ideal source that sinks 100 uS times the excess of COL over its level
before the edge, during the amplify phase only, gave 2.069 us, so a boost
that answers the column's excess is worth about 0.22 us there, and a timed
one is not pursued. It would also pull a dark column, which has no kick,
70 to 85 mV low.

1.8 Boost gate tied to the sink's mirror
----------------------------------------

A first kick-driven boost had three sink units whose gate floats on a
capacitor from COL in the sample's amplify phase and is tied to IB_COL at
all other times. The tie carried COL's swings into the column sink's own
gate, so the sink lost about 15% of its current while the light moved COL, and
COL's rise during the pixels' reset left the photodiode's soft-reset level
about 60 mV higher. The dark column then sat 72 mV above VREFC in place of 14 mV
(column_settle deck, fs_hot, 0.8 uA, working tree of branch hx-settle).
A second form tied the gate to a diode of its own, fed from a copy of the
unit current, but that diode's 0.13 uA could not hold the gate against the
same swings. The dark column still rose by 31 mV, and the settling grew to
2.67 us at full light and 2.18 us dark. The coupling capacitor is now
switched away from COL outside the sample (note 1.9).

1.9 Kick-driven sink boost
--------------------------

column_boost adds three sink units to the signal column. Their gate floats
on a 200 fF capacitor from COL in the sample's amplify phase (AMP high, CAL
low), so the units' weak-inversion current rises steeply with COL's excess
over its level before the edge, and falls back to 0.5 uA as COL returns,
with no tail. A dark column gets no kick and sees only the steady 0.5 uA.
Outside the amplify phase the gate is tied to a
diode of its own (four units fed through a pfet mirror), and the
capacitor's far plate reaches COL only in the sample's reset and amplify
phases and sits on VSSA elsewhere, so neither the pixels' reset nor the
light moves the bias. A diode unit beside column_load's two takes a third
of IB_COL, so column_load carries 1.0 uA and the column's total stays
1.5 uA, as on the reference column, which has no boost. The controller's
AMP, CAL and RSTPH drive the block, and it draws nothing in power-down.

The following table gives the sample's settling with the boost and the
tail of note 2.15 (column_settle and column_settle_range, working tree of
branch hx-settle).

========================================= ========= ======== =========
Case                                      Settling  READY    Margin
========================================= ========= ======== =========
tt, 1 uA, 5 MHz, worst of codes 16, 0, 31 1.321 us  2.000 us 0.679 us
ss_cold, same                             1.399 us  2.000 us 0.601 us
ff_hot, same                              1.937 us  2.000 us 0.063 us
fs_hot, same                              1.639 us  2.000 us 0.361 us
fs_hot, 0.8 uA, 5.25 MHz, code 0          1.938 us  1.905 us -0.033 us
fs_hot, 0.8 uA, 5.25 MHz, code 0, dark    1.696 us  1.905 us 0.209 us
========================================= ========= ======== =========

In runs without the boost, and with IB_OTA2 1.06 wide as well, fs_hot took
1.922 us, ff_hot 1.452 us and the range's corner 2.218 us (column_settle,
and its deck at code 0 for the range), so the boost gains about 0.28 us at
fs_hot. The rows settle_margin at ff_hot, settle_margin_range and
ready_settled_range (1.199 mV after READY, wakeup_range) stay unmet
(note 1.10).

1.10 Boost following the column's droop
---------------------------------------

The boost's floating gate also follows COL's slow droop from the
photodiode's dark current, so its current falls as COL droops, and after
the edge the column droops about a third slower than ahead of it (0.47
against 0.70 mV/us at ff_hot). column_settle takes the droop out of OUT at
the rate read ahead of the edge, so OUT seems to drift by about 0.9 mV/us
after settling, and the 1 mV band is left about 1 us before the record
ends. ff_hot, with the most dark current, read 1.937 us with the boost
against 1.452 us without it. Against the column itself (OUT less four
times VREFC at the edge less COL, no droop taken out) the stage settles
faster with the boost, in 1.293 against 1.403 us at ff_hot, and in 2.027
against 2.156 us at the range's corner (column_settle deck, code 0, working
tree of branch hx-settle). A form that ties the gate again after about
0.6 us from a current-charged delay tripped only after 1.5 us at ff_hot,
and the gate, which had held the tie switch's charge since the edge, then
stepped back to BD and moved COL by 1.4 mV, so the settling did not
improve (1.944 us at ff_hot, 2.146 us at the range's corner). It is not part of the design.
Settling at the range's corner needs about 0.15 us more than the boost and
the tail of note 2.15 give, which the OTA's compensation (note 2.14) or one
more sample cycle would have to provide. Note 1.12 adds the cycle.

1.11 Boost gate leaking to its bias
-----------------------------------

To keep the boost's gate from following the droop, a leak of about 1 MOhm
(five nfets w 0.42 l 20 in series, gates on VDDA) was placed from BD to BG,
so that BG would return to its bias with a time constant near 0.3 us. The
0.1% settling at ff_hot grew from 1.937 to 2.304 us (column_settle, ff_hot,
working tree of commit 0ad0811 with the leak added). The leak turns the
kick's boost into a decaying pulse, and the column's last tens of mV are
then recovered by the sink alone with the leak's time constant. It is not
part of the design. The droop's effect on the boost stays, and the nominal
margin at ff_hot is the one row of the operating range left short, as
note 1.12 gives.

1.12 Eleven amplify cycles before READY
---------------------------------------

The boost (note 1.9), the tail of note 2.15 and the attempts of notes 1.7,
1.8, 1.10 and 1.11 left the sample at the range's corner 0.033 us short of
READY, so READY now follows the sample's amplify edge by 11 cycles in place
of 10, and the search's bit 3 takes one more reset cycle while bit 4 keeps
two (note 3.11). The cold wake-up takes 55 cycles from EN just after an
edge to READY, 11.58 us at 4.75 MHz. The settling margins are given in the
following table (column_settle, column_settle_range and wakeup_range,
commit 3d71f45).

========================================== ========= ======== =========
Case                                       Settling  READY    Margin
========================================== ========= ======== =========
tt, 1 uA, 5 MHz, worst of codes 16, 0, 31  1.321 us  2.200 us 0.879 us
ss_cold, same                              1.399 us  2.200 us 0.801 us
ff_hot, same                               1.937 us  2.200 us 0.263 us
fs_hot, same                               1.639 us  2.200 us 0.561 us
fs_hot, 0.8 uA, 5.25 MHz, code 0           1.938 us  2.095 us 0.157 us
fs_hot, 0.8 uA, 5.25 MHz, code 0, dark     1.696 us  2.095 us 0.400 us
========================================== ========= ======== =========

At the range's corner the whole-column wake-up's largest excursion after
READY is 0.572 mV against the row's 1 mV (1.199 mV with 10 cycles), and the
pixels' reset never overlaps a phase with CS on a column. The nominal
margin at ff_hot, 0.263 us against 0.3 us, is what the boost's droop
following leaves (note 1.10). In the whole-column wake-up at ff_hot, whose
error is taken against COL itself, OUT moves by 0.012 mV after READY
(wakeup_range at ff_hot, same commit), so the shortfall is the column's
own level moving with the boost's current, about 0.9 mV/us at OUT, and
not the stage's settling. The row settle_margin stands in signoff/pending
with that figure.

1.13 Boost removed for the calibrated offset at ff_hot
------------------------------------------------------

In the CI run of commit cbbe3c9, with the boost of note 1.9, the mean of the
calibrated offset over the fixed draw at ff_hot was +0.400 mV, against the
+-0.37 mV of offset_after_cal_mean, which the channel before had met
(+0.102 mV), and the half unit lay 0.655 steps above the last trial there.
calibrate at ff_hot over the same 20 samples gave +0.086 mV with the boost's
instance removed, +0.401 mV with bit 3's third reset cycle undone, and
+0.44 mV (14 of the 20 samples) with the bias of note 2.15 undone (working
trees of commit b82c9bf), so the boost moves the calibrated sample at
ff_hot, by a path that was not isolated in the time there was. The boost
is removed from the channel, and the settling margins of the operating
range are not met without it. Its figures before removal are those of notes
1.9 and 1.12.
The settling without the boost, with the tail of note 2.15 and eleven
sample cycles, is given in the following table (column_settle,
column_settle_range and wakeup_range, working tree of commit 87551d8 with
the boost removed). settle_margin at fs_hot and settle_margin_range stand
in signoff/pending with these figures.

========================================== ========= ======== =========
Case                                       Settling  READY    Margin
========================================== ========= ======== =========
tt, 1 uA, 5 MHz, worst of codes 16, 0, 31  1.496 us  2.200 us 0.704 us
ss_cold, same                              1.557 us  2.200 us 0.643 us
ff_hot, same                               1.447 us  2.200 us 0.753 us
fs_hot, same                               1.916 us  2.200 us 0.284 us
fs_hot, 0.8 uA, 5.25 MHz, code 0           2.198 us  2.095 us -0.103 us
fs_hot, 0.8 uA, 5.25 MHz, code 0, dark     1.270 us  2.095 us 0.825 us
========================================== ========= ======== =========

At that corner the whole-column wake-up's largest excursion after READY is
0.957 mV against the row's 1 mV, with no overlap of the pixels' reset and
a phase with CS on a column, and the first trial lies -0.011 mV from the
later trials' line there and -0.028 mV at ff_hot (wakeup_range).
On the fixed draw the calibrated offset's mean is -0.027, +0.098, +0.086
and -0.056 mV at tt, ss_cold, ff_hot and fs_hot, its worst 1.455 mV
(fs_hot), and the first trial's mean lies within 0.07 mV of the line
(calibrate, 20 samples, same working tree).

2 OTA and trim DAC
==================

2.1 Pair transconductance below budget
--------------------------------------

The composite lvt pair gives about 22 uS per side (gm/I near 17), not the
31 uS of a pair deep in weak inversion. With a 1 pF Miller capacitor the
amplify-phase crossover was only 0.7 MHz, too slow for 2 us of settling.
The Miller capacitor was cut to 0.6 pF, which gives a GBW of 5.6 MHz and
about 4 V/us of slew while the reset-phase phase margin stays above 65
degrees (ota_ac, gain_loop, every corner).

2.2 DC gain short of 90 dB at tt
--------------------------------

The short upper devices of the second stage and of its pfet load limited the
output resistance, worst at OUT 1.3 V (89.2 dB). Lengthening the
second-stage upper nfet to 0.75 um and the load's upper pfets to 1 um, with
the aspect ratios kept, raised the worst level to 93.4 dB (ota_ac, tt). The
reset-phase phase margin fell by about 4 degrees.

2.3 Leakage of minimum-length logic in power-down
-------------------------------------------------

A minimum-length off pfet leaks about 40 nA at ff, 1.98 V and 85 C. The trim
DAC's steering inverters spent 188 nA in power-down, the capacitor network's
switch drivers 244 nA and the comparator's control logic 312 nA (supply,
ff_hot). Every logic device in these blocks is now 0.5 um long, which
brought the DAC to 4 nA, the network under 1 nA and the comparator to
26 nA, and the whole column to 53 nA.

2.4 Pair midpoints too low at fs_hot
------------------------------------

At fast n, slow p, 1.62 V and 85 C the OTA gave 67.0 dB (ota_ac). The lvt
pfet threshold there falls to about 0.36 V with body effect, so the pair's
midpoints sat only 0.31 V above VCM, while the load's diode (MIR, 0.595 V)
and the second stage's gate (STG1, 0.546 V) stayed near an nfet threshold.
The pair's upper devices were in triode (Vds 20 and 40 mV against a Vdsat
of 80 mV) and the first stage gave 26 dB instead of 49 dB. The fix lowers
MIR and STG1 and lifts the midpoints: the load's lower devices are
w 4 l 2 (from w 2 l 4), the second stage's lower nfet is w 60 l 0.5 for a
low STG1, and the pair's upper devices are w 32 l 2 (from w 48 l 0.5), which
raises their Vsg and their output resistance. The upper devices were not
made longer still, because a w 64 l 3 upper device added so much input
capacitance that the amplify-phase feedback factor fell and settling took
2.64 us at fs_hot. To win back the bandwidth the tail runs 4 uA (eight units)
and the second stage 24 uA, with a 0.66 pF Miller capacitor and a 41 kOhm
nulling resistor. The OTA now gives 80.9 dB at fs_hot and 88.9 dB at tt,
the reset-phase margin is 63 degrees or more and settling 1.57 us or less
at the four locked corners (ota_ac, gain_loop, gain_settle, schematic).
The stretch row of 90 dB at tt is no longer met.

2.5 Trim step halved by the faster tail
---------------------------------------

With the 4 uA tail the pair's gm rose, and the same trim unit moved the
output by only 0.81 mV a step, so the reach fell to about 12 mV on each
side. Twenty samples at tt then gave a pre-trim spread (sigma 3.2 mV) whose
mean plus 3 sigma reached 0.92 of the reach, against 0.75 (trim_range, tt).
The bias generator's IB_DAC output now carries two units (1 uA), which
restores a step of 1.6 mV at tt and a reach of about 25 mV.

2.6 OUT floating in power-down
------------------------------

In power-down OUT floated up to about 1.86 V at fs, 1.98 V and 85 C, held
by the output pfets' leakage, and returned that current through the
comparator's input switches. A 0.5 um nfet now pulls OUT to VSSA while EN
is low. A pfet to VDDA was tried first and tripled the power-down current,
because the wide lvt output nfets then leak with the full supply across
them (supply, ff_hot: 328 nA against 65 nA with the pull-down).

2.7 Reset-phase margin at cold, high-supply crossings
-----------------------------------------------------

With the OTA extracted and the comparator on OUT, the reset-phase phase
margin fell to 54.5 degrees at slow n, fast p, 1.98 V and -20 C, and to 55.3
and 55.9 degrees at ff, 1.98 V, -20 C and at ss_cold (crossings run, and
gain_loop on the extracted OTA). The pair's gm is highest there, and the
reset crossover reached 9 MHz. The Miller capacitor grew from 18 to 18.5 um
square and the nulling resistor was cut from 45 to 38 um, which moves the
zero closer to the second pole. The margin is now 61.4 degrees or more at
the locked corners and 63.4 degrees at ss, 1.98 V, -20 C, kept as the own
row loop_phase_margin_cold_high, while settling at fs_hot grew from 1.62 to
1.68 us (gain_loop, gain_settle, extracted OTA).

2.8 Half-unit cell does not centre the residual
-----------------------------------------------

The trim DAC's fixed half unit into TRIMB was meant to centre the residual
of the five decisions. The cell is on during the search as well as after
it, so it only shifts the trim's range by a quarter step, and the search
still ends on the highest code whose output lies below the comparator's
threshold. The residual is therefore one-sided, up to one step below the
threshold. The column population gives a mean of -0.87 mV after
calibration at tt and a worst of -2.58 mV at fs_hot over 10,000 columns
(doc/population.rst), and the 20 calibrate samples of the CI run of commit
2ab6cf3 a mean of -1.08 mV at tt and a worst of -3.53 mV at fs_hot, against
the 10 mV of offset_after_cal. The logic bench's reference search ends in
the same place. The DAC was left as drawn, because residual and comparator
together stay below 4 mV at every corner. A centred residual needs half a
step added after the search only, for example one more unit that the
controller switches to TRIMA in the sample phase. Note 2.9 supersedes this
note.

2.9 Half unit steered between search and sample
-----------------------------------------------

The half unit now has its own two switches and buffering inverters, like a
bit, and the controller's HALF output drives them through DH. HALF is low
from the edge that enters the search, where RSTPH is already high, to the
end of the search, and high from the sample's first reset on. Every trial
therefore lies half a step below the sample at the same code, the search
still ends on the last code whose trial lies below the comparator's
threshold, and the sample's residual lies within half a step of that
threshold. HALF moves only on edges where the reset switch is closed, or
with BIAS_EN, because a trim change after the switch opens is not stored on
CS and reaches OUT with the noise gain of about five. The logic bench checks
HALF against the schedule and the sample's residual against half a step for
every offset within the reach. The signed output offset of the 20 calibrate
samples of each corner is given in the following table, in mV, with the OTA
and DAC extracted. The first columns come from the CI run of commit c93606a
with the fixed half unit, the middle ones from commit 8e9a659 with the
steered half unit alone, and the last ones from commit a2d63e5, which adds
the sink bias of note 2.10.

=======   ============   =====   =====   ==============   =====   =====   ============   =====   =====
Corner    Fixed: mean    sigma   worst   Steered: mean    sigma   worst   Final: mean    sigma   worst
=======   ============   =====   =====   ==============   =====   =====   ============   =====   =====
tt        -1.08          0.51    -2.05   -0.06            0.56    1.11    0.02           0.46    1.03
ss_cold   -1.22          0.73    -2.43   -0.41            0.64    -2.00   -0.28          0.51    -1.33
ff_hot    -0.72          0.50    -1.46   0.16             0.58    1.26    0.25           0.53    1.03
fs_hot    -1.89          1.18    -3.53   -0.56            1.50    -2.94   0.29           1.58    2.54
=======   ============   =====   =====   ==============   =====   =====   ============   =====   =====

Every mean now lies within a quarter step of zero (0.37 to 0.47 mV over the
corners), held by the own row offset_after_cal_mean. At fs_hot the worst
stays at 2.54 mV, against the 1.5 mV of the stretch row
offset_after_cal_tight, because in 14 of the 20 samples the comparator
decides one of the last two bits against the sign of OUT - VCM, by up to
1.57 mV. The DAC grew from 24,024 to 24,872 um2 with the added devices, and
the controller's flow placed 238 cells (1,877 um2) with 17.49 ns of setup
and 0.103 ns of hold slack.

2.10 Sink bias still settling at the first trial
------------------------------------------------

The trim DAC's NBIAS is pulled to VSSA in power-down and carries the gates
of all the sinks. Fed by four reference units, it was still 39 mV short of
its final 0.564 V at the end of the first trial's reset in an ss_cold sample
(3.45 us after EN rose, extracted DAC), and OUT rose 2.2 mV during that
trial's amplify phase. Measured against the line through the later trials,
the first trial (code 16) read high by 1.57 mV on average over the 20
ss_cold samples (0.46 to 2.67 mV) and 0.74 mV at fs_hot. Bit 4 was then
cleared for offsets just below the threshold, which left those samples up to
2.0 mV low (calibrate, ss_cold, 20 samples, with the steered half unit).
Eight reference units and eight diode units now feed NBIAS. With four units
of each kind added to the same sample's extracted netlist, NBIAS was 2.1 mV
short at that point. Over the 20 samples of the new layout the first trial
reads 0.19 mV high on average at ss_cold (-0.48 to 0.76 mV) and 0.54 mV low
at fs_hot (-1.44 to 0.03 mV). In one fs_hot sample the later trials, each
after a code change, still drifted by about 0.7 mV in their amplify phase
and the first by 0.17 mV. The added units take the pfet array's corner
dummies and a seventh row of the sink array, which grew the DAC to 25,889
um2, and the reference branch draws four more 46 nA units.

2.11 Output pfets leaking in power-down at fs
---------------------------------------------

With OUT pulled to VSSA, the lvt output pfets XM9 and XM10, their gates at
VDDA, still leaked about 155 nA into the pull-down at fast n, slow p, 1.98 V
and 85 C, so the column drew 219.3 nA there against 66.1 nA at ff_hot
(supply, extracted OTA). A regular-Vt pfet (XMCUT, w 80 l 0.35 in 20
fingers) now sits between XM10's drain and OUT, its gate on ENB. An l 0.35
regular pfet leaks a few pA at 1.98 V and 85 C, where an l 0.15 one leaks
over 100 nA. The column now draws 53.4 nA at fs, 1.98 V and 85 C and 18.0 nA
at ff_hot, held by the own row powerdown_current_fs. Near VCM the switch's
source sits a threshold above its grounded gate, so it runs as a cascode and
the gain at low output levels rose. At the four locked corners the extracted
OTA now gives 80.5 to 92.5 dB (from 80.7 to 89.0 dB), settling takes 1.70 us
at fs_hot (from 1.68 us), and the reset-phase margin is 61.1 degrees at
ff_hot (from 61.4) and 61.8 degrees at ss, 1.98 V and -20 C (from 63.4)
(ota_ac, gain_settle, gain_loop). The stretch row of 90 dB at tt is met
again. The drawn OTA grew from 18,508 to 19,729 um2.

2.12 First trial low at ff_hot
------------------------------

In ff_hot sample 8 the first trial, at code 16, read 0.22 mV below VCM, and
the search kept bit 4. The later trials at codes 17, 18, 20 and 24 lie on a
line of 1.87 mV a code that passes 0.43 mV above VCM at code 16, so the first
trial read about 0.65 mV low, and the sample ended at 1.528 mV, 0.91 step
above that trial in place of half a step (calibrate, ff_hot, 20 samples,
signoff run of commit c434693). This misses the stretch row
offset_after_cal_tight (1.5 mV) in that sample alone. The first latch comes
0.8 us after autozero ends, while OUT is still rising 4 to 6 mV/us and the
DAC's sink bias is still settling (note 2.10), and the preamp, slower since
note 3.6, lags it. A longer first trial or an earlier first reset would
recover the margin. Neither is made here, because every binding and own row
is met and the wake-up has 1.4 us to spare against 12 us. Note 3.7
finds the cause in the half unit's move at the edge into the search, and
note 3.10 gives the mend, four reset cycles in bit 4.

2.13 Settling from the real column at fs_hot
--------------------------------------------

gain_settle drives COL from a source through 20 kOhm. In the channel the
column follower can only source current, so when CS moves from VREFC onto
COL at the amplify edge, the line rises by about 150 mV and the 1.5 uA sink
alone pulls it back, while the stage settles. The column_settle testbench
(pixel, line and sink, with the channel at a forced trim code) gives 1.50,
1.57, 1.44 and 1.91 us at code 16 (tt, ss_cold, ff_hot, fs_hot), 0.21 to
0.27 us more than gain_settle at the same code, and 1.997 us at fs_hot at
code 0. READY then follows settling by only 3 ns at fs_hot. The row
column_settling is met, but without margin at fs_hot. A faster OTA at fs_hot
or a stronger sink while AMP rises would restore it; neither was changed. In the signoff run of commit c434693, with the
steered half unit and the comparator of note 3.6, the worst is 1.989 us at
fs_hot, 0.011 us before READY. Notes 1.9 and 2.15 give the settling with
the sink boost and the faster tail.

2.14 Faster tail limited by the reset-phase margin
--------------------------------------------------

A faster amplify-phase loop needs more tail current, and the trim DAC's
current must follow it to hold the step. At fs_hot with IREF at 0.8 uA and
trim code 0, the sample from the real column settled in 2.293 us with the
bias as it was, 2.119 us with IB_OTA1, IB_OTA2 and IB_DAC 1.15 times wider,
1.985 us at 1.3 times and 1.851 us at 1.5 times (column_settle deck, working
tree of branch hx-settle). Every step of the tail cost reset-phase margin,
most at ss_cold and 1.98 V, where the nulling resistor's zero sits lowest.
The following table gives the margins and gains of the trials (gain_loop
and ota_ac, same working tree, widths relative to the units as they were).

======== ======== ======== ================= ========= =============
IB_OTA1  IB_OTA2  IB_DAC   ss_cold, 1.98 V   ff_hot    DC gain fs_hot
======== ======== ======== ================= ========= =============
1        1        1        60.9 deg          60.9 deg  80.5 dB
1.06     1        1.06     55.3 deg          60.2 deg  80.6 dB
1.06     1.06     1.06     56.4 deg          61.3 deg  80.0 dB
1.12     1        1.12     49.4 deg          59.4 deg  80.6 dB
1.12     1.25     1.12     53.0 deg          63.5 deg  78.3 dB
1.25     1        1.25     37.9 deg          57.4 deg  80.8 dB
1.25     1.1      1.25     38.4 deg          59.3 deg  79.8 dB
1.25     1.5      1.25     42.0 deg          64.9 deg  76.0 dB
1.5      1.25     1.5      not run           56.9 deg  78.6 dB
2        1.5      2        not run           48.3 deg  77.4 dB
======== ======== ======== ================= ========= =============

A wider second stage wins back margin but costs DC gain at fs_hot, so no
tail width above 1.06 holds both loop_phase_margin_cold_high (55 degrees)
and ota_dc_gain (78 dB). The OTA's compensation, which would move this limit,
is part of its layout and was not changed.

2.15 Tail 6% faster
-------------------

IB_OTA1 and IB_DAC each use units 1.06 times as wide, so the tail runs
4.24 uA and the DAC's reference 1.06 uA, and the trim step follows the
pair's gm. IB_OTA2 keeps its two units, because the wider second stage
gave only 1.1 degrees more margin at ss_cold and 1.98 V for 1.5 uA of
supply. The following table gives the rows it moves. The figures before
come from the signoff run of commit c434693, except the margin at ss_cold
and 1.98 V, which gain_loop gave on the working tree of branch hx-settle
before the change, and those after come from that working tree.

==================================== ============== ==================
Row or figure                        Before         After
==================================== ============== ==================
loop_phase_margin_cold_high          60.9 deg       55.3 deg
loop_phase_margin, ff_hot            60.9 deg       60.2 deg
ota_dc_gain, fs_hot                  80.5 dB        80.6 dB
gain_settling, fs_hot                1.694 us       1.619 us
active_current, tt, with the boost   40.69 uA       42.12 uA
==================================== ============== ==================

The amplify-phase crossover at fs_hot is 0.774 MHz (gain_loop), and the
trim step 1.658 mV at tt (trim_range, nominal). bias_startup first
compared each output with the ratio of the 1.0 units, so bias_ratio_error
read the 6% of IB_OTA1 and IB_DAC as error (8.4 to 8.7% at the four
corners). It now takes 0.53 and 1.06 times IREF for those two outputs.

2.16 Reset-phase margin at the top of the IREF range
----------------------------------------------------

With IREF at 1.2 uA, the top of the operating range, the gain stage's
reset-phase margin falls to 48.9 degrees at ss_cold and 41.7 degrees at
ss, 1.98 V and -20 C, against the 55 degrees of loop_phase_margin, while
tt, ff_hot and fs_hot keep 58.8 to 65.9 degrees (gain_loop with IREF at
1.2 uA, working tree of commit cbbe3c9). The reset-phase crossover at
ss_cold rises from 8.2 to 11.3 MHz (9.4 to 12.6 MHz at 1.98 V) as every
bias current rises with IREF, closer to the stage's higher poles, whose
cause in the OTA was not isolated here. The design before the tail's 6% (note 2.15) gave 48.8 degrees at
1.98 V, so the tail made an existing shortfall worse. The own row
loop_phase_margin_iref_high (testbench gain_loop_range) holds the case
and stands in signoff/pending. The mend is in the OTA's compensation, a
nulling resistor that tracks the second stage or a smaller tail at high
IREF, and the OTA is drawn, so it was not changed here.

2.17 Reset-phase margin with the reference column on VREFC
----------------------------------------------------------

gain_loop drove VREFC from an ideal 0.70 V through 20 kOhm with 50 fF. In
the channel VREFC comes from the reference pixel's follower, whose gate
floats on the 3.6 fF storage MIM once the row's reset has ended, so the
gate follows the source through its gate-source capacitance and VREFC is
a much softer source. In the reset phase CS then loads X far less, and
with the testbench's VREFC and COL driven as in the channel the
reset-phase margin at code 16 fell to 50.7 degrees at ss_cold (9.9 MHz
crossover), 42.6 degrees at ss, 1.98 V and -20 C (11.4 MHz) and 55.0
degrees at tt, 1.98 V and -20 C, and with IREF at 1.2 uA to 33.5 and 25.9
degrees at ss_cold at 1.62 and 1.98 V (gain_loop and gain_loop_range with
reference_column and column_line, working tree of commit 6fc879b).

The first corrected testbench held each PD node through a noiseless 1 TOhm,
as noise.sp did. ngspice's gmin of 1 pS at each junction divides such a
hold, so PD sat at 0.42 V (0.62 V in the reference pixel), VREFC at 0.10 V
and COL at 2 mV, with both sinks in triode, and the margins read about one
degree lower. The testbenches now set each PD's DC level through a 1e12 H
inductor, which leaves the node floating above a few hertz, and PD sits at
1.250 V.

Above the zero of its Miller branch the nulling resistor holds the OTA's
gain near gm1 Rz, about one at ss and -20 C with the 38 um resistor
(41.8 kOhm at ss_cold) and more at 1.98 V or 1.2 uA, where gm1 is higher.
The reset phase has a feedback factor near one, so with X lightly loaded
its loop gain stayed near 0 dB beyond the zero and crossed over on the
higher poles. The resistor is shortened from 38 to 27 um (27.8 kOhm at tt,
30.0 kOhm at ss_cold), which lowers the reset crossover at ss, 1.98 V and
-20 C from 11.4 to 7.5 MHz. A shorter one costs margin at ff and 85 C.
The following table gives the reset-phase
margin at code 16 over the length (gain_loop and gain_loop_range, working
tree of commit 6fc879b; the 27 um row on the redrawn layout, the others on
the extraction of the 38 um layout with the resistor's length edited).

====== =============== ======= ================ =========== ============= =============
Rz     ss, 1.98 V,     ss_cold tt, 1.98 V,      ff, 1.62 V, ss_cold,      ss, 1.98 V,
       -20 C                   -20 C            85 C        1.2 uA        -20 C, 1.2 uA
====== =============== ======= ================ =========== ============= =============
38 um  42.6 deg        50.7    55.0             63.2        33.5          25.9
34 um  55.5 deg        61.5    62.7             62.8        46.5          37.8
30 um  65.3 deg        67.8    66.4             61.7        59.6          52.6
27 um  68.8 deg        69.4    67.1             60.6        66.0          62.3
24 um  69.7 deg        69.3    66.6             59.2        68.8          67.7
20 um  68.5 deg        67.6    64.7             57.2        68.8          69.3
====== =============== ======= ================ =========== ============= =============

With 27 um the reset-phase margin over the crossings of tt, ss and ff with
1.62 and 1.98 V and -20 and 85 C, each with its own resistors and
capacitors, and at fs_hot is 60.6 degrees or more at trim codes 0, 16 and
31, least at ff, 1.62 V and 85 C, and the amplify phase keeps 96.7 degrees
or more. The redrawn OTA covers 18,203 um2 (19,729 before), DRC, LVS and
extraction clean (signoff run of signoff/ota.toml). The shorter resistor
also speeds the amplify-phase step, as the following table gives at fs_hot
(gain_settle, column_settle and column_settle_range on commit 6fc879b and
on its working tree with the redrawn layout).

======================================== ========== =========
Figure at fs_hot                         38 um      27 um
======================================== ========== =========
gain_settling                            1.619 us   1.559 us
column_settling, worst of codes          1.916 us   1.867 us
settle_margin                            0.284 us   0.333 us
settle_margin_range, 0.8 uA, 5.25 MHz    -0.103 us  -0.062 us
======================================== ========== =========

settle_margin is met at every corner (0.741, 0.687, 0.783 and 0.333 us at
tt, ss_cold, ff_hot and fs_hot). settle_margin_range stays in
signoff/pending, since a shorter resistor gains only about 0.004 us a
micrometre there (-0.051 us at 24 um, -0.039 us at 21 um) and costs
reset-phase margin at ff and 85 C. The own row
loop_phase_margin_tt_cold_high holds tt, 1.98 V and -20 C.

2.18 Readout noise with the reference column on VREFC
-----------------------------------------------------

noise.sp had the same 1 TOhm holds as gain_loop (note 2.17), so its
operating point had the followers off and both sinks in triode, and its
reference pixel held its level on a photodiode junction. With the
reference column of the testbenches and both PD nodes floating, the
active pixel's photodiode gave 0.98 mV of the 1.26 mV at OUT in the
amplify phase at tt, its dark current's shot noise integrated on a
floating node from 1 kHz. In the channel PD floats for about 10 us, over
which that noise is far below one electron, so the testbench leaves the
photodiode out with the pixel's reset noise. The rest is given in the
following table (noise, working tree of commit 6fc879b with the 27 um
nulling resistor).

========= ============= ================= ===========
Corner    Reset phase   Amplify, at input Total
========= ============= ================= ===========
tt        280.0 uV      197.5 uV          342.7 uV
ss_cold   257.9 uV      175.4 uV          311.9 uV
ff_hot    320.9 uV      229.0 uV          394.2 uV
fs_hot    309.0 uV      199.7 uV          367.9 uV
========= ============= ================= ===========

At tt the reference column's sink gives 187 uV of the reset phase's
280 uV and its bench mirror 112 uV, because the follower with a floating
gate no longer holds VREFC against their noise current, and the VREFC
switch gives 99 uV. The stretch row chain_noise (300 uV) is missed at
every corner and stands in signoff/pending. Lower noise needs a quieter
or larger reference-column sink, which lies in the sensor, or a larger
CS, and neither is changed here.

3 Comparator and controller
===========================

3.1 Headroom of the resistor-loaded preamp
------------------------------------------

With the lvt pair's well on its source, the sources sat at 0.46 V at ff_hot,
which left room for a gain of only about 5 across the poly loads. The wells
now sit on VDDA, where body effect lifts the sources to 0.77 V, and a second
nfet stage with its own offset storage brings the gain ahead of the latch to
about 37.

3.2 No model for a short lvt pfet
---------------------------------

ngspice stopped with "could not find a valid modelname" for pfet_01v8_lvt at
0.15 um, a length the kit does not bin. The lvt pfet switches are 0.35 um
long.

3.3 Latch decisions lost to the integrator
------------------------------------------

With trapezoidal integration at 1 ns steps the latch resolved against a
37 mV input, which showed as a false 3.3 mV offset. The comparator benches
use gear integration, and a weaker latch tail (w 1 um, l 0.5 um) slows the
regeneration.

3.4 Latch mismatch
------------------

The first latch (inputs w 2 um, l 0.5 um, cross-coupled devices at
0.15 um, 35 fF second storage) reached 0.84 mV of offset over 20 samples.
Inputs of w 3 um, l 1 um, cross-coupled devices at 0.5 um and 65 fF of
storage bring the sigma to 0.16 to 0.20 mV.

3.5 Cosimulation library name
-----------------------------

vlnggen names its output after the first source ending in .v, so
SystemVerilog sources give a file named .so. The make rule renames it to
build/cosim/hailux_ctrl.so.

3.6 Decisions shifted by the latch's reset at fs_hot
----------------------------------------------------

At fs_hot the search's late decisions were taken 1 to 2 mV off the
comparator's threshold, which no row saw. calibrate now prints, for each of
the five decisions, OUT - VCM at the rise of LATCH and the COMP level that
the controller samples, and the own row decision_error takes the largest
error against the side decided, in trim steps of the search's own trials.
With the comparator as it was, 3 of 20 samples exceeded 0.25 steps at
fs_hot and the worst reached 0.80 (sample 3: the trial at code 15, 1.60 mV
below VCM, was taken for high, and the search ended on code 14 at -3.40 mV
in place of -1.65 mV). The worst offset after calibration was -3.53 mV and
the mean -1.89 mV (calibrate, fs_hot, 20 samples). The other corners gave
worst decision errors of 0.08 steps at tt, 0.24 at ss_cold and none at
ff_hot (calibrate, 20 samples).

A scratch copy of the deck with signoff's settings, and a 0 V source in
series with each storage switch, probed samples 3 and 20 at fs_hot. Leakage
over the 4.8 us from the end of autozero to the last latch was not the
cause: between latches the second storage's switches moved at most 0.38 fC
of difference between xp and xn, the first storage's 0.03 fC. Nor was the
movement of OUT, 5.2 to 6.2 mV/us at bit 4 and 1.1 to 1.2 mV/us at bits 2
to 0, against a preamp that brought 63% of a step to the latch input in
19 ns. The charge went when LATCH fell. The StrongARM's tail and inner
nodes then return from ground to about 1 V through the input pair, whose
channels lift xp and xn, and a2p and a2n hang on 500 kOhm only, so the
storage capacitors followed the kick instead of holding against it. Bit 3's
trial at code 8 (OUT - VCM = -15.1 mV) left xn at 1.29 V, the reset after it
lifted xn to 1.88 V and a2n to 1.99 V, 0.26 V above VDDA, and the lvt pfet
switch xs2n_p carried up to 3 uA and took 4.8 fC from xn within 100 ns,
4.7 fC more than from xp. For bit 0's trial, 1.60 mV below VCM, the latch
then saw xp - xn = +13.9 mV, where the mended comparator sees -59 mV: the
threshold had moved by about 2 mV at the input. A second path acts when a
large decision holds a plate high: an off lvt pfet with 1.62 V on its gate
and well leaks 0.14 nA at 1.27 V, 1.4 nA at 1.35 V and 11 nA at 1.43 V at
fs_hot. On the comparator alone (scratch bench without mismatch), one
decision on an input held for 0.8 us moved the threshold by 3.9 mV for
+-30 mV, 1.6 mV for +-15 mV and 0.67 mV for +-8 mV at fs_hot, and by
0.63 mV at ss_cold and 0.15 mV at tt for +-15 mV.

A MIM capacitor of 54 fF (5 um square) from each of a2p and a2n to VSSA now
holds the plates against the reset, and the second storage's pfet switches
are standard Vt (w 0.42 um, l 0.35 um), which leak under 1 pA in the case
above. The same bench then moves the threshold by 15 uV or less for every
input up to +-30 mV at the four corners. Either change alone falls short
at fs_hot: the standard switches alone leave 0.62 mV for +-30 mV, because
the reset still lifts the plate 0.59 V above VDDA, and the capacitors alone
2.0 mV, through the lvt switch's leakage. In the probe of sample 3 the
plates stay 0.19 V or more below VDDA at every reset, and at most 0.15 fC of
difference is lost at one. The gain to the latch input is unchanged (36 at
fs_hot), and a step now brings 63% to it in 45 ns at fs_hot (43 ns at
ss_cold, 37 ns at tt, 30 ns at ff_hot). At bit 4, where OUT still rises 4 to
6 mV/us, the preamp now lags OUT by about 0.2 mV (0.1 mV before), which is
what remains at ss_cold: sample 13 took its first trial, 0.23 mV above VCM,
for high with 1 um capacitors in the same places and for low with the 5 um
ones. 7 um capacitors held the plates lower still but took 65 ns at
ss_cold, so the smaller ones were kept.

After the change, calibrate (20 samples) gives a worst decision error of
0.11 steps at fs_hot, 0.17 at ss_cold (sample 13 above), 0 at tt and 0.13
at ff_hot, and a worst offset after calibration of -2.86 mV at fs_hot with a
mean of -1.13 mV. That worst sample searched correctly: its trials at codes
15 and 16 lay 2.87 mV below and 0.71 mV above VCM, 1.7 steps apart at the
DAC's major carry. comparator_offset at fs_hot (trim_range, 20 samples)
went from 0.23 to 0.22 steps. The nominal wake-up at full light, which has
no mismatch, now ends on code 15 in place of 14 at tt, ss_cold and fs_hot:
its sample error is 0.15, 0.42, 1.71 and 1.67 mV at tt, ss_cold, ff_hot and
fs_hot, against 1.78, 1.93, 1.71 and 3.55 mV before (wakeup), and
transfer_error_typical fell from 1.78 to 0.16 mV (column_transfer, tt). The
added capacitors and the switches' standard-Vt model shift the mismatch
draws of every device that follows them in the netlist, the latch and the
dark reference column among them, so a sample's latch and reference are not
the same draw before and after. The controller's sequence needs no change.

3.7 First trial stored while the half unit moves
------------------------------------------------

At IREF 0.8 uA and a 5.25 MHz clock, without mismatch, the first trial (code
16) read 1.72 mV below the line through the later four trials at ff_hot and
0.47 mV below it at fs_hot. At ff_hot with 1 uA and 5 MHz it read 0.98 mV
low (calibrate variant decks, --samples 0, working tree of branch hx-trial at
commit e0630eb). The edge that enters the search moves HALF, so the half
unit leaves TRIMA for TRIMB while the reset switch is closed. In the ff_hot
record at 0.8 uA and 5.25 MHz, OUT sat at +1.12 mV in reset before that edge,
within 0.03 mV from 3.0 to 3.3 us, so the bias outputs had settled. After
the edge OUT fell to +0.59 mV by the end of bit 4's reset, 0.39 us later,
and reached its final +0.18 mV only about 0.7 us after the edge. The 0.4 mV
still to come when the switch opened was not stored on CS and reached OUT
with the noise gain of about five. OUT fell from 0.90 to 0.38 mV during the
first amplify phase, where each later trial rose by 0.8 to 1.2 mV.

The error is fixed when the reset switch opens, so a longer amplify phase
does not help. The first trial's distance at ff_hot and fs_hot for each
variant of bit 4 is given in the following table, in mV, at 0.8 uA and
5.25 MHz.

==========================================   ======   ======   ======
Bit 4                                        Cycles   ff_hot   fs_hot
==========================================   ======   ======   ======
2 reset, 2 amplify (as was)                  53       -1.72    -0.47
2 reset, 3 amplify                           54       -1.80    -0.60
2 reset, 4 amplify                           55       -1.76    -0.66
3 reset, 2 amplify                           54       -0.41    -0.50
4 reset, 2 amplify                           55       -0.15    -0.38
2 reset, 2 amplify, HALF at the start reset  53       -0.15    -0.20
==========================================   ======   ======   ======

The last variant moves HALF's fall four cycles earlier, to the edge where
the reset of the start window begins, and leaves the comparator's autozero
ending where it did. It removes the error as well, which shows that the half
unit's move is the cause and not the end of autozero at the same edge. The
settling also slows as IREF falls (-0.98 mV at 1 uA and 5 MHz against
-1.72 mV at 0.8 uA and 5.25 MHz at ff_hot), which agrees with a node that
the unit's own current of about 20 nA recharges when it changes sides.

3.8 Bit 3's trial after the major carry at fs_hot
-------------------------------------------------

With four reset cycles in bit 4 the first trial still read 0.38 mV low at
fs_hot at 0.8 uA and 5.25 MHz. There the search cleared bit 4, so the edge
into bit 3 switched 24 units (bit 4 off, bit 3 on). OUT then fell by
0.17 mV during that trial's amplify phase, while the trials at codes 12, 14
and 15 rose by 0.8 to 0.9 mV. That trial, about 1 mV low, tilts the line
through codes 8, 12, 14 and 15 so that it passes 0.3 mV high at code 16.
One more reset cycle in bit 3 as well brought the first trial to -0.06 mV
(scratch controller, 56 cycles), which the budget of 55 cycles does not
allow. When bit 4 is kept, the edge into bit 3 switches only 8 units and
the trial at code 24 reads high by less, so over mismatch samples that take
both paths the effect partly cancels.

3.9 Sample above half a step at ff_hot
--------------------------------------

At ff_hot with 1 uA and 5 MHz, without mismatch, the sample lay 0.65 steps
above its last trial. With HALF left in TRIMB through the sample (scratch
controller) it lay 0.13 steps above it, so the half unit moves the sample by
0.52 steps and is sized right to within 4%. The other 0.13 steps (0.23 mV)
come from the trials. OUT rose by 0.9 to 1.2 mV from 50 ns after each later
trial's amplify edge to its latch, 0.35 us later, and by 0.23 to 0.28 mV
more in the next 0.19 us, while the sample settles for 2 us. Every trial, and so the search's
threshold, sits that much below the settled level, and the sample's
residual is centred that much high. Longer amplify phases in bits 3 to 0
would cost four cycles, beyond the budget of 55, and the drawn DAC is not
changed, so the shift stays. calibrate prints it as half_shift_steps. On
the fixed draw its mean over the 20 samples is 0.53, 0.57, 0.62 and 0.49
steps at tt, ss_cold, ff_hot and fs_hot (note 3.10), so ff_hot is the
corner where it shows.

3.10 Four reset cycles in bit 4
-------------------------------

Bit 4 now has four reset cycles in place of two, so its trial is stored
0.76 us after the half unit moves at 5.25 MHz. The other bits are
unchanged. A cold wake-up takes 55 cycles from EN, just after an edge, to
READY, 11.58 us at 4.75 MHz. The logic testbench counts them in every
wake-up and fails one above 55. It ran 359 wake-ups with no failure, and the
reset test made 350 checks with no unknown output. The OpenROAD flow placed
256 cells (1,988 um2) with 17.50 ns of setup and 0.110 ns of hold slack and
no routing violation (logic_bench, logic_reset and logic_flow, commit
657ae3e). The calibrate testbench ends its record 58.5 cycles after its
start, 2 cycles after READY as before. Moving HALF's fall to the start
window's reset (note 3.7) would need no added cycle, but it changes the half
unit's schedule, which is kept. On the fixed draw at ff_hot and fs_hot that
variant, with two reset cycles in bit 4, gave the same figures within
0.02 mV: mean offsets of +0.045 and +0.053 mV, worsts of 0.92 and 1.34 mV
and first-trial means of -0.104 and -0.100 mV (scratch controller, commit
7898888 otherwise).

The own row first_trial_mean holds the mean distance over the 20 samples
within 0.2 mV at every corner. The calibrate figures on the fixed draw are
given in the following table (calibrate, 20 samples a corner, commit
657ae3e).

=======   =====   =====   =====   ===========   ==========   ============   ============
Corner    Mean    Sigma   Worst   First trial   Half shift   Mean before    Worst before
=======   =====   =====   =====   ===========   ==========   ============   ============
tt        -0.08   0.60    -1.01   -0.06         0.53         -0.08          1.01
ss_cold   +0.09   0.50    -0.88   -0.09         0.57         +0.09          0.88
ff_hot    +0.05   0.49    +0.92   -0.10         0.62         +0.10          1.53
fs_hot    +0.04   0.66    -1.35   -0.09         0.49         +0.35          1.15
=======   =====   =====   =====   ===========   ==========   ============   ============

The offset (mean, sigma and signed worst) and the first trial's mean
distance are in mV, the half shift's mean in trim steps. The last two
columns are the mean and the worst magnitude from the signoff run of commit
c434693, with two reset cycles in bit 4. Every mean lies within the quarter
step of offset_after_cal_mean, and the worst of every corner within the
1.5 mV of the stretch row offset_after_cal_tight, where ff_hot sample 8
ended at 1.528 mV before. The worst at fs_hot is sample 9, which searched
correctly: its trials at codes 15 and 16 lay 2.34 mV below and 0.18 mV
above VCM, 1.26 steps apart at the DAC's major carry, and the sample ended
on code 15 at -1.35 mV. The largest decision error is 0.13 steps (tt). The
80 runs took 45.6 minutes on three cores of a shared machine, 113 s a run
at tt against about 50 s on a lightly loaded core before (commit c72978c),
and the record is 0.4 us longer.

On a second draw of 20 samples (seed 1, doc/second_draw.rst) the mean
offset is +0.03, +0.03, +0.24 and +0.02 mV at tt, ss_cold, ff_hot and
fs_hot, the worst 1.18 mV (ff_hot), and the first trial's mean -0.200,
-0.198, -0.198 and -0.154 mV, inside the row's 0.2 mV by only 0.1 to 2 uV at
the first three corners. Each sample's distance scatters by 0.37 to 0.46 mV
(one sigma) with the DAC's step errors, so a mean of 20 is uncertain by
about 0.09 mV, and over both draws the distance averages -0.14 mV. Most of
that lean is bit 3's trial (note 3.8), which reads low after the edge that
clears bit 4 and high, by less, after the one that keeps it.

At 0.8 uA and 5.25 MHz the first trial reads 0.15 mV low at ff_hot and
0.38 mV low at fs_hot, where bit 3's trial tilts the line (note 3.8). The
whole-column wake-up at that point (a scratch copy of wakeup with both
parameters set) gives -0.16 mV at ff_hot and -0.40 mV at fs_hot, and 55
cycles from EN to READY at both. The nominal wake-up at tt gives -0.11 mV,
55 cycles, 10.85 us to READY and a sample error of 0.77 mV (wakeup, tt,
commit 0f26b2d).

wakeup_repeat and mode_change hold EN high for 10.95 us in their first
wake-up, timed for 53 cycles. With 55 cycles READY rises at 11.30 us and EN
falls at 11.40 us, so no 200 ns sample window fits between READY and 100 ns
before the fall, and the post script fails (wakeup_repeat, tt, commit
39dc336: READY at 11.305 us). Their EN windows must grow by two cycles.
The controller of this note is superseded by that of note 3.11.

3.11 Half unit moved at the start window's reset
------------------------------------------------

Four reset cycles in bit 4 (note 3.10) left the first trial 0.38 mV low at
fs_hot with 0.8 uA and 5.25 MHz, because bit 3's trial after the DAC's
major carry still tilted the line (note 3.8), and they left no cycle for
the sample, which needed one more (note 1.12). The controller now moves the
half unit into TRIMB at the edge that enters the start window's reset, six
cycles before the first trial's reset switch opens, which note 3.7 showed
removes the first trial's error at no cost in cycles. Bit 4 keeps its two
reset cycles, bit 3 gets three, and the sample eleven amplify cycles, so a
cold wake-up still takes 55 cycles from EN just after an edge. HALF still
moves only on edges that enter a reset phase. The logic testbench follows
the schedule bit by bit and ran 359 wake-ups with no failure, 4,965
residual checks and 55 cycles at the longest, and the reset test found no
unknown output (logic_bench, logic_reset, commit 3d71f45). The whole-column
wake-up at 0.8 uA and 5.25 MHz gives the first trial's distance in the
following table (wakeup_range, commit 3d71f45).

=======   ===========   ======================
Corner    First trial   Excursion after READY
=======   ===========   ======================
tt        -0.085 mV     0.050 mV
ss_cold   -0.109 mV     0.099 mV
ff_hot    -0.028 mV     0.012 mV
fs_hot    -0.011 mV     0.572 mV
=======   ===========   ======================

wakeup_repeat and mode_change now time EN in cycles of the bench clock,
with each wake-up's EN window two cycles longer than before.

4 Benches and measurements
==========================

4.1 Scratch runs differed from the sign-off runs
------------------------------------------------

Early scratch runs of the OTA differed from signoff's by about 2.5 dB of
gain, because signoff runs ngspice with its HSPICE compatibility mode
(ngbehavior hsa) and the scratch runs did not. Scratch runs now use the
same settings, and every recorded figure comes from signoff.

4.2 Pixel leakage taken for unsettled output
--------------------------------------------

The wake-up time was first taken from OUT alone. OUT follows the column's
slow droop from photodiode leakage (about 0.7 mV/us at tt), so it never
stayed within 1 mV of its final value. The measurement now settles the
sample's error against its ideal, OUT - VCM - 4 (VREFC - COL), with VREFC
taken where CS leaves it and COL followed.

4.3 Reference read inside the switch's kick
-------------------------------------------

The reference level was read at the amplify edge, where the VREFC switch's
charge injection moves it by up to 3.5 mV, which showed as a 15 mV sample
error at ff_hot. It is now read 20 ns ahead of the edge.

4.4 Full light varied with the corner
-------------------------------------

A fixed photocurrent gave a full-light swing of 206 mV at ss_cold and 300 mV
at ff_hot, where OUT then left its linear range. The bench photocurrent now
fades out as the column reaches the swing asked for, so full light is the
same 245 mV at every corner.

4.5 Column droop taken for unsettled output
-------------------------------------------

With the light off, the full-light column keeps falling on the photodiode's
dark current, by 0.16 mV/us at tt and 0.70 mV/us at ff_hot, and OUT follows
it four times over. Taken against the value 3 us after the edge, OUT read
2.64 us at ff_hot and 2.55 us at fs_hot in the first column_settle runs,
although the stage had settled long before. The post script now reads the
column's slope over the 0.5 us ahead of the amplify edge, with the light
already off for 0.5 us, and takes OUT less four times that slope from the
edge on. The slope read ahead of the edge agrees within 3% with the one at
the end of the record, and ff_hot reads 1.51 us.

5 Layout
========

5.1 Generator broken by a helper of the same name
-------------------------------------------------

The OTA script's first grid helper was named snap, which replaced Magic's
own snap command, and the kit's MOS generator then stopped with "wrong # args".
The helper is now on_grid.

5.2 Stale cells loaded from an earlier run
------------------------------------------

The OTA script loaded the .mag files that an earlier run had saved in its
working folder, so every new instance was stacked on the old one, which gave
DRC errors everywhere and shorted VDDA to VSSA in LVS. The scripts now save
no .mag file and write only the GDS.

5.3 Metal1 spacing and area at generated devices
------------------------------------------------

In the OTA's upper pair row each cell's guard-ring metal1 stops 50 nm short
of the side it shares with its neighbour (m1.2), so a metal1 strip now
bridges the shared ring side. In the trim DAC a via1 pad moved out of a
contact's metal1 was joined by a jog 0.23 um tall, which left a notch
(856 m1.2 errors), and the jog is now as tall as the pad. The unused gate
contact of a 0.15 um device holds only 0.067 um2 of metal1 (m1.6): the OTA's
switches are drawn without it, and the DAC's is widened to 0.36 um by
0.26 um, because without it the generator shifts the device in its cell.

5.4 Latch-up spacing in the DAC arrays
--------------------------------------

Diffusion in the two l 8 um unit arrays, about 86 um wide, lay 15 um or more
from a tap (Magic LU.2 and LU.3, 74 errors). Tap strips between the rows,
joined to each ring, cleared them.

5.5 Enable switches drawn as lvt
--------------------------------

The OTA's enable switches were first drawn as lvt devices, while the
schematic has nfet_01v8 and pfet_01v8, and LVS reported the device classes.
They are drawn to match.

5.6 DAC array symmetric in order only
-------------------------------------

Each routing channel of the unit array first took the depth its own row
needed, so the rows were unevenly spaced and the bits' centroids coincided
in placement order but not in position. Every channel of a group now has the
depth of the busiest one, which grew the DAC from 18.7k to 24.0k um2.

6 Start-up, reference and sequencing
====================================

6.1 Start-up judged at the generator
------------------------------------

bias_startup judged the generator's own outputs, which settle as soon as its
diode does, into bench diodes much smaller than the blocks' inputs, and read
0.31 us. The testbench now carries the real gain stage, comparator and
column sink, and each bias port also drives a one-unit bench copy of the
block's input device, whose current is judged within 1% of its final value.
It read 1.36 us at ss_cold with the first-cut OTA.

6.2 Slow IB2 after the OTA's second stage grew
----------------------------------------------

With the 24 uA second stage (note 2.4) the output mirror's gates put several
pF on IB2, and 1 uA took 2.25 us to settle them at ss_cold, against the 2 us
row. Six extra mirror units in the generator pulled the shared reference
node and did no better (2.24 us). The generator now has a start-up kick: for
about 0.3 us after EN rises (450 kOhm and 1 pF) a long nfet (w 0.5, l 16)
sinks a few uA more from IB2, and the mirror alone makes the last approach.
The worst corner is now 1.34 us at fs_hot (bias_startup).

6.3 Reference droop during the search
-------------------------------------

At ff_hot the dark reference column drooped 0.78 mV/us during the SAR, about
1.25 mV at OUT per comparison. The cause was junction leakage on the dark
pixel's storage node: 6.4 pA from the photodiode junction and 2.0 pA from
the reset device's source, while the 63 idle pixels on the line added under
1%. The dark reference pixel of the testbenches now stores its reset level
on a MIM capacitor (1.3 um square, which matches the photodiode pixel's
reset level within 1 mV at tt and ss_cold) in place of the junction, and the
droop fell to 0.19 mV/us (calibrate, ff_hot). calibrate now takes VREFC from
this column, so the offset row holds what the droop leaves in the sample.

6.4 Cold and warm wake-ups ending on different codes
----------------------------------------------------

A cold wake-up ended on trim code 15 and one that followed another wake-up
on code 14, 1.96 mV apart at tt (column_transfer). OUT at the last decision
agreed within 1 uV, but the comparator decided differently, because in the
open-loop start window OUT sits at a rail and two cycles of autozero did not
erase what the preamp had seen. AZ is now high from the rise of BIAS_EN to
the end of the autozero step. Two wake-ups now agree within 10 uV at tt and
ss_cold, 3 uV at ff_hot and 57 uV at fs_hot (wakeup_repeat). A third
synchroniser flop alone did not change the codes.

6.5 Pixel reset against the phase of EN
---------------------------------------

With RST at a fixed bench time, an EN just after a clock edge moved BIAS_EN
by 0.2 us against RST. The row reset is now timed from BIAS_EN as the
channel's row driver would see it (0.35 us after it, 1.3 us long), and its
lead is 0.355 us at both EN phases (wakeup, wakeup_late).

6.6 Start-up kick that could stay on
------------------------------------

The kick of note 6.2 lasted a fixed resistor-capacitor time, which is short
at ss, 1.62 V and -20 C with low resistors and capacitors, and there
bias_startup read 1.87 us (crossings run of commit 31cc39f). The DAC's IBU,
which had no kick, took 1.43 to 1.51 us at every corner. Ending the kick on
IB2's level would not do, because IB2 settles 1.0 V below VDDA at ss_cold
and 1.6 V at ff_hot. IB_OTA2 and IB_DAC now each have a kick that ends when
a replica of the block's input diode, its gate on the output, sources more
than one 0.5 uA reference unit, and the timer stays as a backstop. In every
locked corner and crossing both replicas tripped before the timer ended.
Three failures were met on the way.

- Without a latch, the OTA's second stage pulled IB2 back up by about 10 mV
  as it turned on at fs_hot, and the kick started again and drove the
  second stage's current 20% past its final value. The trip now latches
  until power-down.
- The lvt replicas leaked 9 nA into the clamps on their sense nodes in
  power-down at fs, 1.98 V and 85 C. They now draw from a node that is
  opened in power-down.
- With each reference unit switched off at its source, the floating source
  node charged for microseconds after the trip, and NDIO, and IB_CMP with
  it, drifted by 11 uV during the search. The switch now sits at the
  drain, and IB_CMP stays within 0.1 uV of the old generator's.

bias_startup now reads 0.94 to 1.09 us at the locked corners, 1.09 us at
worst over the crossings (doc/crossings.rst) and 0.82 to 1.31 us with IREF
20% low or high at the locked corners. The comparators trip late where the
kicks are strongest, so IB_OTA2 and IB_DAC briefly run past their final
currents, by up to 3.7 and 4.5 times at 1.98 V and -20 C, inside the start
window. The own row bias_ratio_error holds each output's final current
against IREF times its ratio. The mirror alone stays within 4.6% at every
corner and 5.0% with IREF 20% low, while a kick held on gave 1054% at
ss_cold and 1716% at ff_hot, where bias_startup still read 0.87 us.

6.7 Last decision at tt differing between wake-ups
--------------------------------------------------

With the new generator, mode_change_error read 1.63 mV and wakeup_repeat
1.62 mV at tt, against 1 mV, while both read 0.01 mV or less before. The
wake-ups ended on codes 14 and 15, one step apart. At the last latch OUT lay
0.020 mV below VCM in every wake-up, equal within 0.1 uV, but the latch
inputs of the comparator differed by 0.23 mV (about 5 uV at its input)
between the first wake-up and the second. They differed by as much with the
old generator. The first trial's OUT differs between a wake-up from a long
power-down and one that follows another wake-up (1.98 against 1.67 mV), and
the comparator's floating storage keeps a trace of it through the search.
At tt the last trial lies within a few uV of the comparator's threshold. The
old generator left every wake-up on one side of it by about 3 uV at OUT,
and with the new one the codes alternate (14, 15, 14, 15 in wakeup_repeat).
With the comparator of note 3.6, which holds its second storage against the
latch's reset, and the steered half unit of note 2.9, both rows are met at
every corner (wakeup_repeat 0.0096 mV and mode_change_error 0.0012 mV at tt,
signoff run of commit c434693), so neither stands in signoff/pending.

6.8 Start-up replicas tripped by the kick alone
-----------------------------------------------

With IREF arriving 0.4 us after EN, both replicas of note 6.6 latched on the
kick alone, SENSE2 0.156 us and SENSE6 0.132 us after EN at ss_cold with
0.4 nA flowing in IREF, and both kicks ended before the reference arrived.
A replica compares the block's diode current against a reference unit, which
carries nothing until IREF flows, while the kick has already pulled IB_OTA2
and IB_DAC down to where the blocks' diodes carry the kick's current. The
replicas latch at the same time whether IREF is on time or late, 0.066 to
0.156 us after EN at the four corners, with at most 1.2 nA in IREF when it
is late.

The testbench bias_startup_late delays IREF by 0.4 us after EN and prints
the trips, the reference current at each, the end of the timer and the
start-up from EN and from IREF's arrival. No row reads it, and it runs with
`signoff sim signoff/hailux.toml bias_startup_late --corner ss_cold`. Its
start-up times, with the deck's iref_delay set to 0, 0.2 and 0.4 us, are
given in the following table in us (schematic generator with the extracted
OTA and trim DAC, circuits of commit e0630eb).

=======   =======   ============   ============   ==========================
Corner    On time   0.2 us late    0.4 us late    0.4 us late, from IREF
=======   =======   ============   ============   ==========================
tt        1.142                    1.740          1.271
ss_cold   1.112     1.346          1.607          1.134
ff_hot    1.162     1.529          1.888          1.423
fs_hot    1.372     1.684          2.004          1.540
=======   =======   ============   ============   ==========================

The deck has no reference current before EN, so on time it reads 0.11 us
more at ss_cold than bias_startup (0.998 us), whose bench mirror charges the
IREF node while the input is open.

Two circuits that let a replica trip only once the reference carries
current were tried at ss_cold and not kept. In the first, a pfet with its
gate on PDIO sat in series with each replica. It left SENSE2 untripped,
because the few mV across it took the replica's 10% margin over the
reference unit. In the second, a copy of the PMOS unit on PDIO charged a
node that is clamped in power-down and switched the replicas' supply on
once the reference flowed. In both the kicks ran until the timer ended them,
about 0.32 us after EN, and start-up grew. bias_startup with IREF on time
read 1.270 and 1.276 us against 0.998 us, and bias_startup_late read 1.422
and 1.750 us against 1.607 us. The kick's longer overshoot is the likely
cause, and it was not measured.

The circuit is kept. The timer ends both kicks 0.18 to 0.35 us after EN
whether or not a replica has tripped, so no kick stays on, and the final
currents with IREF 0.4 us late equal those with IREF on time (ratio_error_pct
0.93 to 4.51% over the corners in both). A late IREF costs start-up time
only. From its arrival the outputs need 0.02 to 0.26 us more than on time,
and at fs_hot IREF 0.4 us late gives 2.004 us from EN, just over the 2 us of
the row bias_startup. IREF must therefore flow within 0.2 us of the rise of
EN, which the datasheet states.

7 Model
=======

7.1 Loop fitted over too wide a band
------------------------------------

The model's two-pole loop with the nulling resistor's zero was first fitted
to the amplify phase's measured loop gain from a twentieth of the crossover
to twenty times it. The loop departs from that form above about 5 MHz, where
the OTA's own gain has a notch near 6 MHz, so the fit left 1.4 dB and 16
degrees rms error and placed the zero at 2.1 MHz and the second pole at
3.6 MHz, which slowed the model's step. The model read 15.6% off the
transistor step at tt (doc/model_attempts/01_fit_band_20.txt). The fit now
runs from a third of the crossover to three times it, where it leaves
0.04 dB and 0.4 degrees, and tt reads 8.1%. The band was changed after the
comparison with the step was seen, so the first attempt's printout is kept.

7.2 Phase loop of the model's deck repeated one phase
-----------------------------------------------------

The deck's loop over the two phases compared a string variable with
`if $phase = reset`, which ngspice evaluates as false with only a warning
("vector ... not available"), so the reset phase's AC run repeated the
amplify phase. The loop now uses numeric indices, and the bench fails on any
"not available" line in its log.

7.3 Model reloads between the phases
------------------------------------

`alterparam` followed by `reset` reloaded the kit's models for each phase,
about 19 of the deck's 24 s. The phases are now switched by altering the
phase sources, and the deck takes about 10 s.

7.4 Second-stage slewing is outside the model
---------------------------------------------

The model's slew rate is the tail current over the Miller capacitor. The
second stage's own limit, 24 uA over the load on OUT, is about 20 V/us with
the next stage's 1 pF and is left out. With 15 pF more on OUT (the planted
fault tests/faults/out_route_load_unit.patch) the transistor step at tt took
1.82 us and the model gave 0.83 us, 54.6% off. The model holds only while
the second stage slews well above the first.
