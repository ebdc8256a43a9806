// Shell of the PLL logic for d_cosim, with one input and one output vector.
`timescale 1ns/1ps

module zintap_cosim (
    input  logic [26:0] din,
    output logic [24:0] dout
);

    logic       rst_n, ckr, fb, up, dn, lead;
    logic [7:0] q;
    logic       bus_we, bus_hi;
    logic [2:0] bus_addr;
    logic [7:0] bus_byte;

    assign {rst_n, ckr, fb, q, up, dn, lead, bus_we, bus_hi, bus_addr, bus_byte} = din;

    // BYTE BUS
    // bus_hi = 1 stores the high byte; bus_hi = 0 writes the whole word.
    logic [7:0] high_byte;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n)                high_byte <= 8'd0;
        else if (bus_we && bus_hi) high_byte <= bus_byte;
    end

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
        .bus_we    (bus_we && !bus_hi),
        .bus_addr  (bus_addr),
        .bus_wdata ({high_byte, bus_byte}),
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

    assign dout = {band, fine, trk, div_p, div_rst, bias_en, dco_en, out_en, lock, state};

    logic unused;
    assign unused = ^bus_rdata;

endmodule
