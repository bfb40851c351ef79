* ============================================================================
* column_rig.inc  Whole column and dark reference column
* ============================================================================
* The including deck drives en_s and sel_s and the photodiode node pd, and
* sets the run's timing. The row reset follows BIAS_EN through row_driver.

.include $ROOT/benches/lib/channel_rig.inc

* ----------------------------------------------------------------------------
* Select line
* ----------------------------------------------------------------------------
RSEL   sel_s  sel 1k
CSEL   sel    0  20f                                    $ wire load estimate

* ----------------------------------------------------------------------------
* Active pixel and column
* ----------------------------------------------------------------------------
XPIX   vdda 0 vrst rst sel pd pixtop pixel3t
XPD    0 pd sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XLINE  pixtop col vdda 0 column_line

* ----------------------------------------------------------------------------
* Dark reference column
* ----------------------------------------------------------------------------
XREF   vrefc vrst rst sel bias_en vbench pdr reference_column
