// ============================================================================
// hailux_ctrl_reset_tb.sv  Unknown outputs through and after reset
// ============================================================================

`timescale 1ns / 1ps

module hailux_ctrl_reset_tb;

`include "controller.svh"

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // Alternating decisions, so the search reaches codes other than the ends
    logic toggle = 1'b0;

    always @(posedge LATCH) toggle = ~toggle;

    assign COMP = toggle;

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    int unknown = 0;
    int checks  = 0;
    int ready_seen = 0;

    task automatic check(input string when);
        logic [13:0] outputs;
        outputs = {BIAS_EN, RSTPH, AMP, CAL, AZ, LATCH, TRIM, HALF, READY, TRIM_LIMIT};
        checks++;
        for (int i = 0; i < 14; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN %0d ns, %s: output bit %0d is %b", $time, when, i, outputs[i]);
            end
    endtask

    // after every edge, once the first clear has been applied
    bit armed = 1'b0;

    always @(posedge CLK) if (armed) #1 check("after a rising edge");
    always @(negedge CLK) if (armed) begin
        check("after a falling edge");
        if (READY === 1'b1) ready_seen++;
    end

    // A release whose sequence never reached READY left the outputs unchecked
    task automatic expect_ready(input string how);
        if (ready_seen == 0) begin
            unknown++;
            $display("UNKNOWN %0d ns: READY never rose after the release with %s, so the sequence went unchecked", $time, how);
        end
        ready_seen = 0;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        EN = 1'b1;

        // RST_N falls before the first clock edge and clears without one
        #5 RST_N = 1'b0;
        #1 check("1 ns after RST_N fell, no clock yet");
        armed = 1'b1;

        // RST_N low with EN high, then low, then high again
        repeat (6) @(posedge CLK);
        #37 EN = 1'b0;
        repeat (6) @(posedge CLK);
        #61 EN = 1'b1;
        repeat (6) @(posedge CLK);

        // release with EN high, between edges, and run a whole sequence
        #83 RST_N = 1'b1;
        repeat (60) @(posedge CLK);
        expect_ready("EN high");

        // reset in the middle of the search, released with EN low
        #20 EN = 1'b0;
        repeat (2) @(posedge CLK);
        #10 EN = 1'b1;
        repeat (25) @(posedge CLK);
        #50 RST_N = 1'b0;
        #1 check("1 ns after RST_N fell in the search");
        repeat (3) @(posedge CLK);
        #40 EN = 1'b0;
        repeat (3) @(posedge CLK);
        #70 RST_N = 1'b1;
        repeat (4) @(posedge CLK);
        #30 EN = 1'b1;
        repeat (60) @(posedge CLK);
        expect_ready("EN low");

        $display("checks made: %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
