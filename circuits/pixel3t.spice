* ============================================================================
* pixel3t.spice  Three-transistor pixel with select switch
* ============================================================================

.subckt pixel3t VDDA VSSA VRST RST SEL PD COL

* Reset and follower
* The reset drain VRST is its own row line so that every reset can start
* with a flush. VRST is held low for the first part of the RST pulse, which
* empties PD, so the soft reset that follows always starts from the same
* level, whatever the last frame left.
XMRST VRST RST PD   VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ small, to keep PD capacitance and feedthrough low
XMSF  VDDA PD  SRC  VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide, so weak inversion at 1.5 uA keeps the column high

* Row select
XMSEL SRC  SEL COL  VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum length for a small drop at 1.5 uA

.ends pixel3t
