// Prints the two closing counts of a testbench with known values.
`timescale 1ns/1ps
module counts_tb;
    initial begin
        $display("failures = 3");
        $display("unknown_outputs = 2");
        $finish;
    end
endmodule
