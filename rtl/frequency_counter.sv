// Prescaler count over a window of reference cycles
//
// A binary counter runs on pre_clk and is carried into the reference domain in Gray code through
// two flops, so a sample taken mid-change is off by at most one count. The carried count is decoded
// to binary into a third register. The window logic takes the difference of the decoded count over
// 2^length reference cycles and repeats the window until start aligns a new one.
module frequency_counter #(
    parameter int WIDTH = 12
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             pre_clk,
    input  logic             pre_rst_n,
    input  logic             start,
    input  logic [3:0]       length,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    // Prescaler domain
    logic [1:0]       pre_reset;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;
    logic [WIDTH-1:0] gray;

    assign binary_next = binary + 1'b1;

    // The prescaler may not be running, so its reset is released by its own clock and a dead
    // prescaler simply reads as a zero count.
    always_ff @(posedge pre_clk or negedge pre_rst_n)
        if (!pre_rst_n)
            pre_reset <= 2'b00;
        else
            pre_reset <= {pre_reset[0], 1'b1};

    always_ff @(posedge pre_clk or negedge pre_reset[1])
        if (!pre_reset[1]) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end

    // Gray code synchroniser
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] decoded;
    logic [WIDTH-1:0] synced;

    always_comb
        for (int i = 0; i < WIDTH; i++)
            decoded[i] = ^(gray_sync >> i);

    // The decode is registered so that the XOR chain and the window subtraction take a cycle each.
    // Both ends of a window come through it, so the count keeps its value.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            synced <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            synced <= decoded;
        end

    // Window
    logic [11:0]      timer;
    logic [WIDTH-1:0] base;
    logic             running;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            base <= '0;
            running <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                timer <= (12'd1 << length) - 12'd1;
                base <= synced;
                running <= 1'b1;
            end else if (running) begin
                if (timer == '0) begin
                    timer <= (12'd1 << length) - 12'd1;
                    base <= synced;
                    count <= synced - base;
                    done <= 1'b1;
                end else
                    timer <= timer - 12'd1;
            end
        end

endmodule
