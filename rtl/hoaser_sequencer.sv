module hoaser_sequencer (
    input  logic       clk312,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       bias_ok,
    input  logic       sample_valid,
    input  logic       comp0,
    input  logic       comp1,
    output logic       strobe_request,
    output logic       idle,
    output logic       alternate,
    output logic [5:0] trim0,
    output logic [5:0] trim1,
    output logic [6:0] duty,
    output logic [3:0] state,
    output logic       done,
    output logic       fail,
    output logic [4:0] cause
);

    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        BIAS        = 4'd1,
        QUIET       = 4'd2,
        TRIM0       = 4'd3,
        TRIM1       = 4'd4,
        RELEASE     = 4'd5,
        DUTY_SEARCH = 4'd6,
        DUTY_WALK   = 4'd7,
        DONE        = 4'd8,
        FAIL        = 4'd9
    } phase_t;

    // cause bits
    localparam int BIAS_CAUSE = 0;
    localparam int TRIM0_CAUSE = 1;
    localparam int TRIM1_CAUSE = 2;
    localparam int DUTY_TIMEOUT_CAUSE = 3;
    localparam int DUTY_RANGE_CAUSE = 4;

    // phase lengths and time-outs in clk312 cycles, 26.6 us in all
    localparam logic [12:0] BIAS_LIMIT = 13'd2048;
    localparam logic [12:0] QUIET_LENGTH = 13'd64;
    localparam logic [12:0] TRIM_LIMIT = 13'd512;
    localparam logic [12:0] RELEASE_LENGTH = 13'd64;
    localparam logic [12:0] SEARCH_LIMIT = 13'd1024;
    localparam logic [12:0] WALK_LIMIT = 13'd4096;

    // waits before the first strobe of a decision: the trim dac settles in nanoseconds, the
    // detector in about 100 ns after a duty step, so duty decisions wait 205 ns
    localparam logic [6:0] TRIM_SETTLE = 7'd16;
    localparam logic [6:0] DUTY_SETTLE = 7'd64;
    localparam logic [4:0] STROBES = 5'd16;
    localparam logic [4:0] MAJORITY = 5'd9;

    phase_t      phase_q;
    phase_t      phase_d;
    logic [12:0] timer_q;
    logic [4:0]  cause_q;
    logic [4:0]  cause_d;

    // decision counters
    logic [6:0]  settle_q;
    logic [4:0]  launched_q;
    logic [4:0]  received_q;
    logic [4:0]  ones_q;
    logic        deciding;
    logic        decided;
    logic        decision;
    logic        sample;

    // search registers, offset binary
    logic [6:0]  result_q;
    logic [6:0]  result_d;
    logic [2:0]  bit_q;
    logic [2:0]  bit_d;
    logic        checking_q;
    logic        checking_d;
    logic [6:0]  walk_q;
    logic [6:0]  walk_d;
    logic        last_q;
    logic        last_d;
    logic        walked_q;
    logic        walked_d;
    logic [1:0]  reversals_q;
    logic [1:0]  reversals_d;
    logic [5:0]  trim0_q;
    logic [5:0]  trim0_d;
    logic [5:0]  trim1_q;
    logic [5:0]  trim1_d;
    logic [6:0]  duty_q;
    logic [6:0]  duty_d;

    logic [6:0]  trial;
    logic [5:0]  code;
    phase_t      next_phase;
    logic [6:0]  top;
    logic        timed_out;

    assign deciding = phase_q == TRIM0 || phase_q == TRIM1 || phase_q == DUTY_SEARCH
                      || phase_q == DUTY_WALK;
    assign sample   = phase_q == TRIM1 ? comp1 : comp0;
    assign decided  = deciding && sample_valid && received_q == STROBES - 5'd1;
    assign decision = (ones_q + {4'b0, sample}) >= MAJORITY;

    // decision counters
    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            settle_q   <= '0;
            launched_q <= '0;
            received_q <= '0;
            ones_q     <= '0;
        end else if (clear || !deciding || phase_d != phase_q || decided) begin
            settle_q   <= phase_d == DUTY_SEARCH || phase_d == DUTY_WALK ? DUTY_SETTLE : TRIM_SETTLE;
            launched_q <= '0;
            received_q <= '0;
            ones_q     <= '0;
        end else begin
            if (settle_q != 7'd0) begin
                settle_q <= settle_q - 7'd1;
            end else if (launched_q != STROBES) begin
                launched_q <= launched_q + 5'd1;
            end
            if (sample_valid) begin
                received_q <= received_q + 5'd1;
                ones_q     <= ones_q + {4'b0, sample};
            end
        end
    end

    assign strobe_request = deciding && settle_q == 7'd0 && launched_q != STROBES;

    // trial code of the binary search
    assign trial     = result_q | (7'd1 << bit_q);
    assign top       = phase_q == TRIM0 || phase_q == TRIM1 ? 7'd63 : 7'd127;
    assign timed_out = (phase_q == BIAS && timer_q == BIAS_LIMIT - 13'd1)
                       || ((phase_q == TRIM0 || phase_q == TRIM1) && timer_q == TRIM_LIMIT - 13'd1)
                       || (phase_q == DUTY_SEARCH && timer_q == SEARCH_LIMIT - 13'd1)
                       || (phase_q == DUTY_WALK && timer_q == WALK_LIMIT - 13'd1);

    always_comb begin
        if (phase_q == TRIM0) begin
            next_phase = TRIM1;
        end else begin
            next_phase = RELEASE;
        end
    end

    always_comb begin
        phase_d     = phase_q;
        cause_d     = cause_q;
        result_d    = result_q;
        bit_d       = bit_q;
        checking_d  = checking_q;
        walk_d      = walk_q;
        last_d      = last_q;
        walked_d    = walked_q;
        reversals_d = reversals_q;
        trim0_d     = trim0_q;
        trim1_d     = trim1_q;
        duty_d      = duty_q;
        code        = '0;

        unique case (phase_q)
            IDLE: begin
                if (start) begin
                    phase_d = BIAS;
                    cause_d = '0;
                    trim0_d = '0;
                    trim1_d = '0;
                    duty_d  = '0;
                end
            end

            BIAS: begin
                if (bias_ok) begin
                    phase_d = QUIET;
                end else if (timed_out) begin
                    phase_d             = FAIL;
                    cause_d[BIAS_CAUSE] = 1'b1;
                end
            end

            // both pads at vdd while the detector settles
            QUIET: begin
                if (timer_q == QUIET_LENGTH - 13'd1) begin
                    phase_d    = TRIM0;
                    result_d   = '0;
                    bit_d      = 3'd5;
                    checking_d = 1'b0;
                end
            end

            // a rising trim code raises the trip, so a high decision keeps the trial bit
            TRIM0, TRIM1: begin
                if (timed_out) begin
                    phase_d = FAIL;
                    cause_d[phase_q == TRIM0 ? TRIM0_CAUSE : TRIM1_CAUSE] = 1'b1;
                end else if (decided && checking_q) begin
                    // at either end, a decision unchanged from the search's means the offset
                    // lies beyond the range
                    if (decision == (result_q == top)) begin
                        phase_d = FAIL;
                        cause_d[phase_q == TRIM0 ? TRIM0_CAUSE : TRIM1_CAUSE] = 1'b1;
                    end else begin
                        phase_d = next_phase;
                    end
                end else if (decided) begin
                    if (decision) begin
                        result_d = trial;
                    end
                    if (bit_q != 3'd0) begin
                        bit_d = bit_q - 3'd1;
                    end else if (result_d == top || result_d == 7'd0) begin
                        checking_d = 1'b1;
                    end else begin
                        phase_d = next_phase;
                    end
                end

                // the code found stays on the pins when the phase ends
                if (phase_d != phase_q || checking_d) begin
                    code = result_d[5:0];
                end else begin
                    code = result_d[5:0] | (6'd1 << bit_d);
                end
                if (phase_q == TRIM0) begin
                    trim0_d = code ^ 6'h20;
                end else begin
                    trim1_d = code ^ 6'h20;
                end
                if (phase_d != phase_q) begin
                    result_d   = '0;
                    bit_d      = 3'd5;
                    checking_d = 1'b0;
                end
            end

            RELEASE: begin
                if (timer_q == RELEASE_LENGTH - 13'd1) begin
                    phase_d  = DUTY_SEARCH;
                    result_d = '0;
                    bit_d    = 3'd6;
                end
            end

            // a rising duty code lowers even minus odd, and comp0 is high while it is positive
            DUTY_SEARCH: begin
                duty_d = trial ^ 7'h40;
                if (timed_out) begin
                    phase_d                     = FAIL;
                    cause_d[DUTY_TIMEOUT_CAUSE] = 1'b1;
                end else if (decided) begin
                    if (decision) begin
                        result_d = trial;
                    end
                    if (bit_q != 3'd0) begin
                        bit_d = bit_q - 3'd1;
                    end else begin
                        phase_d     = DUTY_WALK;
                        walk_d      = decision ? trial : result_q;
                        walked_d    = 1'b0;
                        reversals_d = '0;
                    end
                end
            end

            // step one code at a time until the decision has turned twice
            DUTY_WALK: begin
                duty_d = walk_q ^ 7'h40;
                if (timed_out) begin
                    phase_d                     = FAIL;
                    cause_d[DUTY_TIMEOUT_CAUSE] = 1'b1;
                end else if (decided) begin
                    last_d   = decision;
                    walked_d = 1'b1;
                    if (walked_q && decision != last_q && reversals_q == 2'd1) begin
                        phase_d = DONE;
                    end else begin
                        if (walked_q && decision != last_q) begin
                            reversals_d = reversals_q + 2'd1;
                        end
                        if (decision && walk_q == 7'd127 || !decision && walk_q == 7'd0) begin
                            phase_d                   = FAIL;
                            cause_d[DUTY_RANGE_CAUSE] = 1'b1;
                        end else begin
                            walk_d = decision ? walk_q + 7'd1 : walk_q - 7'd1;
                        end
                    end
                end
            end

            DONE, FAIL: begin
                if (start) begin
                    phase_d = BIAS;
                    cause_d = '0;
                    trim0_d = '0;
                    trim1_d = '0;
                    duty_d  = '0;
                end
            end

            default: phase_d = IDLE;
        endcase
    end

    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            phase_q     <= IDLE;
            timer_q     <= '0;
            cause_q     <= '0;
            result_q    <= '0;
            bit_q       <= '0;
            checking_q  <= 1'b0;
            walk_q      <= '0;
            last_q      <= 1'b0;
            walked_q    <= 1'b0;
            reversals_q <= '0;
            trim0_q     <= '0;
            trim1_q     <= '0;
            duty_q      <= '0;
        end else if (clear) begin
            phase_q     <= IDLE;
            timer_q     <= '0;
            cause_q     <= '0;
            result_q    <= '0;
            bit_q       <= '0;
            checking_q  <= 1'b0;
            walk_q      <= '0;
            last_q      <= 1'b0;
            walked_q    <= 1'b0;
            reversals_q <= '0;
            trim0_q     <= '0;
            trim1_q     <= '0;
            duty_q      <= '0;
        end else begin
            phase_q     <= phase_d;
            timer_q     <= phase_d != phase_q ? 13'd0 : timer_q + 13'd1;
            cause_q     <= cause_d;
            result_q    <= result_d;
            bit_q       <= bit_d;
            checking_q  <= checking_d;
            walk_q      <= walk_d;
            last_q      <= last_d;
            walked_q    <= walked_d;
            reversals_q <= reversals_d;
            trim0_q     <= trim0_d;
            trim1_q     <= trim1_d;
            duty_q      <= duty_d;
        end
    end

    assign idle      = phase_q != DUTY_SEARCH && phase_q != DUTY_WALK && phase_q != DONE
                       && phase_q != RELEASE;
    assign alternate = phase_q == RELEASE || phase_q == DUTY_SEARCH || phase_q == DUTY_WALK;
    assign trim0     = trim0_q;
    assign trim1     = trim1_q;
    assign duty      = duty_q;
    assign state     = phase_q;
    assign done      = phase_q == DONE;
    assign fail      = phase_q == FAIL;
    assign cause     = cause_q;

endmodule
