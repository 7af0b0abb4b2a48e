// Register file written on ref_clk
//
// Reset values are parameters, so a testbench can start the macro from preset codes without a
// single register write.
module registers #(
    parameter logic [7:0] CTRL_RESET      = 8'h02,
    parameter logic [7:0] BAND_RESET      = 8'h10,
    parameter logic [7:0] PULSE_RESET     = 8'h90,
    parameter logic [7:0] THRESHOLD_RESET = 8'd4,
    parameter logic [7:0] WINDOW_RESET    = 8'd8,
    parameter logic [7:0] FINE_RESET      = 8'd32,
    parameter logic [7:0] FRACTION_RESET  = 8'd0,
    parameter logic [7:0] KP_RESET        = 8'h87,
    parameter logic [7:0] KI_RESET        = 8'h88
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    output logic       mode,
    output logic       enable,
    output logic       preset,
    output logic       start,
    output logic       relock,
    output logic       band_override,
    output logic [4:0] band,
    output logic       pulse_override,
    output logic [2:0] sel,
    output logic [4:0] width,
    output logic [4:0] threshold,
    output logic [3:0] window,
    output logic [5:0] preset_fine,
    output logic [7:0] preset_fraction,
    output logic [3:0] kp_mantissa,
    output logic [3:0] kp_shift,
    output logic [3:0] ki_mantissa,
    output logic [3:0] ki_shift,

    input  logic       lock,
    input  logic       lol,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [3:0] state,
    input  logic [4:0] coarse_used,
    input  logic [5:0] fine_used,
    input  logic       fine_half_used,
    input  logic [2:0] sel_used,
    input  logic [4:0] width_used,
    input  logic       bubble_seen,
    input  logic [5:0] tdc_code,
    input  logic [7:0] fraction_used,
    input  logic [3:0] gain_adjust,
    input  logic       gain_half,
    input  logic       gain_fallback
);

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] PULSE = 4'd2;
    localparam logic [3:0] LOCK_THRESHOLD = 4'd3;
    localparam logic [3:0] WINDOW = 4'd4;
    localparam logic [3:0] STATUS = 4'd5;
    localparam logic [3:0] COARSE_USED = 4'd6;
    localparam logic [3:0] FINE_USED = 4'd7;
    localparam logic [3:0] PULSE_USED = 4'd8;
    localparam logic [3:0] FINE_PRESET = 4'd9;
    localparam logic [3:0] FRACTION_PRESET = 4'd10;
    localparam logic [3:0] KP = 4'd11;
    localparam logic [3:0] KI = 4'd12;
    localparam logic [3:0] TDC = 4'd13;
    localparam logic [3:0] FRACTION_USED = 4'd14;
    localparam logic [3:0] GAIN_USED = 4'd15;

    logic [7:0] kp_register;
    logic [7:0] ki_register;

    // Writable registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode <= CTRL_RESET[0];
            enable <= CTRL_RESET[1];
            preset <= CTRL_RESET[4];
            pulse_override <= CTRL_RESET[5];
            start <= 1'b0;
            relock <= 1'b0;
            band_override <= BAND_RESET[7];
            band <= BAND_RESET[4:0];
            sel <= PULSE_RESET[7:5];
            width <= PULSE_RESET[4:0];
            threshold <= THRESHOLD_RESET[4:0];
            window <= WINDOW_RESET[3:0];
            preset_fine <= FINE_RESET[5:0];
            preset_fraction <= FRACTION_RESET;
            kp_register <= KP_RESET;
            ki_register <= KI_RESET;
        end else begin
            start <= 1'b0;
            relock <= 1'b0;
            if (we)
                case (addr)
                    CTRL: begin
                        // A change of mode starts a relock, as does the relock bit
                        mode <= wdata[0];
                        enable <= wdata[1];
                        start <= wdata[2];
                        relock <= wdata[3] || (wdata[0] != mode);
                        preset <= wdata[4];
                        pulse_override <= wdata[5];
                    end
                    BAND: begin
                        band_override <= wdata[7];
                        band <= wdata[4:0];
                    end
                    PULSE: begin
                        sel <= wdata[7:5];
                        width <= wdata[4:0];
                    end
                    LOCK_THRESHOLD: threshold <= wdata[4:0];
                    WINDOW: window <= wdata[3:0];
                    FINE_PRESET: preset_fine <= wdata[5:0];
                    FRACTION_PRESET: preset_fraction <= wdata;
                    KP: kp_register <= wdata;
                    KI: ki_register <= wdata;
                    default: ;
                endcase
        end

    assign {kp_mantissa, kp_shift} = kp_register;
    assign {ki_mantissa, ki_shift} = ki_register;

    // Read back
    always_comb
        case (addr)
            CTRL: rdata = {2'b00, pulse_override, preset, 2'b00, enable, mode};
            BAND: rdata = {band_override, 2'b00, band};
            PULSE: rdata = {sel, width};
            LOCK_THRESHOLD: rdata = {3'b000, threshold};
            WINDOW: rdata = {4'b0000, window};
            STATUS: rdata = {lock, lol, cal_done, cal_fail, state};
            COARSE_USED: rdata = {3'b000, coarse_used};
            FINE_USED: rdata = {1'b0, fine_half_used, fine_used};
            PULSE_USED: rdata = {sel_used, width_used};
            FINE_PRESET: rdata = {2'b00, preset_fine};
            FRACTION_PRESET: rdata = preset_fraction;
            KP: rdata = kp_register;
            KI: rdata = ki_register;
            TDC: rdata = {bubble_seen, 1'b0, tdc_code};
            FRACTION_USED: rdata = fraction_used;
            GAIN_USED: rdata = {2'b00, gain_fallback, gain_half, gain_adjust};
            default: rdata = 8'h00;
        endcase

endmodule
