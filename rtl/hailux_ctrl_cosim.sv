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
//   12             BIAS_EN
//   11             RSTPH
//   10             AMP
//    9             CAL
//    8             AZ
//    7             LATCH
//    6             TRIM[4]
//    5             TRIM[3]
//    4             TRIM[2]
//    3    COMP     TRIM[1]
//    2    EN       TRIM[0]
//    1    RST_N    READY
//    0    CLK      TRIM_LIMIT

module hailux_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [12:0] out
);

    logic       bias_en, rstph, amp, cal, az, latch, ready, trim_limit;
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
        .READY      (ready),
        .TRIM_LIMIT (trim_limit)
    );

    assign out = {bias_en, rstph, amp, cal, az, latch, trim, ready, trim_limit};

endmodule
