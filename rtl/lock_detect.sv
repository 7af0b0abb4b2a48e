// Lock and loss-of-lock detection
//
// Lock is declared after 64 consecutive tracking cycles with the sampled phase in the lock window
// and the residue within the threshold, once a count has confirmed the multiple, and it holds until
// a loss of lock. The count is the sequencer's own whole-window check before injection in the full
// sequence, or else a tracking window that matches, as after a relock or in the preset start. Loss of
// lock is a sampled phase outside the window for 16 cycles, the integrator on a rail for 256 cycles,
// or a prescaler count more than one away from the expected value, which also catches a wrong
// multiple that keeps phase 0 aligned. Every loss is masked until the first lock, which must come
// within 4096 cycles of injection on. A rail or a missed first lock also raises retune, since the
// codes themselves are then wrong.
module lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               injecting,
    input  logic               tracking,
    input  logic signed [5:0]  residue,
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
    logic [3:0]  outside_run;
    logic [7:0]  rail_run;
    logic [11:0] timeout;
    logic        armed;
    logic        count_trusted;
    logic        count_matched;

    logic [5:0]  magnitude;
    logic        good;
    logic [12:0] expected_low;
    logic [12:0] expected_high;
    logic        count_near;
    logic        count_bad;

    assign magnitude = (residue < 0) ? 6'(-residue) : 6'(residue);
    assign good = tracking && in_window && (magnitude <= {1'b0, threshold});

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
            outside_run <= '0;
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
            outside_run <= '0;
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
            // The window running when lock comes also covers the pull-in, so we drop its count.
            if (armed) begin
                if (count_done)
                    count_trusted <= 1'b1;

                outside_run <= in_window ? 4'd0 : outside_run + 4'd1;
                rail_run <= rail ? rail_run + 8'd1 : 8'd0;

                if ((!in_window && outside_run == 4'hf) || (rail && rail_run == 8'hff) || count_bad) begin
                    loss <= 1'b1;
                    lock <= 1'b0;
                end
                if (rail && rail_run == 8'hff)
                    retune <= 1'b1;
            end
        end

endmodule
