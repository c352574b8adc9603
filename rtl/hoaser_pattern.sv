module hoaser_pattern (
    input  logic        clk312,
    input  logic        rst_n,
    input  logic [1:0]  select,
    input  logic [31:0] host_word,
    output logic [31:0] word
);

    localparam logic [1:0] HOST = 2'd0;
    localparam logic [1:0] PRBS7 = 2'd1;
    localparam logic [1:0] PRBS31 = 2'd2;

    // even serial bits high, so the detector rises with even minus odd
    localparam logic [31:0] ALTERNATING = 32'h5555_5555;

    // stream history, oldest bit lowest; b[n] = b[n - 6] ^ b[n - 7] and b[n - 28] ^ b[n - 31]
    logic [6:0]  short_q;
    logic [30:0] long_q;
    logic [38:0] short_run;
    logic [62:0] long_run;
    logic [31:0] short_word;
    logic [31:0] long_word;

    always_comb begin
        short_run = {32'b0, short_q};
        long_run  = {32'b0, long_q};
        for (int bit_index = 0; bit_index < 32; bit_index++) begin
            short_run[7 + bit_index] = short_run[1 + bit_index] ^ short_run[bit_index];
            long_run[31 + bit_index] = long_run[3 + bit_index] ^ long_run[bit_index];
        end
        short_word = short_run[38:7];
        long_word  = long_run[62:31];
    end

    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            short_q <= '1;
            long_q  <= '1;
        end else begin
            short_q <= short_run[38:32];
            long_q  <= long_run[62:32];
        end
    end

    always_comb begin
        unique case (select)
            HOST:    word = host_word;
            PRBS7:   word = short_word;
            PRBS31:  word = long_word;
            default: word = ALTERNATING;
        endcase
    end

endmodule
