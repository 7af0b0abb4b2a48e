// TDC decode into a signed phase residue
//
// The eight sampled taps tell which T/8 sector of the ring period the reference edge fell into, and
// the vernier thermometer gives the fine time inside the lock window around the phase 0 edge. We
// report the sector with the sign of a lag of phase 0, so sector 0 is a lag of 0 to T/8 and sector -1
// a lead of 0 to T/8. Inside that window the residue is the vernier code less 16, and elsewhere, or
// when the vernier saturates or wraps, it sits at +16 or -16 with the sign of the sector.
module tdc_decode (
    input  logic        [31:0] therm,
    input  logic        [7:0]  phase,
    output logic signed [3:0]  sector,
    output logic        [5:0]  code,
    output logic signed [5:0]  residue,
    output logic               in_window,
    output logic               saturated,
    output logic               bubble
);

    localparam logic signed [5:0] LIMIT = 6'sd16;

    // Vernier code
    always_comb begin
        code = '0;
        for (int i = 0; i < 32; i++)
            code = code + 6'(therm[i]);
    end

    // Thermometer check
    // A clean thermometer has no zero below a one. We flag that pattern directly, so the bubble check
    // does not wait for the count.
    logic therm_broken;
    assign therm_broken = |(therm[31:1] & ~therm[30:0]);

    // Sector from the sampled taps
    // Taps k+4 are the complements of taps 0..3, so the low four taps form a Johnson code. The tap
    // index s where the reference fell is count-1 when tap 0 is high and 7-count when it is low,
    // which decodes a one-tap bubble at a sector boundary into one of the two neighbours.
    logic [2:0] low_count;
    logic [2:0] tap_sector;
    logic [3:0] johnson;
    logic       phase_valid;

    assign low_count = 3'(phase[0]) + 3'(phase[1]) + 3'(phase[2]) + 3'(phase[3]);
    assign tap_sector = phase[0] ? low_count - 3'd1 : 3'd7 - low_count;
    assign johnson = phase[0] ? phase[3:0] : ~phase[3:0];
    assign phase_valid = (phase[7:4] == ~phase[3:0])
                         && (johnson == 4'b0001 || johnson == 4'b0011
                             || johnson == 4'b0111 || johnson == 4'b1111);

    // Phase 0 lags by 0..T/8 when the edge fell in tap sector 7, so the lag sector is 7-s
    assign sector = 4'(signed'(~tap_sector));

    // Residue
    logic vernier_saturated;

    assign in_window = (sector == 4'sd0) || (sector == -4'sd1);
    assign vernier_saturated = (therm == '0) || (therm == '1);
    assign saturated = !in_window || vernier_saturated;

    // A lead beyond half the vernier span wraps to the next phase 0 edge and reads full scale,
    // so a saturated code is read with the sign of the sector, never of the code.
    assign residue = !saturated ? signed'(code) - LIMIT : (sector < 0) ? -LIMIT : LIMIT;

    assign bubble = therm_broken || !phase_valid;

endmodule
