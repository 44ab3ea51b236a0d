// A testbench that ends without its closing counts.
`timescale 1ns/1ps
module silent_tb;
    initial $finish;
endmodule
