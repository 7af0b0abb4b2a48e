// ngspice d_cosim wrapper of jolic_ctrl, presets set by defines at compile time
`timescale 1ps/1ps

// The ivlng shim carries each port in one 32-bit word and garbles wider ones, so the 43 input bits
// come in two vectors and the 25 output bits fit in one. Icarus keeps the declaration order, and the
// first SPICE node of each port is its MSB. The register port is tied off, since the presets arrive
// as register reset values.

`ifndef JOLIC_PRESET
`define JOLIC_PRESET 1
`endif
`ifndef JOLIC_MODE
`define JOLIC_MODE 0
`endif
`ifndef JOLIC_BAND
`define JOLIC_BAND 16
`endif
`ifndef JOLIC_FINE
`define JOLIC_FINE 32
`endif
`ifndef JOLIC_FRACTION
`define JOLIC_FRACTION 0
`endif
`ifndef JOLIC_SEL
`define JOLIC_SEL 4
`endif
`ifndef JOLIC_WIDTH
`define JOLIC_WIDTH 16
`endif
`ifndef JOLIC_KP
`define JOLIC_KP 8'h87
`endif
`ifndef JOLIC_KI
`define JOLIC_KI 8'h88
`endif
`ifndef JOLIC_THRESHOLD
`define JOLIC_THRESHOLD 4
`endif
`ifndef JOLIC_WINDOW
`define JOLIC_WINDOW 8
`endif
`ifndef JOLIC_BIAS_CYCLES
`define JOLIC_BIAS_CYCLES 0
`endif

module jolic_ctrl_cosim (
    input  logic [10:0] control_in,
    input  logic [31:0] therm_in,
    output logic [24:0] control_out
);

    localparam logic       PRESET = 1'(`JOLIC_PRESET);
    localparam logic [7:0] CTRL = {2'b00, PRESET, PRESET, 2'b00, 1'b1, 1'(`JOLIC_MODE)};
    localparam logic [7:0] BAND = {PRESET, 2'b00, 5'(`JOLIC_BAND)};
    localparam logic [7:0] PULSE = {3'(`JOLIC_SEL), 5'(`JOLIC_WIDTH)};

    logic       rst_n;
    logic       ref_clk;
    logic       pre_clk;
    logic [7:0] tdc_phase;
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

    assign {rst_n, ref_clk, pre_clk, tdc_phase} = control_in;

    jolic_ctrl #(
        .CTRL_RESET      (CTRL),
        .BAND_RESET      (BAND),
        .PULSE_RESET     (PULSE),
        .THRESHOLD_RESET (8'(`JOLIC_THRESHOLD)),
        .WINDOW_RESET    (8'(`JOLIC_WINDOW)),
        .FINE_RESET      (8'(`JOLIC_FINE)),
        .FRACTION_RESET  (8'(`JOLIC_FRACTION)),
        .KP_RESET        (8'(`JOLIC_KP)),
        .KI_RESET        (8'(`JOLIC_KI)),
        .BIAS_CYCLES     (`JOLIC_BIAS_CYCLES)
    ) core (
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .reg_we          (1'b0),
        .reg_addr        (4'd0),
        .reg_wdata       (8'h00),
        .reg_rdata       (),
        .pre_clk         (pre_clk),
        .tdc_therm       (therm_in),
        .tdc_phase       (tdc_phase),
        .coarse          (coarse),
        .fine            (fine),
        .fine_half       (fine_half),
        .sel             (sel),
        .width           (width),
        .inj_en          (inj_en),
        .pre_en          (pre_en),
        .bias_en         (bias_en),
        .lock            (lock),
        .lol             (lol)
    );

    assign control_out = {lol, lock, bias_en, pre_en, inj_en, width, sel, fine, fine_half, coarse};

endmodule
