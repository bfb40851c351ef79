* ============================================================================
* reference_column.inc  Dark reference column that drives VREFC
* ============================================================================

* The dark pixel stores its reset level on a MIM capacitor in place of the
* n+ to p-well junction. It sees no light, and the junction's dark current
* drooped VREFC by 0.78 mV/us at ff_hot, which the SAR read as offset. The
* 1.3 um square (about 3.6 fF) gives the reset level of a photodiode pixel
* within 1 mV at tt and ss_cold. The sink takes 0.5 uA from its own bench
* mirror and follows BIAS_EN. STORE is the storage node, which a small-signal
* testbench holds at its reset level once the row's reset has ended.

.subckt reference_column VREFC VRST RST SEL BIAS_EN VBENCH STORE
XPIXR  VBENCH 0 VRST RST SEL STORE REFTOP pixel3t
XCPDR  STORE 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XLINER REFTOP VREFC VBENCH 0 column_line
XIREFR IBREF VBENCH bench_iref_half
XLOADR VREFC IBREF BIAS_EN 0 column_load
.ends reference_column

* Short form for the mismatch and mode-change runs. The line is one section
* of 1 kOhm with its 50 fF of wire and about 60 fF of unselected pixels'
* junctions. The 63 idle pixels added under 1% to the droop at ff_hot and
* half again to the run time.

.subckt reference_column_short VREFC VRST RST SEL BIAS_EN VBENCH
XPIXR  VBENCH 0 VRST RST SEL PDR REFTOP pixel3t
XCPDR  PDR 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
RLINE  REFTOP VREFC 1k
CLINE  VREFC 0 110f                                     $ wire load estimate
XIREFR IBREF VBENCH bench_iref_half
XLOADR VREFC IBREF BIAS_EN 0 column_load
.ends reference_column_short
