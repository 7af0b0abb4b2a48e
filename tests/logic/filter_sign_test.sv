// Sign of the tracking loop: a late phase 0 must raise the fine code, an early one lower it
`timescale 1ps/1ps

// One preset x8 build with the vernier held at CODE inside the lock sector
module filter_scenario #(
    parameter string NAME = "scenario",
    parameter int    CODE = 16,
    parameter int    DIRECTION = 1
) (
    input logic ref_clk,
    input logic pre_clk,
    input logic rst_n,
    input logic running,
    input logic finished
);

    localparam int SAMPLES = 200;
    localparam int QUARTER = SAMPLES / 4;

    // The integrator moves by (CODE-16)/256 of a code a cycle, about 0.8 code a quarter at four
    // steps, so we ask for at least one code between the first and the last quarter. The sums are
    // kept in half steps.
    localparam int MINIMUM_CHANGE = 2 * QUARTER;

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
        .CTRL_RESET  (8'h32),
        .BAND_RESET  (8'h90),
        .PULSE_RESET (8'h90),
        .BIAS_CYCLES (0)
    ) dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .reg_we    (1'b0),
        .reg_addr  (4'd0),
        .reg_wdata (8'h00),
        .reg_rdata (),
        .pre_clk   (pre_clk),
        .tdc_therm (32'((64'd1 << CODE) - 64'd1)),
        .tdc_phase (8'hf0),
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

    // Fine code summed by quarters from injection on
    int    sample = -1;
    int    sums [4] = '{0, 0, 0, 0};
    string why = "";

    task automatic flag(input string reason);
        if (why == "")
            why = reason;
    endtask

    always @(negedge ref_clk)
        if (running) begin
            if (^{fine, fine_half, inj_en} === 1'bx)
                flag($sformatf("unknown fine or inj_en at sample %0d", sample));
            else if (sample < 0 && inj_en)
                sample = 0;

            if (sample >= 0 && sample < SAMPLES) begin
                if (!inj_en)
                    flag($sformatf("injection off at sample %0d", sample));
                sums[sample / QUARTER] += 2 * fine + fine_half;
                sample++;
            end
        end

    // Verdict
    always @(posedge finished) begin
        if (sample < SAMPLES)
            flag($sformatf("only %0d samples from injection on", sample < 0 ? 0 : sample));
        for (int q = 1; q < 4; q++)
            if (DIRECTION * (sums[q] - sums[q - 1]) <= 0)
                flag($sformatf("quarter %0d mean %.2f against %.2f before", q, real'(sums[q]) / (2 * QUARTER),
                               real'(sums[q - 1]) / (2 * QUARTER)));
        if (DIRECTION * (sums[3] - sums[0]) < MINIMUM_CHANGE)
            flag($sformatf("mean moved %.2f codes", real'(sums[3] - sums[0]) / (2 * QUARTER)));

        $display("%0s quarter means %.2f %.2f %.2f %.2f", NAME, real'(sums[0]) / (2 * QUARTER),
                 real'(sums[1]) / (2 * QUARTER), real'(sums[2]) / (2 * QUARTER), real'(sums[3]) / (2 * QUARTER));
        if (why == "")
            $display("%0s PASS", NAME);
        else
            $display("%0s FAIL %0s", NAME, why);
    end

endmodule

module filter_sign_test;

    localparam int CYCLES = 260;

    // Reference at 100 MHz, prescaler at 25 MHz with its edges off the reference edges
    logic ref_clk = 1'b0;
    logic pre_clk = 1'b0;
    logic rst_n = 1'b1;
    logic running = 1'b0;
    logic finished = 1'b0;

    always #5000 ref_clk = ~ref_clk;

    initial begin
        #1317;
        forever #20000 pre_clk = ~pre_clk;
    end

    // Phase 0 late by four steps, then early by four
    filter_scenario #(.NAME("filter_late_raises"), .CODE(20), .DIRECTION(1)) late (.*);
    filter_scenario #(.NAME("filter_early_lowers"), .CODE(12), .DIRECTION(-1)) early (.*);

    initial begin
        #1000 rst_n = 1'b0;
        #21000 rst_n = 1'b1;
        running = 1'b1;
        repeat (CYCLES) @(posedge ref_clk);
        @(negedge ref_clk);
        finished = 1'b1;
        #1 $finish;
    end

endmodule
