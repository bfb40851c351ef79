* ============================================================================
* bench_sources.inc  Bench reference current, VCM and next-stage load
* ============================================================================

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* The ideal source feeds only the bench's own diode, on the bench's own
* supply. The IP sees the drain of a long-channel mirror device through
* 10 kOhm. A deck that sets iref after its includes moves the reference
* within the channel's range of 0.8 to 1.2 uA. signoff's --at puts its value
* ahead of the deck, where the default below overrides it, so each variant
* is a deck of its own.

.param iref = 1u

.subckt bench_iref IREF VBENCH
IREFIDEAL  DIODE  0  {iref}
XMDIODE  DIODE DIODE VBENCH VBENCH  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOUT    DRAIN DIODE VBENCH VBENCH  sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
RSOURCE  DRAIN IREF  10k
.ends bench_iref

* The reference column's sink takes 0.5 uA from its own bench mirror.

.subckt bench_iref_half OUT VBENCH
IHALF  DIODE 0 0.5u
XMD    DIODE DIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO    OUT   DIODE VBENCH VBENCH sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_iref_half

* ----------------------------------------------------------------------------
* Common-mode reference
* ----------------------------------------------------------------------------
* A reference buffer's 1 kOhm output with its 10 pF decoupling.

.subckt bench_vcm VCM
VVCM     SOURCE 0 0.30
RVCM     SOURCE VCM 1k
CVCM     VCM 0 10p
.ends bench_vcm

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* The following stage's 1 pF sampling capacitor behind its transmission
* gate, held closed, so OUT carries it in every phase.

.subckt bench_next_stage IN VDD
XMN   IN  VDD  SAMPLE  0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP   IN  0    SAMPLE  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS   SAMPLE 0  sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends bench_next_stage
