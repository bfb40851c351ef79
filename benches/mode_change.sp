mode_change: EN dropped in the start window, the SAR and the sample
* ============================================================================
* mode_change.sp  Wake-ups after EN falls in each phase of the sequence
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/bench_sources.inc
.include $ROOT/benches/lib/reference_column.inc
.include $ROOT/benches/hailux_ctrl_cosim.inc
.include $ROOT/benches/lib/row_driver.inc
.include $ROOT/benches/lib/dark_rig.inc

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* A clean wake-up first, then three that EN cuts short for 0.2 us: in the
* start window during the row reset (14.5 us), in the SAR at bit 2
* (32.6 us) and in the sample's amplify phase before READY (54.8 us). Each
* rise after a cut is followed by a complete wake-up.
VEN    en_s   0  pwl(0 0
+                    0.45u 0  0.452u {dvdd}  11.4u {dvdd}  11.402u 0
+                    12.95u 0 12.952u {dvdd} 14.5u {dvdd}  14.502u 0
+                    14.7u 0  14.702u {dvdd} 25.8u {dvdd}  25.802u 0
+                    27.35u 0 27.352u {dvdd} 32.6u {dvdd}  32.602u 0
+                    32.8u 0  32.802u {dvdd} 43.8u {dvdd}  43.802u 0
+                    45.35u 0 45.352u {dvdd} 54.8u {dvdd}  54.802u 0
+                    55.0u 0  55.002u {dvdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(bias_en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4)
tran 5n 66u 0 5n
wrdata mode.txt v(en) v(bias_en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4)
.endc

.end
