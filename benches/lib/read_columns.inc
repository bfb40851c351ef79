* ============================================================================
* read_columns.inc  Active and reference columns after the row's reset
* ============================================================================
* The including deck supplies VDDA, VBENCH, EN and the sink bias IBCOL, and
* takes COL and VREFC.

.include $ROOT/benches/lib/column_line.inc
.include $ROOT/benches/lib/reference_column.inc

* RST is low and SEL high, so each pixel's PD floats on its own capacitance,
* the photodiode junction or the reference pixel's storage MIM, and the
* follower's gate is bootstrapped as in the channel. An inductor sets each
* PD's DC level and leaves it floating above a few hertz. A 1 TOhm hold
* does not, because ngspice's gmin of 1 pS at each junction divides it and
* PD settles near 0.42 V.
VSEL    SEL     0       {vdd}
VROW    RST     0       0
VPD     PD_SRC  0       dc 1.25 ac 0
LPD     PD_SRC  PD      1e12
LPDR    PD_SRC  PDR     1e12

XPIX    VDDA 0 VDDA RST SEL PD PIXTOP                            pixel3t
XPD     0 PD sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XLINE   PIXTOP COL VDDA 0                                        column_line
XLOAD   COL IBCOL EN 0                                           column_load
XREF    VREFC VBENCH RST SEL VBENCH VBENCH PDR                   reference_column
