// jolic control logic
//
// Everything runs on the buffered reference except the prescaler counter, which runs on pre_clk.
// The TDC outputs are registered once and decoded into a residue that drives the loop filter, the
// lock detector and the sequencer's searches. The parameters are register reset values and the bias
// wait, so a testbench can start tracking from preset codes straight out of reset.
module jolic_ctrl #(
    parameter logic [7:0] CTRL_RESET      = 8'h02,
    parameter logic [7:0] BAND_RESET      = 8'h10,
    parameter logic [7:0] PULSE_RESET     = 8'h90,
    parameter logic [7:0] THRESHOLD_RESET = 8'd4,
    parameter logic [7:0] WINDOW_RESET    = 8'd8,
    parameter logic [7:0] FINE_RESET      = 8'd32,
    parameter logic [7:0] FRACTION_RESET  = 8'd0,
    parameter logic [7:0] KP_RESET        = 8'h87,
    parameter logic [7:0] KI_RESET        = 8'h88,
    parameter int         BIAS_CYCLES     = 200
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    input  logic        pre_clk,
    input  logic [31:0] tdc_therm,
    input  logic [7:0]  tdc_phase,
    output logic [4:0]  coarse,
    output logic [5:0]  fine,
    output logic        fine_half,
    output logic [2:0]  sel,
    output logic [4:0]  width,
    output logic        inj_en,
    output logic        pre_en,
    output logic        bias_en,
    output logic        lock,
    output logic        lol
);

    // Reset release
    logic [1:0] reset_sync;
    logic       rst_core_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign rst_core_n = reset_sync[1];

    // TDC capture
    // The vernier register is loaded by its own done strobe at least half a reference period before
    // this edge, so a single register is enough and no synchroniser is wanted.
    logic [31:0] therm_q;
    logic [7:0]  phase_q;

    always_ff @(posedge ref_clk or negedge rst_core_n)
        if (!rst_core_n) begin
            therm_q <= 32'h0000_ffff;
            phase_q <= 8'hf0;
        end else begin
            therm_q <= tdc_therm;
            phase_q <= tdc_phase;
        end

    logic signed [3:0] sector_comb;
    logic        [5:0] code_comb;
    logic signed [5:0] residue_comb;
    logic              in_window_comb;
    logic              bubble_comb;

    tdc_decode decode (
        .therm     (therm_q),
        .phase     (phase_q),
        .sector    (sector_comb),
        .code      (code_comb),
        .residue   (residue_comb),
        .in_window (in_window_comb),
        .saturated (),
        .bubble    (bubble_comb)
    );

    logic signed [3:0] sector;
    logic        [5:0] code;
    logic signed [5:0] residue;
    logic              in_window;
    logic              bubble_seen;

    always_ff @(posedge ref_clk or negedge rst_core_n)
        if (!rst_core_n) begin
            sector <= '0;
            code <= 6'd16;
            residue <= '0;
            in_window <= 1'b1;
        end else begin
            sector <= sector_comb;
            code <= code_comb;
            residue <= residue_comb;
            in_window <= in_window_comb;
        end

    // Registers
    logic       mode;
    logic       enable;
    logic       preset;
    logic       start;
    logic       relock;
    logic       band_override;
    logic [4:0] band_register;
    logic       pulse_override;
    logic [2:0] sel_register;
    logic [4:0] width_register;
    logic [4:0] threshold;
    logic [3:0] window;
    logic [5:0] preset_fine;
    logic [7:0] preset_fraction;
    logic [3:0] kp_mantissa;
    logic [3:0] kp_shift;
    logic [3:0] ki_mantissa;
    logic [3:0] ki_shift;
    logic       cal_done;
    logic       cal_fail;
    logic [3:0] state;
    logic [5:0] filter_code;
    logic [11:0] filter_fraction;
    logic signed [3:0] gain_adjust;
    logic       gain_half;
    logic       gain_fallback;

    registers #(
        .CTRL_RESET      (CTRL_RESET),
        .BAND_RESET      (BAND_RESET),
        .PULSE_RESET     (PULSE_RESET),
        .THRESHOLD_RESET (THRESHOLD_RESET),
        .WINDOW_RESET    (WINDOW_RESET),
        .FINE_RESET      (FINE_RESET),
        .FRACTION_RESET  (FRACTION_RESET),
        .KP_RESET        (KP_RESET),
        .KI_RESET        (KI_RESET)
    ) register_file (
        .clk             (ref_clk),
        .rst_n           (rst_core_n),
        .we              (reg_we),
        .addr            (reg_addr),
        .wdata           (reg_wdata),
        .rdata           (reg_rdata),
        .mode            (mode),
        .enable          (enable),
        .preset          (preset),
        .start           (start),
        .relock          (relock),
        .band_override   (band_override),
        .band            (band_register),
        .pulse_override  (pulse_override),
        .sel             (sel_register),
        .width           (width_register),
        .threshold       (threshold),
        .window          (window),
        .preset_fine     (preset_fine),
        .preset_fraction (preset_fraction),
        .kp_mantissa     (kp_mantissa),
        .kp_shift        (kp_shift),
        .ki_mantissa     (ki_mantissa),
        .ki_shift        (ki_shift),
        .lock            (lock),
        .lol             (lol),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .state           (state),
        .coarse_used     (coarse),
        .fine_used       (filter_code),
        .fine_half_used  (filter_fraction[11]),
        .sel_used        (sel),
        .width_used      (width),
        .bubble_seen     (bubble_seen),
        .tdc_code        (code),
        .fraction_used   (filter_fraction[11:4]),
        .gain_adjust     (gain_adjust),
        .gain_half       (gain_half),
        .gain_fallback   (gain_fallback)
    );

    // Prescaler count
    logic        count_start;
    logic [3:0]  count_length;
    logic        count_done;
    logic [11:0] count;
    logic [11:0] expected;

    frequency_counter #(
        .WIDTH     (12)
    ) counter (
        .ref_clk   (ref_clk),
        .rst_n     (rst_core_n),
        .pre_clk   (pre_clk),
        .pre_rst_n (rst_n),
        .start     (count_start),
        .length    (count_length),
        .done      (count_done),
        .count     (count)
    );

    // Sequencer
    logic        load;
    logic [5:0]  load_code;
    logic [11:0] load_fraction;
    logic        run;
    logic        tracking;
    logic        loss;
    logic        retune;
    logic        frequency_checked;
    logic        inj_en_next;
    logic [6:0]  held_half_steps;

    // The relock steps from the held code rounded to half codes. The integrator's clamp at 63.0
    // leaves no fraction there, so the rounding never wraps.
    assign held_half_steps = {filter_code, filter_fraction[11]} + 7'(filter_fraction[10]);

    sequencer #(
        .BIAS_CYCLES     (BIAS_CYCLES)
    ) control (
        .clk             (ref_clk),
        .rst_n           (rst_core_n),
        .enable          (enable),
        .mode            (mode),
        .preset          (preset),
        .start           (start),
        .relock          (relock),
        .band_override   (band_override),
        .band_register   (band_register),
        .pulse_override  (pulse_override),
        .sel_register    (sel_register),
        .width_register  (width_register),
        .window          (window),
        .preset_fine     (preset_fine),
        .preset_fraction (preset_fraction),
        .sector          (sector),
        .in_window       (in_window),
        .residue         (residue),
        .count_done      (count_done),
        .count           (count),
        .held_half_steps (held_half_steps),
        .loss            (loss),
        .loss_retune     (retune),
        .state           (state),
        .coarse          (coarse),
        .sel             (sel),
        .width           (width),
        .load            (load),
        .load_code       (load_code),
        .load_fraction   (load_fraction),
        .run             (run),
        .count_start     (count_start),
        .count_length    (count_length),
        .expected        (expected),
        .inj_en          (inj_en_next),
        .pre_en          (pre_en),
        .bias_en         (bias_en),
        .tracking        (tracking),
        .gain_adjust     (gain_adjust),
        .gain_half       (gain_half),
        .gain_fallback   (gain_fallback),
        .frequency_checked (frequency_checked),
        .cal_done        (cal_done),
        .cal_fail        (cal_fail),
        .lol             (lol)
    );

    // Injection enable
    // The pulse generator gates ref_clk with inj_en, so an enable that changed while ref_clk is high
    // would start a pulse late or cut one short. We change it on the falling edge. This flop drives
    // the pin alone, because it has only half a period to reach it; the lock detector takes the
    // sequencer's enable, which holds the same value at every rising edge.
    always_ff @(negedge ref_clk or negedge rst_core_n)
        if (!rst_core_n)
            inj_en <= 1'b0;
        else
            inj_en <= inj_en_next;

    // Tracking filter
    // The measured loop gain moves both gain shifts by whole octaves and can raise both mantissas by
    // half. The gains change only on a register write or a new measurement, so we register them and
    // the filter sees a change a cycle later.
    logic        [3:0] kp_mantissa_used;
    logic        [3:0] kp_shift_used;
    logic        [3:0] ki_mantissa_used;
    logic        [3:0] ki_shift_used;
    logic              rail;

    function automatic logic [3:0] shifted(input logic [3:0] shift, input logic signed [3:0] adjust);
        logic signed [5:0] sum;
        sum = signed'({2'b00, shift}) + 6'(adjust);
        if (sum < 0)
            return 4'd0;
        else if (sum > 6'sd15)
            return 4'd15;
        else
            return sum[3:0];
    endfunction

    function automatic logic [3:0] raised(input logic [3:0] mantissa, input logic half);
        logic [4:0] sum;
        sum = {1'b0, mantissa} + (half ? 5'(mantissa >> 1) : 5'd0);
        return (sum > 5'd15) ? 4'd15 : sum[3:0];
    endfunction

    always_ff @(posedge ref_clk or negedge rst_core_n)
        if (!rst_core_n) begin
            kp_mantissa_used <= KP_RESET[7:4];
            kp_shift_used <= KP_RESET[3:0];
            ki_mantissa_used <= KI_RESET[7:4];
            ki_shift_used <= KI_RESET[3:0];
        end else begin
            kp_mantissa_used <= raised(kp_mantissa, gain_half);
            kp_shift_used <= shifted(kp_shift, gain_adjust);
            ki_mantissa_used <= raised(ki_mantissa, gain_half);
            ki_shift_used <= shifted(ki_shift, gain_adjust);
        end

    loop_filter #(
        .RESET_CODE     (FINE_RESET[5:0]),
        .RESET_FRACTION ({FRACTION_RESET, 4'b0000})
    ) filter (
        .clk            (ref_clk),
        .rst_n          (rst_core_n),
        .run            (run),
        .load           (load),
        .load_code      (load_code),
        .load_fraction  (load_fraction),
        .residue        (residue),
        .kp_mantissa    (kp_mantissa_used),
        .kp_shift       (kp_shift_used),
        .ki_mantissa    (ki_mantissa_used),
        .ki_shift       (ki_shift_used),
        .fine           (fine),
        .fine_half      (fine_half),
        .code           (filter_code),
        .fraction       (filter_fraction),
        .rail           (rail)
    );

    // Lock detection
    lock_detect detector (
        .clk        (ref_clk),
        .rst_n      (rst_core_n),
        .injecting  (inj_en_next),
        .tracking   (tracking),
        .residue    (residue),
        .sector     (sector),
        .in_window  (in_window),
        .threshold  (threshold),
        .rail       (rail),
        .count_done (count_done && !count_start && tracking),
        .count      (count),
        .expected   (expected),
        .frequency_checked (frequency_checked),
        .lock       (lock),
        .loss       (loss),
        .retune     (retune)
    );

    // Bubble flag, sticky until the next restart
    always_ff @(posedge ref_clk or negedge rst_core_n)
        if (!rst_core_n)
            bubble_seen <= 1'b0;
        else if (start || relock)
            bubble_seen <= 1'b0;
        else if (bubble_comb)
            bubble_seen <= 1'b1;

endmodule
