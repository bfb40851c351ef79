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
//   11             BIAS_EN
//   10             RSTPH
//    9             AMP
//    8             CAL
//    7             AZ
//    6             LATCH
//    5             TRIM[4]
//    4             TRIM[3]
//    3    COMP     TRIM[2]
//    2    EN       TRIM[1]
//    1    RST_N    TRIM[0]
//    0    CLK      READY

module hailux_ctrl_cosim (
    input  logic [3:0]  in,
    output logic [11:0] out
);

    logic       bias_en, rstph, amp, cal, az, latch, ready;
    logic [4:0] trim;

    hailux_ctrl core (
        .CLK     (in[0]),
        .RST_N   (in[1]),
        .EN      (in[2]),
        .COMP    (in[3]),
        .BIAS_EN (bias_en),
        .RSTPH   (rstph),
        .AMP     (amp),
        .CAL     (cal),
        .AZ      (az),
        .LATCH   (latch),
        .TRIM    (trim),
        .READY   (ready)
    );

    assign out = {bias_en, rstph, amp, cal, az, latch, trim, ready};

endmodule
