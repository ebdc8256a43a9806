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
    localparam logic [3:0]         ALTERNATION = 4'd10;        // reversals closer than this gear down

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

    // Out of range the count itself gives -4 or +4. Up and dn override it,
    // and they are seen only beyond half a reference period, where the count
    // has wrapped. An inverted code without either keeps the last sign.
    logic last_negative;

    always_comb begin
        error = 4'(signed'({1'b0, tdc_count}) - 5'sd4);
        if (inverted) error = last_negative ? -4'sd4 : 4'sd4;
        if (overflow && up && !dn) error = 4'sd4;
        else if (overflow && dn && !up) error = -4'sd4;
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

    assign beyond = overflow && (up ^ dn);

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
    assign u = 17'(signed'({1'b0, gain})) * 17'(error_used);

    always_comb begin
        unique case (gear)
            2'd2:    begin kp_eff = (kp_shift > 4'd2) ? kp_shift - 4'd2 : 4'd0;
                           ki_eff = (ki_shift > 4'd4) ? ki_shift - 4'd4 : 4'd0; end
            2'd1:    begin kp_eff = (kp_shift > 4'd1) ? kp_shift - 4'd1 : 4'd0;
                           ki_eff = (ki_shift > 4'd2) ? ki_shift - 4'd2 : 4'd0; end
            default: begin kp_eff = kp_shift; ki_eff = ki_shift; end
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

    // INTEGRAL AND CODE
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
    logic signed [24:0] integ, integ_mark, integ_slip, integ_sum, integ_next, integ_middle;
    logic signed [18:0] code_sum;
    logic [13:0]        code, code_next;
    logic               halve, jumped, inward, outward, slip_seen;

    assign inward   = gear == 2'd2 && fresh && beyond_q && !beyond && !reversal;
    assign outward  = gear == 2'd2 && fresh && !beyond_q && beyond && !reversal;

    // A slip not yet followed by an outward crossing is told from a turn
    // inside half a period at the reversal: a slip lies nearer the mark than
    // the integral now, a turn nearer the integral now.
    logic signed [25:0] from_mark, to_now;
    logic               slip_start;
    logic signed [24:0] swing_start;

    assign from_mark    = 26'(integ_slip) - 26'(integ_mark);
    assign to_now       = 26'(integ) - 26'(integ_slip);
    assign slip_start   = slip_seen && ((from_mark < 0) == (to_now < 0)) &&
                          ((from_mark < 0 ? -from_mark : from_mark) < (to_now < 0 ? -to_now : to_now));
    assign swing_start  = slip_start ? integ_slip : integ_mark;

    assign halve        = gear == 2'd2 && reversal;
    assign integ_middle = (jumped && !slip_start) ? 25'(26'(integ_mark) + ((26'(integ) - 26'(integ_mark)) >>> 2))
                                                  : 25'((26'(integ) + 26'(swing_start)) >>> 1);
    assign integ_sum    = halve ? integ_middle : integ + step_used;

    always_comb begin
        if (integ_sum < 0)              integ_next = '0;
        else if (integ_sum > INTEG_MAX) integ_next = INTEG_MAX;
        else                            integ_next = integ_sum;
    end

    // During a calibration step the code stays where the loop left it, so
    // that only the injected step moves the phase.
    logic [13:0] hold_base;

    assign code_sum = hold ? 19'({5'd0, hold_base}) + 19'(inject)
                           : 19'(integ_next >>> 8) + 19'(prop_used) + 19'(inject);

    always_comb begin
        if (load)                        code_next = c0;
        else if (force_en)               code_next = force_code;
        else if (!active)                code_next = code;
        else if (code_sum < 0)           code_next = '0;
        else if (code_sum > 19'sd16383)  code_next = 14'h3FFF;
        else                             code_next = code_sum[13:0];
    end

    // GEAR
    // The high gear is taken after 8 overflows in a row, not on a single
    // one, and from the middle gear it goes on with the slew it had. It
    // steps down after its fourth reversal of sign, and at once when the
    // sign reverses twice within 10 cycles, as in a limit cycle about zero
    // phase. Each gear also steps down after 8 samples in range, counted
    // whether or not they are consecutive.
    // In tracking before the first lock the high gear waits for 12
    // overflows. A loop preset with a phase error just past the TDC range
    // (50 ps at ff) needs about 8 samples in the low gear to come back into
    // range, and the high gear taken then throws it past the other end.
    logic [2:0] in_range;
    logic [3:0] overflow_run;
    logic [3:0] settle_run;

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
                if (overflow_run != 4'd15) overflow_run <= overflow_run + 4'd1;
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

            if (overflow && overflow_run == (gear_wait ? 4'd11 : 4'd7) && gear != 2'd2 && !alternating) begin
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
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ      <= 25'sh20_0000;
            integ_mark <= 25'sh20_0000;
            integ_slip <= 25'sh20_0000;
            jumped     <= 1'b0;
            slip_seen  <= 1'b0;
            code       <= 14'h2000;
            hold_base  <= 14'h2000;
        end else begin
            code <= code_next;
            if (!hold) hold_base <= code_next;

            if (force_en || load) integ <= signed'({3'd0, code_next, 8'd0});
            else if (active)      integ <= integ_next;

            if (force_en || load || gear != 2'd2 || (outward && slip_seen)) jumped <= 1'b0;
            else if (halve)                                                 jumped <= 1'b1;

            if (force_en || load || halve || outward) slip_seen <= 1'b0;
            else if (inward)                          slip_seen <= 1'b1;

            // Start of the swing
            if (force_en || load)                  integ_mark <= signed'({3'd0, code_next, 8'd0});
            else if (halve)                        integ_mark <= integ_next;
            else if (outward && slip_seen)         integ_mark <= integ_slip;
            else if (gear != 2'd2 || !active)      integ_mark <= integ;

            if (inward) integ_slip <= integ;
        end
    end

    // TRACKING SIGMA-DELTA
    // First order on the bits below the tracking DAC. Its carry is added to
    // {fine, trk} in the same register stage, so the DAC code changes one
    // ckr cycle after the edge that retimes q.
    logic [SD_BITS-1:0]  sd_acc;
    logic [SD_BITS:0]    sd_sum;
    logic [DAC_BITS:0]   dac_sum;
    logic [DAC_BITS-1:0] dac_q;

    assign sd_sum  = {1'b0, sd_acc} + {1'b0, code_next[SD_BITS-1:0]};
    assign dac_sum = {1'b0, code_next[13:SD_BITS]} + {{DAC_BITS{1'b0}}, sd_sum[SD_BITS]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sd_acc <= '0;
            dac_q  <= DAC_BITS'(32) << TRK_BITS;
        end else begin
            sd_acc <= sd_sum[SD_BITS-1:0];
            dac_q  <= dac_sum[DAC_BITS] ? '1 : dac_sum[DAC_BITS-1:0];
        end
    end

    assign code_int = code[13:8];
    assign fine     = dac_q[DAC_BITS-1:TRK_BITS];
    assign trk      = dac_q[TRK_BITS-1:0];

endmodule
