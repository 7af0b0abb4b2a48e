// jolic_ctrl with its plant and status ports packed, so the testbench reads and drives each side at once
`timescale 1ps/1ps

module jolic_ctrl_bench (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        pre_clk,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic [39:0] tdc,
    output logic [32:0] outputs
);

    logic [7:0] reg_rdata;
    logic [4:0] coarse;
    logic [5:0] fine;
    logic       fine_half;
    logic [2:0] sel;
    logic [4:0] width;
    logic       inj_en;
    logic       pre_en;
    logic       bias_en;
    logic       lock;
    logic       lol;

    jolic_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .pre_clk   (pre_clk),
        .tdc_therm (tdc[31:0]),
        .tdc_phase (tdc[39:32]),
        .coarse    (coarse),
        .fine      (fine),
        .fine_half (fine_half),
        .sel       (sel),
        .width     (width),
        .inj_en    (inj_en),
        .pre_en    (pre_en),
        .bias_en   (bias_en),
        .lock      (lock),
        .lol       (lol)
    );

    assign outputs = {reg_rdata, lock, lol, bias_en, pre_en, inj_en, width, sel, fine, fine_half, coarse};

endmodule
