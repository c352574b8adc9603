module hoaser_bit_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic [1:0] stages_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stages_q <= 2'b00;
        end else begin
            stages_q <= {stages_q[0], in};
        end
    end

    assign out = stages_q[1];

endmodule
