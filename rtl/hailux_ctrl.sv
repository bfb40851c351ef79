// ============================================================================
// hailux_ctrl.sv  Wake-up sequencer and SAR offset calibration
// ============================================================================

module hailux_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       COMP,
    output logic       BIAS_EN,
    output logic       RSTPH,
    output logic       AMP,
    output logic       CAL,
    output logic       AZ,
    output logic       LATCH,
    output logic [4:0] TRIM,
    output logic       HALF,
    output logic       READY,
    output logic       TRIM_LIMIT
);

    // ------------------------------------------------------------------------
    // Sequence lengths in clock cycles
    // ------------------------------------------------------------------------

    localparam int START_CYCLES    = 11;
    localparam int START_IDLE      = 9;
    localparam int AUTOZERO_CYCLES = 2;
    localparam int BIT_RESET       = 2;
    localparam int BIT_AMPLIFY     = 2;
    localparam int BIT_CYCLES      = BIT_RESET + BIT_AMPLIFY + 1;

    // Bit 3's reset is longer. Where bit 4 is cleared, its trial follows the
    // search's largest switch of DAC units (bit 4 off, bit 3 on, 24 units),
    // and at fs_hot with IREF at 0.8 uA OUT was still moving when the reset
    // switch opened, which tilted the later trials' line by 0.3 mV.
    localparam int CARRY_BIT       = 3;
    localparam int CARRY_RESET     = 3;
    localparam int CARRY_CYCLES    = CARRY_RESET + BIT_AMPLIFY + 1;
    localparam int SAMPLE_RESET    = 2;
    // READY follows the sample's amplify edge by 11 cycles, which leave the
    // sample from a full-light column settled at fs_hot with IREF at 0.8 uA
    // and a 5.25 MHz clock.
    localparam int SAMPLE_AMPLIFY  = 11;
    localparam int SAMPLE_CYCLES   = SAMPLE_RESET + SAMPLE_AMPLIFY;

    localparam logic [4:0] TRIM_MID = 5'b10000;
    localparam logic [4:0] TRIM_LOW = 5'b00000;
    localparam logic [4:0] TRIM_TOP = 5'b11111;

    typedef enum logic [2:0] {
        OFF,
        START,
        AUTOZERO,
        SAR,
        SAMPLE,
        DONE
    } phase_t;

    // ------------------------------------------------------------------------
    // Power-down and reset
    // ------------------------------------------------------------------------

    // EN low clears every flip-flop at once, so the outputs fall without a
    // clock. The rise of EN passes en_meta and en_sync before any state or
    // output flip-flop sees it, whatever encoding synthesis gives the state.
    logic clear_n;
    assign clear_n = RST_N & EN;

    logic en_meta, en_sync;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    phase_t     phase, phase_next;
    logic [3:0] count, count_next;
    logic [2:0] bit_index, bit_next;
    logic [4:0] trim_code, trim_next;

    // Last count and reset length of the bit in the state and in the next state
    logic [3:0] bit_last, next_reset, next_last;

    assign bit_last   = (bit_index == 3'(CARRY_BIT)) ? 4'(CARRY_CYCLES - 1) : 4'(BIT_CYCLES - 1);
    assign next_reset = (bit_next  == 3'(CARRY_BIT)) ? 4'(CARRY_RESET)      : 4'(BIT_RESET);
    assign next_last  = (bit_next  == 3'(CARRY_BIT)) ? 4'(CARRY_CYCLES - 1) : 4'(BIT_CYCLES - 1);

    always_comb begin
        phase_next = phase;
        count_next = count + 4'd1;
        bit_next   = bit_index;
        trim_next  = trim_code;

        case (phase)
            OFF: begin
                count_next = '0;
                if (en_sync) begin
                    phase_next = START;
                    trim_next  = TRIM_MID;
                end
            end

            START: begin
                if (count == 4'(START_CYCLES - 1)) begin
                    phase_next = AUTOZERO;
                    count_next = '0;
                end
            end

            AUTOZERO: begin
                if (count == 4'(AUTOZERO_CYCLES - 1)) begin
                    phase_next = SAR;
                    count_next = '0;
                    bit_next   = 3'd4;
                end
            end

            // COMP high means OUT above VCM, so the trial code is too high
            SAR: begin
                if (count == bit_last) begin
                    count_next = '0;
                    if (COMP) trim_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        phase_next = SAMPLE;
                    end else begin
                        bit_next              = bit_index - 3'd1;
                        trim_next[bit_next]   = 1'b1;
                    end
                end
            end

            SAMPLE: begin
                if (count == 4'(SAMPLE_CYCLES - 1)) begin
                    phase_next = DONE;
                    count_next = '0;
                end
            end

            DONE: begin
                count_next = '0;
            end

            default: begin
                phase_next = OFF;
                count_next = '0;
                trim_next  = '0;
            end
        endcase
    end

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            phase     <= OFF;
            count     <= '0;
            bit_index <= '0;
            trim_code <= '0;
        end else begin
            phase     <= phase_next;
            count     <= count_next;
            bit_index <= bit_next;
            trim_code <= trim_next;
        end
    end

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------

    // Outputs are decoded from the next state and registered, so the analog
    // switches never see a decoding glitch. The first START_IDLE cycles of
    // START leave CS on neither column, which is the window for the pixel
    // row's reset: the column sinks already run, but no column carries CS.
    logic in_reset, in_amplify;
    logic bias_d, rstph_d, amp_d, cal_d, az_d, latch_d, half_d, ready_d, limit_d;

    always_comb begin
        in_reset   = (phase_next == SAR    && count_next <  next_reset)
                  || (phase_next == SAMPLE && count_next <  4'(SAMPLE_RESET));
        in_amplify = (phase_next == SAR    && count_next >= next_reset)
                  || (phase_next == SAMPLE && count_next >= 4'(SAMPLE_RESET))
                  || (phase_next == DONE);

        bias_d  = (phase_next != OFF);
        rstph_d = (phase_next == START && count_next >= 4'(START_IDLE))
               || (phase_next == AUTOZERO) || in_reset;
        amp_d   = in_amplify;
        cal_d   = (phase_next == SAR) && in_amplify;

        // AZ is held through START, where the OTA runs open loop and OUT may
        // sit at a rail. With two cycles of autozero only, the preamp kept a
        // trace of that, and a cold wake-up ended one trim code from a warm one.
        az_d    = (phase_next == START) || (phase_next == AUTOZERO);
        latch_d = (phase_next == SAR) && (count_next == next_last);

        // The half unit leaves TRIMA for the whole search, so every trial
        // sits half a step below the sample at the same code. It moves only on
        // edges that enter a reset phase, because a trim change after the
        // reset switch opens reaches OUT with the noise gain of about five.
        // It leaves at the start window's reset, six cycles before the first
        // trial is stored: moved at the first trial's own reset, it had OUT
        // still 0.4 mV short of its level when the switch opened.
        half_d  = (phase_next == START && count_next < 4'(START_IDLE))
               || (phase_next == SAMPLE) || (phase_next == DONE);
        ready_d = (phase_next == DONE);

        // A search that ends on either end code had a stuck comparator or an
        // offset beyond the trim's reach.
        limit_d = (phase_next == SAMPLE || phase_next == DONE)
               && (trim_next == TRIM_LOW || trim_next == TRIM_TOP);
    end

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            BIAS_EN    <= 1'b0;
            RSTPH      <= 1'b0;
            AMP        <= 1'b0;
            CAL        <= 1'b0;
            AZ         <= 1'b0;
            LATCH      <= 1'b0;
            TRIM       <= '0;
            HALF       <= 1'b0;
            READY      <= 1'b0;
            TRIM_LIMIT <= 1'b0;
        end else begin
            BIAS_EN    <= bias_d;
            RSTPH      <= rstph_d;
            AMP        <= amp_d;
            CAL        <= cal_d;
            AZ         <= az_d;
            LATCH      <= latch_d;
            TRIM       <= trim_next;
            HALF       <= half_d;
            READY      <= ready_d;
            TRIM_LIMIT <= limit_d;
        end
    end

endmodule
