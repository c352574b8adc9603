module hoaser_gearbox (
    input  logic        clk312,
    input  logic        rst_n,
    input  logic [63:0] txd,
    input  logic [31:0] word,
    input  logic        strobe_en,
    output logic        clk_word,
    output logic [31:0] host_word,
    output logic [35:0] load
);

    logic        clk_word_q;
    logic [63:0] host_q;
    logic [35:0] load_q;
    logic [35:0] load_d;

    // the host launches txd on the clk_word rise, so it is taken on the clk312 rise that
    // lowers clk_word, half a word period later
    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            clk_word_q <= 1'b0;
            host_q     <= '0;
        end else begin
            clk_word_q <= ~clk_word_q;
            if (clk_word_q) begin
                host_q <= txd;
            end
        end
    end

    // low half first, the clk312 period after capture
    assign host_word = clk_word_q ? host_q[63:32] : host_q[31:0];

    // ser4 lane l takes serial bits l, l + 8, l + 16 and l + 24 on d0 to d3
    for (genvar lane = 0; lane < 8; lane++) begin : lanes
        for (genvar load_index = 0; load_index < 4; load_index++) begin : loads
            assign load_d[4 * lane + load_index] = word[lane + 8 * load_index];
        end
    end
    assign load_d[35:32] = {1'b0, strobe_en, 2'b00};

    always_ff @(posedge clk312 or negedge rst_n) begin
        if (!rst_n) begin
            load_q <= '0;
        end else begin
            load_q <= load_d;
        end
    end

    assign clk_word = clk_word_q;
    assign load     = load_q;

endmodule
