// Sumskew decoder and model testbench

`timescale 1ps / 1fs

module decoder_tb;

    localparam real PERIOD    = 10000.0;
    localparam real SAMPLE    = 3000.0;
    localparam real SETTLE    = 0.001;
    localparam real TOLERANCE = 0.01;
    localparam real BIAS      = 20.0e-6;
    localparam int  RANDOM    = 300;
    localparam int  REPORTED  = 40;
    localparam int  CORNERS   = 13;
    localparam logic [8*CORNERS-1:0] CORNER_CODES =
        {8'd0, 8'd1, 8'd15, 8'd16, 8'd17, 8'd31, 8'd32, 8'd127, 8'd128, 8'd239, 8'd240, 8'd254, 8'd255};

    // Match the ideal set in tests/cases/model_ideal.params
    localparam real T0_FINE = 1000.0;
    localparam real T0_WIDE = 1200.0;
    localparam real ELEMENT = 40.0;

    real        vdd = 1.8;
    real        ibias = BIAS;
    logic       clock = 1'b0;
    logic [7:0] code = 8'd0;
    logic       range = 1'b0;
    logic       rst_n;
    wire        out;
    int         failures = 0;
    int         periods = 0;
    int         seed = 1931;

    sumskew dut (.vdd, .vss(0.0), .\ref (clock), .code, .range, .rst_n, .ibias, .out);

    always #(PERIOD / 2) clock = ~clock;

    // Stop a bench that hangs
    initial begin
        #(PERIOD * 1000);
        $fatal(1, "decoder_tb: still running after 1000 periods");
    end

    // Decode a code for comparison
    function automatic logic [8:0] expected_sel_a(logic [7:0] value);
        expected_sel_a = '0;
        expected_sel_a[(value[7:4] + 1) / 2] = 1'b1;
    endfunction

    function automatic logic [7:0] expected_sel_b(logic [7:0] value);
        expected_sel_b = '0;
        expected_sel_b[value[7:4] / 2] = 1'b1;
    endfunction

    // The late route is b in even intervals and a in odd ones.
    function automatic logic [15:0] expected_pair_a(logic [7:0] value);
        for (int j = 0; j < 16; j++)
            expected_pair_a[j] = ((j < value[3:0]) == value[4]);
    endfunction

    function automatic real ideal_delay(logic [7:0] value, logic wide);
        return (wide ? T0_WIDE : T0_FINE) + value * ELEMENT * (wide + 1) / 16.0;
    endfunction

    // Count and report a failed check
    task automatic fail(input logic [7:0] value, input logic wide, input string what);
        failures++;
        if (failures <= REPORTED)
            $display("decoder_tb: code %0d range %0d at %.3f ns: %0s", value, wide, $realtime / 1000.0, what);
        else if (failures == REPORTED + 1)
            $display("decoder_tb: further failures are counted only");
    endtask

    task automatic compare(input logic [7:0] value, input logic wide, input string name,
                           input logic [15:0] seen, input logic [15:0] expected);
        if (seen !== expected)
            fail(value, wide, $sformatf("%0s is %b, expected %b", name, seen, expected));
    endtask

    // Check one period
    // Call it on a falling edge. The decoder latches the present code on this edge, and the
    // next one is driven with a nonblocking assignment, so the decoder latches it on the next
    // falling edge.
    task automatic period(input logic [7:0] next_code, input logic next_range, input bit biased);
        logic [7:0]  held_code;
        logic        held_range;
        logic [8:0]  sel_a, sel_a_n;
        logic [7:0]  sel_b, sel_b_n;
        logic        wide_n;
        logic [15:0] pair_a, pair_a_n;
        real         rise, edge_at;
        periods++;
        held_code  = code;
        held_range = range;
        code  <= next_code;
        range <= next_range;
        ibias = biased ? BIAS : 0.0;

        // Check that out fell with the reference
        #(SETTLE);
        if (out !== 1'b0)
            fail(held_code, held_range, $sformatf("out is %b just after the reference fell", out));

        // Check the decoder outputs
        #(SAMPLE - SETTLE);
        sel_a  = expected_sel_a(held_code);
        sel_b  = expected_sel_b(held_code);
        pair_a = expected_pair_a(held_code);
        sel_a_n  = ~sel_a;
        sel_b_n  = ~sel_b;
        wide_n   = ~held_range;
        pair_a_n = ~pair_a;
        compare(held_code, held_range, "sel_a", 16'(dut.sel_a), 16'(sel_a));
        compare(held_code, held_range, "sel_a_n", 16'(dut.sel_a_n), 16'(sel_a_n));
        compare(held_code, held_range, "sel_b", 16'(dut.sel_b), 16'(sel_b));
        compare(held_code, held_range, "sel_b_n", 16'(dut.sel_b_n), 16'(sel_b_n));
        compare(held_code, held_range, "wide", 16'(dut.wide), 16'(held_range));
        compare(held_code, held_range, "wide_n", 16'(dut.wide_n), 16'(wide_n));
        compare(held_code, held_range, "pair_a", dut.pair_a, pair_a);
        compare(held_code, held_range, "pair_a_n", dut.pair_a_n, pair_a_n);

        // Time the edge placed after the rise
        @(posedge clock);
        rise = $realtime;
        edge_at = -1.0;
        fork
            begin @(posedge out) edge_at = $realtime; end
            begin @(negedge clock); end
        join_any
        disable fork;

        if (!biased) begin
            if (edge_at >= 0.0)
                fail(held_code, held_range, $sformatf("out went to %b without bias", out));
        end else if (edge_at < 0.0)
            fail(held_code, held_range, "out did not rise");
        else if (out !== 1'b1)
            fail(held_code, held_range, $sformatf("out went to %b", out));
        else if (edge_at - rise > ideal_delay(held_code, held_range) + TOLERANCE
                 || edge_at - rise < ideal_delay(held_code, held_range) - TOLERANCE)
            fail(held_code, held_range, $sformatf("delay %.4f ps, expected %.4f ps",
                                                  edge_at - rise, ideal_delay(held_code, held_range)));
        if (clock !== 1'b0)
            @(negedge clock);
    endtask

    initial begin
        int value;
        void'($value$plusargs("seed=%d", seed));

        // Release the reset before the first rise
        rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        @(negedge clock);

        // Step the corner codes in each range
        for (int wide = 0; wide < 2; wide++)
            for (int k = CORNERS - 1; k >= 0; k--)
                period(CORNER_CODES[8*k +: 8], 1'(wide), 1'b1);

        // Change the range in both directions at every corner code
        for (int k = CORNERS - 1; k >= 0; k--) begin
            period(CORNER_CODES[8*k +: 8], 1'b0, 1'b1);
            period(CORNER_CODES[8*k +: 8], 1'b1, 1'b1);
            period(CORNER_CODES[8*k +: 8], 1'b0, 1'b1);
        end

        // Take the bias away for two periods
        period(8'd200, 1'b1, 1'b0);
        period(8'd200, 1'b1, 1'b0);

        // Step random codes and ranges
        for (int step = 0; step < RANDOM; step++) begin
            value = $random(seed);
            period(value[7:0], value[8], 1'b1);
        end

        // Check the last code
        period(8'd0, 1'b0, 1'b1);

        $display("decoder_tb: %0d periods checked", periods);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
