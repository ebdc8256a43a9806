// Top of the PLL logic, clocked by the inverted reference.
`timescale 1ns/1ps

module zintap_logic #(
    parameter int TRK_BITS = 4                 // tracking DAC bits, a 1/16 fine LSB step
) (
    input  logic        clk,           // ckr
    input  logic        rst_n,
    input  logic        fb,
    input  logic [7:0]  q,
    input  logic        up,
    input  logic        dn,
    input  logic        lead,
    input  logic        bus_we,
    input  logic [2:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic [3:0]  band,
    output logic [5:0]  fine,
    output logic [TRK_BITS-1:0] trk,
    output logic [2:0]  div_p,
    output logic        div_rst,
    output logic        bias_en,
    output logic        dco_en,
    output logic        out_en,
    output logic        lock,
    output logic [2:0]  state
);

    // RESET SYNCHRONISER
    // Asserted at once, released on the second ckr edge.
    logic [1:0] rst_sync;
    logic       rst_local_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_local_n = rst_sync[1];

    // REGISTERS
    logic        enable, start, manual, track_start, ratio_change;
    logic [3:0]  ratio;
    logic [7:0]  wait_cycles;
    logic [3:0]  band_reg;
    logic [13:0] fine_reg;
    logic [7:0]  gain_reg;
    logic [3:0]  kp_shift, ki_shift;
    logic [2:0]  lock_window;
    logic [7:0]  lock_count;
    logic        lock_lost_set, lms_fail, rail_set, lms_converged;
    logic [3:0]  search_band;
    logic [11:0] gain;                   // 9 fraction bits

    zintap_regs u_regs (
        .clk           (clk),
        .rst_n         (rst_local_n),
        .bus_we        (bus_we),
        .bus_addr      (bus_addr),
        .bus_wdata     (bus_wdata),
        .bus_rdata     (bus_rdata),
        .lock          (lock),
        .lock_lost_set (lock_lost_set),
        .lms_fail_set  (lms_fail),
        .rail_set      (rail_set),
        .lms_converged (lms_converged),
        .state         (state),
        .band_live     (band),
        .gain_live     (gain[11:4]),
        .enable        (enable),
        .start         (start),
        .manual        (manual),
        .track_start   (track_start),
        .ratio         (ratio),
        .ratio_change  (ratio_change),
        .wait_cycles   (wait_cycles),
        .band_preset   (band_reg),
        .fine_preset   (fine_reg),
        .gain_preset   (gain_reg),
        .kp_shift      (kp_shift),
        .ki_shift      (ki_shift),
        .lock_window   (lock_window),
        .lock_count    (lock_count)
    );

    // SEQUENCER
    logic        search_done, lms_done, loss, at_rail, off_rail;
    logic        seq_div_rst, search, search_start, band_preset;
    logic        filter_active, filter_load, load_acq, blank, lock_blank;
    logic        lms_start, lms_estimate, lms_retry, lms_run, lms_freeze, lms_clear, lock_run;
    logic        lms_failed;
    logic [1:0]  gear;
    logic        settled;

    zintap_seq u_seq (
        .clk           (clk),
        .rst_n         (rst_local_n),
        .enable        (enable),
        .start         (start),
        .manual        (manual),
        .track_start   (track_start),
        .ratio_change  (ratio_change),
        .wait_cycles   (wait_cycles),
        .search_done   (search_done),
        .gear          (gear),
        .settled       (settled),
        .lms_done      (lms_done),
        .lms_converged (lms_converged),
        .lms_failed    (lms_failed),
        .loss          (loss),
        .lock          (lock),
        .at_rail       (at_rail),
        .off_rail      (off_rail),
        .state         (state),
        .bias_en       (bias_en),
        .dco_en        (dco_en),
        .out_en        (out_en),
        .div_rst       (seq_div_rst),
        .search        (search),
        .search_start  (search_start),
        .band_preset   (band_preset),
        .filter_active (filter_active),
        .filter_load   (filter_load),
        .load_acq      (load_acq),
        .blank         (blank),
        .lock_blank    (lock_blank),
        .lms_start     (lms_start),
        .lms_estimate  (lms_estimate),
        .lms_retry     (lms_retry),
        .lms_run       (lms_run),
        .lms_freeze    (lms_freeze),
        .lms_clear     (lms_clear),
        .lock_run      (lock_run),
        .rail_set      (rail_set),
        .lock_lost_set (lock_lost_set)
    );

    // BAND SEARCH
    logic [13:0] search_code;
    logic [5:0]  count_step;
    logic        search_div_rst;

    zintap_band_search u_search (
        .clk         (clk),
        .rst_n       (rst_local_n),
        .fb          (fb),
        .start       (search_start),
        .preset      (band_preset),
        .preset_band (band_reg),
        .lead        (lead),
        .band        (search_band),
        .code        (search_code),
        .count_step  (count_step),
        .div_rst     (search_div_rst),
        .done        (search_done)
    );

    // CALIBRATION
    logic signed [15:0] inject;
    logic               hold;
    logic signed [3:0]  error;
    logic               overflow;

    zintap_lms u_lms (
        .clk       (clk),
        .rst_n     (rst_local_n),
        .start     (lms_start),
        .estimate  (lms_estimate),
        .preset    (load_acq),
        .run       (lms_run),
        .freeze    (lms_freeze),
        .clear     (lms_clear),
        .retry     (lms_retry),
        .gain_init (gain_reg),
        .count_step(count_step),
        .error     (error),
        .overflow  (overflow),
        .gain      (gain),
        .inject    (inject),
        .hold      (hold),
        .converged (lms_converged),
        .failed    (lms_failed),
        .fail      (lms_fail),
        .done      (lms_done)
    );

    // LOOP FILTER
    // Under manual override, and whenever the loop is open, the code is
    // forced and still passes the sigma-delta. The preset codes stay on
    // through the step from MANUAL (manual override just cleared) to WAIT
    // and through WAIT under start in tracking, so that the DCO has settled
    // on them when the divider is released.
    logic        force_en, use_preset;
    logic [13:0] force_code, c0;
    logic [5:0]  code_int;
    logic [3:0]  tdc_count;

    assign use_preset = manual || state == 3'd6 || (state == 3'd1 && track_start);
    assign force_en   = manual || !filter_active;
    assign force_code = use_preset ? fine_reg : (search ? search_code : 14'h2000);
    assign c0         = (state == 3'd1) ? fine_reg : search_code;

    zintap_pi_filter #(.TRK_BITS(TRK_BITS)) u_filter (
        .clk        (clk),
        .rst_n      (rst_local_n),
        .active     (filter_active && !manual),
        .blank      (blank),
        .gear_wait  (lock_run && !lock),
        .calibrating(lms_run),
        .hold       (hold),
        .load       (filter_load),
        .load_acq   (load_acq),
        .c0         (c0),
        .force_en   (force_en),
        .force_code (force_code),
        .inject     (inject),
        .q          (q),
        .up         (up),
        .dn         (dn),
        .gain       (gain),
        .kp_shift   (kp_shift),
        .ki_shift   (ki_shift),
        .tdc_count  (tdc_count),
        .overflow   (overflow),
        .error      (error),
        .gear       (gear),
        .settled    (settled),
        .code_int   (code_int),
        .fine       (fine),
        .trk        (trk)
    );

    assign at_rail  = (code_int == 6'd0) || (code_int == 6'd63);
    assign off_rail = (code_int >= 6'd4) && (code_int <= 6'd59);

    // LOCK
    zintap_lock_detect u_lock (
        .clk       (clk),
        .rst_n     (rst_local_n),
        .run       (lock_run),
        .valid     (!lock_blank),
        .tdc_count (tdc_count),
        .overflow  (overflow),
        .converged (lms_converged),
        .window    (lock_window),
        .count     (lock_count),
        .lock      (lock),
        .loss      (loss)
    );

    // OUTPUTS
    assign band    = use_preset ? band_reg : search_band;
    assign div_p   = 3'(ratio - 4'd8);
    assign div_rst = search ? search_div_rst : seq_div_rst;

endmodule
