// Serial control of the CIELO-STEP attenuator.
// A six-bit shift register takes DIN on each rising edge of CLK, 16 dB bit first, and a
// parallel latch copies it to A[5:0] on the falling edge of LEN. RST clears both at once
// (reference state). SDO repeats the last shift stage half a CLK period later, so that a
// register chained behind it on the same CLK gets half a period of hold margin.

module cielo_step_ctrl (
    input  logic       DIN,
    input  logic       CLK,
    input  logic       LEN,
    input  logic       RST,
    output logic [5:0] A,
    output logic       SDO
);

    logic [5:0] shift;

    // shift register
    always_ff @(posedge CLK or posedge RST) begin
        if (RST)
            shift <= '0;
        else
            shift <= {shift[4:0], DIN};
    end

    // parallel latch
    always_ff @(negedge LEN or posedge RST) begin
        if (RST)
            A <= '0;
        else
            A <= shift;
    end

    // serial out, retimed on the falling edge
    always_ff @(negedge CLK or posedge RST) begin
        if (RST)
            SDO <= 1'b0;
        else
            SDO <= shift[5];
    end

endmodule
