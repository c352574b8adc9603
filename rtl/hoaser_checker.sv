module hoaser_checker (
    input  logic clk312,
    input  logic rst_n,
    input  logic restart,
    input  logic long_pattern,
    input  logic sample_valid,
    input  logic sample,
    output logic locked,
    output logic timed_out,
    output logic compared,
    output logic error
);

    // samples taken once a word of PRBS7 or PRBS31 are the same sequence shifted, because the
    // word of 32 bits is a power of two, so the checker runs the stream's own recurrence on them
    localparam logic [6:0] LOCK_RUN = 7'd127;
    localparam logic [9:0] LOCK_LIMIT = 10'd1023;

    logic [30:0] history_q;
    logic [4:0]  filled_q;
    logic [6:0]  good_q;
    logic [9:0]  seen_q;
    logic        locked_q;
    logic        timed_out_q;

    logic        predicted;
    logic        seeded;
    logic        match;

    // history_q[k] is the sample k + 1 words back
    always_comb begin
        if (long_pattern) begin
            predicted = history_q[27] ^ history_q[30];
            seeded    = filled_q == 5'd31 && |history_q;
        end else begin
            predicted = history_q[5] ^ history_q[6];
            seeded    = filled_q >= 5'd7 && |history_q[6:0];
        end
        match = sample == predicted;
    end

    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            history_q   <= '0;
            filled_q    <= '0;
            good_q      <= '0;
            seen_q      <= '0;
            locked_q    <= 1'b0;
            timed_out_q <= 1'b0;
        end else if (restart) begin
            history_q   <= '0;
            filled_q    <= '0;
            good_q      <= '0;
            seen_q      <= '0;
            locked_q    <= 1'b0;
            timed_out_q <= 1'b0;
        end else if (locked_q) begin
            // once locked it steps every word slot, strobed or not, so strobes may pause
            history_q <= {history_q[29:0], predicted};
        end else if (sample_valid) begin
            history_q <= {history_q[29:0], sample};
            if (filled_q != 5'd31) begin
                filled_q <= filled_q + 5'd1;
            end

            // an all-zero history is the lock-up state, which a stuck-low input would match
            if (seeded && match) begin
                good_q <= good_q + 7'd1;
                if (good_q == LOCK_RUN - 7'd1) begin
                    locked_q <= 1'b1;
                end
            end else begin
                good_q <= '0;
            end

            if (!timed_out_q) begin
                seen_q <= seen_q + 10'd1;
                if (seen_q == LOCK_LIMIT - 10'd1) begin
                    timed_out_q <= 1'b1;
                end
            end
        end
    end

    assign locked    = locked_q;
    assign timed_out = timed_out_q && !locked_q;
    assign compared  = sample_valid && locked_q && !restart;
    assign error     = compared && !match;

endmodule
