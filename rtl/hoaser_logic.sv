module hoaser_logic (
    input  logic        clk312,
    input  logic        clk_cfg,
    input  logic        rst_n,
    input  logic [63:0] txd,
    output logic        clk_word,
    output logic [35:0] load,
    input  logic        comp0,
    input  logic        comp1,
    input  logic        bias_ok,
    output logic        idle,
    output logic [3:0]  tap,
    output logic [6:0]  duty,
    output logic [5:0]  trim0,
    output logic [5:0]  trim1,
    output logic [6:0]  thr1,
    output logic [1:0]  phase,
    input  logic [3:0]  cfg_address,
    input  logic [15:0] cfg_write_data,
    input  logic        cfg_write,
    output logic [15:0] cfg_read_data
);

    localparam logic [1:0] ALTERNATING = 2'd3;

    logic        rst_312_n;
    logic        rst_cfg_n;

    // register bundles
    logic [59:0] control_cfg;
    logic [59:0] control;
    logic [87:0] status;
    logic [87:0] status_cfg;
    logic        status_update;

    // control fields in clk312
    logic [1:0]  pattern;
    logic        start_toggle;
    logic        scan_toggle;
    logic        acknowledge_toggle;
    logic        soft_reset_toggle;
    logic [4:0]  tap_host;
    logic [7:0]  duty_host;
    logic [6:0]  trim0_host;
    logic [6:0]  trim1_host;
    logic [7:0]  thresh_host;
    logic [2:0]  phase_host;
    logic [15:0] samples_per_step;
    logic [3:0]  toggles_q;
    logic        start;
    logic        scan_start;
    logic        acknowledge;
    logic        clear;

    logic        bias_seen;
    logic [31:0] host_word;
    logic [31:0] word;
    logic        strobe_en;

    // comparator capture
    logic        launched_q;
    logic        sample_valid_q;
    logic        comp0_q;
    logic        comp1_q;

    // sequencer and scan
    logic        sequencer_strobe;
    logic        sequencer_idle;
    logic        alternate;
    logic [5:0]  trim0_found;
    logic [5:0]  trim1_found;
    logic [6:0]  duty_found;
    logic [3:0]  state;
    logic        done;
    logic        fail;
    logic [4:0]  cause;
    logic        scan_strobe;
    logic        scan_running;
    logic [6:0]  scan_code;
    logic        scan_ready;
    logic        scan_finished;
    logic        scan_lock_failed;
    logic        scan_refused;
    logic        scan_locked;
    logic [15:0] scan_compared;
    logic [15:0] scan_errors;

    // pins
    logic        idle_q;
    logic [3:0]  tap_q;
    logic [6:0]  duty_q;
    logic [5:0]  trim0_q;
    logic [5:0]  trim1_q;
    logic [6:0]  thr1_q;
    logic [1:0]  phase_q;

    // resets
    hoaser_reset_sync reset_312 (
        .clk       (clk312),
        .rst_n     (rst_n),
        .rst_sync_n(rst_312_n)
    );

    hoaser_reset_sync reset_cfg (
        .clk       (clk_cfg),
        .rst_n     (rst_n),
        .rst_sync_n(rst_cfg_n)
    );

    // registers on clk_cfg
    hoaser_registers registers (
        .clk_cfg      (clk_cfg),
        .rst_n        (rst_cfg_n),
        .address      (cfg_address),
        .write_data   (cfg_write_data),
        .write        (cfg_write),
        .read_data    (cfg_read_data),
        .bias_ok      (bias_ok),
        .status       (status_cfg),
        .status_update(status_update),
        .control      (control_cfg)
    );

    hoaser_crossing #(.WIDTH(60)) control_crossing (
        .source_clk   (clk_cfg),
        .source_rst_n (rst_cfg_n),
        .source_data  (control_cfg),
        .target_clk   (clk312),
        .target_rst_n (rst_312_n),
        .target_data  (control),
        .target_update()
    );

    hoaser_crossing #(.WIDTH(88)) status_crossing (
        .source_clk   (clk312),
        .source_rst_n (rst_312_n),
        .source_data  (status),
        .target_clk   (clk_cfg),
        .target_rst_n (rst_cfg_n),
        .target_data  (status_cfg),
        .target_update(status_update)
    );

    assign {pattern, start_toggle, scan_toggle, acknowledge_toggle, soft_reset_toggle, tap_host,
            duty_host, trim0_host, trim1_host, thresh_host, phase_host, samples_per_step} = control;

    // commands
    always_ff @(posedge clk312 or negedge rst_312_n) begin
        if (!rst_312_n) begin
            toggles_q <= '0;
        end else begin
            toggles_q <= {start_toggle, scan_toggle, acknowledge_toggle, soft_reset_toggle};
        end
    end

    assign start       = start_toggle != toggles_q[3];
    assign scan_start  = scan_toggle != toggles_q[2];
    assign acknowledge = acknowledge_toggle != toggles_q[1];
    assign clear       = soft_reset_toggle != toggles_q[0];

    hoaser_bit_sync bias_sync (
        .clk  (clk312),
        .rst_n(rst_312_n),
        .in   (bias_ok),
        .out  (bias_seen)
    );

    // words
    hoaser_pattern patterns (
        .clk312   (clk312),
        .rst_n    (rst_312_n),
        .select   (alternate ? ALTERNATING : pattern),
        .host_word(host_word),
        .word     (word)
    );

    assign strobe_en = sequencer_strobe || scan_strobe;

    hoaser_gearbox gearbox (
        .clk312   (clk312),
        .rst_n    (rst_312_n),
        .txd      (txd),
        .word     (word),
        .strobe_en(strobe_en),
        .clk_word (clk_word),
        .host_word(host_word),
        .load     (load)
    );

    // both comparators are taken on rise n + 2 after the rise n that launched strobe_en
    always_ff @(posedge clk312 or negedge rst_312_n) begin
        if (!rst_312_n) begin
            launched_q     <= 1'b0;
            sample_valid_q <= 1'b0;
            comp0_q        <= 1'b0;
            comp1_q        <= 1'b0;
        end else begin
            launched_q     <= load[34];
            sample_valid_q <= launched_q;
            comp0_q        <= comp0;
            comp1_q        <= comp1;
        end
    end

    hoaser_sequencer sequencer (
        .clk312        (clk312),
        .rst_n         (rst_312_n),
        .clear         (clear),
        .start         (start),
        .bias_ok       (bias_seen),
        .sample_valid  (sample_valid_q),
        .comp0         (comp0_q),
        .comp1         (comp1_q),
        .strobe_request(sequencer_strobe),
        .idle          (sequencer_idle),
        .alternate     (alternate),
        .trim0         (trim0_found),
        .trim1         (trim1_found),
        .duty          (duty_found),
        .state         (state),
        .done          (done),
        .fail          (fail),
        .cause         (cause)
    );

    hoaser_scan scan (
        .clk312          (clk312),
        .rst_n           (rst_312_n),
        .clear           (clear),
        .enable          (done),
        .start           (scan_start),
        .acknowledge     (acknowledge),
        .pattern         (pattern),
        .samples_per_step(samples_per_step),
        .sample_valid    (sample_valid_q),
        .comp1           (comp1_q),
        .strobe_request  (scan_strobe),
        .running         (scan_running),
        .threshold       (scan_code),
        .ready           (scan_ready),
        .finished        (scan_finished),
        .lock_failed     (scan_lock_failed),
        .refused         (scan_refused),
        .locked          (scan_locked),
        .compared        (scan_compared),
        .errors          (scan_errors)
    );

    // codes on the pins; tap and phase follow the host only while the driver idles
    always_ff @(posedge clk312 or negedge rst_312_n) begin
        if (!rst_312_n) begin
            idle_q  <= 1'b1;
            tap_q   <= '0;
            duty_q  <= '0;
            trim0_q <= '0;
            trim1_q <= '0;
            thr1_q  <= '0;
            phase_q <= '0;
        end else begin
            idle_q  <= sequencer_idle;
            if (tap_host[4] || idle_q) begin
                tap_q <= tap_host[3:0];
            end
            if (phase_host[2] || idle_q) begin
                phase_q <= phase_host[1:0];
            end
            duty_q  <= duty_host[7] ? duty_host[6:0] : duty_found;
            trim0_q <= trim0_host[6] ? trim0_host[5:0] : trim0_found;
            trim1_q <= trim1_host[6] ? trim1_host[5:0] : trim1_found;
            thr1_q  <= thresh_host[7] ? thresh_host[6:0] : scan_running ? scan_code : 7'd0;
        end
    end

    assign status = {state, done, fail, cause, scan_running, scan_ready, scan_finished,
                     scan_lock_failed, scan_refused, scan_locked, scan_code, scan_compared,
                     scan_errors, tap_q, duty_q, trim0_q, trim1_q, thr1_q, phase_q};

    assign idle  = idle_q;
    assign tap   = tap_q;
    assign duty  = duty_q;
    assign trim0 = trim0_q;
    assign trim1 = trim1_q;
    assign thr1  = thr1_q;
    assign phase = phase_q;

endmodule
