// Binary search of the DCO band by counting feedback edges.
`timescale 1ns/1ps

module zintap_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        start,
    input  logic        preset,        // take preset_band without a search
    input  logic [3:0]  preset_band,
    input  logic        lead,
    output logic [3:0]  band,
    output logic [13:0] code,          // fine code while searching, then the start code
    output logic [5:0]  count_step,    // count difference of the first two steps, 4 bands apart
    output logic        div_rst,
    output logic        done
);

    localparam int          HOLD_CYCLES  = 1;
    localparam int          COUNT_CYCLES = 33;
    localparam int          STOP_CYCLES  = 2;
    // The divider's first period after release is N, so with the DCO on
    // target 32 feedback edges fall in the window, or 33 when the last one
    // beats the restart. Only a count outside that range is taken as it
    // stands, and the arbiter decides inside it.
    localparam logic [5:0]  SLOW_BELOW   = 6'd32;
    localparam logic [5:0]  FAST_ABOVE   = 6'd33;
    // The search runs half a band below the middle of the fine range, so
    // that the target lies within about half a band (16 LSB) of fine 32 in
    // the chosen band.
    localparam logic [13:0] CODE_SEARCH  = 14'h1000;   // fine 16
    localparam logic [13:0] CODE_START   = 14'h2000;   // fine 32

    typedef enum logic [1:0] {IDLE, HOLD, COUNT, STOP} phase_t;

    phase_t     phase;
    logic [5:0] timer;
    logic [1:0] bit_index;
    logic       first_step;
    logic [3:0] band_result;
    logic [5:0] first_count;
    logic       clear_q;
    logic       lead_q;

    // FEEDBACK EDGE COUNTER
    // Clocked by fb and cleared asynchronously by a ckr register. Both the
    // clear and the read happen while the divider is held in restart, so fb
    // is quiet and the count is static when ckr samples it.
    logic [5:0] fb_count;

    always_ff @(posedge fb or posedge clear_q) begin
        if (clear_q)                fb_count <= '0;
        else if (fb_count != 6'h3F) fb_count <= fb_count + 6'd1;
    end

    // DECISION
    logic       slow;
    logic [3:0] band_next;

    assign slow      = (fb_count < SLOW_BELOW) || ((fb_count <= FAST_ABOVE) && lead_q);
    assign band_next = slow ? band : band_result;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            bit_index   <= '0;
            first_step  <= 1'b0;
            band_result <= 4'd8;
            first_count <= '0;
            count_step  <= '0;
            band        <= 4'd8;
            code        <= CODE_START;
            div_rst     <= 1'b1;
            clear_q     <= 1'b1;
            lead_q      <= 1'b0;
            done        <= 1'b0;
        end else begin
            done  <= 1'b0;
            timer <= timer + 6'd1;

            if (preset) begin
                phase       <= IDLE;
                band        <= preset_band;
                band_result <= preset_band;
                div_rst     <= 1'b1;
            end else if (start) begin
                phase       <= HOLD;
                timer       <= '0;
                bit_index   <= 2'd3;
                first_step  <= 1'b1;
                band_result <= 4'd0;
                band        <= 4'd8;
                code        <= CODE_SEARCH;
                div_rst     <= 1'b1;
                clear_q     <= 1'b1;
            end else begin
                unique case (phase)
                    HOLD: if (timer == 6'(HOLD_CYCLES - 1)) begin
                        phase   <= COUNT;
                        timer   <= '0;
                        clear_q <= 1'b0;
                        div_rst <= 1'b0;
                    end

                    COUNT: if (timer == 6'(COUNT_CYCLES - 1)) begin
                        phase   <= STOP;
                        timer   <= '0;
                        lead_q  <= lead;
                        div_rst <= 1'b1;
                    end

                    STOP: if (timer == 6'(STOP_CYCLES - 1)) begin
                        timer       <= '0;
                        clear_q     <= 1'b1;
                        first_step  <= 1'b0;
                        band_result <= band_next;
                        if (first_step) first_count <= fb_count;
                        if (bit_index == 2'd2)
                            count_step <= (first_count > fb_count) ? first_count - fb_count : fb_count - first_count;

                        if (bit_index == 2'd0) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            band  <= band_next;
                            code  <= CODE_START;
                        end else begin
                            phase     <= HOLD;
                            bit_index <= bit_index - 2'd1;
                            band      <= band_next | (4'd1 << (bit_index - 2'd1));
                        end
                    end

                    default: clear_q <= 1'b1;
                endcase
            end
        end
    end

endmodule
