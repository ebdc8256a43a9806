// Proportional-integral loop filter with acquisition gear and tracking sigma-delta.
`timescale 1ns/1ps

module zintap_pi_filter #(
    parameter int TRK_BITS = 3                 // tracking DAC bits below the fine LSB
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                active,        // loop closed
    input  logic                blank,         // stale TDC sample after a divider restart
    input  logic                gear_wait,     // high gear after 12 overflows in a row, not 8
    input  logic                calibrating,   // calibration state: no high gear, integral gain x4
    input  logic                hold,          // calibration step, code held
    input  logic                load,          // integral and code from c0
    input  logic                load_acq,      // with load: start in the high gear
    input  logic [13:0]         c0,
    input  logic                force_en,      // code taken from force_code, loop open
    input  logic [13:0]         force_code,
    input  logic signed [15:0]  inject,        // calibration offset, code units
    input  logic [7:0]          q,
    input  logic                up,
    input  logic                dn,
    input  logic [11:0]         gain,          // g with 9 fraction bits
    input  logic [3:0]          kp_shift,
    input  logic [3:0]          ki_shift,
    output logic [3:0]          tdc_count,
    output logic                overflow,
    output logic signed [3:0]   error,
    output logic [1:0]          gear,
    output logic                settled,       // 16 samples in range in a row in the low gear
    output logic [5:0]          code_int,
    output logic [5:0]          fine,
    output logic [TRK_BITS-1:0] trk
);

    localparam int DAC_BITS = 6 + TRK_BITS;
    localparam int SD_BITS  = 8 - TRK_BITS;

    localparam logic signed [24:0] INTEG_MAX = 25'sh3F_FFFF;  // 63.996 fine LSB with 16 fraction bits

    // While the TDC overflows in the high gear, the code moves by fixed
    // amounts whatever g is. The proportional step is 1/8 fine LSB, so
    // that reversing it moves the phase by at most 20 ps in a cycle (80 ps
    // a fine LSB at 500 MHz on ff), inside 3.5 TDC steps of 7 ps.
    localparam logic signed [17:0] PROP_ACQ = 18'sd32;         // 1/8 fine LSB, code units
    localparam logic signed [24:0] SLEW_ACQ = 25'sh00_4000;    // 1/4 fine LSB a cycle
    localparam logic [3:0]         ALTERNATION = 4'd15;        // reversals closer than this gear down

    // TDC DECODE
    logic [2:0] lower, upper;

    always_comb begin
        lower = 3'd0;
        upper = 3'd0;
        for (int i = 0; i < 4; i++) begin
            lower = lower + {2'd0, q[i]};
            upper = upper + {2'd0, q[i + 4]};
        end
    end

    assign tdc_count = {1'b0, lower} + {1'b0, upper};

    // Near half a reference period the flops see the falling edge of the
    // reference, and the count passes 1 to 7 with its sign inverted. The
    // code then has more bits set in its upper half (long delays) than in
    // its lower half, and is taken as an overflow. Comparing halves rather
    // than the end bits keeps a bubble at an end of the code in range.
    logic inverted;

    assign inverted = tdc_count != 4'd0 && tdc_count != 4'd8 && upper > lower;
    assign overflow = tdc_count == 4'd0 || tdc_count == 4'd8 || inverted;

    // NEAR THE RANGE
    // After a sample in range the phase is known modulo a period, and it
    // cannot cross half a period in one cycle. Until the count goes from
    // one end to the other, an overflow takes its sign from the count, and
    // up and dn, which after a slip still point the long way round, are
    // ignored. A sample at the centre code lets the phase leave at either end.
    logic near, near_upper, near_either, near_now, near_high, near_low;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            near        <= 1'b0;
            near_upper  <= 1'b0;
            near_either <= 1'b0;
        end else if (load || !active) begin
            near        <= 1'b0;
        end else if (!blank) begin
            if (!overflow)       near <= 1'b1;
            else if (!near_now)  near <= 1'b0;
            near_upper  <= overflow ? tdc_count == 4'd8 : tdc_count > 4'd4;
            near_either <= tdc_count == 4'd4;
        end
    end

    assign near_high = near && (near_either || near_upper);
    assign near_low  = near && (near_either || !near_upper);
    assign near_now  = !inverted && (tdc_count == 4'd8 ? near_high : near_low);

    // Out of range the count itself gives -4 or +4. Beyond half a reference
    // period, where the count has wrapped, up or dn overrides it unless the
    // phase is near the range. An inverted code without either keeps the
    // last sign.
    logic last_negative;

    always_comb begin
        error = 4'(signed'({1'b0, tdc_count}) - 5'sd4);
        if (inverted) error = last_negative ? -4'sd4 : 4'sd4;
        if (up && !dn && (inverted || (tdc_count == 4'd0 && !near_low))) error = 4'sd4;
        else if (dn && !up && (inverted || (tdc_count == 4'd8 && !near_high))) error = -4'sd4;
    end

    // SIGN REVERSALS
    // Right after a sample with up or dn, a new sign counts only once two
    // samples in a row show it. As the phase passes half a reference period,
    // the feedback edge moves past the sampling edge of ckr, and for one
    // cycle the retimed code is the last cycle's while up and dn have
    // already gone.
    logic       fresh, have_sign, previous_negative, reversal, alternating;
    logic       beyond, beyond_q;
    logic [3:0] since_reversal;

    assign beyond = overflow && (up ^ dn) && !near_now;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     beyond_q <= 1'b0;
        else if (fresh) beyond_q <= beyond;
    end

    assign fresh       = active && !blank && !hold;
    assign reversal    = fresh && error != 4'sd0 && have_sign && error[3] != last_negative &&
                         (error[3] == previous_negative || !beyond_q);
    assign alternating = reversal && since_reversal < ALTERNATION;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_negative     <= 1'b0;
            previous_negative <= 1'b0;
            have_sign         <= 1'b0;
            since_reversal    <= 4'd15;
        end else if (load || !active) begin
            have_sign         <= 1'b0;
            since_reversal    <= 4'd15;
        end else if (fresh) begin
            if (error != 4'sd0) begin
                previous_negative <= error[3];
                have_sign         <= 1'b1;
                if (!have_sign || reversal) last_negative <= error[3];
            end
            if (reversal)                     since_reversal <= 4'd0;
            else if (since_reversal != 4'd15) since_reversal <= since_reversal + 4'd1;
        end
    end

    // GAIN AND SHIFTS
    logic signed [3:0]  error_used;
    logic signed [16:0] u;
    logic [3:0]         kp_eff, ki_eff;
    logic signed [17:0] prop, prop_used;
    logic signed [24:0] step, step_used;
    logic               slewing;

    assign error_used = fresh ? error : 4'sd0;

    // The multiples of g come from the gain register alone, so that the
    // sample only selects one and no multiplier follows the decode.
    logic signed [16:0] gain_1, gain_2, gain_3, gain_4;

    assign gain_1 = 17'(signed'({1'b0, gain}));
    assign gain_2 = gain_1 <<< 1;
    assign gain_3 = gain_1 + gain_2;
    assign gain_4 = gain_1 <<< 2;

    always_comb begin
        case (error_used)
            4'sd1:   u = gain_1;
            4'sd2:   u = gain_2;
            4'sd3:   u = gain_3;
            4'sd4:   u = gain_4;
            -4'sd1:  u = -gain_1;
            -4'sd2:  u = -gain_2;
            -4'sd3:  u = -gain_3;
            -4'sd4:  u = -gain_4;
            default: u = '0;
        endcase
    end

    // During calibration the low gear's integral gain is four times its
    // tracking value. At Ki/Kp = 2^-6 the slow pole of the loop takes about
    // 50 cycles to bring back a phase left off the centre code, which each
    // LMS step waits for. The steps themselves run with the integral held.
    always_comb begin
        unique case (gear)
            2'd2:    begin kp_eff = (kp_shift > 4'd2) ? kp_shift - 4'd2 : 4'd0;
                           ki_eff = (ki_shift > 4'd4) ? ki_shift - 4'd4 : 4'd0; end
            2'd1:    begin kp_eff = (kp_shift > 4'd1) ? kp_shift - 4'd1 : 4'd0;
                           ki_eff = (ki_shift > 4'd2) ? ki_shift - 4'd2 : 4'd0; end
            default: begin kp_eff = kp_shift;
                           ki_eff = calibrating ? ((ki_shift > 4'd2) ? ki_shift - 4'd2 : 4'd0) : ki_shift; end
        endcase
    end

    // u carries 9 fraction bits, the code 8 and the integral 16.
    assign prop = 18'(u) >>> (kp_eff + 4'd1);
    assign step = (25'(u) <<< 7) >>> ki_eff;

    logic [1:0]         slew_level;
    logic signed [24:0] slew;

    assign slew      = SLEW_ACQ >>> slew_level;
    assign slewing   = gear == 2'd2 && overflow && error_used != 4'sd0;
    assign prop_used = slewing ? (error_used[3] ? -PROP_ACQ : PROP_ACQ) : prop;
    assign step_used = slewing ? (error_used[3] ? -slew : slew) : step;

    // SWING EVENTS
    // In the high gear the slew takes the frequency as far past the target
    // on one side as on the other between crossings of zero phase, and the
    // bounded proportional step is too small to damp that. At a reversal
    // the integral therefore goes halfway back to its value at the start of
    // the swing (the mark), and the slew halves. A swing that began at such
    // a jump began at its turning point, so its reversal goes back a quarter
    // of the way only. A slip of a whole period restarts the swing, because
    // the tri-state PFD then reads the phase as small again. Up or dn going
    // away with the sign kept may be a slip or the phase turning back inside
    // half a period, so the integral there is kept until the next outward
    // crossing of half a period, or the reversal, tells which.
    logic halve, inward, outward;

    assign halve    = gear == 2'd2 && reversal;
    assign inward   = gear == 2'd2 && fresh && beyond_q && !beyond && !reversal;
    assign outward  = gear == 2'd2 && fresh && !beyond_q && beyond && !reversal;

    // GEAR
    // The high gear is taken after 8 overflows in a row, not on a single
    // one, and from the middle gear it goes on with the slew it had. It
    // steps down after its fourth reversal of sign, and at once when the
    // sign reverses twice within 15 cycles, as in a limit cycle about zero
    // phase. Each gear also steps down after 8 samples in range, counted
    // whether or not they are consecutive.
    // In tracking before the first lock the high gear waits for 12
    // overflows. A loop preset with a phase error just past the TDC range
    // (50 ps at ff) needs about 8 samples in the low gear to come back into
    // range, and the high gear taken then throws it past the other end.
    // The run is compared with >= so that an entry blocked by an alternation,
    // or a run already past 8 when the wait ends, still takes the high gear
    // on the next overflow. Raising the wait clears the run, so that a run
    // counted against 8 does not cut the 12-sample wait short.
    // During calibration the high gear is not taken. A step too big for the
    // present g leaves the TDC range, and the fixed slew and halvings then
    // ring for longer than the LMS waits for the centre code.
    logic [2:0] in_range;
    logic [3:0] overflow_run;
    logic [3:0] settle_run;
    logic       wait_q;
    logic [3:0] run_base, run_limit;

    assign run_base  = (gear_wait && !wait_q) ? 4'd0 : overflow_run;
    assign run_limit = gear_wait ? 4'd11 : 4'd7;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) wait_q <= 1'b0;
        else        wait_q <= gear_wait;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear         <= 2'd0;
            slew_level   <= 2'd0;
            in_range     <= 3'd0;
            overflow_run <= 4'd0;
            settle_run   <= 4'd0;
            settled      <= 1'b0;
        end else if (load) begin
            gear         <= load_acq ? 2'd2 : 2'd0;
            slew_level   <= 2'd0;
            in_range     <= 3'd0;
            overflow_run <= 4'd0;
            settle_run   <= 4'd0;
            settled      <= 1'b0;
        end else if (fresh) begin
            if (overflow) begin
                settle_run <= 4'd0;
                settled    <= 1'b0;
                if (run_base != 4'd15) overflow_run <= run_base + 4'd1;
            end else begin
                overflow_run <= 4'd0;
                if (gear != 2'd0) begin
                    settle_run <= 4'd0;
                    settled    <= 1'b0;
                end else if (settle_run != 4'd15) begin
                    settle_run <= settle_run + 4'd1;
                end else begin
                    settled <= 1'b1;
                end
            end

            if (overflow && run_base >= run_limit && gear != 2'd2 && !alternating && !calibrating) begin
                if (gear == 2'd0) slew_level <= 2'd0;
                gear     <= 2'd2;
                in_range <= 3'd0;
            end else if ((alternating || (halve && slew_level == 2'd3)) && gear == 2'd2) begin
                gear         <= gear - 2'd1;
                in_range     <= 3'd0;
                overflow_run <= 4'd0;
            end else if (halve) begin
                slew_level <= slew_level + 2'd1;
            end else if (outward) begin
                slew_level <= 2'd0;
            end else if (!overflow && gear != 2'd0) begin
                in_range <= in_range + 3'd1;
                if (in_range == 3'd7) gear <= gear - 2'd1;
            end
        end else if (gear_wait && !wait_q) begin
            overflow_run <= 4'd0;
        end
    end

    // SAMPLE REGISTER
    // The sample's steps and swing events are registered here, and the
    // integral and the code take them one cycle later, so that neither the
    // product nor the shifts share a cycle with the sums. A load or a forced
    // code drops the sample in flight, as the integral it would act on is
    // replaced.
    logic signed [17:0] prop_q;
    logic signed [24:0] step_q;
    logic               halve_q, inward_q, outward_q, high_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prop_q    <= '0;
            step_q    <= '0;
            halve_q   <= 1'b0;
            inward_q  <= 1'b0;
            outward_q <= 1'b0;
            high_q    <= 1'b0;
        end else if (load || force_en) begin
            prop_q    <= '0;
            step_q    <= '0;
            halve_q   <= 1'b0;
            inward_q  <= 1'b0;
            outward_q <= 1'b0;
            high_q    <= 1'b0;
        end else begin
            prop_q    <= prop_used;
            step_q    <= step_used;
            halve_q   <= halve;
            inward_q  <= inward;
            outward_q <= outward;
            high_q    <= gear == 2'd2;
        end
    end

    // INTEGRAL AND CODE
    // The code is the new integral plus the registered proportional step, as
    // in a single stage, so both paths gain the same cycle of latency. Each
    // candidate is summed from registers in one adder, with the proportional
    // step included, and the integral's clamp and the halving act by
    // selecting one.
    logic signed [24:0] integ, integ_mark, integ_slip, integ_out, integ_next, integ_middle;
    logic signed [24:0] plain_sum, code_full;
    logic signed [18:0] code_sum;
    logic [13:0]        code, code_next;
    logic               jumped, slip_seen, below, above;

    // HALVING TARGETS
    // A slip not yet followed by an outward crossing is told from a turn
    // inside half a period at the reversal: a slip lies nearer the mark than
    // the integral now, a turn nearer the integral now. With both distances
    // of one sign, the sign of their difference tells the nearer one.
    //
    // In the first swing of a cold acquisition, which starts from c0 up to
    // half a band off, that rule cannot tell a slip from a turn. There a
    // turn must leave the swing symmetric (the integrals at the outward and
    // inward crossings of half a period sum to those at the mark and now,
    // within a fine LSB) and must have given the phase time to travel back
    // half a period, which at 80 ps a fine LSB a cycle needs |mark - slip|
    // times the cycles since the inward crossing to reach 250 fine LSB
    // cycles. A swing that is not symmetric, or whose product is below 175,
    // ended in a slip, and the halving takes the slip point. The test is
    // registered a cycle ahead of the halving.
    //
    // The decision and the code at a halving use code units to keep the sums
    // short, so a tie within 1/256 fine LSB may decide either way, and the
    // code can sit one unit off the target for that cycle. The integral
    // itself takes the exact target. All three values lie in 0 to INTEG_MAX.
    //
    // Candidates are picked by masks, not multiplexers. Synthesis otherwise
    // shares one adder among them and puts the selection ahead of it.
    logic [13:0]        now_units, mark_units, slip_units;
    logic signed [14:0] from_mark, to_now;
    logic signed [15:0] difference;
    logic [24:0]        quarter_sum;
    logic [22:0]        half_to_mark, half_to_slip;
    logic signed [18:0] quarter_code, mark_code, slip_code, middle_code;
    logic               slip_start, take_quarter, take_slip, take_mark;
    logic               first_swing;       // cold acquisition, no halving yet
    logic [13:0]        out_units, mark_to_slip;
    logic signed [16:0] asymmetry;
    logic [21:0]        travel;            // code units times cycles, held at the top
    logic               symmetric, first_slip_q, turn_rule;

    assign now_units    = integ[21:8];
    assign mark_units   = integ_mark[21:8];
    assign slip_units   = integ_slip[21:8];

    assign from_mark    = signed'({1'b0, slip_units}) - signed'({1'b0, mark_units});
    assign to_now       = signed'({1'b0, now_units}) - signed'({1'b0, slip_units});
    assign difference   = signed'({2'd0, now_units}) + signed'({2'd0, mark_units}) - signed'({1'b0, slip_units, 1'b0});
    assign turn_rule    = (from_mark[14] == to_now[14]) && (from_mark[14] ? difference < 0 : difference > 0);

    assign out_units    = integ_out[21:8];
    assign asymmetry    = signed'({3'd0, out_units}) + signed'({3'd0, slip_units}) -
                          signed'({3'd0, mark_units}) - signed'({3'd0, now_units});
    assign symmetric    = asymmetry < 17'sd256 && asymmetry > -17'sd256;

    assign slip_start   = slip_seen && (first_swing ? first_slip_q : turn_rule);

    assign quarter_sum  = {3'd0, integ[21:0]} + {3'd0, integ_mark[21:0]} + {2'd0, integ_mark[21:0], 1'b0};
    assign half_to_mark = ({1'b0, integ[21:0]} + {1'b0, integ_mark[21:0]}) >> 1;
    assign half_to_slip = ({1'b0, integ[21:0]} + {1'b0, integ_slip[21:0]}) >> 1;

    assign take_quarter = jumped && !slip_start;
    assign take_slip    = slip_start;
    assign take_mark    = !jumped && !slip_start;

    assign integ_middle = ({25{take_quarter}} & 25'(quarter_sum >> 2)) |
                          ({25{take_slip}}    & 25'(half_to_slip)) |
                          ({25{take_mark}}    & 25'(half_to_mark));

    // Same targets in code units, with the proportional step
    assign quarter_code = 19'(({5'd0, now_units} + {5'd0, mark_units} + {4'd0, mark_units, 1'b0}) >> 2) + 19'(prop_q);
    assign mark_code    = 19'(({5'd0, now_units} + {5'd0, mark_units}) >> 1) + 19'(prop_q);
    assign slip_code    = 19'(({5'd0, now_units} + {5'd0, slip_units}) >> 1) + 19'(prop_q);
    assign middle_code  = ({19{take_quarter}} & quarter_code) |
                          ({19{take_slip}}    & slip_code) |
                          ({19{take_mark}}    & mark_code);

    // INTEGRAL STEP
    // The clamps are bit tests, as INTEG_MAX and the top code are 2^n - 1.
    assign plain_sum = integ + step_q;
    assign below     = plain_sum[24];
    assign above     = !plain_sum[24] && plain_sum[23:22] != 2'd0;

    always_comb begin
        if (halve_q)    integ_next = integ_middle;
        else if (below) integ_next = '0;
        else if (above) integ_next = INTEG_MAX;
        else            integ_next = plain_sum;
    end

    // During a calibration step the code stays at the loop's integral, so
    // that only the injected step moves the phase, and the last sample's
    // proportional step, which may come from a code beside the centre, is
    // not held with it. The injection is zero outside the hold, and it
    // reaches the code without the sample register's cycle, as the
    // calibration's timing expects.
    logic [13:0]        hold_base;
    logic signed [18:0] held_sum, low_sum, high_sum;
    logic               use_held, use_middle, use_low, use_high, use_full;

    assign code_full = integ + step_q + (25'(prop_q) <<< 8);
    assign held_sum  = 19'({5'd0, hold_base}) + 19'(inject);
    assign low_sum   = 19'(prop_q);
    assign high_sum  = 19'(INTEG_MAX >>> 8) + 19'(prop_q);

    assign use_held   = hold;
    assign use_middle = !hold && halve_q;
    assign use_low    = !hold && !halve_q && below;
    assign use_high   = !hold && !halve_q && !below && above;
    assign use_full   = !hold && !halve_q && !below && !above;

    assign code_sum = ({19{use_held}}   & held_sum) |
                      ({19{use_middle}} & middle_code) |
                      ({19{use_low}}    & low_sum) |
                      ({19{use_high}}   & high_sum) |
                      ({19{use_full}}   & 19'(code_full >>> 8));

    always_comb begin
        if (load)                        code_next = c0;
        else if (force_en)               code_next = force_code;
        else if (!active)                code_next = code;
        else if (code_sum[18])           code_next = '0;
        else if (code_sum[17:14] != 0)   code_next = 14'h3FFF;
        else                             code_next = code_sum[13:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ        <= 25'sh20_0000;
            integ_mark   <= 25'sh20_0000;
            integ_slip   <= 25'sh20_0000;
            integ_out    <= 25'sh20_0000;
            mark_to_slip <= '0;
            travel       <= '0;
            first_swing  <= 1'b0;
            first_slip_q <= 1'b0;
            jumped       <= 1'b0;
            slip_seen    <= 1'b0;
            code         <= 14'h2000;
            hold_base    <= 14'h2000;
        end else begin
            code <= code_next;
            if (!hold) hold_base <= (force_en || load) ? code_next : integ_next[21:8];

            if (force_en || load) integ <= signed'({3'd0, code_next, 8'd0});
            else if (active)      integ <= integ_next;

            if (force_en || load || !high_q || (outward_q && slip_seen)) jumped <= 1'b0;
            else if (halve_q)                                            jumped <= 1'b1;

            if (force_en || load || halve_q || outward_q) slip_seen <= 1'b0;
            else if (inward_q)                            slip_seen <= 1'b1;

            // Start of the swing
            if (force_en || load)                  integ_mark <= signed'({3'd0, code_next, 8'd0});
            else if (halve_q)                      integ_mark <= integ_next;
            else if (outward_q && slip_seen)       integ_mark <= integ_slip;
            else if (!high_q || !active)           integ_mark <= integ;

            if (inward_q) integ_slip <= integ;

            // First swing
            if (force_en || load)             first_swing <= load && load_acq;
            else if (halve_q || gear != 2'd2) first_swing <= 1'b0;

            if (force_en || load)               integ_out <= signed'({3'd0, code_next, 8'd0});
            else if (first_swing && outward_q)  integ_out <= integ;

            if (inward_q) begin
                mark_to_slip <= now_units > mark_units ? now_units - mark_units : mark_units - now_units;
                travel       <= '0;
            end else if (first_swing && slip_seen && travel[21:20] != 2'b11) begin
                travel <= travel + {8'd0, mark_to_slip};
            end

            first_slip_q <= !symmetric || travel < 22'd44800;   // 175 fine LSB cycles
        end
    end

    // TRACKING SIGMA-DELTA
    // First order on the bits below the tracking DAC. It takes the bits of
    // the registered code, so its carry is ready at the clock edge and is
    // added to {fine, trk} in the code's own sum. The fraction below the
    // tracking DAC therefore lags the rest of the code by one cycle, and it
    // pauses for the cycle of a halving. The DAC code changes two ckr cycles
    // after the edge that retimes q.
    logic [SD_BITS-1:0]  sd_acc;
    logic [SD_BITS:0]    sd_sum;
    logic                carry;
    logic signed [18:0]  carried, dac_sum, held_carried, low_carried, high_carried;
    logic signed [24:0]  dac_full;
    logic [13:0]         code_kept;
    logic [DAC_BITS:0]   kept_sum;
    logic [DAC_BITS-1:0] dac_next, dac_q;

    assign sd_sum  = {1'b0, sd_acc} + {1'b0, code[SD_BITS-1:0]};
    assign carry   = sd_sum[SD_BITS] && !halve_q;
    assign carried = 19'(carry) <<< SD_BITS;

    assign dac_full     = integ + step_q + (25'(prop_q) <<< 8) + (25'(carried) <<< 8);
    assign held_carried = 19'({5'd0, hold_base}) + carried + 19'(inject);
    assign low_carried  = low_sum + carried;
    assign high_carried = high_sum + carried;
    assign dac_sum      = ({19{use_held}}   & held_carried) |
                          ({19{use_middle}} & middle_code) |
                          ({19{use_low}}    & low_carried) |
                          ({19{use_high}}   & high_carried) |
                          ({19{use_full}}   & 19'(dac_full >>> 8));

    assign code_kept = load ? c0 : (force_en ? force_code : code);
    assign kept_sum  = {1'b0, code_kept[13:SD_BITS]} + {{DAC_BITS{1'b0}}, carry};

    // Same clamps as the code, with the carry added above the lower rail
    always_comb begin
        if (load || force_en || !active) dac_next = kept_sum[DAC_BITS] ? '1 : kept_sum[DAC_BITS-1:0];
        else if (code_sum[18])           dac_next = DAC_BITS'(carry);
        else if (dac_sum[17:14] != 0)    dac_next = '1;
        else                             dac_next = dac_sum[13:SD_BITS];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sd_acc <= '0;
            dac_q  <= DAC_BITS'(32) << TRK_BITS;
        end else begin
            if (!halve_q) sd_acc <= sd_sum[SD_BITS-1:0];
            dac_q  <= dac_next;
        end
    end

    assign code_int = code[13:8];
    assign fine     = dac_q[DAC_BITS-1:TRK_BITS];
    assign trk      = dac_q[TRK_BITS-1:0];

endmodule
