// ============================================================================
// hailux_ctrl_tb.sv  Self-checking bench of the controller
// ============================================================================

`timescale 1ns / 1ps

module hailux_ctrl_tb;

    // ------------------------------------------------------------------------
    // Sequence, in clock edges after the rise of EN
    // ------------------------------------------------------------------------

    localparam int  SEED   = 53211;

    localparam int START_EDGE      = 3;
    localparam int START_CYCLES    = 11;
    localparam int START_IDLE      = 9;
    localparam int AUTOZERO_CYCLES = 2;
    localparam int BIT_CYCLES      = 5;
    localparam int BIT_RESET       = 2;
    localparam int CARRY_BIT       = 3;
    localparam int CARRY_RESET     = 3;
    localparam int SAR_BITS        = 5;
    localparam int SAR_CYCLES      = SAR_BITS * BIT_CYCLES + CARRY_RESET - BIT_RESET;
    localparam int SAMPLE_CYCLES   = 13;
    localparam int SAMPLE_RESET    = 2;

    localparam int AUTOZERO_EDGE = START_EDGE + START_CYCLES;
    localparam int SAR_EDGE      = AUTOZERO_EDGE + AUTOZERO_CYCLES;
    localparam int SAMPLE_EDGE   = SAR_EDGE + SAR_CYCLES;
    localparam int DONE_EDGE     = SAMPLE_EDGE + SAMPLE_CYCLES;

    // A cold wake-up must stay within 12 us at 4.75 MHz, counted from EN
    // just after an edge.
    localparam int READY_BUDGET = 55;

    // ------------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------------

`include "controller.svh"

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int    failures = 0;
    string test_name = "";

    task automatic fail(input string reason);
        failures++;
        $display("FAIL %0d ns, %s: %s", $time, test_name, reason);
    endtask

    // ------------------------------------------------------------------------
    // Analog model
    // ------------------------------------------------------------------------

    // OUT sits at VCM + offset + step (code - 15.75 + HALF / 2): Dk steers
    // 2^k units to TRIMA and the rest to TRIMB, HALF steers the half unit to
    // TRIMA, and current into TRIMA raises OUT. The step is 1.6 mV at 25 C,
    // proportional to absolute temperature.
    typedef enum {COMPARE, STUCK_HIGH, STUCK_LOW} comparator_t;

    real         offset_mv = 0.0;
    real         step_mv   = 1.6;
    comparator_t comparator = COMPARE;

    function automatic real step_at(input real celsius);
        return 1.6 * (celsius + 273.15) / 298.15;
    endfunction

    function automatic real out_mv(input logic [4:0] code, input logic half);
        return offset_mv + step_mv * (real'(code) - 15.75 + (half ? 0.5 : 0.0));
    endfunction

    function automatic logic decide(input logic [4:0] code, input logic half);
        case (comparator)
            STUCK_HIGH: return 1'b1;
            STUCK_LOW:  return 1'b0;
            default:    return out_mv(code, half) > 0.0;
        endcase
    endfunction

    // Offsets whose sample the search can bring within half a step of VCM
    function automatic logic in_reach(input real offset);
        return offset > -16.25 * step_mv && offset <= 15.75 * step_mv;
    endfunction

    // Last code whose trial, half unit in TRIMB, is at or below VCM, found
    // without the search
    function automatic int settled_code(input real offset);
        real code;
        code = $floor(15.75 - offset / step_mv);
        if (code < 0.0)  return 0;
        if (code > 31.0) return 31;
        return int'(code);
    endfunction

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // COMP carries a decision only from 30 ns after LATCH rises to the next
    // clock edge. Outside that window it is random, so the controller must
    // read it at the decision edge and nowhere else.
    int   noise_seed = SEED + 1;
    logic noise, decision, decided;

    initial begin
        noise   = 1'b0;
        decided = 1'b0;
    end

    always @(negedge CLK) noise = $random(noise_seed);

    always @(posedge LATCH) begin
        #30;
        if (LATCH) begin
            decision = decide(TRIM, HALF);
            decided  = 1'b1;
        end
    end

    always @(negedge LATCH) decided = 1'b0;

    assign COMP = decided ? decision : noise;

    // ------------------------------------------------------------------------
    // Expected outputs after edge n
    // ------------------------------------------------------------------------

    typedef struct packed {
        logic bias_en, rstph, amp, cal, az, latch, half, ready;
    } phases_t;

    // Reset cycles of a bit's trial
    function automatic int reset_cycles(input int bit_number);
        return bit_number == CARRY_BIT ? CARRY_RESET : BIT_RESET;
    endfunction

    // Cycles of a bit's trial and the edge at which it starts
    function automatic int trial_cycles(input int bit_number);
        return reset_cycles(bit_number) + BIT_CYCLES - BIT_RESET;
    endfunction

    function automatic int trial_start(input int bit_number);
        int first = SAR_EDGE;
        for (int b = SAR_BITS - 1; b > bit_number; b--) first += trial_cycles(b);
        return first;
    endfunction

    // Bit whose trial runs at edge n of the search, or -1 outside it
    function automatic int search_bit(input int n);
        for (int b = SAR_BITS - 1; b >= 0; b--)
            if (n >= trial_start(b) && n < trial_start(b) + trial_cycles(b)) return b;
        return -1;
    endfunction

    // The stage stays in amplify through each bit's latch cycle, so OUT holds
    // while the comparator decides. The half unit leaves TRIMA with the start
    // window's reset and returns with the sample's.
    function automatic phases_t schedule(input int n);
        int k, bit_number;
        phases_t p = '0;
        if (n < START_EDGE) return p;
        p.bias_en = 1'b1;
        if (n < AUTOZERO_EDGE) begin
            p.az    = 1'b1;
            p.rstph = (n - START_EDGE) >= START_IDLE;
            p.half  = !p.rstph;
        end else if (n < SAR_EDGE) begin
            p.az    = 1'b1;
            p.rstph = 1'b1;
        end else if (n < SAMPLE_EDGE) begin
            bit_number = search_bit(n);
            k          = n - trial_start(bit_number);
            p.rstph    = k < reset_cycles(bit_number);
            p.amp      = !p.rstph;
            p.cal      = p.amp;
            p.latch    = k == trial_cycles(bit_number) - 1;
        end else if (n < DONE_EDGE) begin
            p.half  = 1'b1;
            p.rstph = (n - SAMPLE_EDGE) < SAMPLE_RESET;
            p.amp   = !p.rstph;
        end else begin
            p.half  = 1'b1;
            p.amp   = 1'b1;
            p.ready = 1'b1;
        end
        return p;
    endfunction

    // Bit decided at edge n, or -1 where no decision falls
    function automatic int decided_bit(input int n);
        int bit_number;
        if (n <= SAR_EDGE || n > SAMPLE_EDGE) return -1;
        bit_number = search_bit(n - 1);
        if (n != trial_start(bit_number) + trial_cycles(bit_number)) return -1;
        return bit_number;
    endfunction

    function automatic string show(input phases_t p);
        return $sformatf("BIAS_EN %b RSTPH %b AMP %b CAL %b AZ %b LATCH %b HALF %b READY %b",
                         p.bias_en, p.rstph, p.amp, p.cal, p.az, p.latch, p.half, p.ready);
    endfunction

    // ------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------

    // edge_count counts clock edges since EN rose, and reference_code follows
    // the search with the model's own decisions.
    int         edge_count = 0;
    int         final_code = 0;
    int         last_edge  = 0;
    logic [4:0] reference_code = '0;
    logic [4:0] previous_trim  = '0;
    logic       previous_half  = 1'b0;
    int         residual_checks = 0;
    int         ready_edge = 0;
    logic       previous_ready = 1'b0;
    int         bit_index, n;
    phases_t    seen, want;
    logic       limit;
    real        residual;

    always @(negedge EN) begin
        edge_count     = 0;
        ready_edge     = 0;
        previous_ready = 1'b0;
        reference_code = '0;
        previous_trim  = '0;
        previous_half  = 1'b0;
    end

    always @(posedge CLK) if (EN) begin
        edge_count++;
        last_edge = edge_count;
        if (edge_count == START_EDGE) reference_code = 5'b10000;
        bit_index = decided_bit(edge_count);
        if (bit_index >= 0) begin
            if (decide(reference_code, 1'b0)) reference_code[bit_index] = 1'b0;
            if (bit_index > 0) reference_code[bit_index - 1] = 1'b1;
        end
    end

    always @(negedge CLK) begin
        n    = EN ? edge_count : 0;
        seen = '{BIAS_EN, RSTPH, AMP, CAL, AZ, LATCH, HALF, READY};
        want = schedule(n);
        if (seen !== want)
            fail($sformatf("edge %0d: %s, expected %s", n, show(seen), show(want)));
        if (TRIM !== reference_code)
            fail($sformatf("edge %0d: TRIM %b, expected %b", n, TRIM, reference_code));
        limit = n >= SAMPLE_EDGE && (reference_code == 5'd0 || reference_code == 5'd31);
        if (TRIM_LIMIT !== limit)
            fail($sformatf("edge %0d: TRIM_LIMIT %b, expected %b", n, TRIM_LIMIT, limit));
        if (n == SAMPLE_EDGE && TRIM !== 5'(final_code))
            fail($sformatf("final code %0d, expected %0d", TRIM, final_code));

        // the sample's residual, from the code and half unit driven
        if (n >= SAMPLE_EDGE && comparator == COMPARE && in_reach(offset_mv)) begin
            residual = out_mv(TRIM, HALF);
            residual_checks++;
            if (!(residual >= -0.5 * step_mv - 1e-9 && residual <= 0.5 * step_mv + 1e-9))
                fail($sformatf("edge %0d: sample residual %0.4f mV, step %0.4f mV",
                               n, residual, step_mv));
        end

        // invariants
        if (RSTPH && AMP)            fail("RSTPH and AMP high together");
        if (CAL && !AMP)             fail("CAL high outside amplify");
        if (LATCH && !CAL)           fail("LATCH high outside the search's amplify");
        if (READY && !AMP)           fail("READY high outside amplify");
        if ((RSTPH || AMP || AZ || LATCH || HALF || READY || TRIM_LIMIT || TRIM != 0) && !BIAS_EN)
            fail("an output high while BIAS_EN is low");
        if (READY === 1'b1 && previous_ready !== 1'b1) ready_edge = n;
        previous_ready = READY;

        if (TRIM !== previous_trim && n != START_EDGE && n != 0 && decided_bit(n) < 0)
            fail($sformatf("edge %0d: TRIM moved outside a decision edge", n));
        if (HALF !== previous_half && n != START_EDGE && n != 0 && RSTPH !== 1'b1)
            fail($sformatf("edge %0d: HALF moved outside a reset phase", n));
        previous_trim = TRIM;
        previous_half = HALF;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int seed = SEED;
    int wakeups = 0;
    int longest_wakeup = 0;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'($random(seed) & 32'h7fff_ffff) / 2147483647.0;
    endfunction

    // The run stops once DONE has held for two cycles, and EN then falls at
    // a random point of the cycle.
    task automatic run_to_done(input string name, input real offset, input comparator_t kind,
                               input int expected);
        test_name  = name;
        offset_mv  = offset;
        comparator = kind;
        final_code = expected;
        wakeups++;

        repeat (DONE_EDGE + 2) @(posedge CLK);
        #(uniform(1.0, PERIOD - 2.0));
        if (last_edge != DONE_EDGE + 2) fail($sformatf("run ended at edge %0d", last_edge));
        if (ready_edge == 0)
            fail("READY never rose");
        else if (ready_edge > READY_BUDGET)
            fail($sformatf("READY rose %0d cycles after EN, against %0d", ready_edge, READY_BUDGET));
        longest_wakeup = (ready_edge > longest_wakeup) ? ready_edge : longest_wakeup;
        EN = 1'b0;
        #1 check_cleared();
        repeat (2) @(posedge CLK);
    endtask

    task automatic wake(input string name, input real offset, input comparator_t kind,
                        input int expected);
        @(posedge CLK);
        #(uniform(1.0, PERIOD - 2.0)) EN = 1'b1;
        run_to_done(name, offset, kind, expected);
    endtask

    task automatic check_cleared();
        if ({BIAS_EN, RSTPH, AMP, CAL, AZ, LATCH, TRIM, HALF, READY, TRIM_LIMIT} !== '0)
            fail($sformatf("outputs not cleared 1 ns after EN fell: %s TRIM %b TRIM_LIMIT %b",
                           show('{BIAS_EN, RSTPH, AMP, CAL, AZ, LATCH, HALF, READY}),
                           TRIM, TRIM_LIMIT));
    endtask

    // EN falls fall_ns after edge fall_edge, stays low for low_ns and rises
    // again for a clean run. A low time shorter than the cycle sees no edge.
    task automatic interrupt(input int fall_edge, input real fall_ns, input real low_ns);
        real offset;

        test_name  = $sformatf("EN falling after edge %0d", fall_edge);
        offset_mv  = uniform(-20.0, 20.0);
        comparator = COMPARE;
        final_code = settled_code(offset_mv);

        @(posedge CLK);
        #(uniform(1.0, PERIOD - 2.0)) EN = 1'b1;
        repeat (fall_edge) @(posedge CLK);
        #(fall_ns) EN = 1'b0;
        #1 check_cleared();
        #(low_ns - 1.0) EN = 1'b1;

        offset = uniform(-20.0, 20.0);
        run_to_done($sformatf("clean run after EN fell after edge %0d", fall_edge),
                    offset, COMPARE, settled_code(offset));
    endtask

    real offset, celsius;

    initial begin
        RST_N = 1'b1;
        EN    = 1'b0;
        repeat (3) @(posedge CLK);

        // every final code, cold, warm and hot
        for (int t = 0; t < 3; t++) begin
            celsius = (t == 0) ? -20.0 : (t == 1) ? 25.0 : 85.0;
            step_mv = step_at(celsius);
            for (int code = 0; code < 32; code++)
                wake($sformatf("code %0d at %0.0f C", code, celsius),
                     step_mv * (15.25 - code), COMPARE, code);
        end

        // random offsets, some beyond the trim's reach
        step_mv = step_at(25.0);
        for (int i = 0; i < 200; i++) begin
            offset = uniform(-32.0, 32.0);
            wake($sformatf("random offset %0.3f mV", offset), offset, COMPARE,
                 settled_code(offset));
        end

        // near and beyond both ends of the reach, -26.0 to 25.2 mV at 25 C
        wake("offset 26 mV", 26.0, COMPARE, 0);
        wake("offset 200 mV", 200.0, COMPARE, 0);
        wake("offset -25 mV", -25.0, COMPARE, 31);
        wake("offset -200 mV", -200.0, COMPARE, 31);

        // stuck comparator
        wake("comparator stuck high", 0.0, STUCK_HIGH, 0);
        wake("comparator stuck low", 0.0, STUCK_LOW, 31);

        // EN falling after every edge of the sequence
        for (int n = 1; n <= DONE_EDGE + 2; n++)
            interrupt(n, uniform(1.0, PERIOD - 2.0), (n % 4 == 0) ? 0.3 * PERIOD : 3.0 * PERIOD);

        $display("wake-ups run: %0d", wakeups);
        $display("sample residuals checked: %0d", residual_checks);
        $display("cycles from EN to READY, longest: %0d", longest_wakeup);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
