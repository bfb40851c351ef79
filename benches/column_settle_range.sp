column_settle_range: sample settling from the real column at 0.8 uA and 5.25 MHz, full light and dark
* ============================================================================
* column_settle_range.sp  Column settling at the range's slowest point
* ============================================================================

.include $ROOT/circuits/gain_stage.spice
.include $ROOT/circuits/hailux_channel.spice
.include $ROOT/benches/lib/settle_rig.inc

* Lowest reference and fastest clock of the operating range together
.param iref = 0.8u
.param fclk = 5.25e6

* Code 0 alone, the slowest of codes 16, 0 and 31 in every column_settle
* run at fs_hot, at full light and dark.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(amp) v(col) v(vrefc) v(vcm)
let clock_mhz = clock / 1e6
print clock_mhz
alter VD4 dc = 0

* full light
tran 5n $&record_end 0 5n
wrdata column_settle_0.txt v(out) v(amp) v(col) v(vrefc) v(vcm)

* dark
alter VLIT dc = 0
tran 5n $&record_end 0 5n
wrdata column_settle_dark_0.txt v(out) v(amp) v(col) v(vrefc) v(vcm)
.endc

.end
