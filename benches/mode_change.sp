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
* A clean wake-up first, then three that EN cuts short for one cycle: in the
* start window during the row reset (74.5 cycles, 14.9 us at 5 MHz), in the
* SAR at bit 2 (168 cycles) and in the sample's amplify phase before READY
* (282.5 cycles). Each rise after a cut is followed by a complete wake-up.
VEN    en_s   0  pwl(0 0
+                    {2.25/fclk} 0    {2.25/fclk + 2n} {dvdd}    {59/fclk} {dvdd}     {59/fclk + 2n} 0
+                    {66.75/fclk} 0   {66.75/fclk + 2n} {dvdd}   {74.5/fclk} {dvdd}   {74.5/fclk + 2n} 0
+                    {75.5/fclk} 0    {75.5/fclk + 2n} {dvdd}    {133/fclk} {dvdd}    {133/fclk + 2n} 0
+                    {140.75/fclk} 0  {140.75/fclk + 2n} {dvdd}  {168/fclk} {dvdd}    {168/fclk + 2n} 0
+                    {169/fclk} 0     {169/fclk + 2n} {dvdd}     {226/fclk} {dvdd}    {226/fclk + 2n} 0
+                    {233.75/fclk} 0  {233.75/fclk + 2n} {dvdd}  {282.5/fclk} {dvdd}  {282.5/fclk + 2n} 0
+                    {283.5/fclk} 0   {283.5/fclk + 2n} {dvdd})

* Record to 3 cycles after the last READY
.csparam record_end = {340.5/fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(en) v(bias_en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4)
tran 5n $&record_end 0 5n
wrdata mode.txt v(en) v(bias_en) v(ready) v(amp) v(out) v(vcm) v(vrefc) v(col) v(d0) v(d1) v(d2) v(d3) v(d4)
.endc

.end
