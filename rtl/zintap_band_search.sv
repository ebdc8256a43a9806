// Binary search of the DCO band and fine code by counting feedback edges.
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
    output logic [13:0] code,          // fine code while searching, then its result
    output logic        div_rst,
    output logic        done
);

    localparam int          HOLD_CYCLES  = 3;
    localparam int          COUNT_CYCLES = 33;
    localparam int          STOP_CYCLES  = 3;
    // With the DCO on target, 32 or 33 edges fall in the window (the
    // last one races the restart), so only a count outside that range is
    // taken as it stands and the arbiter decides inside it.
    localparam logic [5:0]  SLOW_BELOW   = 6'd32;
    localparam logic [5:0]  FAST_ABOVE   = 6'd33;
    localparam logic [13:0] CODE_MID     = 14'h2000;   // fine 32
    localparam logic [13:0] CODE_CHECK   = 14'h3800;   // fine 56
    localparam logic [2:0]  FINE_LAST    = 3'd2;

    typedef enum logic [1:0] {IDLE, HOLD, COUNT, STOP} phase_t;
    typedef enum logic [1:0] {BANDS, CHECK, FINES} stage_t;

    phase_t      phase;
    stage_t      stage;
    logic [5:0]  timer;
    logic [2:0]  bit_index;
    logic [3:0]  band_result;
    logic [5:0]  fine_result;
    logic        clear_q;
    logic        lead_q;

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
    logic [3:0] band_trial;
    logic [5:0] fine_trial;

    assign slow       = (fb_count < SLOW_BELOW) || ((fb_count <= FAST_ABOVE) && lead_q);
    assign band_trial = band_result | (4'd1 << bit_index[1:0]);
    assign fine_trial = fine_result | (6'd1 << bit_index);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            stage       <= BANDS;
            timer       <= '0;
            bit_index   <= '0;
            band_result <= 4'd8;
            fine_result <= 6'd32;
            band        <= 4'd8;
            code        <= CODE_MID;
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
                stage       <= BANDS;
                timer       <= '0;
                bit_index   <= 3'd3;
                band_result <= 4'd0;
                band        <= 4'd8;
                code        <= CODE_MID;
                div_rst     <= 1'b1;
            end else begin
                unique case (phase)
                    HOLD: begin
                        clear_q <= 1'b1;
                        if (timer == 6'(HOLD_CYCLES - 1)) begin
                            phase   <= COUNT;
                            timer   <= '0;
                            clear_q <= 1'b0;
                            div_rst <= 1'b0;
                        end
                    end

                    COUNT: if (timer == 6'(COUNT_CYCLES - 1)) begin
                        phase   <= STOP;
                        timer   <= '0;
                        lead_q  <= lead;
                        div_rst <= 1'b1;
                    end

                    STOP: if (timer == 6'(STOP_CYCLES - 1)) begin
                        timer <= '0;
                        phase <= HOLD;
                        unique case (stage)
                            // Binary search of the band at fine 32
                            BANDS: begin
                                if (slow) band_result <= band_trial;
                                if (bit_index == 3'd0) begin
                                    stage <= CHECK;
                                    band  <= slow ? band_trial : band_result;
                                    code  <= CODE_CHECK;
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                    band <= (slow ? band_trial : band_result) | (4'd1 << (bit_index[1:0] - 2'd1));
                                end
                            end

                            // Still slow at fine 56: the band above holds the
                            // target nearer its centre.
                            CHECK: begin
                                stage       <= FINES;
                                bit_index   <= 3'd5;
                                fine_result <= 6'd0;
                                code        <= CODE_MID;
                                if (slow && band_result != 4'hF) begin
                                    band_result <= band_result + 4'd1;
                                    band        <= band_result + 4'd1;
                                end
                            end

                            // Binary search of the fine code down to 4 LSB,
                            // ending in the middle of the last interval
                            default: begin
                                if (slow) fine_result <= fine_trial;
                                if (bit_index == FINE_LAST) begin
                                    phase <= IDLE;
                                    done  <= 1'b1;
                                    code  <= {(slow ? fine_trial : fine_result) | 6'(1 << (FINE_LAST - 1)), 8'd0};
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                    code <= {(slow ? fine_trial : fine_result) | (6'd1 << (bit_index - 3'd1)), 8'd0};
                                end
                            end
                        endcase
                    end

                    default: clear_q <= 1'b1;
                endcase
            end
        end
    end

endmodule
