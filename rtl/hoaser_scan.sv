module hoaser_scan (
    input  logic        clk312,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic        start,
    input  logic        acknowledge,
    input  logic [1:0]  pattern,
    input  logic [15:0] samples_per_step,
    input  logic        sample_valid,
    input  logic        comp1,
    output logic        strobe_request,
    output logic        running,
    output logic [6:0]  threshold,
    output logic        ready,
    output logic        finished,
    output logic        lock_failed,
    output logic        refused,
    output logic        locked,
    output logic [15:0] compared,
    output logic [15:0] errors
);

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        LOCK   = 3'd1,
        SETTLE = 3'd2,
        COUNT  = 3'd3,
        HOLD   = 3'd4
    } step_t;

    localparam logic [1:0] PRBS7 = 2'd1;
    localparam logic [1:0] PRBS31 = 2'd2;

    // the first samples after a step were launched at the old code, or while the threshold
    // dac settled
    localparam logic [2:0] SETTLE_SAMPLES = 3'd7;

    step_t       step_q;
    logic [6:0]  code_q;
    logic [2:0]  skipped_q;
    logic [15:0] compared_q;
    logic [15:0] errors_q;
    logic        finished_q;
    logic        lock_failed_q;
    logic        refused_q;
    logic        long_q;
    logic        restart;
    logic        checker_locked;
    logic        checker_timed_out;
    logic        checked;
    logic        mismatch;

    assign restart = clear || !enable || (start && step_q == OFF);

    hoaser_checker sample_checker (
        .clk312      (clk312),
        .rst_n       (rst_n),
        .restart     (restart),
        .long_pattern(long_q),
        .sample_valid(sample_valid && step_q != OFF),
        .sample      (comp1),
        .locked      (checker_locked),
        .timed_out   (checker_timed_out),
        .compared    (checked),
        .error       (mismatch)
    );

    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            step_q        <= OFF;
            code_q        <= '0;
            skipped_q     <= '0;
            compared_q    <= '0;
            errors_q      <= '0;
            finished_q    <= 1'b0;
            lock_failed_q <= 1'b0;
            refused_q     <= 1'b0;
            long_q        <= 1'b0;
        end else if (clear || !enable) begin
            step_q <= OFF;
            code_q <= '0;
            if (clear) begin
                compared_q    <= '0;
                errors_q      <= '0;
                finished_q    <= 1'b0;
                lock_failed_q <= 1'b0;
                refused_q     <= 1'b0;
            end
            if (start) begin
                refused_q <= 1'b1;
            end
        end else begin
            unique case (step_q)
                OFF: begin
                    if (start) begin
                        compared_q    <= '0;
                        errors_q      <= '0;
                        finished_q    <= 1'b0;
                        lock_failed_q <= 1'b0;
                        // only a prbs gives samples whose errors can be counted
                        if ((pattern == PRBS7 || pattern == PRBS31) && samples_per_step != 16'd0) begin
                            refused_q <= 1'b0;
                            long_q    <= pattern == PRBS31;
                            step_q    <= LOCK;
                            code_q    <= '0;
                        end else begin
                            refused_q <= 1'b1;
                        end
                    end
                end

                // lock at mid threshold, then start from the lowest code
                LOCK: begin
                    if (checker_locked) begin
                        step_q    <= SETTLE;
                        code_q    <= 7'h40;
                        skipped_q <= '0;
                    end else if (checker_timed_out) begin
                        step_q        <= OFF;
                        code_q        <= '0;
                        lock_failed_q <= 1'b1;
                    end
                end

                SETTLE: begin
                    if (sample_valid) begin
                        skipped_q <= skipped_q + 3'd1;
                        if (skipped_q == SETTLE_SAMPLES - 3'd1) begin
                            step_q     <= COUNT;
                            compared_q <= '0;
                            errors_q   <= '0;
                        end
                    end
                end

                COUNT: begin
                    if (checked) begin
                        compared_q <= compared_q + 16'd1;
                        errors_q   <= errors_q + {15'd0, mismatch};
                        if (compared_q == samples_per_step - 16'd1) begin
                            step_q <= HOLD;
                        end
                    end
                end

                // code and counts stay frozen until the host acknowledges them
                HOLD: begin
                    if (acknowledge) begin
                        if (code_q == 7'h3f) begin
                            step_q     <= OFF;
                            code_q     <= '0;
                            finished_q <= 1'b1;
                        end else begin
                            step_q    <= SETTLE;
                            code_q    <= code_q + 7'd1;
                            skipped_q <= '0;
                        end
                    end
                end

                default: step_q <= OFF;
            endcase
        end
    end

    // no strobes while a step is held; the locked checker keeps its place without them
    assign strobe_request = step_q == LOCK || step_q == SETTLE || step_q == COUNT;
    assign running        = step_q != OFF;
    assign threshold      = code_q;
    assign ready          = step_q == HOLD;
    assign finished       = finished_q;
    assign lock_failed    = lock_failed_q;
    assign refused        = refused_q;
    assign locked         = checker_locked;
    assign compared       = compared_q;
    assign errors         = errors_q;

endmodule
