* ============================================================================
* column_line.inc  1 mm column line with its unselected pixels
* ============================================================================

* ----------------------------------------------------------------------------
* Idle pixels, nine to a group
* ----------------------------------------------------------------------------
* Unselected pixels of the column, with RST and SEL low. Each photodiode is a
* 2 um square n+ to p-well junction.

.subckt idle_pixels VDDA VSSA COL
XP1 VDDA VSSA VDDA VSSA VSSA PD1 COL pixel3t
XP2 VDDA VSSA VDDA VSSA VSSA PD2 COL pixel3t
XP3 VDDA VSSA VDDA VSSA VSSA PD3 COL pixel3t
XP4 VDDA VSSA VDDA VSSA VSSA PD4 COL pixel3t
XP5 VDDA VSSA VDDA VSSA VSSA PD5 COL pixel3t
XP6 VDDA VSSA VDDA VSSA VSSA PD6 COL pixel3t
XP7 VDDA VSSA VDDA VSSA VSSA PD7 COL pixel3t
XP8 VDDA VSSA VDDA VSSA VSSA PD8 COL pixel3t
XP9 VDDA VSSA VDDA VSSA VSSA PD9 COL pixel3t
XD1 VSSA PD1 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD2 VSSA PD2 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD3 VSSA PD3 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD4 VSSA PD4 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD5 VSSA PD5 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD6 VSSA PD6 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD7 VSSA PD7 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD8 VSSA PD8 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
XD9 VSSA PD9 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
.ends idle_pixels

* ----------------------------------------------------------------------------
* Column line, 1 mm of metal 2
* ----------------------------------------------------------------------------
* Six sections of 167 Ohm and 8.3 fF, about 1 kOhm and 50 fF in all, with
* 63 unselected pixels along it. TOP takes the selected pixel, FOOT the sink
* and the channel.

.subckt column_line TOP FOOT VDDA VSSA
R1  TOP C1 167
R2  C1  C2 167
R3  C2  C3 167
R4  C3  C4 167
R5  C4  C5 167
R6  C5  FOOT 167
CW0 TOP  VSSA 4.2f   $ wire load estimate
CW1 C1   VSSA 8.3f   $ wire load estimate
CW2 C2   VSSA 8.3f   $ wire load estimate
CW3 C3   VSSA 8.3f   $ wire load estimate
CW4 C4   VSSA 8.3f   $ wire load estimate
CW5 C5   VSSA 8.3f   $ wire load estimate
CW6 FOOT VSSA 4.2f   $ wire load estimate
XI0 VDDA VSSA TOP  idle_pixels
XI1 VDDA VSSA C1   idle_pixels
XI2 VDDA VSSA C2   idle_pixels
XI3 VDDA VSSA C3   idle_pixels
XI4 VDDA VSSA C4   idle_pixels
XI5 VDDA VSSA C5   idle_pixels
XI6 VDDA VSSA FOOT idle_pixels
.ends column_line
