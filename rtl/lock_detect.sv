// Lock and loss-of-lock detection
//
// Lock is declared after 64 consecutive tracking cycles with the sampled phase in the lock window
// and the residue within the threshold, once a count has confirmed the multiple, and it holds until
// a loss of lock. The count is the sequencer's own whole-window check before injection in the full
// sequence, or else a tracking window that matches, as after a relock or in the preset start. Loss of
// lock is a sampled phase outside the window that outweighs the cycles inside by 16, a slip of phase 0
// by most of a ring cycle, the integrator on a rail for 256 cycles, or a prescaler count more than one
// away from the expected value, which also catches a wrong multiple that keeps phase 0 aligned. Every
// loss is masked until the first lock, which must come within 4096 cycles of injection on. A rail or a
// missed first lock also raises retune, since the codes themselves are then wrong.
module lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               injecting,
    input  logic               tracking,
    input  logic signed [5:0]  residue,
    input  logic signed [3:0]  sector,
    input  logic               in_window,
    input  logic        [4:0]  threshold,
    input  logic               rail,
    input  logic               count_done,
    input  logic        [11:0] count,
    input  logic        [11:0] expected,
    input  logic               frequency_checked,
    output logic               lock,
    output logic               loss,
    output logic               retune
);

    logic [5:0]  good_run;
    logic [3:0]  outside_count;
    logic signed [4:0] slip;
    logic signed [3:0] sector_previous;
    logic [7:0]  rail_run;
    logic [11:0] timeout;
    logic        armed;
    logic        count_trusted;
    logic        count_matched;

    logic [5:0]  magnitude;
    logic [4:0]  threshold_used;
    logic        good;
    logic [12:0] expected_low;
    logic [12:0] expected_high;
    logic        count_near;
    logic        count_bad;
    logic signed [2:0] sector_step;
    logic signed [4:0] slip_next;
    logic        slipped;

    // The settled residue dithers by one step, so a threshold of 0 would never see a quiet run
    assign threshold_used = (threshold == 5'd0) ? 5'd1 : threshold;
    assign magnitude = (residue < 0) ? 6'(-residue) : 6'(residue);
    assign good = tracking && in_window && (magnitude <= {1'b0, threshold_used});

    // Slip
    // The sector steps are summed into the phase of phase 0 since lock, in eighths of a ring cycle,
    // which unwraps it as long as it moves less than half a cycle a reference period. A quick slip
    // spends too few cycles outside the window to reach the outside count, so a phase that has moved
    // six eighths either way is a loss by itself. A phase step of half a cycle that the pulses pull
    // back the short way sums to zero again.
    assign sector_step = 3'(sector - sector_previous);
    assign slip_next = slip + 5'(sector_step);
    assign slipped = (slip_next > 5'sd5) || (slip_next < -5'sd5);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sector_previous <= '0;
        else
            sector_previous <= sector;

    // Count check
    // The expected count changes only between tracking runs, so we register its two neighbours and
    // judge a count by three equality tests instead of a subtraction.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            expected_low <= '0;
            expected_high <= '0;
        end else begin
            expected_low <= {1'b0, expected} - 13'd1;
            expected_high <= {1'b0, expected} + 13'd1;
        end

    assign count_near = ({1'b0, count} == expected_low) || (count == expected) || ({1'b0, count} == expected_high);
    assign count_bad = count_done && count_trusted && !count_near;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            good_run <= '0;
            outside_count <= '0;
            slip <= '0;
            rail_run <= '0;
            timeout <= '0;
            armed <= 1'b0;
            count_trusted <= 1'b0;
            count_matched <= 1'b0;
            lock <= 1'b0;
            loss <= 1'b0;
            retune <= 1'b0;
        end else if (!injecting || loss) begin
            good_run <= '0;
            outside_count <= '0;
            slip <= '0;
            rail_run <= '0;
            timeout <= '0;
            armed <= 1'b0;
            count_trusted <= 1'b0;
            count_matched <= 1'b0;
            lock <= 1'b0;
            loss <= 1'b0;
            retune <= 1'b0;
        end else begin
            loss <= 1'b0;
            retune <= 1'b0;

            // Lock count
            if (count_done && count_near)
                count_matched <= 1'b1;

            if (!good)
                good_run <= '0;
            else if (good_run != 6'd63)
                good_run <= good_run + 6'd1;
            else if (frequency_checked || count_matched) begin
                lock <= 1'b1;
                armed <= 1'b1;
            end

            // First lock time-out
            if (!armed) begin
                timeout <= timeout + 12'd1;
                if (timeout == 12'hfff) begin
                    loss <= 1'b1;
                    retune <= 1'b1;
                end
            end

            // Loss of lock once armed
            // The window running when lock comes also covers the pull-in, so we drop its count. The
            // outside count leaks down inside the window rather than clearing, because a ring that
            // slips a cycle every few periods passes through the window on every slip.
            if (armed) begin
                if (count_done)
                    count_trusted <= 1'b1;

                if (!in_window)
                    outside_count <= outside_count + 4'd1;
                else if (outside_count != 4'd0)
                    outside_count <= outside_count - 4'd1;
                slip <= slip_next;
                rail_run <= rail ? rail_run + 8'd1 : 8'd0;

                if ((!in_window && outside_count == 4'hf) || slipped || (rail && rail_run == 8'hff) || count_bad) begin
                    loss <= 1'b1;
                    lock <= 1'b0;
                end
                if (rail && rail_run == 8'hff)
                    retune <= 1'b1;
            end
        end

endmodule
