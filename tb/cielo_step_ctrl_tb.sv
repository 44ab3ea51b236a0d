// Self-checking testbench of cielo_step_ctrl, run on the RTL and on the synthesised netlist
`timescale 1ns/10ps

module cielo_step_ctrl_tb;

    localparam real HALF_PERIOD = 20.0;
    localparam int RANDOM_FRAMES = 64;
    localparam int SEED = 20261;

    int failures = 0;
    int unknown_outputs = 0;

    logic din = 1'b0;
    logic clk = 1'b0;
    logic len = 1'b1;
    logic rst = 1'b0;
    logic clk_late;

    // model of the shift register and the latch
    logic [5:0] model_shift = '0;
    logic [5:0] model_latch = '0;

    // single macro
    wire [5:0] a;
    wire sdo;
    cielo_step_ctrl dut (.DIN(din), .CLK(clk), .LEN(len), .RST(rst), .A(a), .SDO(sdo));

    // Two chains of two macros. In the first, the second macro's CLK lags by 2 ns, in the
    // other it leads by 2 ns.
    assign #2 clk_late = clk;

    wire [5:0] lag_first_a, lag_second_a, lead_first_a, lead_second_a;
    wire lag_link, lag_sdo, lead_link, lead_sdo;
    cielo_step_ctrl lag_first (.DIN(din), .CLK(clk), .LEN(len), .RST(rst), .A(lag_first_a), .SDO(lag_link));
    cielo_step_ctrl lag_second (.DIN(lag_link), .CLK(clk_late), .LEN(len), .RST(rst), .A(lag_second_a), .SDO(lag_sdo));
    cielo_step_ctrl lead_first (.DIN(din), .CLK(clk_late), .LEN(len), .RST(rst), .A(lead_first_a), .SDO(lead_link));
    cielo_step_ctrl lead_second (.DIN(lead_link), .CLK(clk), .LEN(len), .RST(rst), .A(lead_second_a), .SDO(lead_sdo));

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    // A[5:0] moves only at a LEN fall or under reset
    realtime last_len_fall = -1.0;
    always @(negedge len) last_len_fall = $realtime;
    always @(a) begin
        if (!rst && $realtime != last_len_fall && $realtime > 0)
            fail($sformatf("A changed to %b with no LEN fall (LEN = %b)", a, len));
    end

    // SDO moves only on a falling CLK edge or under reset
    always @(sdo) begin
        if (!rst && clk !== 1'b0 && $realtime > 0)
            fail($sformatf("SDO changed to %b while CLK is %b", sdo, clk));
    end

    // SDO shows the last stage from the falling edge on
    always @(negedge clk) begin
        #1;
        if (!rst && sdo !== model_shift[5])
            fail($sformatf("SDO is %b after the falling edge, expected %b", sdo, model_shift[5]));
    end

    // one bit in, data changed on the falling edge
    task automatic clock_bit(input logic bit_value);
        din = bit_value;
        #(HALF_PERIOD) clk = 1'b1;
        model_shift = {model_shift[4:0], bit_value};
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    task automatic shift_frame(input logic [5:0] frame);
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            clock_bit(frame[bit_index]);
    endtask

    // LEN falls delay ns after the last falling CLK edge and rises again 30 ns later
    task automatic latch(input real delay);
        #(delay) len = 1'b0;
        model_latch = model_shift;
        #5;
        if (a !== model_latch)
            fail($sformatf("A is %b after the LEN fall, expected %b", a, model_latch));
        #25 len = 1'b1;
        #10;
    endtask

    task automatic check_unknown(input string where);
        logic [29:0] outputs;
        outputs = {a, sdo, lag_first_a, lag_second_a, lead_first_a, lead_second_a, lag_sdo, lead_sdo};
        for (int k = 0; k < $bits(outputs); k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                unknown_outputs++;
        if ($isunknown(outputs))
            $display("UNKNOWN %s: %b", where, outputs);
    endtask

    initial begin
        logic [5:0] frame;
        logic [11:0] chain_frame;
        integer seed;
        seed = SEED;
        $timeformat(-9, 2, " ns", 10);

        // reset from power-up, every flop unknown before it
        #10 rst = 1'b1;
        #20;
        check_unknown("under reset");
        rst = 1'b0;
        #10;
        check_unknown("after reset");
        if (a !== 6'b0 || sdo !== 1'b0)
            fail($sformatf("after reset A = %b, SDO = %b", a, sdo));

        // single-bit frames, then random ones, loaded with LEN high
        for (int k = 0; k < 6; k++) begin
            shift_frame(6'b1 << k);
            latch(10.0);
        end
        for (int k = 0; k < RANDOM_FRAMES; k++) begin
            frame = $random(seed);
            shift_frame(frame);
            latch(10.0);
        end

        // a frame shifted in with LEN low shows only at the next fall
        len = 1'b0;
        #10;
        shift_frame(6'b101101);
        if (a !== model_latch)
            fail("A followed the shift register while LEN was low");
        len = 1'b1;
        #10;
        latch(10.0);

        // LEN setup and hold at their 10 ns limits, CLK kept at 25 MHz. At zero delay this
        // checks only the order of the events; the flow's timing report holds the margins.
        for (int bit_index = 5; bit_index > 0; bit_index--)
            clock_bit(bit_index % 2);
        din = 1'b1;
        #(HALF_PERIOD) clk = 1'b1;
        model_shift = {model_shift[4:0], 1'b1};
        #10 len = 1'b0;
        model_latch = model_shift;
        #(HALF_PERIOD - 10) clk = 1'b0;
        #5;
        if (a !== model_latch)
            fail($sformatf("A is %b at the LEN setup limit, expected %b", a, model_latch));
        #(HALF_PERIOD - 5) len = 1'b1;

        shift_frame(6'b010011);
        #10 len = 1'b0;
        model_latch = model_shift;
        din = 1'b1;
        #10 clk = 1'b1;
        model_shift = {model_shift[4:0], din};
        #5;
        if (a !== model_latch)
            fail($sformatf("A is %b at the LEN hold limit, expected %b", a, model_latch));
        #(HALF_PERIOD - 5) clk = 1'b0;
        #10 len = 1'b1;
        #10;

        // 12-bit frames through both chains
        for (int k = 0; k < 8; k++) begin
            chain_frame = $random(seed);
            shift_frame(chain_frame[11:6]);
            shift_frame(chain_frame[5:0]);
            latch(10.0);
            if (lag_first_a !== chain_frame[5:0] || lag_second_a !== chain_frame[11:6])
                fail($sformatf("lagging chain holds %b %b, expected %b", lag_second_a, lag_first_a, chain_frame));
            if (lead_first_a !== chain_frame[5:0] || lead_second_a !== chain_frame[11:6])
                fail($sformatf("leading chain holds %b %b, expected %b", lead_second_a, lead_first_a, chain_frame));
        end

        // reset in operation clears the latch at once and the register with it
        rst = 1'b1;
        #5;
        if (a !== 6'b0 || sdo !== 1'b0)
            fail($sformatf("A = %b, SDO = %b under reset", a, sdo));
        rst = 1'b0;
        model_shift = '0;
        #10;
        latch(10.0);
        check_unknown("at the end");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
