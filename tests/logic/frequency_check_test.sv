// Frequency check of lock and loss of lock while tracking from preset codes
`timescale 1ps/1ps

// One preset x8 build with the TDC held at lock and its own prescaler clock
module frequency_scenario #(
    parameter string      NAME = "scenario",
    parameter logic [7:0] PHASE = 8'hf0,
    parameter int         CHANGE = 0,
    parameter int         HALF_PERIOD = 20000,
    parameter logic       STOP_LEVEL = 1'b0
) (
    input logic ref_clk,
    input logic rst_n,
    input int   cycle,
    input logic finished
);

    // Lock waits for a count window that matches. The first window after reset runs while the
    // prescaler's own reset is still being released, so it reads a few counts short, and lock comes
    // with the second.
    localparam int WINDOW_CYCLES = 256;
    localparam int LOCK_EARLIEST = WINDOW_CYCLES;
    localparam int LOCK_BOUND = 2 * WINDOW_CYCLES + 80;
    localparam int DETECT_BOUND = 2 * WINDOW_CYCLES + 16;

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
    logic       pre_clk = 1'b0;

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
        .tdc_therm (32'h0000_ffff),
        .tdc_phase (PHASE),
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

    // Prescaler clock
    // The start offset keeps every pre_clk edge off the reference edges, so the Gray capture never
    // races in simulation. A stop lets the clock run on to the stop level and then holds it there.
    int   half_period = 20000;
    logic stopped = 1'b0;

    initial begin
        #1317;
        forever begin
            #(half_period);
            if (!(stopped && pre_clk == STOP_LEVEL))
                pre_clk = ~pre_clk;
        end
    end

    always @(negedge ref_clk)
        if (CHANGE > 0 && cycle == CHANGE) begin
            if (HALF_PERIOD == 0)
                stopped = 1'b1;
            else
                half_period = HALF_PERIOD;
        end

    // Monitor, sampled mid-cycle
    // We test for X and Z by reduction, since $isunknown of a concatenation reads 1 for known bits in
    // this Icarus.
    logic [24:0] outputs;

    assign outputs = {coarse, fine, fine_half, sel, width, inj_en, pre_en, bias_en, lock, lol};

    int    lock_rise = -1;
    int    lock_fall = -1;
    int    lol_rise = -1;
    string why = "";

    task automatic flag(input string reason);
        if (why == "")
            why = reason;
    endtask

    always @(negedge ref_clk)
        if (rst_n && cycle > 0) begin
            if (^outputs === 1'bx)
                flag($sformatf("unknown output at cycle %0d", cycle));

            if (lock && lock_rise < 0)
                lock_rise = cycle;

            if (CHANGE == 0 || cycle <= CHANGE) begin
                if (lol)
                    flag($sformatf("lol high at cycle %0d with the right count", cycle));
                if (lock_rise >= 0 && !lock)
                    flag($sformatf("lock fell at cycle %0d with the right count", cycle));
            end else begin
                if (!lock && lock_fall < 0)
                    lock_fall = cycle;
                if (lol && lol_rise < 0)
                    lol_rise = cycle;
                if (lock_fall >= 0 && lock)
                    flag($sformatf("lock rose again at cycle %0d", cycle));
                if (lol_rise >= 0 && !lol)
                    flag($sformatf("lol fell again at cycle %0d", cycle));
            end
        end

    // Verdict
    always @(posedge finished) begin
        if (lock_rise < 0)
            flag("lock never rose");
        else if (lock_rise < LOCK_EARLIEST)
            flag($sformatf("lock rose at cycle %0d, before the first count window ended", lock_rise));
        else if (lock_rise > LOCK_BOUND)
            flag($sformatf("lock rose at cycle %0d, bound %0d", lock_rise, LOCK_BOUND));
        else if (lock_rise > CHANGE && CHANGE > 0)
            flag("lock rose after the change");

        if (CHANGE > 0) begin
            if (lock_fall < 0)
                flag($sformatf("lock still high %0d cycles after the change", cycle - CHANGE));
            else if (lock_fall - CHANGE > DETECT_BOUND)
                flag($sformatf("lock fell %0d cycles after the change, bound %0d", lock_fall - CHANGE,
                               DETECT_BOUND));
            if (lol_rise < 0)
                flag($sformatf("lol still low %0d cycles after the change", cycle - CHANGE));
            else if (lol_rise - CHANGE > DETECT_BOUND)
                flag($sformatf("lol rose %0d cycles after the change, bound %0d", lol_rise - CHANGE,
                               DETECT_BOUND));
        end

        $display("%0s lock_rise %0d lock_fall %0d lol_rise %0d change %0d", NAME, lock_rise, lock_fall,
                 lol_rise, CHANGE);
        if (why == "")
            $display("%0s PASS", NAME);
        else
            $display("%0s FAIL %0s", NAME, why);
    end

endmodule

module frequency_check_test;

    localparam int CYCLES = 2200;

    // Reference at 100 MHz, cycles counted from reset release
    logic ref_clk = 1'b0;
    logic rst_n = 1'b1;
    logic finished = 1'b0;
    int   cycle = 0;

    always #5000 ref_clk = ~ref_clk;

    always @(posedge ref_clk)
        if (rst_n)
            cycle <= cycle + 1;

    // Scenarios
    // 25 MHz is f_ref * 8 / 32. Half that rate is what a halved reference under an unchanged x8 mode
    // gives, and double is the other wrong multiple. The two change times fall early and late in a
    // count window, so one change is caught in the window it falls in and one only in the next.
    frequency_scenario #(.NAME("freq_hold_lag_sector"), .PHASE(8'hf0)) hold_lag (.*);
    frequency_scenario #(.NAME("freq_hold_lead_sector"), .PHASE(8'he1)) hold_lead (.*);
    frequency_scenario #(.NAME("freq_half_rate_early"), .CHANGE(1100), .HALF_PERIOD(40000)) half_early (.*);
    frequency_scenario #(.NAME("freq_half_rate_late"), .CHANGE(1280), .HALF_PERIOD(40000)) half_late (.*);
    frequency_scenario #(.NAME("freq_double_rate_early"), .CHANGE(1100), .HALF_PERIOD(10000)) double_early (.*);
    frequency_scenario #(.NAME("freq_double_rate_late"), .CHANGE(1280), .HALF_PERIOD(10000)) double_late (.*);
    frequency_scenario #(.NAME("freq_ring_stop_low"), .CHANGE(1100), .HALF_PERIOD(0), .STOP_LEVEL(1'b0))
        stop_low (.*);
    frequency_scenario #(.NAME("freq_ring_stop_high"), .CHANGE(1280), .HALF_PERIOD(0), .STOP_LEVEL(1'b1))
        stop_high (.*);

    initial begin
        #1000 rst_n = 1'b0;
        #21000 rst_n = 1'b1;
        wait (cycle == CYCLES);
        @(negedge ref_clk);
        finished = 1'b1;
        #1 $finish;
    end

endmodule
