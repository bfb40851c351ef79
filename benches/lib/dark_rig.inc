* ============================================================================
* dark_rig.inc  Channel and controller on a dark column, no active pixel
* ============================================================================
* The including deck drives en_s and sets the run's timing.

.include $ROOT/benches/lib/channel_rig.inc

* ----------------------------------------------------------------------------
* Dark reference column
* ----------------------------------------------------------------------------
* VREFC comes from the reference column with its flushed reset, so it has
* its own level at each corner and droops during the search as in the
* channel.
VSEL   sel    0  pwl(0 0 0.3u 0 0.305u {vdd})
XREF   vrefc vrst rst sel bias_en vbench reference_column_short

* ----------------------------------------------------------------------------
* Active column
* ----------------------------------------------------------------------------
* The active pixel is left out to keep the mismatch run short. COL follows
* VREFC through a follower's 20 kOhm and the line's 50 fF, so the sample is
* a dark pixel read near VCM, where the search left the offset.
ECOL   col_s  0  vrefc 0 1
RCOL   col_s  col  20k
CCOL   col    0    50f                                  $ wire load estimate
