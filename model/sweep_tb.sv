// Sumskew model code sweep

`timescale 1ps / 1fs

module sweep_tb;

    localparam real PERIOD = 10000.0;

    real        vdd = 1.8;
    real        ibias = 20.0e-6;
    logic       clock = 1'b0;
    logic [7:0] code = 8'd0;
    logic       range = 1'b0;
    logic       rst_n;
    wire        out;

    sumskew dut (.vdd, .vss(0.0), .\ref (clock), .code, .range, .rst_n, .ibias, .out);

    always #(PERIOD / 2) clock = ~clock;

    // Record the edge placed after a rise
    task automatic measure(input int file, input real rise, input int r, input int c);
        real edge_at;
        edge_at = -1.0;
        fork
            begin @(posedge out) edge_at = $realtime; end
            begin @(negedge clock); end
        join_any
        disable fork;
        if (edge_at < 0.0)
            $fatal(1, "sweep_tb: no edge for code %0d in range %0d", c, r);
        $fdisplay(file, "%0d %0d %.4f", r, c, edge_at - rise);
    endtask

    initial begin
        string path;
        int    file;
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "sweep_tb: give +vdd=VOLTS");
        if (!$value$plusargs("delays=%s", path))
            $fatal(1, "sweep_tb: give +delays=FILE");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "sweep_tb: can't write %s", path);
        $fdisplay(file, "range code delay_ps");

        // Assert the reset from time 0
        // A declared initial value gives the decoder no edge, so the reset is driven here.
        rst_n = 1'b0;

        // Release the reset in the first low half period
        #(PERIOD * 0.75) rst_n = 1'b1;

        // Step every code of both ranges
        // A code set at a rising edge is latched on the falling edge and placed on the next rise.
        @(posedge clock);
        for (int step = 0; step <= 512; step++) begin
            real rise;
            rise = $realtime;
            if (step < 512) begin
                range = 1'(step / 256);
                code  = 8'(step % 256);
            end
            if (step > 0)
                measure(file, rise, (step - 1) / 256, (step - 1) % 256);
            @(posedge clock);
        end
        $fclose(file);
        $display("sweep_tb: wrote %s", path);
        $finish;
    end

endmodule
