// Reset test: every output of jolic_ctrl must be known from reset onwards
`timescale 1ps/1ps
module reset_test;

    localparam int CYCLES = 400;
    localparam int WIDTH = 41;

    logic        ref_clk = 1'b0;
    logic        pre_clk = 1'b0;
    logic        rst_n;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'h00;
    logic [31:0] tdc_therm = 32'h0000_ffff;
    logic [7:0]  tdc_phase = 8'hf0;

    // Default build and the preset build used in the transistor loop
    logic [WIDTH-1:0] outputs [2];

    for (genvar n = 0; n < 2; n++) begin : build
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

        jolic_ctrl #(
            .CTRL_RESET  (n == 0 ? 8'h02 : 8'h32),
            .BAND_RESET  (n == 0 ? 8'h10 : 8'h8a),
            .PULSE_RESET (n == 0 ? 8'h90 : 8'he4),
            .FINE_RESET  (n == 0 ? 8'd32 : 8'd27),
            .FRACTION_RESET (n == 0 ? 8'd0 : 8'd128),
            .BIAS_CYCLES (n == 0 ? 200 : 0)
        ) dut (
            .ref_clk   (ref_clk),
            .rst_n     (rst_n),
            .reg_we    (reg_we),
            .reg_addr  (reg_addr),
            .reg_wdata (reg_wdata),
            .reg_rdata (reg_rdata),
            .pre_clk   (pre_clk),
            .tdc_therm (tdc_therm),
            .tdc_phase (tdc_phase),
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

        assign outputs[n] = {reg_rdata, coarse, fine, fine_half, sel, width, inj_en, pre_en, bias_en, lock, lol};
    end

    // Clocks at 100 MHz and 25 MHz
    always #5000 ref_clk = ~ref_clk;
    always #20000 pre_clk = ~pre_clk;

    // Unknown bits, counted once each
    // reg_addr walks through every address so that each register read is checked too.
    logic [WIDTH-1:0] unknown [2];
    logic             checking = 1'b0;

    initial begin
        unknown[0] = '0;
        unknown[1] = '0;
    end

    always @(negedge ref_clk) begin
        if (checking)
            for (int n = 0; n < 2; n++)
                for (int i = 0; i < WIDTH; i++)
                    if (outputs[n][i] === 1'bx || outputs[n][i] === 1'bz)
                        unknown[n][i] = 1'b1;
        reg_addr <= reg_addr + 4'd1;
    end

    initial begin
        int total;
        #1000 rst_n = 1'b0;
        #1000 checking = 1'b1;
        #23000 rst_n = 1'b1;
        repeat (CYCLES) @(posedge ref_clk);
        total = 0;
        for (int n = 0; n < 2; n++)
            for (int i = 0; i < WIDTH; i++)
                total += unknown[n][i];
        $display("x_outputs %0d", total);
        $finish;
    end

endmodule
