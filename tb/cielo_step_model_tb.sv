// Self-checking testbench of the real-number model, driven through its serial pins
`timescale 1ns/10ps

module cielo_step_model_tb;

    localparam real HALF_PERIOD = 20.0;
    localparam real FREQUENCY_HZ = 8.4e9;
    localparam real LSB_DB = 0.5;
    localparam logic [2:0] CENTRE = 3'b100;
    localparam int SEED = 20262;

    // Half an LSB, so that a wrong bit of any weight fails the state. The model at tt and
    // 100/100 stays within 0.091 dB of 0.5 dB a state at 8.4 GHz.
    localparam real STATE_TOLERANCE_DB = 0.25;

    // A code step must raise the attenuation of its own cell's states by at least this, and
    // an idle cell's code may move the relative attenuation by no more. The model at tt steps
    // by at least 0.066 dB (16 dB cell) and 0.023 dB (8 dB cell), and an idle code moves a
    // state by at most 1.4 mdB, so a crossed or reversed bus fails.
    localparam real TRIM16_STEP_DB = 0.02;
    localparam real TRIM8_STEP_DB = 0.01;
    localparam real IDLE_TOLERANCE_DB = 0.005;

    int failures = 0;
    int unknown_outputs = 0;
    real worst_state_error_db = 0.0;
    real least_trim16_step_db = 1.0e9;
    real least_trim8_step_db = 1.0e9;
    real worst_idle_trim_db = 0.0;

    logic din = 1'b0;
    logic clk = 1'b0;
    logic len = 1'b1;
    logic rst = 1'b0;
    logic [2:0] trim16 = CENTRE;
    logic [2:0] trim8 = CENTRE;
    real frequency_hz = FREQUENCY_HZ;

    // model of the shift register and the latch, twelve stages for the chain
    logic [11:0] model_shift = '0;
    logic [5:0] model_latch = '0;
    logic [5:0] model_second_latch = '0;

    // S21 at state 0 for each code of one bus, the other at 100
    real reference16 [0:7];
    real reference8 [0:7];

    // the macro, and a second one chained on its SDO
    wire [5:0] a, second_a;
    wire sdo, second_sdo;
    real s21_db, s21_deg, second_s21_db, second_s21_deg;

    cielo_step_model dut (
        .DIN(din), .CLK(clk), .LEN(len), .RST(rst), .SDO(sdo), .TRIM16(trim16), .TRIM8(trim8),
        .A(a), .frequency_hz(frequency_hz), .s21_db(s21_db), .s21_deg(s21_deg)
    );

    cielo_step_model second (
        .DIN(sdo), .CLK(clk), .LEN(len), .RST(rst), .SDO(second_sdo), .TRIM16(trim16), .TRIM8(trim8),
        .A(second_a), .frequency_hz(frequency_hz), .s21_db(second_s21_db), .s21_deg(second_s21_deg)
    );

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    function automatic bit not_a_number(input real value);
        return value != value;
    endfunction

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

    // SDO shows the sixth stage from the falling edge on
    always @(negedge clk) begin
        #1;
        if (!rst && sdo !== model_shift[5])
            fail($sformatf("SDO is %b after the falling edge, expected %b", sdo, model_shift[5]));
    end

    // one bit in, data changed on the falling edge
    task automatic clock_bit(input logic bit_value);
        din = bit_value;
        #(HALF_PERIOD) clk = 1'b1;
        model_shift = {model_shift[10:0], bit_value};
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    task automatic shift_frame(input logic [5:0] frame);
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            clock_bit(frame[bit_index]);
    endtask

    function automatic real relative_db(input real reference, input real s21);
        return reference - s21;
    endfunction

    // attenuation of the state against state 0, at the centre codes
    task automatic check_attenuation(input string where, input logic [5:0] state, input real s21);
        real error;
        error = relative_db(reference16[CENTRE], s21) - LSB_DB * state;
        if (not_a_number(s21))
            fail($sformatf("%s: S21 is not a number in state %0d", where, state));
        else begin
            if ($abs(error) > worst_state_error_db)
                worst_state_error_db = $abs(error);
            if ($abs(error) > STATE_TOLERANCE_DB)
                fail($sformatf("%s: state %0d reads %.3f dB, expected %.1f dB within %.2f dB", where, state,
                               relative_db(reference16[CENTRE], s21), LSB_DB * state, STATE_TOLERANCE_DB));
        end
    endtask

    // LEN falls delay ns after the last falling CLK edge and rises again 30 ns later
    task automatic latch(input real delay);
        #(delay) len = 1'b0;
        model_latch = model_shift[5:0];
        model_second_latch = model_shift[11:6];
        #5;
        if (a !== model_latch)
            fail($sformatf("A is %b after the LEN fall, expected %b", a, model_latch));
        check_attenuation("after the LEN fall", model_latch, s21_db);
        #25 len = 1'b1;
        #10;
    endtask

    // Each code of one bus in turn, the state held. Relative attenuation at each code is
    // taken against state 0 at the same codes, because the idle cell's code moves state 0 too.
    task automatic step_trim(input int weight, input logic [5:0] state);
        real relative [0:7];
        bit attenuating;
        real least_step;
        attenuating = weight == 16 ? state[5] : state[4];
        least_step = weight == 16 ? TRIM16_STEP_DB : TRIM8_STEP_DB;
        for (int code = 0; code < 8; code++) begin
            if (weight == 16)
                trim16 = code;
            else
                trim8 = code;
            #1;
            relative[code] = relative_db(weight == 16 ? reference16[code] : reference8[code], s21_db);
        end
        trim16 = CENTRE;
        trim8 = CENTRE;
        #1;
        for (int code = 0; code < 8; code++) begin
            if (attenuating && code > 0) begin
                if (weight == 16 && relative[code] - relative[code - 1] < least_trim16_step_db)
                    least_trim16_step_db = relative[code] - relative[code - 1];
                if (weight == 8 && relative[code] - relative[code - 1] < least_trim8_step_db)
                    least_trim8_step_db = relative[code] - relative[code - 1];
            end
            if (!attenuating && $abs(relative[code] - relative[CENTRE]) > worst_idle_trim_db)
                worst_idle_trim_db = $abs(relative[code] - relative[CENTRE]);
            if (attenuating && code > 0 && !(relative[code] - relative[code - 1] >= least_step))
                fail($sformatf("TRIM%0d from %0d to %0d moves state %0d by %.4f dB, expected at least +%.3f dB",
                               weight, code - 1, code, state, relative[code] - relative[code - 1], least_step));
            if (!attenuating && !($abs(relative[code] - relative[CENTRE]) <= IDLE_TOLERANCE_DB))
                fail($sformatf("TRIM%0d at %0d moves state %0d by %.4f dB, its cell idle", weight, code, state,
                               relative[code] - relative[CENTRE]));
        end
    endtask

    task automatic check_unknown(input string where);
        logic [13:0] outputs;
        int count;
        outputs = {a, sdo, second_a, second_sdo};
        count = 0;
        for (int k = 0; k < $bits(outputs); k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                count++;
        if (not_a_number(s21_db)) count++;
        if (not_a_number(s21_deg)) count++;
        if (not_a_number(second_s21_db)) count++;
        if (not_a_number(second_s21_deg)) count++;
        if (count > 0)
            $display("UNKNOWN %s: %b, S21 %f dB %f deg, second %f dB %f deg", where, outputs,
                     s21_db, s21_deg, second_s21_db, second_s21_deg);
        unknown_outputs += count;
    endtask

    initial begin
        logic [5:0] state;
        logic [11:0] chain_frame;
        logic [8:0] long_frame;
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

        // state 0 at every code of each bus
        for (int code = 0; code < 8; code++) begin
            trim16 = code;
            #1 reference16[code] = s21_db;
        end
        trim16 = CENTRE;
        for (int code = 0; code < 8; code++) begin
            trim8 = code;
            #1 reference8[code] = s21_db;
        end
        trim8 = CENTRE;
        #1;
        if (not_a_number(reference16[CENTRE]))
            fail("S21 at state 0 is not a number");

        // Every state once, each with both trim buses stepped. An odd stride through the
        // states changes several bits from one frame to the next.
        for (int k = 0; k < 64; k++) begin
            state = (k * 37 + 1) % 64;
            shift_frame(state);
            latch(10.0);
            step_trim(16, state);
            step_trim(8, state);
        end

        // reset in the middle of a frame clears the register as well as the latch
        shift_frame(6'b111111);
        latch(10.0);
        for (int bit_index = 0; bit_index < 3; bit_index++)
            clock_bit(1'b1);
        #10 rst = 1'b1;
        #5;
        if (a !== 6'b0 || sdo !== 1'b0)
            fail($sformatf("A = %b, SDO = %b under reset", a, sdo));
        check_attenuation("under reset", 6'b0, s21_db);
        #15 rst = 1'b0;
        model_shift = '0;
        #10;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            clock_bit(bit_index[0]);
        latch(10.0);

        // extra clocks ahead of LEN: the last six bits count
        for (int k = 0; k < 8; k++) begin
            long_frame = $random(seed);
            for (int bit_index = 8; bit_index >= 0; bit_index--)
                clock_bit(long_frame[bit_index]);
            latch(10.0);
        end

        // 12-bit frames through the chain on SDO
        for (int k = 0; k < 8; k++) begin
            chain_frame = $random(seed);
            shift_frame(chain_frame[11:6]);
            shift_frame(chain_frame[5:0]);
            latch(10.0);
            if (second_a !== chain_frame[11:6])
                fail($sformatf("second macro holds %b, expected %b", second_a, chain_frame[11:6]));
            check_attenuation("second macro", chain_frame[11:6], second_s21_db);
        end

        check_unknown("at the end");
        $display("worst_state_error_db = %.4f", worst_state_error_db);
        $display("least_trim16_step_db = %.4f", least_trim16_step_db);
        $display("least_trim8_step_db = %.4f", least_trim8_step_db);
        $display("worst_idle_trim_db = %.4f", worst_idle_trim_db);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
