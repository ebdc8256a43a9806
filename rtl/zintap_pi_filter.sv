// Proportional-integral loop filter with acquisition gear and tracking sigma-delta.
`timescale 1ns/1ps

module zintap_pi_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              active,        // loop closed
    input  logic              blank,         // stale TDC sample after a divider restart
    input  logic              hold,          // calibration step, code held
    input  logic              load,          // integral and code from c0
    input  logic              load_acq,      // with load: start in the high gear
    input  logic [13:0]       c0,
    input  logic              force_en,      // code taken from force_code, loop open
    input  logic [13:0]       force_code,
    input  logic signed [15:0] inject,       // calibration offset, code units
    input  logic [7:0]        q,
    input  logic              up,
    input  logic              dn,
    input  logic [7:0]        gain,
    input  logic [3:0]        kp_shift,
    input  logic [3:0]        ki_shift,
    output logic [3:0]        tdc_count,
    output logic              overflow,
    output logic signed [3:0] error,
    output logic [1:0]        gear,
    output logic              settled,       // 16 samples in range in a row
    output logic [5:0]        code_int,
    output logic [5:0]        fine,
    output logic [2:0]        trk
);

    localparam logic signed [24:0] INTEG_MAX = 25'sh3F_FFFF;  // 63.996 fine LSB with 16 fraction bits

    // TDC DECODE
    always_comb begin
        tdc_count = 4'd0;
        for (int i = 0; i < 8; i++) tdc_count = tdc_count + {3'd0, q[i]};
    end

    assign overflow = (tdc_count == 4'd0) || (tdc_count == 4'd8);

    // Out of range the count itself gives -4 or +4. Up and dn override it,
    // and they are seen only beyond half a reference period, where the count
    // has wrapped.
    always_comb begin
        error = 4'(signed'({1'b0, tdc_count}) - 5'sd4);
        if (overflow && up && !dn) error = 4'sd4;
        else if (overflow && dn && !up) error = -4'sd4;
    end

    // GAIN AND SHIFTS
    logic signed [3:0]  error_used;
    logic signed [12:0] u;
    logic [3:0]         kp_eff, ki_eff;
    logic signed [15:0] prop;
    logic signed [24:0] step;

    assign error_used = (active && !blank && !hold) ? error : 4'sd0;
    assign u = 13'(signed'({1'b0, gain})) * 13'(error_used);

    always_comb begin
        unique case (gear)
            2'd2:    begin kp_eff = (kp_shift > 4'd2) ? kp_shift - 4'd2 : 4'd0;
                           ki_eff = (ki_shift > 4'd4) ? ki_shift - 4'd4 : 4'd0; end
            2'd1:    begin kp_eff = (kp_shift > 4'd1) ? kp_shift - 4'd1 : 4'd0;
                           ki_eff = (ki_shift > 4'd2) ? ki_shift - 4'd2 : 4'd0; end
            default: begin kp_eff = kp_shift; ki_eff = ki_shift; end
        endcase
    end

    // u carries 5 fraction bits and the code 8, so Kp*u is u*8 >> kp_shift.
    // The integral keeps 8 more fraction bits and is held in code units, so a
    // change of gear alters only later steps and the code does not jump.
    assign prop = (16'(u) <<< 3) >>> kp_eff;
    assign step = (25'(u) <<< 11) >>> ki_eff;

    // INTEGRAL AND CODE
    logic signed [24:0] integ, integ_sum, integ_next;
    logic signed [17:0] code_sum;
    logic [13:0]        code, code_next;

    assign integ_sum = integ + step;

    always_comb begin
        if (integ_sum < 0)              integ_next = '0;
        else if (integ_sum > INTEG_MAX) integ_next = INTEG_MAX;
        else                            integ_next = integ_sum;
    end

    // During a calibration step the code stays where the loop left it, so
    // that only the injected step moves the phase.
    logic [13:0] hold_base;

    assign code_sum = hold ? 18'({4'd0, hold_base}) + 18'(inject)
                           : 18'(integ_next >>> 8) + 18'(prop) + 18'(inject);

    always_comb begin
        if (load)                        code_next = c0;
        else if (force_en)               code_next = force_code;
        else if (!active)                code_next = code;
        else if (code_sum < 0)           code_next = '0;
        else if (code_sum > 18'sd16383)  code_next = 14'h3FFF;
        else                             code_next = code_sum[13:0];
    end

    // GEAR
    // The high gear is taken after 4 overflows in a row, not on a single one.
    // At N = 10 with g still uncalibrated, Kp x4 and two cycles of latency
    // make the phase swing just beyond the TDC range for one or two cycles at
    // a time, so stepping down counts every cycle in range and an isolated
    // overflow neither raises the gear nor restarts the count.
    logic [2:0] in_range;
    logic [1:0] overflow_run;
    logic [3:0] settle_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear         <= 2'd0;
            in_range     <= 3'd0;
            overflow_run <= 2'd0;
            settle_run   <= 4'd0;
            settled      <= 1'b0;
        end else if (load) begin
            gear         <= load_acq ? 2'd2 : 2'd0;
            in_range     <= 3'd0;
            overflow_run <= 2'd0;
            settle_run   <= 4'd0;
            settled      <= 1'b0;
        end else if (active && !blank && !hold) begin
            if (overflow) begin
                settle_run <= 4'd0;
                settled    <= 1'b0;
                if (overflow_run != 2'd3) begin
                    overflow_run <= overflow_run + 2'd1;
                end else begin
                    gear     <= 2'd2;
                    in_range <= 3'd0;
                end
            end else begin
                overflow_run <= 2'd0;
                if (gear != 2'd0) begin
                    in_range <= in_range + 3'd1;
                    if (in_range == 3'd7) gear <= gear - 2'd1;
                end
                // 16 cycles in range in a row
                if (settle_run != 4'd15) settle_run <= settle_run + 4'd1;
                else                     settled    <= 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ     <= 25'sh20_0000;
            code      <= 14'h2000;
            hold_base <= 14'h2000;
        end else begin
            code <= code_next;
            if (!hold) hold_base <= code_next;
            if (force_en || load) integ <= signed'({3'd0, code_next, 8'd0});
            else if (active)      integ <= integ_next;
        end
    end

    // TRACKING SIGMA-DELTA
    // First order on the low five bits. Its carry is added to {fine, trk} in
    // the same register stage, so the DAC code changes one ckr cycle after
    // the edge that retimes q.
    logic [4:0]  sd_acc;
    logic [5:0]  sd_sum;
    logic [9:0]  dac_sum;
    logic [8:0]  dac_q;

    assign sd_sum  = {1'b0, sd_acc} + {1'b0, code_next[4:0]};
    assign dac_sum = {1'b0, code_next[13:5]} + {9'd0, sd_sum[5]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sd_acc <= 5'd0;
            dac_q  <= 9'h100;
        end else begin
            sd_acc <= sd_sum[4:0];
            dac_q  <= dac_sum[9] ? 9'h1FF : dac_sum[8:0];
        end
    end

    assign code_int = code[13:8];
    assign fine     = dac_q[8:3];
    assign trk      = dac_q[2:0];

endmodule
