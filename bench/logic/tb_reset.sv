// Reset test: every output of zintap_logic known after reset from unknown inputs.
`timescale 1ns/1ps

module tb_reset #(
    parameter int TRK_BITS = 3
);

    logic        clk = 1'b0;
    logic        rst_n;
    logic        fb;
    logic [7:0]  q;
    logic        up, dn, lead;
    logic        bus_we;
    logic [2:0]  bus_addr;
    logic [15:0] bus_wdata;

    logic [15:0] bus_rdata;
    logic [3:0]  band;
    logic [5:0]  fine;
    logic [TRK_BITS-1:0] trk;
    logic [2:0]  div_p, state;
    logic        div_rst, bias_en, dco_en, out_en, lock;

    zintap_logic #(.TRK_BITS(TRK_BITS)) dut (.*);

    always #10 clk = !clk;

    // Outputs that were unknown at any check, one bit each
    logic [11:0] unknown = '0;
    integer      seed, trial, cycle, checks = 0;

    task automatic check_outputs(input string when);
        logic [11:0] now;
        now = {$isunknown(bus_rdata), $isunknown(band), $isunknown(fine), $isunknown(trk),
               $isunknown(div_p), $isunknown(div_rst), $isunknown(bias_en), $isunknown(dco_en),
               $isunknown(out_en), $isunknown(lock), $isunknown(state), 1'b0};
        checks++;
        if (now != 0)
            $fdisplay(32'h8000_0002, "unknown outputs %b (%s, trial %0d)", now, when, trial);
        unknown |= now;
    endtask

    task automatic random_inputs();
        fb        = $urandom(seed) & 1;
        q         = $urandom(seed);
        up        = $urandom(seed) & 1;
        dn        = $urandom(seed) & 1;
        lead      = $urandom(seed) & 1;
        bus_we    = 1'b0;
        bus_addr  = $urandom(seed);
        bus_wdata = $urandom(seed);
    endtask

    initial begin
        seed = 1;
        for (trial = 0; trial < 8; trial++) begin
            // Unknown inputs, then reset, then defined random levels
            rst_n = 1'bx;
            {fb, q, up, dn, lead, bus_we, bus_addr, bus_wdata} = 'x;
            repeat (2) @(posedge clk);
            #3 rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #3 check_outputs("reset asserted, inputs unknown");
            random_inputs();
            @(posedge clk);
            #3 check_outputs("reset asserted");
            rst_n = 1'b1;
            for (cycle = 0; cycle < 40; cycle++) begin
                @(negedge clk);
                random_inputs();
                if (trial % 2 == 1) {fb, q, up, dn, lead} = 'x;
                @(posedge clk);
                #3 check_outputs("after reset");
            end
            // Then a start with defined random inputs
            if (trial % 2 == 0) begin
                @(negedge clk);
                bus_we    = 1'b1;
                bus_addr  = 3'd0;
                bus_wdata = (trial == 4) ? 16'h04FB : 16'h04F3;
                for (cycle = 0; cycle < 300; cycle++) begin
                    @(posedge clk);
                    #3 check_outputs("running");
                    @(negedge clk);
                    random_inputs();
                end
            end
        end
        $fdisplay(32'h8000_0002, "%0d checks, unknown output mask %b", checks, unknown);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
