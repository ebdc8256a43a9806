// Control and status registers on the reference-clock bus.
`timescale 1ns/1ps

module zintap_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bus_we,
    input  logic [2:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,

    // status sources
    input  logic        lock,
    input  logic        lock_lost_set,
    input  logic        lms_fail_set,
    input  logic        rail_set,
    input  logic        lms_converged,
    input  logic [2:0]  state,
    input  logic [3:0]  band_live,
    input  logic [7:0]  gain_live,

    // control
    output logic        enable,
    output logic        start,           // one-cycle strobe
    output logic        manual,
    output logic        track_start,
    output logic [3:0]  ratio,
    output logic        ratio_change,    // one-cycle strobe
    output logic [7:0]  wait_cycles,
    output logic [3:0]  band_preset,
    output logic [13:0] fine_preset,
    output logic [7:0]  gain_preset,
    output logic [3:0]  kp_shift,
    output logic [3:0]  ki_shift,
    output logic [2:0]  lock_window,
    output logic [7:0]  lock_count
);

    localparam logic [2:0] A_CTRL = 3'd0, A_STATUS = 3'd1, A_BAND = 3'd2, A_FINE = 3'd3,
                           A_GAIN = 3'd4, A_FILTER = 3'd5, A_LOCK = 3'd6;

    logic lock_lost, lms_fail, rail, ratio_error;
    logic ratio_ok;

    assign ratio_ok = bus_wdata[7:4] >= 4'd10;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b0;
            start        <= 1'b0;
            manual       <= 1'b0;
            track_start  <= 1'b0;
            ratio        <= 4'd15;
            ratio_change <= 1'b0;
            wait_cycles  <= 8'd50;
            band_preset  <= 4'd8;
            fine_preset  <= 14'h2000;
            gain_preset  <= 8'd32;
            kp_shift     <= 4'd4;
            ki_shift     <= 4'd10;
            lock_window  <= 3'd1;
            lock_count   <= 8'd64;
            lock_lost    <= 1'b0;
            lms_fail     <= 1'b0;
            rail         <= 1'b0;
            ratio_error  <= 1'b0;
        end else begin
            start        <= 1'b0;
            ratio_change <= 1'b0;

            // Sticky status
            if (lock_lost_set) lock_lost <= 1'b1;
            if (lms_fail_set)  lms_fail  <= 1'b1;
            if (rail_set)      rail      <= 1'b1;

            if (bus_we) begin
                unique case (bus_addr)
                    A_CTRL:
                        // A ratio outside 10..15 refuses the whole word.
                        if (ratio_ok) begin
                            enable       <= bus_wdata[0];
                            start        <= bus_wdata[1];
                            manual       <= bus_wdata[2];
                            track_start  <= bus_wdata[3];
                            ratio        <= bus_wdata[7:4];
                            ratio_change <= bus_wdata[7:4] != ratio;
                            wait_cycles  <= bus_wdata[15:8];
                        end else begin
                            ratio_error <= 1'b1;
                        end
                    A_STATUS: begin
                        if (bus_wdata[1]) lock_lost   <= lock_lost_set;
                        if (bus_wdata[2]) lms_fail    <= lms_fail_set;
                        if (bus_wdata[3]) rail        <= rail_set;
                        if (bus_wdata[4]) ratio_error <= 1'b0;
                    end
                    A_BAND:   if (manual) band_preset <= bus_wdata[3:0];
                    A_FINE:   if (manual) fine_preset <= bus_wdata[13:0];
                    A_GAIN:   if (manual) gain_preset <= bus_wdata[7:0];
                    A_FILTER: begin
                        kp_shift <= bus_wdata[3:0];
                        ki_shift <= bus_wdata[7:4];
                    end
                    A_LOCK: begin
                        lock_window <= bus_wdata[2:0];
                        lock_count  <= bus_wdata[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // READ
    always_comb begin
        unique case (bus_addr)
            A_CTRL:   bus_rdata = {wait_cycles, ratio, track_start, manual, 1'b0, enable};
            A_STATUS: bus_rdata = {5'd0, state, 2'd0, lms_converged, ratio_error, rail, lms_fail, lock_lost, lock};
            A_BAND:   bus_rdata = {4'd0, band_live, 4'd0, band_preset};
            A_FINE:   bus_rdata = {2'd0, fine_preset};
            A_GAIN:   bus_rdata = {gain_live, gain_preset};
            A_FILTER: bus_rdata = {8'd0, ki_shift, kp_shift};
            A_LOCK:   bus_rdata = {lock_count, 5'd0, lock_window};
            default:  bus_rdata = 16'd0;
        endcase
    end

endmodule
