// Reset test: every output of pll_ctrl must be known in reset and just after it.

`timescale 1ps / 1ps
`default_nettype none

module reset_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n;                // unknown until asserted at time 0
    logic        fb = 1'b0;
    logic        late = 1'b0;
    logic [10:0] cnt = '0;
    logic        wd = 1'b0;
    logic        vtune_low = 1'b1;
    logic        vtune_high = 1'b0;
    logic        pfd_reset_b = 1'b1;
    logic [1:0]  reg_addr = '0;
    logic [7:0]  reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic [3:0]  band;
    logic        hard, filt, s_sel, cp_en, preset, cal_gate, div_rst, vco_en, locked, ref_lost;

    pll_ctrl dut (
        .clk_ref, .rst_n, .fb, .late, .cnt, .wd, .vtune_low, .vtune_high, .pfd_reset_b, .reg_addr, .reg_wdata,
        .reg_we, .reg_rdata, .band, .hard, .filt, .s_sel, .cp_en, .preset, .cal_gate, .div_rst, .vco_en, .locked,
        .ref_lost
    );

    always #2500 clk_ref = ~clk_ref;

    wire [21:0] outputs = {reg_rdata, band, hard, filt, s_sel, cp_en, preset, cal_gate, div_rst, vco_en, locked,
                           ref_lost};
    int unknown = 0;

    task automatic check(input string when);
        for (int address = 0; address < 4; address++) begin
            reg_addr = address[1:0];
            #1;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                    unknown++;
                    $display("unknown output bit %0d %s, register address %0d", i, when, address);
                end
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        check("at reset");
        #20000;
        check("in reset");
        rst_n = 1'b1;
        #50000;
        check("after reset");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

`default_nettype wire
