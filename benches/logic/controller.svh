// ============================================================================
// controller.svh  Controller instance and 5 MHz clock of the testbenches
// ============================================================================

    localparam real PERIOD = 200.0;

    logic       CLK = 1'b0;
    logic       RST_N, EN, COMP;
    logic       BIAS_EN, RSTPH, AMP, CAL, AZ, LATCH, HALF, READY, TRIM_LIMIT;
    logic [4:0] TRIM;

    hailux_ctrl dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;
