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

    // stream history, oldest bit lowest; b[n] = b[n - 6] ^ b[n - 7] and b[n - 28] ^ b[n - 31] are
    // worked out a tap-wide block at a time, since no bit of a block depends on another. A loop
    // over the bits took Icarus more than twice as long, which the logic bench pays every cycle.
    logic [6:0]  short_q;
    logic [30:0] long_q;
    logic [5:0]  short_block1;
    logic [5:0]  short_block2;
    logic [5:0]  short_block3;
    logic [5:0]  short_block4;
    logic [5:0]  short_block5;
    logic [1:0]  short_block6;
    logic [27:0] long_block1;
    logic [3:0]  long_block2;
    logic [31:0] short_word;
    logic [31:0] long_word;

    assign short_block1 = short_q[6:1] ^ short_q[5:0];
    assign short_block2 = short_block1 ^ {short_block1[4:0], short_q[6]};
    assign short_block3 = short_block2 ^ {short_block2[4:0], short_block1[5]};
    assign short_block4 = short_block3 ^ {short_block3[4:0], short_block2[5]};
    assign short_block5 = short_block4 ^ {short_block4[4:0], short_block3[5]};
    assign short_block6 = short_block5[1:0] ^ {short_block5[0], short_block4[5]};
    assign short_word   = {short_block6, short_block5, short_block4, short_block3, short_block2,
                           short_block1};

    assign long_block1 = long_q[30:3] ^ long_q[27:0];
    assign long_block2 = long_block1[3:0] ^ {long_block1[0], long_q[30:28]};
    assign long_word   = {long_block2, long_block1};

    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            short_q <= '1;
            long_q  <= '1;
        end else begin
            short_q <= short_word[31:25];
            long_q  <= long_word[31:1];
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
