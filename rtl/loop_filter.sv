// Proportional-integral tracking filter with a sigma-delta fine code in half steps
//
// The integrator holds the fine code as 6 integer and 12 fraction bits and moves by ki times the
// residue each reference cycle, so a positive residue (phase 0 late, ring slow) raises the code. The
// proportional term is added to the updated integrator, the sum is held between 0 and 63, and a
// first-order sigma-delta modulator turns the fraction below the half step into a dither between two
// adjacent half steps at the reference rate. The fine code leaves as {fine, fine_half}, worth
// fine + fine_half/2 codes. Each gain is mantissa/8 * 2^-shift fine codes per vernier step, so a
// mantissa of 8 gives a plain shift. The filter runs in three register stages, so a residue or a load
// sampled on one edge reaches the integrator on the next edge and the fine code on the edge after that.
module loop_filter #(
    parameter logic [5:0]  RESET_CODE     = 6'd32,
    parameter logic [11:0] RESET_FRACTION = 12'd0
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               load,
    input  logic        [5:0]  load_code,
    input  logic        [11:0] load_fraction,
    input  logic signed [5:0]  residue,
    input  logic        [3:0]  kp_mantissa,
    input  logic        [3:0]  kp_shift,
    input  logic        [3:0]  ki_mantissa,
    input  logic        [3:0]  ki_shift,
    output logic        [5:0]  fine,
    output logic               fine_half,
    output logic        [5:0]  code,
    output logic        [11:0] fraction,
    output logic               rail
);

    localparam int FRACTION_BITS = 12;
    localparam int STEP_BITS = FRACTION_BITS - 1;
    localparam int WIDTH = 6 + FRACTION_BITS;
    localparam int SUM_WIDTH = WIDTH + 3;
    localparam logic signed [SUM_WIDTH-1:0] TOP = SUM_WIDTH'(63) <<< FRACTION_BITS;

    // Gain scaling
    function automatic logic signed [WIDTH+1:0] scale(input logic signed [5:0] value,
                                                      input logic [3:0] mantissa,
                                                      input logic [3:0] shift);
        logic signed [10:0] product;
        logic signed [WIDTH+6:0] wide;
        product = value * signed'({1'b0, mantissa});
        wide = (WIDTH + 7)'(product) <<< FRACTION_BITS;
        wide = wide >>> (5'(shift) + 5'd3);
        return (WIDTH + 2)'(wide);
    endfunction

    function automatic logic [WIDTH-1:0] clamp(input logic signed [SUM_WIDTH-1:0] value);
        if (value < 0)
            return '0;
        else if (value > TOP)
            return WIDTH'(TOP);
        else
            return WIDTH'(value);
    endfunction

    logic [WIDTH-1:0] integrator;
    logic signed [SUM_WIDTH-1:0] total_sum;
    logic [STEP_BITS-1:0] accumulator;

    // Gain terms and controls
    logic signed [WIDTH+1:0] ki_term;
    logic signed [WIDTH+1:0] kp_term;
    logic                    run_q;
    logic                    load_q;
    logic        [WIDTH-1:0] load_value;
    logic                    load_total;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ki_term <= '0;
            kp_term <= '0;
            run_q <= 1'b0;
            load_q <= 1'b0;
            load_value <= '0;
        end else begin
            ki_term <= scale(residue, ki_mantissa, ki_shift);
            kp_term <= scale(residue, kp_mantissa, kp_shift);
            run_q <= run;
            load_q <= load;
            load_value <= clamp(SUM_WIDTH'({load_code, load_fraction}));
        end

    // Integrator and total
    // Both terms take the sign of the residue, so the integrator can only rail on the side that kp
    // pushes toward. Clamping the three-way sum once therefore gives the same total as clamping the
    // updated integrator and then adding kp, and we leave that clamp to the next stage.
    logic signed [SUM_WIDTH-1:0] integrator_sum;
    logic signed [SUM_WIDTH-1:0] total_next;

    assign integrator_sum = SUM_WIDTH'(integrator) + SUM_WIDTH'(ki_term);
    assign total_next = SUM_WIDTH'(integrator) + SUM_WIDTH'(ki_term) + SUM_WIDTH'(kp_term);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integrator <= {RESET_CODE, RESET_FRACTION};
            total_sum <= SUM_WIDTH'({RESET_CODE, RESET_FRACTION});
            load_total <= 1'b0;
        end else begin
            load_total <= load_q;
            if (load_q) begin
                integrator <= load_value;
                total_sum <= SUM_WIDTH'(load_value);
            end else if (run_q) begin
                integrator <= clamp(integrator_sum);
                total_sum <= total_next;
            end else
                total_sum <= SUM_WIDTH'(integrator);
        end

    // Sigma-delta modulator
    // The modulator works in half steps, so its fraction is the 11 bits below the half-step bit. We add
    // the two parts of that fraction apart and pick the upper sum by the lower carry, and the code and
    // the code plus one are ready before the carry, which keeps this recurrence short. The total is
    // clamped at 63.0, where the fraction is zero, so a carry never lifts the code past 63.0 and the
    // top half step (63.5) is never driven.
    localparam int LOW = STEP_BITS / 2;
    localparam int HIGH = STEP_BITS - LOW;

    logic [WIDTH-1:0]   total;
    logic [LOW:0]       sum_low;
    logic [HIGH:0]      sum_high;
    logic [HIGH:0]      sum_high_carried;
    logic [STEP_BITS:0] sum;
    logic [6:0]         half_steps;
    logic [6:0]         half_steps_next;
    logic [6:0]         half_code;

    assign total = clamp(total_sum);
    assign half_steps = total[WIDTH-1:STEP_BITS];
    assign sum_low = {1'b0, accumulator[LOW-1:0]} + {1'b0, total[LOW-1:0]};
    assign sum_high = {1'b0, accumulator[STEP_BITS-1:LOW]} + {1'b0, total[STEP_BITS-1:LOW]};
    assign sum_high_carried = {1'b0, accumulator[STEP_BITS-1:LOW]} + {1'b0, total[STEP_BITS-1:LOW]}
                              + (HIGH + 1)'(1);
    assign sum = {sum_low[LOW] ? sum_high_carried : sum_high, sum_low[LOW-1:0]};
    assign half_steps_next = half_steps + 7'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            accumulator <= '0;
            half_code <= {RESET_CODE, RESET_FRACTION[FRACTION_BITS-1]};
        end else if (load_total) begin
            accumulator <= '0;
            half_code <= half_steps;
        end else begin
            accumulator <= sum[STEP_BITS-1:0];
            half_code <= sum[STEP_BITS] ? half_steps_next : half_steps;
        end

    assign {fine, fine_half} = half_code;
    assign code = integrator[WIDTH-1:FRACTION_BITS];
    assign fraction = integrator[FRACTION_BITS-1:0];
    assign rail = (integrator == '0) || (integrator == WIDTH'(TOP));

endmodule
