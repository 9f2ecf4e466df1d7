// Testbench top that gathers the outputs of pll_ctrl into one vector for the cocotb bench.

`default_nettype none

module pll_ctrl_bench #(
    parameter int BIAS_NS = 300,
    parameter int PRESET_NS = 300,
    parameter int SETTLE_NS = 64,
    parameter int LOCK_TIMEOUT_NS = 2000
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        late,
    input  logic [10:0] cnt,
    input  logic        wd,
    input  logic        vtune_low,
    input  logic        vtune_high,
    input  logic        pfd_reset_b,
    input  logic [1:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic [13:0] outputs
);

    logic [3:0] band;
    logic       hard, filt, s_sel, cp_en, preset, cal_gate, div_rst, vco_en, locked, ref_lost;

    pll_ctrl #(
        .BIAS_NS(BIAS_NS), .PRESET_NS(PRESET_NS), .SETTLE_NS(SETTLE_NS), .LOCK_TIMEOUT_NS(LOCK_TIMEOUT_NS)
    ) dut (
        .clk_ref, .rst_n, .fb, .late, .cnt, .wd, .vtune_low, .vtune_high, .pfd_reset_b, .reg_addr, .reg_wdata,
        .reg_we, .reg_rdata, .band, .hard, .filt, .s_sel, .cp_en, .preset, .cal_gate, .div_rst, .vco_en, .locked,
        .ref_lost
    );

    assign outputs = {band, hard, filt, s_sel, cp_en, preset, cal_gate, div_rst, vco_en, locked, ref_lost};

endmodule

`default_nettype wire
