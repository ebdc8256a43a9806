// Lock and loss-of-lock detection from the TDC codes.
`timescale 1ns/1ps

module zintap_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,           // tracking
    input  logic       valid,         // TDC sample fresh
    input  logic [3:0] tdc_count,
    input  logic       overflow,
    input  logic       converged,
    input  logic [2:0] window,
    input  logic [7:0] count,
    output logic       lock,          // cleared as tracking ends
    output logic       loss           // overflows in the last 16 samples: 8 when locked, else 14
);

    logic [7:0]  good_run;
    logic [15:0] history;
    logic [4:0]  overflows;
    logic        in_window;
    logic        locked;

    assign in_window = !overflow &&
                       ({1'b0, tdc_count} <= 5'd4 + {2'd0, window}) &&
                       ({1'b0, tdc_count} + {2'd0, window} >= 5'd4);

    always_comb begin
        overflows = 5'd0;
        for (int i = 0; i < 16; i++) overflows = overflows + {4'd0, history[i]};
    end

    // Before the first lock the loop may still be pulling in a preset's
    // phase error from just past the TDC range, so it is given 14.
    assign loss = run && valid && (overflows >= (locked ? 5'd8 : 5'd14));
    assign lock = locked && run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run <= '0;
            history  <= '0;
            locked   <= 1'b0;
        end else if (!run || (valid && loss)) begin
            good_run <= '0;
            history  <= '0;
            locked   <= 1'b0;
        end else if (valid) begin
            history <= {history[14:0], overflow};
            if (!in_window)             good_run <= '0;
            else if (good_run != 8'hFF) good_run <= good_run + 8'd1;

            // Once set, lock holds until a loss. A code outside the window
            // only restarts the count.
            if (converged && in_window && (good_run + 8'd1 >= count || good_run == 8'hFF))
                locked <= 1'b1;
        end
    end

endmodule
