// Loop filter driven cycle by cycle from a stimulus file, printing the half-step fine code after every edge
`timescale 1ns/1ps

module loop_filter_bench;

    localparam int MAX_CYCLES = 65536;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               run = 1'b0;
    logic               load = 1'b0;
    logic        [5:0]  load_code = '0;
    logic        [11:0] load_fraction = '0;
    logic signed [5:0]  residue = '0;
    logic        [3:0]  kp_mantissa = 4'd8;
    logic        [3:0]  kp_shift = 4'd7;
    logic        [3:0]  ki_mantissa = 4'd8;
    logic        [3:0]  ki_shift = 4'd8;
    logic        [5:0]  fine;
    logic               fine_half;
    logic        [5:0]  code;
    logic        [11:0] fraction;
    logic               rail;

    loop_filter filter (.*);

    always #5 clk = ~clk;

    // One word a cycle: run, load, load code, load fraction, residue, kp and ki (mantissa, shift)
    logic [47:0] stimulus [0:MAX_CYCLES-1];
    string       path;
    int          cycles;

    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "stimulus and cycles are required");
        if (cycles < 1 || cycles > MAX_CYCLES)
            $fatal(1, "cycles out of range");
        $readmemh(path, stimulus, 0, cycles - 1);

        #12 rst_n = 1'b1;
        for (int n = 0; n < cycles; n++) begin
            @(negedge clk);
            {run, load, load_code, load_fraction, residue, kp_mantissa, kp_shift, ki_mantissa, ki_shift}
                = stimulus[n][41:0];
            @(posedge clk);
            #1;
            if (^{fine, fine_half} === 1'bx)
                $fatal(1, "unknown fine code at cycle %0d", n);
            $display("steps %0d %0d", n, {fine, fine_half});
        end
        $display("done %0d", cycles);
        $finish;
    end

endmodule
