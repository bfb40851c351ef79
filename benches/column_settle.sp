column_settle: full-light sample settling from the real column at three trim codes
* ============================================================================
* column_settle.sp  Gain-stage settling driven by the real column
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/settle_rig.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(amp) v(col) v(vrefc) v(vcm)
let clock_mhz = clock / 1e6
print clock_mhz

* code 16, mid-range
tran 5n $&record_end 0 5n
wrdata column_settle_16.txt v(out) v(amp) v(col) v(vrefc) v(vcm)

* code 0
alter VD4 dc = 0
tran 5n $&record_end 0 5n
wrdata column_settle_0.txt v(out) v(amp) v(col) v(vrefc) v(vcm)

* code 31
alter VD4 dc = $&high
alter VD3 dc = $&high
alter VD2 dc = $&high
alter VD1 dc = $&high
alter VD0 dc = $&high
tran 5n $&record_end 0 5n
wrdata column_settle_31.txt v(out) v(amp) v(col) v(vrefc) v(vcm)
.endc

.end
