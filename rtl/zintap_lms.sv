// Sign-sign LMS calibration of the loop gain multiplier g.
`timescale 1ns/1ps

module zintap_lms (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,         // begin a calibration from gain_init
    input  logic               run,           // calibration state
    input  logic               freeze,        // take gain_init, mark converged
    input  logic               clear,         // forget convergence
    input  logic [7:0]         gain_init,
    input  logic signed [3:0]  error,
    input  logic               overflow,
    output logic [7:0]         gain,
    output logic signed [15:0] inject,
    output logic               hold,
    output logic               converged,
    output logic               fail,
    output logic               done
);

    // A code step of g * 53/256 fine LSB held for 8 cycles ramps the phase
    // by 3.5 TDC codes when g*K = 2.11 codes a fine LSB a cycle, the gain
    // that gives the 1.0 MHz bandwidth at Kp = 1/16. Each update steps out
    // and back, and compares the sum of both moves with 7 codes.
    localparam int          SETTLE      = 8;
    localparam int          STEP_CYCLES = 8;
    localparam int          TAIL        = 4;   // latency before the step shows in full
    localparam logic [7:0]  STEP_CODE   = 8'd53;
    localparam logic signed [5:0] TARGET = 6'sd7;
    localparam logic [4:0]  MAX_UPDATES = 5'd24;
    localparam logic [15:0] GAIN_MAX    = 16'hFF00;
    localparam logic [15:0] GAIN_MIN    = 16'h0400;

    typedef enum logic [2:0] {IDLE, SETTLING, FIRST, FIRST_TAIL, SECOND, SECOND_TAIL} phase_t;

    phase_t      phase;
    logic [4:0]  timer;
    logic [15:0] gain_acc;        // g with 8 extra fraction bits
    logic [2:0]  k;
    logic        last_dir, have_dir;
    logic [4:0]  updates;
    logic [3:0]  count_start, count_mid;
    logic        beyond;          // the phase left the TDC range
    logic        up_first;        // order of the two steps, swapped each update

    // MEASUREMENT
    // Stepping the code up speeds the DCO, so the TDC count falls, and it
    // rises again on the way down. A drift of the phase during the open
    // loop adds to one move and takes from the other, so the sum is free of
    // it. The loop parks the phase anywhere inside the centre code, which
    // would bias the count of one order of steps, so the order alternates.
    logic [3:0]  count;
    logic signed [5:0] moved;
    logic        too_big, on_target;

    assign count     = 4'(signed'(error) + 4'sd4);
    assign moved     = up_first ? signed'(6'(count_start) + 6'(count) - 6'(count_mid) - 6'(count_mid))
                                : signed'(6'(count_mid) + 6'(count_mid) - 6'(count_start) - 6'(count));
    assign too_big   = beyond || overflow || (moved > TARGET);
    assign on_target = !too_big && (moved == TARGET);

    // GAIN STEP
    logic [15:0] delta, gain_up, gain_down, gain_next;

    assign delta     = gain_acc >> k;
    assign gain_up   = (gain_acc > GAIN_MAX - delta) ? GAIN_MAX : gain_acc + delta;
    assign gain_down = (gain_acc < GAIN_MIN + delta) ? GAIN_MIN : gain_acc - delta;
    assign gain_next = on_target ? gain_acc : (too_big ? gain_down : gain_up);

    // STEP INJECTION
    logic [15:0] step_size;

    assign step_size = ({8'd0, gain_acc[15:8]} * {8'd0, STEP_CODE}) >> 5;
    assign inject    = (phase == FIRST)  ? (up_first ? signed'(step_size) : -signed'(step_size)) :
                       (phase == SECOND) ? (up_first ? -signed'(step_size) : signed'(step_size)) : 16'sd0;
    assign hold      = (phase == FIRST) || (phase == FIRST_TAIL) || (phase == SECOND) || (phase == SECOND_TAIL);

    // SEQUENCE
    logic last_update, reversal;

    assign last_update = updates == MAX_UPDATES - 5'd1;
    assign reversal    = on_target || (have_dir && too_big != last_dir);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            gain_acc    <= 16'h2000;
            k           <= 3'd3;
            last_dir    <= 1'b0;
            have_dir    <= 1'b0;
            updates     <= '0;
            count_start <= '0;
            count_mid   <= '0;
            beyond      <= 1'b0;
            up_first    <= 1'b1;
            converged   <= 1'b0;
            fail        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;

            if (freeze) begin
                phase     <= IDLE;
                gain_acc  <= {gain_init, 8'd0};
                converged <= 1'b1;
                fail      <= 1'b0;
            end else if (clear) begin
                phase     <= IDLE;
                converged <= 1'b0;
            end else if (start) begin
                phase     <= SETTLING;
                timer     <= '0;
                up_first  <= 1'b1;
                gain_acc  <= {gain_init, 8'd0};
                k         <= 3'd3;
                have_dir  <= 1'b0;
                updates   <= '0;
                converged <= 1'b0;
                fail      <= 1'b0;
            end else if (run) begin
                timer <= timer + 5'd1;

                unique case (phase)
                    // A step starts from the centre code, where the
                    // proportional path adds nothing that the hold would
                    // freeze. A loop that has not got there counts as an
                    // update without a step, so that it ends in a failure.
                    SETTLING: if (timer >= 5'(SETTLE - 1) && error == 4'sd0 && !overflow) begin
                        count_start <= count;
                        beyond      <= 1'b0;
                        phase       <= FIRST;
                        timer       <= '0;
                    end else if (timer == 5'd31) begin
                        timer   <= '0;
                        updates <= updates + 5'd1;
                        if (last_update) begin
                            phase    <= IDLE;
                            fail     <= 1'b1;
                            done     <= 1'b1;
                            gain_acc <= {gain_init, 8'd0};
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

                    SECOND_TAIL: if (timer == 5'(TAIL - 1)) begin
                        phase    <= SETTLING;
                        up_first <= !up_first;
                        timer    <= '0;
                        updates  <= updates + 5'd1;
                        gain_acc <= gain_next;
                        last_dir <= too_big;
                        have_dir <= !on_target;

                        if (reversal && k != 3'd6) k <= k + 3'd1;

                        if (reversal && k == 3'd6) begin
                            phase     <= IDLE;
                            converged <= 1'b1;
                            done      <= 1'b1;
                        end else if (gain_next == GAIN_MAX || gain_next == GAIN_MIN || last_update) begin
                            phase    <= IDLE;
                            fail     <= 1'b1;
                            done     <= 1'b1;
                            gain_acc <= {gain_init, 8'd0};
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    assign gain = gain_acc[15:8];

endmodule
