// Shell of the PLL logic for d_cosim, with one input and one output vector.
`timescale 1ns/1ps

module zintap_cosim (
    input  logic [13:0] din,
    input  logic [19:0] din_bus,
    input  logic [14:0] din_hold,
    output logic [24:0] dout
);

    logic        rst_n, ckr, fb, up, dn, lead;
    logic [7:0]  q;
    logic        bus_we;
    logic [2:0]  bus_addr;
    logic [15:0] bus_wdata;
    logic        hold;
    logic [3:0]  hold_band;
    logic [5:0]  hold_fine;
    logic [3:0]  hold_trk;

    assign {rst_n, ckr, fb, q, up, dn, lead} = din;
    assign {bus_we, bus_addr, bus_wdata} = din_bus;
    assign {hold, hold_band, hold_fine, hold_trk} = din_hold;

    logic [3:0]  band;
    logic [5:0]  fine;
    logic [3:0]  trk;
    logic [2:0]  div_p, state;
    logic        div_rst, bias_en, dco_en, out_en, lock;
    logic [15:0] bus_rdata;

    zintap_logic u_logic (
        .clk       (ckr),
        .rst_n     (rst_n),
        .fb        (fb),
        .q         (q),
        .up        (up),
        .dn        (dn),
        .lead      (lead),
        .bus_we    (bus_we),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .band      (band),
        .fine      (fine),
        .trk       (trk),
        .div_p     (div_p),
        .div_rst   (div_rst),
        .bias_en   (bias_en),
        .dco_en    (dco_en),
        .out_en    (out_en),
        .lock      (lock),
        .state     (state)
    );

    // DAC CODES
    // While hold is high the bench drives the DCO's codes itself, so that the DCO starts at its
    // preset from the operating point before the logic has left reset.
    logic [3:0] band_out;
    logic [5:0] fine_out;
    logic [3:0] trk_out;

    assign band_out = hold ? hold_band : band;
    assign fine_out = hold ? hold_fine : fine;
    assign trk_out  = hold ? hold_trk  : trk;

    assign dout = {band_out, fine_out, trk_out, div_p, div_rst, bias_en, dco_en, out_en, lock, state};

    logic unused;
    assign unused = ^bus_rdata;

endmodule
