# ============================================================================
# hailux_ctrl.sdc  Timing constraints of the controller
# ============================================================================

current_design hailux_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 200.0 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {RST_N EN COMP}]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator input
# ----------------------------------------------------------------------------
# COMP is read only at a bit's decision edge, one cycle after LATCH rises.
# The comparator is given 150 ns of that cycle to decide. Its hold latch
# changes COMP only after LATCH rises and keeps it until the next decision,
# so COMP never moves within 2 ns of the edge that launched LATCH.
set_input_delay -clock clk -max 150.0 [get_ports COMP]
set_input_delay -clock clk -min 2.0   [get_ports COMP]

# ----------------------------------------------------------------------------
# Analog control outputs
# ----------------------------------------------------------------------------
# The switch drivers and the trim DAC are not clocked. Every output must be
# settled 20 ns after its edge so that a phase starts on time.
set_output_delay -clock clk -max 180.0 [all_outputs]
set_output_delay -clock clk -min 0.0   [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous clears
# ----------------------------------------------------------------------------
# EN and RST_N reach only the flip-flops' asynchronous clears, so both paths
# are false. Their fall clears every flip-flop without a clock, through clear
# arcs that the timer does not follow. Their release is asynchronous to CLK.
# Until en_sync rises, every flip-flop but en_meta keeps its cleared value on
# the first edges after the release, and en_sync absorbs a metastable en_meta.
set_false_path -from [get_ports {EN RST_N}]
