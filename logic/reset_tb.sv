// Sumskew decoder reset testbench

`timescale 1ps / 1fs

module reset_tb;

    localparam real PERIOD  = 10000.0;
    localparam real SAMPLE  = 3000.0;
    localparam real RELEASE = 1000.0;
    localparam int  HELD    = 3;
    localparam int  AFTER   = 8;
    localparam int  LINES   = 69;

    real        vdd = 1.8;
    real        ibias = 20.0e-6;
    logic       clock = 1'b0;
    logic [7:0] code = 'x;
    logic       range = 'x;
    logic       rst_n;
    wire        out;
    logic [LINES-1:0] unknown = '0;

    sumskew dut (.vdd, .vss(0.0), .\ref (clock), .code, .range, .rst_n, .ibias, .out);

    always #(PERIOD / 2) clock = ~clock;

    // Stop a bench that hangs
    initial begin
        #(PERIOD * (HELD + AFTER + 10));
        $fatal(1, "reset_tb: still running after %0d periods", HELD + AFTER + 10);
    end

    // Mark every line that is x or z
    task automatic mark(input string name, input logic [15:0] value, input int width, input int first);
        for (int k = 0; k < width; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1) begin
                if (!unknown[first + k])
                    $display("reset_tb: %0s[%0d] is %b at %.3f ns", name, k, value[k], $realtime / 1000.0);
                unknown[first + k] = 1'b1;
            end
    endtask

    task automatic sample();
        mark("sel_a", 16'(dut.sel_a), 9, 0);
        mark("sel_a_n", 16'(dut.sel_a_n), 9, 9);
        mark("sel_b", 16'(dut.sel_b), 8, 18);
        mark("sel_b_n", 16'(dut.sel_b_n), 8, 26);
        mark("wide", 16'(dut.wide), 1, 34);
        mark("wide_n", 16'(dut.wide_n), 1, 35);
        mark("pair_a", dut.pair_a, 16, 36);
        mark("pair_a_n", dut.pair_a_n, 16, 52);
        mark("out", 16'(out), 1, 68);
    endtask

    // Sample 3 ns after the reset and after every reference edge
    // Assert the reset in an initial block, not in the declaration, because only the x to 0
    // change is an edge that the decoder's asynchronous reset sees.
    initial begin
        int count;
        rst_n = 1'b0;
        #(SAMPLE) sample();
        repeat (2 * HELD) begin
            @(clock) #(SAMPLE) sample();
        end

        // Release the reset while the reference is low, with a known code
        @(negedge clock) #(RELEASE);
        rst_n = 1'b1;
        code  = 8'd53;
        range = 1'b1;
        #(SAMPLE - RELEASE) sample();
        @(posedge clock) #(SAMPLE) sample();

        // Step known codes on every falling edge
        for (int step = 0; step < AFTER; step++) begin
            @(negedge clock);
            code  <= 8'(37 * step + 11);
            range <= 1'(step % 2);
            #(SAMPLE) sample();
            @(posedge clock) #(SAMPLE) sample();
        end

        // Count the lines that were ever unknown
        count = 0;
        for (int k = 0; k < LINES; k++)
            count += unknown[k];
        $display("unknown_after_reset = %0d", count);
        $finish(0);
    end

endmodule
