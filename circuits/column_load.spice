* ============================================================================
* column_load.spice  Gate-switched weak-inversion column current sink
* ============================================================================

.subckt column_load COL IBN EN VSSA

* Input diode, two units
* Every unit is w 5 l 1 at 0.25 uA, in weak inversion, and the sink
* repeats the same unit so the x3 ratio holds.
XMD1 IBN  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 IBN  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Column sink, six units for 1.5 uA
XMS1 COL  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2 COL  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS3 COL  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS4 COL  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS5 COL  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS6 COL  GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Power-down
* The block has no supply, so EN has no complement here. XMPASS closes the
* diode while EN is high, and XMPULL ties GATE to EN whenever IBN is high.
* bias_gen holds IBN at VDDA in power-down, so GATE goes to VSSA. In operation
* GATE equals IBN and XMPULL sits at zero gate-source voltage.
XMPASS IBN  EN  GATE VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL GATE IBN EN   VSSA sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, to keep its leakage into GATE negligible when off

.ends column_load
