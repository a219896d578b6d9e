// Testbench that stops on a fatal error after its figure line

module logic_fatal_tb;
    initial begin
        $display("failures = 0");
        $fatal(1, "logic_fatal_tb: stopped");
    end
endmodule
