.. ============================================================================
.. second_draw.rst  Calibration on a second mismatch draw
.. ============================================================================

============================
Calibration on a second draw
============================

The calibrate testbench was run on a second draw of 20 mismatch samples a
corner (seed 1), with the OTA and the DAC extracted, on commit 18980cf
(``signoff sim signoff/hailux.toml calibrate --corner tt,ss_cold,ff_hot,fs_hot
--samples 20 --seed 1``, run folder build/second_draw). doc/second_draw.py
wrote this record from the run's spec folder. The calibrated offset of each
corner is given in the following table, with the mean distance of the first
trial from the line through the later four. The worst is the sample of the
largest magnitude, with its sign.

=======   =========   ==========   ==========   ================
Corner    Mean (mV)   Sigma (mV)   Worst (mV)   First trial (mV)
=======   =========   ==========   ==========   ================
tt        +0.084      0.466        +0.972       -0.158
ss_cold   +0.131      0.513        +1.017       -0.204
ff_hot    +0.250      0.511        +1.073       -0.122
fs_hot    +0.333      0.615        +1.240       -0.127
=======   =========   ==========   ==========   ================

The mean of the calibrated offset (row offset_after_cal_mean) lies within
-0.37 to +0.37 mV at every corner. The mean first trial (row first_trial_mean)
misses -0.20 to +0.20 mV at ss_cold (-0.204 mV).
