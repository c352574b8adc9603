module hoaser_registers (
    input  logic        clk_cfg,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,
    input  logic        bias_ok,
    input  logic [87:0] status,
    input  logic        status_update,
    output logic [59:0] control
);

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] TAP = 4'd2;
    localparam logic [3:0] DUTY = 4'd3;
    localparam logic [3:0] TRIM0 = 4'd4;
    localparam logic [3:0] TRIM1 = 4'd5;
    localparam logic [3:0] THRESH = 4'd6;
    localparam logic [3:0] PHASE = 4'd7;
    localparam logic [3:0] SCAN_SAMPLES = 4'd8;
    localparam logic [3:0] SCAN_STATE = 4'd9;
    localparam logic [3:0] SCAN_COMPARED = 4'd10;
    localparam logic [3:0] SCAN_ERRORS = 4'd11;

    // clk312 must show a status update within this many clk_cfg cycles
    localparam logic [7:0] WATCHDOG_LIMIT = 8'd255;

    logic [1:0]  pattern_q;
    logic        start_q;
    logic        scan_start_q;
    logic        acknowledge_q;
    logic        soft_reset_q;
    logic [4:0]  tap_q;
    logic [7:0]  duty_q;
    logic [6:0]  trim0_q;
    logic [6:0]  trim1_q;
    logic [7:0]  thresh_q;
    logic [2:0]  phase_q;
    logic [15:0] samples_q;
    logic        start_pending_q;
    logic        acknowledge_pending_q;
    logic [7:0]  watchdog_q;
    logic        clock_dead_q;
    logic        bias_seen;

    // status from clk312
    logic [3:0]  state;
    logic        done;
    logic        fail;
    logic [4:0]  cause;
    logic        scan_running;
    logic        scan_ready;
    logic        scan_finished;
    logic        scan_lock_failed;
    logic        scan_refused;
    logic        scan_locked;
    logic [6:0]  scan_code;
    logic [15:0] scan_compared;
    logic [15:0] scan_errors;
    logic [3:0]  tap_pins;
    logic [6:0]  duty_pins;
    logic [5:0]  trim0_pins;
    logic [5:0]  trim1_pins;
    logic [6:0]  thresh_pins;
    logic [1:0]  phase_pins;

    assign {state, done, fail, cause, scan_running, scan_ready, scan_finished, scan_lock_failed,
            scan_refused, scan_locked, scan_code, scan_compared, scan_errors, tap_pins, duty_pins,
            trim0_pins, trim1_pins, thresh_pins, phase_pins} = status;

    assign control = {pattern_q, start_q, scan_start_q, acknowledge_q, soft_reset_q, tap_q, duty_q,
                      trim0_q, trim1_q, thresh_q, phase_q, samples_q};

    hoaser_bit_sync bias_sync (
        .clk  (clk_cfg),
        .rst_n(rst_n),
        .in   (bias_ok),
        .out  (bias_seen)
    );

    // writes; commands cross as toggles
    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            pattern_q     <= 2'd1;
            start_q       <= 1'b0;
            scan_start_q  <= 1'b0;
            acknowledge_q <= 1'b0;
            soft_reset_q  <= 1'b0;
            tap_q         <= '0;
            duty_q        <= '0;
            trim0_q       <= '0;
            trim1_q       <= '0;
            thresh_q      <= '0;
            phase_q       <= '0;
            samples_q     <= 16'd127;
        end else if (write) begin
            unique case (address)
                CTRL: begin
                    start_q      <= start_q ^ write_data[0];
                    pattern_q    <= write_data[2:1];
                    scan_start_q <= scan_start_q ^ write_data[3];
                    soft_reset_q <= soft_reset_q ^ write_data[4];
                end
                TAP:          tap_q         <= {write_data[15], write_data[3:0]};
                DUTY:         duty_q        <= {write_data[15], write_data[6:0]};
                TRIM0:        trim0_q       <= {write_data[15], write_data[5:0]};
                TRIM1:        trim1_q       <= {write_data[15], write_data[5:0]};
                THRESH:       thresh_q      <= {write_data[15], write_data[6:0]};
                PHASE:        phase_q       <= {write_data[15], write_data[1:0]};
                SCAN_SAMPLES: samples_q     <= write_data;
                SCAN_STATE:   acknowledge_q <= acknowledge_q ^ write_data[0];
                default: ;
            endcase
        end
    end

    // status that clk312 has not yet updated after a start or an acknowledge is hidden
    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            start_pending_q       <= 1'b0;
            acknowledge_pending_q <= 1'b0;
        end else begin
            if (write && address == CTRL && write_data[0]) begin
                start_pending_q <= 1'b1;
            end else if (status_update && state != 4'd0 && !done && !fail) begin
                start_pending_q <= 1'b0;
            end

            if (write && address == SCAN_STATE && write_data[0]) begin
                acknowledge_pending_q <= 1'b1;
            end else if (status_update && !scan_ready) begin
                acknowledge_pending_q <= 1'b0;
            end
        end
    end

    // clock watchdog
    always_ff @(posedge clk_cfg or negedge rst_n) begin
        if (!rst_n) begin
            watchdog_q   <= '0;
            clock_dead_q <= 1'b0;
        end else if (status_update) begin
            watchdog_q   <= '0;
            clock_dead_q <= 1'b0;
        end else if (watchdog_q == WATCHDOG_LIMIT) begin
            clock_dead_q <= 1'b1;
        end else begin
            watchdog_q <= watchdog_q + 8'd1;
        end
    end

    always_comb begin
        read_data = '0;
        unique case (address)
            CTRL:   read_data[2:1] = pattern_q;
            STATUS: begin
                read_data[3:0] = state;
                read_data[4]   = done && !start_pending_q && !clock_dead_q;
                read_data[5]   = (fail && !start_pending_q) || clock_dead_q;
                // a dead bias stops clk312 as well, so it is reported here too
                read_data[6]   = (cause[0] && !start_pending_q) || (clock_dead_q && !bias_seen);
                read_data[7]   = clock_dead_q;
                read_data[11:8] = start_pending_q ? 4'd0 : cause[4:1];
                read_data[12]  = scan_lock_failed;
                read_data[13]  = bias_seen;
            end
            TAP:           read_data = {tap_q[4], 11'd0, tap_pins};
            DUTY:          read_data = {duty_q[7], 8'd0, duty_pins};
            TRIM0:         read_data = {trim0_q[6], 9'd0, trim0_pins};
            TRIM1:         read_data = {trim1_q[6], 9'd0, trim1_pins};
            THRESH:        read_data = {thresh_q[7], 8'd0, thresh_pins};
            PHASE:         read_data = {phase_q[2], 13'd0, phase_pins};
            SCAN_SAMPLES:  read_data = samples_q;
            SCAN_STATE: begin
                read_data[6:0] = scan_code;
                read_data[8]   = scan_ready && !acknowledge_pending_q;
                read_data[9]   = scan_finished;
                read_data[10]  = scan_running;
                read_data[11]  = scan_lock_failed;
                read_data[12]  = scan_refused;
                read_data[13]  = scan_locked;
            end
            SCAN_COMPARED: read_data = scan_compared;
            SCAN_ERRORS:   read_data = scan_errors;
            default:       read_data = '0;
        endcase
    end

endmodule
