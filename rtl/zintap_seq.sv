// Start-up and mode sequencer of the PLL.
`timescale 1ns/1ps

module zintap_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic       manual,
    input  logic       track_start,
    input  logic       ratio_change,
    input  logic [7:0] wait_cycles,
    input  logic       search_done,
    input  logic [1:0] gear,
    input  logic       settled,
    input  logic       lms_done,
    input  logic       lms_converged,
    input  logic       lms_failed,
    input  logic       loss,
    input  logic       lock,
    input  logic       at_rail,
    input  logic       off_rail,       // fine code 4 LSB or more from either rail

    output logic [2:0] state,
    output logic       bias_en,
    output logic       dco_en,
    output logic       out_en,
    output logic       div_rst,        // outside the band search
    output logic       search,         // band search owns the divider restart
    output logic       search_start,
    output logic       band_preset,
    output logic       filter_active,
    output logic       filter_load,
    output logic       load_acq,
    output logic       blank,
    output logic       lock_blank,     // one sample longer than blank
    output logic       lms_start,
    output logic       lms_estimate,   // first g from the band search
    output logic       lms_retry,
    output logic       lms_run,
    output logic       lms_freeze,
    output logic       lms_clear,
    output logic       lock_run,
    output logic       rail_set,
    output logic       lock_lost_set
);

    localparam logic [2:0] S_RESET = 3'd0, S_WAIT = 3'd1, S_SEARCH = 3'd2, S_ACQUIRE = 3'd3,
                           S_CALIBRATE = 3'd4, S_TRACK = 3'd5, S_MANUAL = 3'd6;

    logic [2:0] next;
    logic [8:0] timer;
    logic [1:0] blank_left;
    logic [1:0] power_left;         // cycles that bias and DCO outlast out_en
    logic       release_div;
    logic       running;
    logic       searched;
    logic       rail_armed;

    assign running = (state == S_SEARCH) || (state == S_ACQUIRE) ||
                     (state == S_CALIBRATE) || (state == S_TRACK);

    // NEXT STATE
    always_comb begin
        next          = state;
        search_start  = 1'b0;
        band_preset   = 1'b0;
        filter_load   = 1'b0;
        load_acq      = 1'b0;
        lms_start     = 1'b0;
        lms_freeze    = 1'b0;
        lms_clear     = 1'b0;
        lms_retry     = 1'b0;
        release_div   = 1'b0;

        if (!enable) begin
            next = S_RESET;
        end else if (start) begin
            next      = S_WAIT;
            lms_retry = 1'b1;
        end else if (manual && running) begin
            next = S_MANUAL;
        end else if (ratio_change && running) begin
            // Another ratio needs another band, and the loop gain moves with N.
            next         = S_SEARCH;
            search_start = 1'b1;
            lms_clear    = 1'b1;
            lms_retry    = 1'b1;
        end else begin
            unique case (state)
                S_WAIT: if (timer >= {1'b0, wait_cycles}) begin
                    if (manual) begin
                        next = S_MANUAL;
                    end else if (track_start) begin
                        next        = S_TRACK;
                        band_preset = 1'b1;
                        filter_load = 1'b1;
                        lms_freeze  = 1'b1;
                        release_div = 1'b1;
                    end else begin
                        next         = S_SEARCH;
                        search_start = 1'b1;
                        lms_clear    = 1'b1;
                    end
                end

                S_SEARCH: if (search_done) begin
                    next        = S_ACQUIRE;
                    filter_load = 1'b1;
                    load_acq    = 1'b1;
                    release_div = 1'b1;
                end

                // After a failed calibration the loop tracks at the last g
                // and calibrates again only after a new start or ratio.
                S_ACQUIRE: if (!blank && settled && gear == 2'd0) begin
                    next      = (lms_converged || lms_failed) ? S_TRACK : S_CALIBRATE;
                    lms_start = !lms_converged && !lms_failed;
                end else if (timer == 9'h1FF) begin
                    // Not settled in 10 us: the loop gain at this g is too
                    // high to settle (or too low to pull in), so calibrate g
                    // at once, which ends in lms_fail if it cannot.
                    next      = lms_failed ? S_TRACK : S_CALIBRATE;
                    lms_start = !lms_failed;
                end

                S_CALIBRATE: if (lms_done) next = S_TRACK;

                // The band never moves in tracking. Only a loss of lock with
                // the fine code at a rail goes back to the band search.
                S_TRACK: if (loss) begin
                    if (at_rail) begin
                        next         = S_SEARCH;
                        search_start = 1'b1;
                        lms_clear    = 1'b1;
                    end else begin
                        next = S_ACQUIRE;
                    end
                end

                S_MANUAL: if (!manual) next = S_RESET;

                default: ;
            endcase
        end
    end

    // STATE AND OUTPUTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= S_RESET;
            timer      <= '0;
            blank_left <= '0;
            power_left <= '0;
            bias_en    <= 1'b0;
            dco_en     <= 1'b0;
            out_en     <= 1'b0;
            div_rst    <= 1'b1;
            searched   <= 1'b0;
            rail_armed <= 1'b1;
        end else begin
            state   <= next;
            timer   <= (next != state || start) ? 9'd0 : (timer == 9'h1FF ? timer : timer + 9'd1);
            // On a disable out_en falls first, and the bias and DCO stay on
            // for two more cycles, so that the output buffer can finish a
            // pulse in progress and its own flops see DCO edges as it closes.
            power_left <= (next != S_RESET) ? 2'd2 : (power_left != 2'd0 ? power_left - 2'd1 : 2'd0);
            bias_en    <= next != S_RESET || power_left != 2'd0;
            dco_en     <= next != S_RESET || power_left != 2'd0;
            out_en     <= next == S_TRACK || next == S_MANUAL;

            div_rst <= next == S_RESET || next == S_WAIT || next == S_SEARCH;

            // A new rail event needs the code to have left the rail by 4 LSB
            // (or tracking to start again), so that a code dithering at the
            // rail sets the flag once.
            if (state != S_TRACK || off_rail) rail_armed <= 1'b1;
            else if (rail_set)                rail_armed <= 1'b0;

            if (band_preset)      searched <= 1'b0;
            else if (search_done) searched <= 1'b1;

            // The first two samples after a restart are stale. The lock
            // detector also skips the third, which still holds the phase
            // left by the release and would count as an overflow.
            if (release_div)             blank_left <= 2'd3;
            else if (blank_left != 2'd0) blank_left <= blank_left - 2'd1;
        end
    end

    assign blank         = blank_left >= 2'd2;
    assign lock_blank    = blank_left != 2'd0;
    assign search        = state == S_SEARCH;
    assign filter_active = (state == S_ACQUIRE) || (state == S_CALIBRATE) || (state == S_TRACK);
    assign lms_run       = state == S_CALIBRATE;
    assign lock_run      = state == S_TRACK;
    assign lms_estimate  = searched;
    assign rail_set      = state == S_TRACK && at_rail && rail_armed;   // event, not level
    assign lock_lost_set = loss && lock;

endmodule
