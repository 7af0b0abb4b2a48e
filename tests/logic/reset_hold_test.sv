// Reset hold: while rst_n is low every output of jolic_ctrl is known and injection is off
`timescale 1ps/1ps

// One build with its own reset, taken low at power-up or after 300 cycles of running
module reset_scenario #(
    parameter string NAME = "scenario",
    parameter logic  PRESET = 1'b0,
    parameter logic  RUNNING = 1'b0
) (
    input logic ref_clk,
    input logic pre_clk,
    input logic finished
);

    localparam int RUN_CYCLES = 300;
    localparam int HOLD_CYCLES = 40;
    localparam int CHECKS = 16 + 2 * HOLD_CYCLES;

    logic        rst_n;
    logic [3:0]  reg_addr = 4'd0;
    logic [31:0] tdc_therm;
    logic [7:0]  tdc_phase;
    logic [7:0]  reg_rdata;
    logic [4:0]  coarse;
    logic [5:0]  fine;
    logic        fine_half;
    logic [2:0]  sel;
    logic [4:0]  width;
    logic        inj_en;
    logic        pre_en;
    logic        bias_en;
    logic        lock;
    logic        lol;

    // Default build, or the preset x8 build of the transistor loop
    jolic_ctrl #(
        .CTRL_RESET  (PRESET ? 8'h32 : 8'h02),
        .BAND_RESET  (PRESET ? 8'h90 : 8'h10),
        .PULSE_RESET (8'h90),
        .BIAS_CYCLES (PRESET ? 0 : 200)
    ) dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .reg_we    (1'b0),
        .reg_addr  (reg_addr),
        .reg_wdata (8'h00),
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

    // Checks
    // We test for X and Z by reduction, since $isunknown of a concatenation reads 1 for known bits in
    // this Icarus.
    logic [32:0] outputs;
    int          checks = 0;
    logic        injecting = 1'b0;
    string       why = "";

    assign outputs = {reg_rdata, coarse, fine, fine_half, sel, width, inj_en, pre_en, bias_en, lock, lol};

    task automatic flag(input string reason);
        if (why == "")
            why = reason;
    endtask

    task automatic check(input string when);
        if (rst_n !== 1'b0)
            flag($sformatf("reset not low %0s", when));
        else if (^outputs === 1'bx)
            flag($sformatf("unknown output %b at address %0d %0s", outputs, reg_addr, when));
        else if (inj_en !== 1'b0)
            flag($sformatf("inj_en high %0s", when));
        checks++;
    endtask

    // Read back through every address with no clock edge, then on both edges while reset holds
    task automatic hold(input string when);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #10 check(when);
        end
        repeat (HOLD_CYCLES) begin
            @(posedge ref_clk) #100 check("after a rising edge");
            reg_addr = reg_addr + 4'd1;
            @(negedge ref_clk) #100 check("after a falling edge");
            reg_addr = reg_addr + 4'd1;
        end
    endtask

    // At power-up the TDC inputs are unknown as well, and the reference starts after the reset falls.
    // While running, the TDC reads lock and the reset falls between two reference edges.
    initial begin
        if (!RUNNING) begin
            tdc_therm = 'x;
            tdc_phase = 'x;
            #1000 rst_n = 1'b0;
            hold("before the first clock edge");
        end else begin
            tdc_therm = 32'h0000_ffff;
            tdc_phase = 8'hf0;
            rst_n = 1'b1;
            #1000 rst_n = 1'b0;
            #21000 rst_n = 1'b1;
            repeat (RUN_CYCLES) @(posedge ref_clk);
            #2300 injecting = inj_en;
            rst_n = 1'b0;
            #100 hold("100 ps after reset fell");
        end
    end

    // Verdict
    always @(posedge finished) begin
        if (checks != CHECKS)
            flag($sformatf("%0d of %0d checks ran", checks, CHECKS));
        if (RUNNING && PRESET && injecting !== 1'b1)
            flag("injection was not on before the reset");

        if (why == "")
            $display("%0s PASS", NAME);
        else
            $display("%0s FAIL %0s", NAME, why);
    end

endmodule

module reset_hold_test;

    localparam int CYCLES = 400;

    // Reference at 100 MHz from 3 ns, prescaler at 25 MHz with its edges off the reference edges
    logic ref_clk = 1'b0;
    logic pre_clk = 1'b0;
    logic finished = 1'b0;

    initial begin
        #3000;
        forever #5000 ref_clk = ~ref_clk;
    end

    initial begin
        #1317;
        forever #20000 pre_clk = ~pre_clk;
    end

    reset_scenario #(.NAME("reset_powerup_default"), .PRESET(1'b0), .RUNNING(1'b0)) powerup_default (.*);
    reset_scenario #(.NAME("reset_powerup_preset"), .PRESET(1'b1), .RUNNING(1'b0)) powerup_preset (.*);
    reset_scenario #(.NAME("reset_running_default"), .PRESET(1'b0), .RUNNING(1'b1)) running_default (.*);
    reset_scenario #(.NAME("reset_running_preset"), .PRESET(1'b1), .RUNNING(1'b1)) running_preset (.*);

    initial begin
        repeat (CYCLES) @(posedge ref_clk);
        @(negedge ref_clk);
        finished = 1'b1;
        #1 $finish;
    end

endmodule
