// Start-up, calibration and relock sequencer
//
// After the bias settles, the band and the top three fine bits are searched by counting the
// prescaler against the reference, then all six fine bits on the drift of the sampled phase, with
// injection off. Injection then comes on, the select is moved onto the lock window, the width is
// trimmed to the code whose residue lies nearest zero, and a step of the fine code measures the loop
// gain that scales the tracking filter before tracking takes over. A mode change or a loss of lock
// holds the codes and counts over a quarter window until the count matches again, and a whole window
// started there must agree before lock. A rail, a missed first lock or 64 spent relock tries restart
// the searches, and a failed calibration is repeated once before cal_fail. The preset bit skips the
// searches and tracks from the preset codes.
module sequencer #(
    parameter int BIAS_CYCLES = 200
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               enable,
    input  logic               mode,
    input  logic               preset,
    input  logic               start,
    input  logic               relock,
    input  logic               band_override,
    input  logic        [4:0]  band_register,
    input  logic               pulse_override,
    input  logic        [2:0]  sel_register,
    input  logic        [4:0]  width_register,
    input  logic        [3:0]  window,
    input  logic        [5:0]  preset_fine,
    input  logic        [7:0]  preset_fraction,

    input  logic signed [3:0]  sector,
    input  logic               in_window,
    input  logic signed [5:0]  residue,
    input  logic               count_done,
    input  logic        [11:0] count,
    input  logic        [6:0]  held_half_steps,
    input  logic               loss,
    input  logic               loss_retune,

    output logic        [3:0]  state,
    output logic        [4:0]  coarse,
    output logic        [2:0]  sel,
    output logic        [4:0]  width,
    output logic               load,
    output logic        [5:0]  load_code,
    output logic        [11:0] load_fraction,
    output logic               run,
    output logic               count_start,
    output logic        [3:0]  count_length,
    output logic        [11:0] expected,
    output logic               inj_en,
    output logic               pre_en,
    output logic               bias_en,
    output logic               tracking,
    output logic signed [3:0]  gain_adjust,
    output logic               gain_half,
    output logic               gain_fallback,
    output logic               frequency_checked,
    output logic               cal_done,
    output logic               cal_fail,
    output logic               lol
);

    typedef enum logic [3:0] {
        IDLE         = 4'd0,
        BIAS         = 4'd1,
        COARSE       = 4'd2,
        NEIGHBOUR    = 4'd3,
        FINE_COUNT   = 4'd4,
        DRIFT        = 4'd5,
        INJECT       = 4'd6,
        SELECT       = 4'd7,
        TRIM         = 4'd8,
        TRACK        = 4'd9,
        RELOCK       = 4'd10,
        RELOCK_DRIFT = 4'd11,
        PRESET       = 4'd12,
        VERIFY       = 4'd13,
        GAIN         = 4'd14,
        FAIL         = 4'd15
    } state_t;

    typedef enum logic [1:0] {
        SETTLE,
        MEASURE,
        DECIDE
    } step_t;

    localparam logic [7:0]  BIAS_LAST = 8'(BIAS_CYCLES > 0 ? BIAS_CYCLES - 1 : 0);
    localparam logic [7:0]  SETTLE_LAST = 8'd7;
    localparam logic [7:0]  INJECT_LAST = 8'd47;
    localparam logic [7:0]  TRIM_SETTLE_LAST = 8'd23;
    localparam logic [7:0]  GAIN_SETTLE_LAST = 8'd23;
    localparam logic [7:0]  DRIFT_LAST = 8'd31;
    localparam logic [7:0]  AVERAGE_LAST = 8'd7;
    localparam logic [7:0]  GAIN_SUM_LAST = 8'd15;
    localparam logic [7:0]  GAIN_WATCH_FIRST = 8'd7;
    localparam logic [1:0]  GAIN_REPEATS = 2'd3;
    localparam logic [4:0]  DRIFT_MEASUREMENTS = 5'd24;
    localparam logic [6:0]  RELOCK_TRIES = 7'd64;
    localparam logic [6:0]  RELOCK_LAST = RELOCK_TRIES - 7'd1;
    localparam logic [1:0]  RELOCK_STEPS = 2'd3;

    // The gain step spans two fine codes in x8 and one in x16, with 16 cycles summed at each end,
    // so the same ring gives the same difference in both modes, 32 times the residue a code in x8.
    // The register gains are meant for a normalised difference of 2^GAIN_OCTAVE.
    localparam int          GAIN_OCTAVE = 7;

    state_t state_q;
    step_t  step;
    logic [7:0]  timer;

    logic [4:0]  band_cal;
    logic [4:0]  band_result;
    logic [2:0]  bit_index;
    logic        kept_valid;
    logic [12:0] error_kept;
    logic [12:0] error_rejected;
    logic [12:0] error_measured;
    logic        at_or_above;
    logic        at_or_below;
    logic        relock_near;
    logic        relock_slow;
    logic        relock_fast;
    logic [5:0]  fine_search;
    logic [2:0]  fine_step;
    logic [1:0]  last_sign;
    logic [4:0]  measurements;
    logic        band_retry;
    logic [2:0]  sel_cal;
    logic [4:0]  width_cal;
    logic        trim_nearest;
    logic        trim_retried;
    logic [4:0]  trial_code;
    logic signed [9:0] trial_sum;
    logic [1:0]  select_tries;
    logic [6:0]  relock_tries;
    logic [1:0]  relock_steps;
    logic        relock_half;
    logic        relocking;
    logic        confirming;
    logic        confirm_done;
    logic        confirm_near;
    logic        relock_missed;
    logic        mode_locked;
    logic        relock_old;
    logic        sequence_retried;
    logic        band_override_previous;
    logic [4:0]  band_register_previous;
    logic signed [8:0] drift;
    logic signed [9:0] residue_sum;
    logic signed [3:0] sector_previous;
    logic [1:0]  gain_phase;
    logic        gain_up;
    logic        gain_rail;
    logic        gain_spoiled;
    logic        gain_away_spoiled;
    logic [1:0]  gain_repeats;
    logic signed [9:0] away_sum;
    logic signed [10:0] gain_difference;
    logic        gain_update;
    logic        enable_previous;

    // Count windows
    // The window register is log2 of the x8 window, and x16 halves it, so both modes expect the
    // same count. The fine count and the check before injection keep the whole window in x16, since
    // the drift search that follows aliases beyond 1/(2N) of the target. Relock counts over a quarter
    // window until the count matches the new multiple, which reads 16 at the reset window. A held ring
    // still at the old mode's multiple reads half or twice that. The relock counts over half a window
    // instead below window 7, so that the old multiple's count stays two or more away from the target,
    // and after a whole window has missed, because a ring near 15 or 17 times the reference in x16
    // passes every quarter count and would spend each try on a drift check, injection and a whole
    // window. The lengths, the targets and the neighbours of the relock, old and full targets are
    // registered, so a window or mode write takes effect a cycle later.
    logic [3:0]  window_used;
    logic [3:0]  relock_shift;
    logic [3:0]  length_full;
    logic [3:0]  length_fine;
    logic [3:0]  length_relock;
    logic [11:0] expected_full;
    logic [11:0] expected_fine;
    logic [11:0] expected_relock;
    logic [12:0] relock_low;
    logic [12:0] relock_high;
    logic [12:0] old_low;
    logic [12:0] old_high;
    logic [12:0] full_low;
    logic [12:0] full_high;
    logic        fine_window;
    logic [11:0] target;

    always_comb
        if (window < 4'd4)
            window_used = 4'd4;
        else if (window > 4'd11)
            window_used = 4'd11;
        else
            window_used = window;

    assign relock_shift = (window_used > 4'd6 && !relock_missed) ? 4'd4 : 4'd3;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            length_full <= 4'd4;
            length_fine <= 4'd4;
            expected_full <= 12'd4;
            expected_fine <= 12'd4;
            length_relock <= 4'd3;
            expected_relock <= 12'd2;
            relock_low <= 13'd1;
            relock_high <= 13'd3;
            old_low <= 13'd0;
            old_high <= 13'd2;
            full_low <= 13'd3;
            full_high <= 13'd5;
        end else begin
            length_full <= window_used - 4'(mode);
            length_fine <= window_used;
            expected_full <= 12'd1 << (window_used - 4'd2);
            expected_fine <= 12'd1 << (window_used - 4'd2 + 4'(mode));
            length_relock <= window_used - 4'(mode) - relock_shift + 4'd2;
            expected_relock <= 12'd1 << (window_used - relock_shift);
            relock_low <= (13'd1 << (window_used - relock_shift)) - 13'd1;
            relock_high <= (13'd1 << (window_used - relock_shift)) + 13'd1;
            old_low <= (13'd1 << (window_used - (mode ? relock_shift + 4'd1 : relock_shift - 4'd1))) - 13'd1;
            old_high <= (13'd1 << (window_used - (mode ? relock_shift + 4'd1 : relock_shift - 4'd1))) + 13'd1;
            full_low <= (13'd1 << (window_used - 4'd2)) - 13'd1;
            full_high <= (13'd1 << (window_used - 4'd2)) + 13'd1;
        end

    assign fine_window = (state_q == FINE_COUNT) || (state_q == VERIFY);
    assign count_length = (state_q == RELOCK) ? length_relock : fine_window ? length_fine : length_full;
    assign expected = (state_q == RELOCK) ? expected_relock : expected_full;
    assign target = fine_window ? expected_fine : expected_full;

    // Phase drift per cycle, unwrapped modulo eight sectors
    logic signed [2:0] sector_step;
    assign sector_step = 3'(sector - sector_previous);

    // Distance of a count from its target
    function automatic logic [12:0] distance(input logic [11:0] value, input logic [11:0] target);
        return (value >= target) ? 13'(value - target) : 13'(target - value);
    endfunction

    // Search decisions
    // The comparisons of a count with its target are registered with the count, so a decision reads
    // only flops. The coarse search keeps the distance of each count rather than the count.
    logic        keep;
    logic [4:0]  result;
    logic        valid;
    logic [12:0] rejected;
    logic        lower;
    logic [5:0]  fine_kept;
    logic [5:0]  drift_start;
    logic        slow;
    logic [1:0]  sign;
    logic        flipped;
    logic [2:0]  next_step;
    logic [4:0]  width_kept;
    logic [9:0]  trial_size;
    logic [9:0]  neighbour_size;
    logic        take_neighbour;
    logic [4:0]  nearest_code;
    logic signed [9:0] nearest_sum;
    logic        railed;
    logic        rail_slow;
    logic        band_fail;
    logic [4:0]  band_next;
    logic        hold;
    logic        band_held;
    logic [4:0]  band_before;
    logic [4:0]  band_after;
    logic        band_moved;
    logic        full_near;
    logic [7:0]  drift_size;
    logic [8:0]  drift_scaled;
    logic [6:0]  relock_halves;
    logic        relock_agrees;
    logic [6:0]  relock_next;
    logic [5:0]  held_code;

    // The target lies between the last code kept and the next segment's probe, so the drift search
    // starts halfway, on the next multiple of eight.
    assign drift_start = (fine_kept >= 6'd56) ? 6'd63 : (fine_kept & 6'b111_000) + 6'd8;

    always_comb begin
        keep = at_or_above;
        result = keep ? band_cal : band_result;
        valid = kept_valid || keep;
        rejected = keep ? error_rejected : error_measured;
        lower = (keep ? error_measured : error_kept) <= rejected;

        fine_kept = at_or_below ? fine_search : fine_search & ~(6'd1 << (bit_index + 3'd3));

        slow = drift > 0;
        sign = slow ? 2'b01 : 2'b11;
        flipped = (last_sign != 2'b00) && (sign != last_sign);
        next_step = flipped ? fine_step >> 1 : fine_step;

        width_kept = (residue_sum > 10'sd0) ? width_cal & ~(5'd1 << bit_index) : width_cal;

        // Nearest code
        // A tie keeps the lower code, which is the one the successive approximation found.
        trial_size = (trial_sum < 10'sd0) ? 10'(-trial_sum) : 10'(trial_sum);
        neighbour_size = (residue_sum < 10'sd0) ? 10'(-residue_sum) : 10'(residue_sum);
        take_neighbour = (trial_sum > 10'sd0) ? neighbour_size <= trial_size : neighbour_size < trial_size;

        // Trim out of reach
        nearest_code = trim_nearest ? (take_neighbour ? width_cal : trial_code) : width_cal;
        nearest_sum = (trim_nearest && !take_neighbour) ? trial_sum : residue_sum;
        railed = (nearest_code == 5'd0 && nearest_sum > 10'sd0) || (nearest_code == 5'd31 && nearest_sum < 10'sd0);

        // Band retry
        // An overridden band can't be stepped, so its retry repeats the fine searches on it.
        rail_slow = (state_q == VERIFY) ? !at_or_above : slow;
        band_fail = band_retry || (!band_override && ((rail_slow && coarse == 5'd0)
                                                      || (!rail_slow && coarse == 5'd31)));
        band_next = band_override ? band_cal : rail_slow ? coarse - 5'd1 : coarse + 5'd1;

        // Band register writes
        // Once the band search is over, a write that changes the band in use runs the fine searches
        // again on the new band, and one that leaves it alone changes nothing.
        band_held = (state_q == FINE_COUNT) || (state_q == DRIFT) || (state_q == VERIFY)
                    || (state_q == INJECT) || (state_q == SELECT) || (state_q == TRIM) || (state_q == GAIN)
                    || (state_q == TRACK) || (state_q == RELOCK) || (state_q == RELOCK_DRIFT);
        band_before = band_override_previous ? band_register_previous : band_cal;
        band_after = band_override ? band_register : band_cal;
        band_moved = band_held && !preset && (band_after != band_before);

        hold = !start && !band_moved && ((relock && (state_q == TRACK || relocking))
                                         || (!relock && loss && inj_en && !loss_retune));

        full_near = ({1'b0, count} == full_low) || (count == expected_full) || ({1'b0, count} == full_high);

        // Relock step toward zero drift
        // We step from the code that was measured, in half codes, and take one code for every 32/3 of
        // drift in x16 (16/3 in x8). That is about what one code moves at the slow corner, where the
        // fine step is largest. At the other corners a step falls short and the next one takes the
        // rest. A count one off its target puts the ring on that side of it, so a drift whose sign
        // disagrees with that count's has wrapped, and it goes to the drift search instead.
        drift_size = slow ? 8'(drift) : 8'(-drift);
        drift_scaled = 9'(drift_size) + 9'(drift_size >> 1) + (mode ? 9'd4 : 9'd2);
        relock_halves = mode ? 7'(drift_scaled >> 3) : 7'(drift_scaled >> 2);
        relock_agrees = !(relock_slow && !slow) && !(relock_fast && slow);
        if (slow)
            relock_next = (held_half_steps > 7'd126 - relock_halves) ? 7'd126 : held_half_steps + relock_halves;
        else
            relock_next = (held_half_steps < relock_halves) ? 7'd0 : held_half_steps - relock_halves;
        held_code = 6'((8'(held_half_steps) + 8'd1) >> 1);
    end

    // Loop gain from the fine-code step
    // The settled change of the residue across the step carries the fine gain, beta and the vernier
    // step together. In x16 the residue per code doubles for the same ring, so the step is halved
    // there and needs no rescaling. We take three quarters of the sum, so that its octave and the bit
    // below set the gains: the octave moves both gain shifts, and a sum in the lower half of its
    // octave also raises both mantissas by half. The normalised sum then stays within 0.75 to 1.125
    // of 2^GAIN_OCTAVE. The difference is registered, so the gains follow a cycle after the
    // measurement.
    logic signed [10:0] gain_measured;
    logic [3:0]  gain_top;
    logic        gain_next_bit;
    logic signed [4:0] gain_offset;

    always_comb begin
        gain_measured = gain_difference - (gain_difference >>> 2);
        gain_top = '0;
        for (int i = 0; i < 10; i++)
            if (gain_measured[i])
                gain_top = 4'(i);
        gain_next_bit = (gain_top == 4'd0) ? 1'b0 : gain_measured[gain_top - 4'd1];
        gain_offset = 5'(gain_top) - 5'(GAIN_OCTAVE) + 5'sd1;
    end

    // Gain step codes
    // The held code can sit up to a whole code off zero drift, which in x16 at the slow corner is
    // three quarters of the lock range, so the step away from zero drift can leave the lock range
    // while the one toward it can't. On a rail there is no code beyond the held one, and the step
    // goes inward from it alone. The residue is summed with the sign of the step toward zero drift,
    // so the away sum less the toward sum is the lower code's less the higher code's either way.
    logic       gain_higher;
    logic [5:0] gain_fine;
    logic       gain_fine_half;
    logic signed [5:0] gain_residue;
    logic       gain_clean;

    assign gain_higher = (gain_phase == 2'd2) ? gain_up : !gain_up;
    assign {gain_fine, gain_fine_half} = gain_higher ? {fine_search, 1'b0} + (mode ? 7'd1 : 7'd2)
                                                     : {fine_search, 1'b0} - (mode ? 7'd1 : 7'd2);
    assign gain_residue = gain_up ? residue : -residue;
    assign gain_clean = in_window && residue != 6'sd16 && residue != -6'sd16;

    // Band search from its first trial
    task automatic start_search();
        state_q <= COARSE;
        bit_index <= 3'd4;
        band_result <= '0;
        band_cal <= 5'b10000;
        kept_valid <= 1'b0;
        fine_search <= 6'd32;
        relock_missed <= 1'b0;
    endtask

    // A band that failed: the next band once, then the whole sequence once more, then give up
    task automatic band_failed();
        if (band_fail && sequence_retried)
            state_q <= FAIL;
        else if (band_fail) begin
            sequence_retried <= 1'b1;
            band_retry <= 1'b0;
            relocking <= 1'b0;
            start_search();
        end else begin
            band_retry <= 1'b1;
            band_cal <= band_next;
            state_q <= FINE_COUNT;
            bit_index <= 3'd2;
            fine_search <= 6'b100_100;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state_q <= IDLE;
            step <= SETTLE;
            timer <= '0;
            band_cal <= 5'd16;
            band_result <= '0;
            bit_index <= '0;
            kept_valid <= 1'b0;
            error_kept <= '0;
            error_rejected <= '0;
            error_measured <= '0;
            at_or_above <= 1'b0;
            at_or_below <= 1'b0;
            relock_near <= 1'b0;
            relock_slow <= 1'b0;
            relock_fast <= 1'b0;
            fine_search <= 6'd32;
            fine_step <= 3'd4;
            last_sign <= 2'b00;
            measurements <= '0;
            band_retry <= 1'b0;
            sel_cal <= 3'd4;
            width_cal <= 5'd16;
            trim_nearest <= 1'b0;
            trim_retried <= 1'b0;
            trial_code <= '0;
            trial_sum <= '0;
            select_tries <= '0;
            relock_tries <= '0;
            relock_steps <= '0;
            relock_half <= 1'b0;
            relocking <= 1'b0;
            confirming <= 1'b0;
            confirm_done <= 1'b0;
            confirm_near <= 1'b0;
            relock_missed <= 1'b0;
            mode_locked <= 1'b0;
            relock_old <= 1'b0;
            sequence_retried <= 1'b0;
            band_override_previous <= 1'b0;
            band_register_previous <= '0;
            drift <= '0;
            residue_sum <= '0;
            sector_previous <= '0;
            gain_phase <= '0;
            gain_up <= 1'b0;
            gain_rail <= 1'b0;
            gain_spoiled <= 1'b0;
            gain_away_spoiled <= 1'b0;
            gain_repeats <= '0;
            gain_fallback <= 1'b0;
            away_sum <= '0;
            gain_difference <= '0;
            gain_update <= 1'b0;
            gain_adjust <= '0;
            gain_half <= 1'b0;
            frequency_checked <= 1'b0;
            enable_previous <= 1'b0;
            count_start <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            lol <= 1'b0;
        end else begin
            count_start <= 1'b0;
            sector_previous <= sector;
            enable_previous <= enable;
            band_override_previous <= band_override;
            band_register_previous <= band_register;
            gain_update <= 1'b0;
            if (state_q != GAIN) begin
                gain_repeats <= '0;
                gain_rail <= (fine_search == 6'd0) || (fine_search == 6'd63);
                gain_up <= (fine_search == 6'd0) || (fine_search != 6'd63 && slow);
            end
            if (gain_update) begin
                // A step that did not lower the residue leaves the register gains as they are
                if (gain_measured <= 11'sd0) begin
                    gain_adjust <= '0;
                    gain_half <= 1'b0;
                    gain_fallback <= 1'b1;
                end else begin
                    gain_adjust <= 4'(gain_offset);
                    gain_half <= !gain_next_bit;
                end
            end

            if (!enable) begin
                state_q <= IDLE;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                lol <= 1'b0;
                sequence_retried <= 1'b0;
            end else if (start || relock || !enable_previous || (loss && inj_en) || band_moved) begin
                // Restart paths
                // A changed reference breaks lock before the mode write if it comes first, so a loss
                // of lock holds the codes like a relock and the write then continues that relock.
                // Every loss spends a relock try, and only a relock write clears them before a lock
                // is confirmed, so a ring that keeps locking on a wrong multiple ends in the searches.
                if (start)
                    lol <= 1'b0;
                else if (loss && inj_en)
                    lol <= 1'b1;
                if (start || !enable_previous)
                    sequence_retried <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
                band_retry <= 1'b0;
                relocking <= 1'b0;
                confirming <= 1'b0;
                confirm_done <= 1'b0;
                frequency_checked <= 1'b0;
                if (relock || !hold)
                    relock_missed <= 1'b0;
                step <= SETTLE;
                timer <= '0;

                if (!hold || (!relock && relock_tries == RELOCK_LAST)) begin
                    gain_adjust <= '0;
                    gain_half <= 1'b0;
                    gain_fallback <= 1'b0;
                end

                if (hold && (relock || relock_tries != RELOCK_LAST)) begin
                    state_q <= RELOCK;
                    relock_tries <= relock ? 7'd0 : relock_tries + 7'd1;
                    relock_steps <= '0;
                    relocking <= 1'b1;
                end else if (state_q == IDLE || state_q == BIAS)
                    state_q <= BIAS;
                else if (preset)
                    state_q <= PRESET;
                else if (band_moved && !start) begin
                    state_q <= FINE_COUNT;
                    bit_index <= 3'd2;
                    fine_search <= 6'b100_100;
                end else begin
                    relock_tries <= '0;
                    start_search();
                end
            end else begin
                // Relock confirmation
                // The whole window starts with the relock count that matched and runs through the drift
                // check and injection, so its verdict is kept for tracking to act on.
                if (confirming && count_done && !count_start) begin
                    confirming <= 1'b0;
                    confirm_done <= 1'b1;
                    confirm_near <= full_near;
                end

                case (state_q)
                    IDLE: state_q <= BIAS;

                    BIAS:
                        if (timer >= BIAS_LAST) begin
                            timer <= '0;
                            step <= SETTLE;
                            if (preset)
                                state_q <= PRESET;
                            else begin
                                start_search();
                            end
                        end else
                            timer <= timer + 8'd1;

                    // Count measurements
                    COARSE, NEIGHBOUR, FINE_COUNT, RELOCK, VERIFY:
                        case (step)
                            SETTLE:
                                if (timer == SETTLE_LAST) begin
                                    timer <= '0;
                                    step <= MEASURE;
                                    count_start <= 1'b1;
                                end else
                                    timer <= timer + 8'd1;

                            MEASURE:
                                if (count_done && !count_start) begin
                                    at_or_above <= count >= target;
                                    at_or_below <= count <= target;
                                    error_measured <= distance(count, target);
                                    relock_near <= ({1'b0, count} == relock_low) || (count == expected_relock)
                                                   || ({1'b0, count} == relock_high);
                                    relock_slow <= count < expected_relock;
                                    relock_fast <= count > expected_relock;
                                    relock_old <= (mode != mode_locked)
                                                  && ({1'b0, count} >= old_low) && ({1'b0, count} <= old_high);
                                    step <= DECIDE;
                                end

                            DECIDE: begin
                                step <= SETTLE;
                                case (state_q)
                                    // Highest (slowest) band still at or above the target
                                    COARSE: begin
                                        band_result <= result;
                                        kept_valid <= valid;
                                        if (keep)
                                            error_kept <= error_measured;
                                        else
                                            error_rejected <= error_measured;

                                        if (bit_index != 3'd0) begin
                                            bit_index <= bit_index - 3'd1;
                                            band_cal <= result | (5'd1 << (bit_index - 3'd1));
                                        end else if (!valid || result == 5'd31) begin
                                            band_cal <= result;
                                            state_q <= FINE_COUNT;
                                            bit_index <= 3'd2;
                                            fine_search <= 6'b100_100;
                                        end else if (!result[0]) begin
                                            // The last trial was the next band, so its count is known
                                            band_cal <= lower ? result : result + 5'd1;
                                            state_q <= FINE_COUNT;
                                            bit_index <= 3'd2;
                                            fine_search <= 6'b100_100;
                                        end else begin
                                            band_cal <= result + 5'd1;
                                            state_q <= NEIGHBOUR;
                                        end
                                    end

                                    // Keep the band whose count lies nearer the target at mid fine code
                                    NEIGHBOUR: begin
                                        if (error_kept <= error_measured)
                                            band_cal <= band_result;
                                        state_q <= FINE_COUNT;
                                        bit_index <= 3'd2;
                                        fine_search <= 6'b100_100;
                                    end

                                    // Top three fine bits, highest code still at or below target
                                    FINE_COUNT: begin
                                        if (bit_index != 3'd0) begin
                                            bit_index <= bit_index - 3'd1;
                                            fine_search <= fine_kept | (6'd1 << (bit_index + 3'd2));
                                        end else begin
                                            fine_search <= drift_start;
                                            state_q <= DRIFT;
                                            fine_step <= 3'd4;
                                            last_sign <= 2'b00;
                                            measurements <= '0;
                                        end
                                    end

                                    // A drift search can settle on an alias at another multiple, so the
                                    // count must agree before injection comes on. The width then goes to
                                    // its middle code, so the select centres the trim's range and the
                                    // trim's first trial needs no settling. A relock skips the select
                                    // and the trim, so it keeps the width it had.
                                    VERIFY:
                                        if (error_measured <= 13'd1) begin
                                            state_q <= INJECT;
                                            frequency_checked <= 1'b1;
                                            if (!relocking)
                                                width_cal <= 5'b10000;
                                        end else
                                            band_failed();

                                    // A count at the old mode's multiple means that the reference has
                                    // not changed yet, so it spends no try. The codes are held, so a
                                    // count that missed takes the next window, already running, and a
                                    // match starts the whole-window count and the drift measurement at
                                    // once.
                                    RELOCK: begin
                                        if (relock_near) begin
                                            state_q <= RELOCK_DRIFT;
                                            step <= MEASURE;
                                            drift <= '0;
                                            count_start <= 1'b1;
                                            confirming <= 1'b1;
                                        end else if (!relock_old && relock_tries == RELOCK_LAST) begin
                                            relocking <= 1'b0;
                                            relock_tries <= '0;
                                            start_search();
                                        end else begin
                                            step <= MEASURE;
                                            if (!relock_old)
                                                relock_tries <= relock_tries + 7'd1;
                                        end
                                    end

                                    default: ;
                                endcase
                            end

                            default: step <= SETTLE;
                        endcase

                    // Fine search on the drift of the sampled phase
                    // The step starts at four codes and halves at each change of sign, so an
                    // overshoot never takes the drift past half a period a cycle, where it aliases.
                    DRIFT, RELOCK_DRIFT:
                        case (step)
                            SETTLE:
                                if (timer == SETTLE_LAST) begin
                                    timer <= '0;
                                    step <= MEASURE;
                                    drift <= '0;
                                end else
                                    timer <= timer + 8'd1;

                            MEASURE: begin
                                drift <= drift + 9'(sector_step);
                                if (timer == DRIFT_LAST) begin
                                    timer <= '0;
                                    step <= DECIDE;
                                end else
                                    timer <= timer + 8'd1;
                            end

                            DECIDE: begin
                                step <= SETTLE;

                                // The relock check passes up to T/32 of drift a reference period, well
                                // inside the lock range. Tracking leaves the held code off zero drift
                                // whenever the lock point is off phase 0, by up to three codes at the
                                // slow corner, and the drift of that offset doubles in x16. A drift of
                                // up to T/4 a period is therefore stepped out from the held code in
                                // proportion, up to three times, before the drift search.
                                if (state_q == RELOCK_DRIFT) begin
                                    if (drift >= -9'sd8 && drift <= 9'sd8)
                                        state_q <= INJECT;
                                    else if (relock_steps != RELOCK_STEPS
                                             && drift >= -9'sd64 && drift <= 9'sd64 && relock_agrees
                                             && !(slow && held_half_steps == 7'd126)
                                             && !(!slow && held_half_steps == 7'd0)) begin
                                        relock_steps <= relock_steps + 2'd1;
                                        {fine_search, relock_half} <= relock_next;
                                    end else begin
                                        // The search moves the ring, so the whole window starts again
                                        // with tracking, after VERIFY's own count
                                        state_q <= DRIFT;
                                        confirming <= 1'b0;
                                        confirm_done <= 1'b0;
                                        fine_search <= held_code;
                                        fine_step <= 3'd4;
                                        last_sign <= 2'b00;
                                        measurements <= '0;
                                    end
                                end else begin
                                    if (drift == 0 || (flipped && fine_step == 3'd1)
                                        || measurements == DRIFT_MEASUREMENTS - 5'd1) begin
                                        state_q <= VERIFY;
                                        step <= SETTLE;
                                    end else if ((slow && fine_search == 6'd63) || (!slow && fine_search == 6'd0)) begin
                                        // Fine range exhausted: step the band once, then the whole
                                        // sequence once more, then give up
                                        band_failed();
                                    end else begin
                                        measurements <= measurements + 5'd1;
                                        fine_step <= next_step;
                                        last_sign <= sign;
                                        if (slow)
                                            fine_search <= (fine_search > 6'd63 - 6'(next_step))
                                                           ? 6'd63 : fine_search + 6'(next_step);
                                        else
                                            fine_search <= (fine_search < 6'(next_step))
                                                           ? 6'd0 : fine_search - 6'(next_step);
                                    end
                                end
                            end

                            default: step <= SETTLE;
                        endcase

                    INJECT:
                        if (timer == INJECT_LAST) begin
                            timer <= '0;
                            step <= SETTLE;
                            select_tries <= '0;
                            trim_retried <= 1'b0;
                            gain_phase <= '0;
                            if (relocking) begin
                                state_q <= TRACK;
                                cal_done <= 1'b1;
                                relocking <= 1'b0;
                                if (!confirming && !confirm_done) begin
                                    count_start <= 1'b1;
                                    confirming <= 1'b1;
                                end
                            end else if (pulse_override)
                                state_q <= GAIN;
                            else
                                state_q <= SELECT;
                        end else
                            timer <= timer + 8'd1;

                    // Move the select by the sampled sector, one T/8 a step
                    SELECT:
                        if (timer == INJECT_LAST) begin
                            timer <= '0;
                            if (in_window || select_tries == 2'd2) begin
                                state_q <= TRIM;
                                step <= MEASURE;
                                residue_sum <= '0;
                                bit_index <= 3'd4;
                                trim_nearest <= 1'b0;
                            end else begin
                                sel_cal <= sel_cal + 3'(sector);
                                select_tries <= select_tries + 2'd1;
                            end
                        end else
                            timer <= timer + 8'd1;

                    // Width search on the residue with the fine code held
                    // A higher code moves the lock point later, so a late phase 0 clears the trial
                    // bit. The pulse bench's trim curve must keep that sign. The last trial has
                    // measured one of the two codes around the zero, so only the other one is
                    // measured again, and we keep the code whose residue lies nearer zero. The select
                    // leaves phase 0 anywhere within T/8 of the zero, which at 400 MHz lies beyond
                    // the reach of the trim from mid code, so a trim that ends on an end code with
                    // phase 0 still off that way steps the select once and runs again. Every later
                    // trial settles for 24 pulses, which leaves under 0.7^24 of its step at beta 0.3.
                    TRIM:
                        case (step)
                            SETTLE:
                                if (timer == TRIM_SETTLE_LAST) begin
                                    timer <= '0;
                                    step <= MEASURE;
                                    residue_sum <= '0;
                                end else
                                    timer <= timer + 8'd1;

                            MEASURE: begin
                                residue_sum <= residue_sum + 10'(residue);
                                if (timer == AVERAGE_LAST) begin
                                    timer <= '0;
                                    step <= DECIDE;
                                end else
                                    timer <= timer + 8'd1;
                            end

                            DECIDE: begin
                                step <= SETTLE;
                                if (!trim_nearest && bit_index != 3'd0) begin
                                    bit_index <= bit_index - 3'd1;
                                    width_cal <= width_kept | (5'd1 << (bit_index - 3'd1));
                                end else if (!trim_nearest && !(residue_sum <= 10'sd0 && width_cal == 5'd31)) begin
                                    trim_nearest <= 1'b1;
                                    trial_code <= width_cal;
                                    trial_sum <= residue_sum;
                                    width_cal <= (residue_sum > 10'sd0) ? width_kept : width_cal + 5'd1;
                                end else if (railed && !trim_retried) begin
                                    // Off the end of the trim: one T/8 step of the select, and the trim again
                                    state_q <= SELECT;
                                    timer <= '0;
                                    select_tries <= 2'd2;
                                    trim_retried <= 1'b1;
                                    width_cal <= 5'b10000;
                                    sel_cal <= (nearest_code == 5'd0) ? sel_cal + 3'd1 : sel_cal - 3'd1;
                                end else begin
                                    width_cal <= nearest_code;
                                    state_q <= GAIN;
                                    gain_phase <= '0;
                                end
                            end

                            default: step <= SETTLE;
                        endcase

                    // Loop gain with injection on
                    // The residue is summed over 16 cycles one step away from zero drift, at the held
                    // code and one step toward zero drift, and the held code is then loaded again for
                    // tracking, so no move is larger than the step. A sum that saw a cycle outside the
                    // window or at a vernier end is spoiled. Away from zero drift another try would
                    // only slip again, so the gain is then taken from the other two sums, with their
                    // difference doubled. Those two are taken again when spoiled, at most three times
                    // in all, and then the register gains are kept and flagged.
                    GAIN:
                        case (step)
                            SETTLE: begin
                                if (gain_phase == 2'd0)
                                    gain_fallback <= 1'b0;
                                if (gain_phase == 2'd3 && timer == SETTLE_LAST) begin
                                    timer <= '0;
                                    state_q <= TRACK;
                                    count_start <= 1'b1;
                                    cal_done <= 1'b1;
                                    mode_locked <= mode;
                                    relock_tries <= '0;
                                    sequence_retried <= 1'b0;
                                end else if (gain_phase == 2'd0 && gain_rail) begin
                                    timer <= '0;
                                    gain_away_spoiled <= 1'b1;
                                    gain_phase <= 2'd1;
                                end else if (gain_phase != 2'd3 && timer == GAIN_SETTLE_LAST) begin
                                    timer <= '0;
                                    step <= MEASURE;
                                    residue_sum <= '0;
                                end else
                                    timer <= timer + 8'd1;

                                // A code beyond the lock range slips once every few tens of cycles, which
                                // can fall between the 16 cycles of a sum, so the watch also covers the
                                // last 16 cycles of settling.
                                if (timer == GAIN_WATCH_FIRST)
                                    gain_spoiled <= 1'b0;
                                else if (timer > GAIN_WATCH_FIRST && !gain_clean)
                                    gain_spoiled <= 1'b1;
                            end

                            MEASURE: begin
                                residue_sum <= residue_sum + 10'(gain_residue);
                                if (!gain_clean)
                                    gain_spoiled <= 1'b1;
                                if (timer == GAIN_SUM_LAST) begin
                                    timer <= '0;
                                    step <= DECIDE;
                                end else
                                    timer <= timer + 8'd1;
                            end

                            DECIDE: begin
                                step <= SETTLE;
                                if (gain_phase == 2'd0) begin
                                    away_sum <= residue_sum;
                                    gain_away_spoiled <= gain_spoiled;
                                    gain_phase <= 2'd1;
                                end else if (gain_spoiled && gain_repeats != GAIN_REPEATS)
                                    gain_repeats <= gain_repeats + 2'd1;
                                else if (gain_spoiled) begin
                                    gain_adjust <= '0;
                                    gain_half <= 1'b0;
                                    gain_fallback <= 1'b1;
                                    gain_phase <= 2'd3;
                                end else if (gain_phase == 2'd1) begin
                                    if (gain_away_spoiled)
                                        away_sum <= residue_sum;
                                    gain_phase <= 2'd2;
                                end else begin
                                    gain_difference <= (11'(away_sum) - 11'(residue_sum)) <<< gain_away_spoiled;
                                    gain_update <= 1'b1;
                                    gain_phase <= 2'd3;
                                end
                            end

                            default: step <= SETTLE;
                        endcase

                    PRESET: begin
                        state_q <= TRACK;
                        count_start <= 1'b1;
                        cal_done <= 1'b1;
                        mode_locked <= mode;
                    end

                    // Relock verdict
                    // The relock's count passes a ring near 15 or 17 times the reference in x16, so
                    // lock after a relock waits for the whole window, which must lie within one of its
                    // target. A miss spends a try and holds the codes again.
                    TRACK:
                        if (confirm_done) begin
                            confirm_done <= 1'b0;
                            if (confirm_near) begin
                                relock_missed <= 1'b0;
                                frequency_checked <= 1'b1;
                                mode_locked <= mode;
                                relock_tries <= '0;
                            end else if (relock_tries == RELOCK_LAST) begin
                                cal_done <= 1'b0;
                                relock_tries <= '0;
                                start_search();
                                gain_adjust <= '0;
                                gain_half <= 1'b0;
                            end else begin
                                cal_done <= 1'b0;
                                frequency_checked <= 1'b0;
                                relock_missed <= 1'b1;
                                state_q <= RELOCK;
                                relocking <= 1'b1;
                                relock_tries <= relock_tries + 7'd1;
                                relock_steps <= '0;
                                step <= SETTLE;
                                timer <= '0;
                            end
                        end

                    FAIL: cal_fail <= 1'b1;

                    default: state_q <= IDLE;
                endcase
            end
        end

    // Outputs
    always_comb begin
        state = state_q;
        // The band search drives its own trials, so it runs and finds the calibrated band even while
        // the override holds the band everywhere else.
        coarse = (band_override && state_q != COARSE && state_q != NEIGHBOUR) ? band_register : band_cal;
        sel = pulse_override ? sel_register : sel_cal;
        width = pulse_override ? width_register : width_cal;

        // A load held on would also hold the sigma-delta modulator, so the gain step loads for a few
        // cycles and then lets the filter hold. Its x16 codes lie on half steps, which need no dither.
        load = (state_q == COARSE) || (state_q == NEIGHBOUR) || (state_q == FINE_COUNT)
               || (state_q == DRIFT) || (state_q == PRESET) || (state_q == RELOCK_DRIFT && relock_steps != 2'd0)
               || (state_q == GAIN && step == SETTLE && timer < 8'd4);
        load_code = fine_search;
        load_fraction = 12'd0;
        if (state_q == RELOCK_DRIFT && relock_half)
            load_fraction = 12'h800;
        else if (state_q == PRESET) begin
            load_code = preset_fine;
            load_fraction = {preset_fraction, 4'b0000};
        end else if (state_q == GAIN && ((gain_phase == 2'd0 && !gain_rail) || gain_phase == 2'd2)) begin
            load_code = gain_fine;
            load_fraction = gain_fine_half ? 12'h800 : 12'd0;
        end
        run = (state_q == TRACK);
        tracking = (state_q == TRACK);

        // A preset start has its codes from the first edge after reset, so it injects from there on,
        // and a ring that was locked before the reset stays locked while the logic reaches tracking.
        bias_en = (state_q != IDLE);
        pre_en = (state_q != IDLE) && (state_q != FAIL);
        inj_en = (state_q == INJECT) || (state_q == SELECT) || (state_q == TRIM) || (state_q == GAIN)
                 || (state_q == TRACK) || (preset && ((state_q == BIAS) || (state_q == PRESET)));
    end

endmodule
