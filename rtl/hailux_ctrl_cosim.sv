// ============================================================================
// hailux_ctrl_cosim.sv  Vector wrapper of hailux_ctrl for d_cosim
// ============================================================================

// The d_cosim shim built by vlnggen takes the ports in the order Verilator
// lists them, so the wrapper has one input and one output vector. The shim
// maps the first node of each d_cosim port list to the vector's MSB.
//
// Bit order of the vectors:
//
//   bit   in       out
//   13             BIAS_EN
//   12             RSTPH
//   11             AMP
//   10             CAL
//    9             AZ
//    8             LATCH
//    7             TRIM[4]
//    6             TRIM[3]
//    5             TRIM[2]
//    4             TRIM[1]
//    3    COMP     TRIM[0]
//    2    EN       HALF
//    1    RST_N    READY
//    0    CLK      TRIM_LIMIT

module hailux_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [13:0] out
);

    logic       bias_en, rstph, amp, cal, az, latch, half, ready, trim_limit;
    logic [4:0] trim;

    hailux_ctrl core (
        .CLK        (in[0]),
        .RST_N      (in[1]),
        .EN         (in[2]),
        .COMP       (in[3]),
        .BIAS_EN    (bias_en),
        .RSTPH      (rstph),
        .AMP        (amp),
        .CAL        (cal),
        .AZ         (az),
        .LATCH      (latch),
        .TRIM       (trim),
        .HALF       (half),
        .READY      (ready),
        .TRIM_LIMIT (trim_limit)
    );

    assign out = {bias_en, rstph, amp, cal, az, latch, trim, half, ready, trim_limit};

endmodule
