// Testbench whose figure line is garbled

module logic_garbled_tb;
    initial begin
        $display("failures = several");
        $finish(0);
    end
endmodule
