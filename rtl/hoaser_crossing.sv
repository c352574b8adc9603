module hoaser_crossing #(
    parameter int WIDTH = 8
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_data,
    output logic             target_update
);

    // the bundle is copied again as soon as the last copy is acknowledged, and the held
    // copy stays still from the request toggle until its acknowledge returns, so the
    // target samples it without a synchroniser on every bit

    logic             request_q;
    logic             acknowledge_q;
    logic [WIDTH-1:0] held_q;
    logic [WIDTH-1:0] target_q;
    logic             request_seen;
    logic             acknowledge_seen;

    // source side
    hoaser_bit_sync acknowledge_sync (
        .clk  (source_clk),
        .rst_n(source_rst_n),
        .in   (acknowledge_q),
        .out  (acknowledge_seen)
    );

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            request_q <= 1'b0;
            held_q    <= '0;
        end else if (request_q == acknowledge_seen) begin
            request_q <= ~request_q;
            held_q    <= source_data;
        end
    end

    // target side
    hoaser_bit_sync request_sync (
        .clk  (target_clk),
        .rst_n(target_rst_n),
        .in   (request_q),
        .out  (request_seen)
    );

    always_ff @(posedge target_clk or negedge target_rst_n) begin
        if (!target_rst_n) begin
            acknowledge_q <= 1'b0;
            target_q      <= '0;
        end else if (request_seen != acknowledge_q) begin
            acknowledge_q <= request_seen;
            target_q      <= held_q;
        end
    end

    assign target_data   = target_q;
    assign target_update = request_seen != acknowledge_q;

endmodule
