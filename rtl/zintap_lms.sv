// Sign-sign LMS calibration of the loop gain multiplier g.
`timescale 1ns/1ps

module zintap_lms (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,         // begin a calibration
    input  logic               estimate,      // a band search has run: start keeps the preset g
    input  logic               preset,        // g from the band search, as acquisition starts
    input  logic               run,           // calibration state
    input  logic               freeze,        // take gain_init, mark converged
    input  logic               clear,         // forget convergence
    input  logic               retry,         // forget a failure (new start or ratio)
    input  logic [7:0]         gain_init,     // GAIN register, 5 fraction bits
    input  logic [5:0]         count_step,    // band search count over 4 bands
    input  logic signed [3:0]  error,
    input  logic               overflow,
    output logic [11:0]        gain,          // g with 9 fraction bits
    output logic signed [15:0] inject,
    output logic               hold,
    output logic               converged,
    output logic               failed,        // held until a retry
    output logic               fail,          // one cycle as the calibration fails
    output logic               done
);

    // A code step of g * 137/256 fine LSB held for 4 cycles ramps the phase
    // by 3 TDC codes when g*K = 1.41 codes a fine LSB a cycle. The loop is
    // open during a step, and the held integral alone sets the frequency,
    // which differs from the target while the phase still settles; a step
    // of 6 cycles drifted the phase off the centre code by so much that the
    // next step waited for it, so the step is short. With the
    // filter's two cycles of latency that gain keeps the closed-loop
    // bandwidth below 1.8 MHz at Kp = 1/16 and Ki/Kp = 2^-6 over the LMS's
    // spread of g*K.
    // Each update steps out and back, and compares the sum of both moves
    // with 6 codes. A step of 3 codes leaves half a code to the end of the
    // TDC range, so that the phase left by the loop inside the centre code
    // does not take a step on target out of range.
    localparam int          SETTLE      = 4;
    localparam int          STEP_CYCLES = 4;
    localparam int          TAIL        = 3;   // latency before the step shows in full
    localparam logic [7:0]  STEP_CODE   = 8'd137;
    localparam logic signed [5:0] TARGET = 6'sd6;
    localparam logic [4:0]  MAX_UPDATES = 5'd24;
    localparam logic [2:0]  K_FIRST     = 3'd2;   // first step 1/4 of g
    localparam logic [2:0]  K_LAST      = 3'd4;
    localparam logic [15:0] GAIN_MAX    = 16'hFF00;   // 7.97
    localparam logic [15:0] GAIN_MIN    = 16'h0200;   // 1/16
    localparam int          GAIN_FRACTION = 13;       // fraction bits of gain_acc

    // The count step over 4 bands gives the fine step as a share of the
    // target frequency, taking 31 fine LSB a band and a 32.5-cycle window.
    // With a TDC step of 12 ps, K = 0.41 * count_step, so g = 3.40 /
    // count_step, in gain_acc units 27,868 / count_step, then scaled by
    // GAIN / 32.
    localparam logic [15:0] ESTIMATE    = 16'd27868;

    typedef enum logic [2:0] {IDLE, SETTLING, FIRST, FIRST_TAIL, SECOND, SECOND_TAIL} phase_t;

    phase_t      phase;
    logic [4:0]  timer;
    logic [15:0] gain_acc;        // g with 13 fraction bits
    logic [2:0]  k;
    logic        last_dir, have_dir;
    logic [4:0]  updates;
    logic [3:0]  count_start, count_mid;
    logic        beyond;          // the phase left the TDC range
    logic        up_first;        // order of the two steps, swapped each update

    // FIRST GAIN
    // A table of ESTIMATE / count_step, so that no divider is built
    logic [15:0] reciprocal [64];
    logic [15:0] estimated;
    logic [23:0] scaled;
    logic [15:0] gain_estimate, gain_preset;

    for (genvar n = 0; n < 64; n++) begin : g_reciprocal
        assign reciprocal[n] = (n == 0) ? GAIN_MAX : 16'(ESTIMATE / 16'(n));
    end

    assign estimated  = reciprocal[count_step];

    // The table and the product take most of a cycle at the slow corner, so
    // the product is registered. count_step is set two search steps before
    // the search ends, and GAIN is written only under manual override, so
    // the register is never stale when the preset is taken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) scaled <= '0;
        else        scaled <= ({8'd0, estimated} * {16'd0, gain_init}) >> 5;
    end

    assign gain_estimate = (scaled > 24'(GAIN_MAX)) ? GAIN_MAX :
                           (scaled < 24'(GAIN_MIN)) ? GAIN_MIN : scaled[15:0];

    // Acquisition and the calibration start from 9/8 of the estimate. Over
    // the corners and TDC steps of 7 to 21 ps that lies from 0.55 to 3.9
    // times the converged g in the model. At 1.5 times the estimate the fast
    // corner's lowest ratio started 3.5 to 5 times above it, where each step
    // threw the loop out of the TDC range and it rang there for
    // microseconds; at the estimate itself a TDC step of 21 ps with a low
    // DCO gain started at half the target, too slow to acquire in time.
    assign gain_preset = (gain_estimate > 16'hE2AA) ? GAIN_MAX : gain_estimate + (gain_estimate >> 3);

    // A step starts at the centre code after three samples in a row within
    // one code of it, so that the loop is not still crossing the range with
    // a frequency error that would drift the phase while the code is held.
    // The centre code may be narrower than the phase's own dither (a
    // tracking LSB moves it 5.5 ps a cycle at 500 MHz in fast silicon), so
    // the run is not asked of the centre code alone. The filter holds its
    // integral, so the proportional steps of those samples are not frozen
    // into the hold.
    logic [1:0] centre_run;
    logic       centred;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                           centre_run <= '0;
        else if (error > 4'sd1 || error < -4'sd1 || overflow) centre_run <= '0;
        else if (centre_run != 2'd3)                          centre_run <= centre_run + 2'd1;
    end

    assign centred = centre_run == 2'd3;

    // MEASUREMENT
    // Stepping the code up speeds the DCO, so the TDC count falls, and it
    // rises again on the way down. A drift of the phase during the open
    // loop adds to one move and takes from the other, so the sum is free of
    // it. The loop parks the phase anywhere inside the centre code, which
    // would bias the count of one order of steps, so the order alternates.
    // At the smallest step each decision takes the sum over two updates, one
    // of each order, which cancels that bias and halves the quantisation.
    logic [3:0]  count;
    logic signed [5:0] moved, moved_half;
    logic signed [6:0] moved_sum, target_sum;
    logic        too_big, on_target, drifted;
    logic        pairing, half_done, beyond_half;

    assign pairing    = k == K_LAST;

    assign count     = 4'(signed'(error) + 4'sd4);
    assign moved     = up_first ? signed'(6'(count_start) + 6'(count) - 6'(count_mid) - 6'(count_mid))
                                : signed'(6'(count_mid) + 6'(count_mid) - 6'(count_start) - 6'(count));
    // Out of range only at the end of the step back, the phase has drifted
    // rather than stepped too far, and the update is void.
    assign drifted    = !beyond && overflow;
    assign moved_sum  = pairing ? 7'(moved) + 7'(moved_half) : 7'(moved);
    assign target_sum = pairing ? 7'(TARGET) <<< 1 : 7'(TARGET);
    assign too_big    = beyond || (pairing && beyond_half) || (moved_sum > target_sum);
    assign on_target  = !too_big && (moved_sum == target_sum);

    // GAIN STEP
    logic [15:0] delta, gain_up, gain_down, gain_next;

    // At the smallest step, a decision in the direction of the two before
    // it moves g by 1/8 rather than 1/16, so that a g left far off by a
    // noisy decision at the larger steps is not climbed back a sixteenth at
    // a time. Both steps come from registers, off the path from the count.
    logic        repeated, same_way;
    logic [15:0] delta_up, delta_down;

    assign same_way   = have_dir && !on_target && too_big == last_dir;
    assign delta      = gain_acc >> k;
    assign delta_up   = (pairing && repeated && have_dir && !last_dir) ? gain_acc >> (k - 3'd1) : delta;
    assign delta_down = (pairing && repeated && have_dir && last_dir) ? gain_acc >> (k - 3'd1) : delta;
    assign gain_up    = (gain_acc > GAIN_MAX - delta_up) ? GAIN_MAX : gain_acc + delta_up;
    assign gain_down  = (gain_acc < GAIN_MIN + delta_down) ? GAIN_MIN : gain_acc - delta_down;

    // Both candidates are registered, so that the decision from the count
    // only selects one. g does not change within an update, so the
    // registers hold the current candidates when the decision is taken.
    logic [15:0] gain_up_q, gain_down_q;
    logic        railed_up_q, railed_down_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_up_q     <= '0;
            gain_down_q   <= '0;
            railed_up_q   <= 1'b0;
            railed_down_q <= 1'b0;
        end else begin
            gain_up_q     <= gain_up;
            gain_down_q   <= gain_down;
            railed_up_q   <= gain_up == GAIN_MAX || gain_up == GAIN_MIN;
            railed_down_q <= gain_down == GAIN_MAX || gain_down == GAIN_MIN;
        end
    end

    assign gain_next  = (on_target || drifted) ? gain_acc : (too_big ? gain_down_q : gain_up_q);

    // STEP INJECTION
    // The step size is registered, so that the product is off the path from
    // inject through the filter's code. g never changes within 4 cycles of a
    // step, so the register costs nothing.
    logic [15:0] step_size, step_size_q;

    assign step_size = 16'(({8'd0, gain_acc[15:4]} * {12'd0, STEP_CODE}) >> 9);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) step_size_q <= '0;
        else        step_size_q <= step_size;
    end

    assign inject    = (phase == FIRST)  ? (up_first ? signed'(step_size_q) : -signed'(step_size_q)) :
                       (phase == SECOND) ? (up_first ? -signed'(step_size_q) : signed'(step_size_q)) : 16'sd0;
    assign hold      = (phase == FIRST) || (phase == FIRST_TAIL) || (phase == SECOND) || (phase == SECOND_TAIL);

    // SEQUENCE
    // The step starts at 1/4 of g, so that a first gain 3.9 times too high
    // is reached in five updates, and it shrinks (k up) at each change of
    // direction. Convergence is the first change of direction at the
    // smallest step.
    logic last_update, reversal, railed;

    assign last_update = updates == MAX_UPDATES - 5'd1;
    assign reversal    = !drifted && (on_target || (have_dir && too_big != last_dir));
    assign railed      = (on_target || drifted) ? (gain_acc == GAIN_MAX || gain_acc == GAIN_MIN) :
                         (too_big ? railed_down_q : railed_up_q);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            gain_acc    <= 16'h2000;
            k           <= K_FIRST;
            last_dir    <= 1'b0;
            have_dir    <= 1'b0;
            repeated    <= 1'b0;
            half_done   <= 1'b0;
            moved_half  <= '0;
            beyond_half <= 1'b0;
            updates     <= '0;
            count_start <= '0;
            count_mid   <= '0;
            beyond      <= 1'b0;
            up_first    <= 1'b1;
            converged   <= 1'b0;
            failed      <= 1'b0;
            fail        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (retry) failed <= 1'b0;

            if (freeze) begin
                phase     <= IDLE;
                gain_acc  <= {gain_init, 8'd0};
                converged <= 1'b1;
                failed    <= 1'b0;
            end else if (clear) begin
                phase     <= IDLE;
                converged <= 1'b0;
            end else if (preset) begin
                gain_acc <= gain_preset;
            end else if (start) begin
                phase     <= SETTLING;
                timer     <= '0;
                up_first  <= 1'b1;
                if (!estimate) gain_acc <= {gain_init, 8'd0};
                k         <= K_FIRST;
                have_dir  <= 1'b0;
                repeated  <= 1'b0;
                half_done <= 1'b0;
                updates   <= '0;
                converged <= 1'b0;
            end else if (run) begin
                timer <= timer + 5'd1;

                unique case (phase)
                    // A step starts from the centre code, where the
                    // proportional path adds nothing that the hold would
                    // freeze. A loop that has not got there counts as an
                    // update without a step, so that it ends in a failure.
                    SETTLING: if (timer >= 5'(SETTLE - 1) && error == 4'sd0 && !overflow && centred) begin
                        count_start <= count;
                        beyond      <= 1'b0;
                        phase       <= FIRST;
                        timer       <= '0;
                    end else if (timer == 5'd31) begin
                        timer   <= '0;
                        updates <= updates + 5'd1;
                        if (last_update) begin
                            phase  <= IDLE;
                            failed <= 1'b1;
                            fail   <= 1'b1;
                            done   <= 1'b1;
                        end
                    end

                    FIRST: if (timer == 5'(STEP_CYCLES - 1)) begin
                        phase <= FIRST_TAIL;
                        timer <= '0;
                    end

                    FIRST_TAIL: if (timer == 5'(TAIL - 1)) begin
                        count_mid <= count;
                        beyond    <= overflow;
                        phase     <= SECOND;
                        timer     <= '0;
                    end

                    SECOND: if (timer == 5'(STEP_CYCLES - 1)) begin
                        phase <= SECOND_TAIL;
                        timer <= '0;
                    end

                    SECOND_TAIL: if (timer == 5'(TAIL - 1) && pairing && !half_done) begin
                        phase       <= SETTLING;
                        up_first    <= !up_first;
                        timer       <= '0;
                        updates     <= updates + 5'd1;
                        half_done   <= !drifted;
                        moved_half  <= moved;
                        beyond_half <= beyond;
                        if (last_update) begin
                            phase  <= IDLE;
                            failed <= 1'b1;
                            fail   <= 1'b1;
                            done   <= 1'b1;
                        end
                    end else if (timer == 5'(TAIL - 1)) begin
                        phase     <= SETTLING;
                        up_first  <= !up_first;
                        timer     <= '0;
                        updates   <= updates + 5'd1;
                        half_done <= 1'b0;
                        gain_acc  <= gain_next;
                        if (!drifted) begin
                            last_dir <= too_big;
                            have_dir <= !on_target;
                            repeated <= pairing && same_way;
                        end

                        if (reversal && k != K_LAST) k <= k + 3'd1;

                        if (reversal && k == K_LAST) begin
                            phase     <= IDLE;
                            converged <= 1'b1;
                            done      <= 1'b1;
                        end else if (railed || last_update) begin
                            phase  <= IDLE;
                            failed <= 1'b1;
                            fail   <= 1'b1;
                            done   <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    assign gain = gain_acc[15:4];

    // The loop model and the logic bench scale gain_acc by this, so that
    // they follow the RTL without parsing it.
    logic [4:0] gain_fraction /*verilator public_flat_rd*/;

    assign gain_fraction = 5'(GAIN_FRACTION);

endmodule
