// Real-number model of the CIELO-STEP macro. Its serial pins drive the control RTL unchanged,
// and the latched state A with the trim pins selects each block's measured two-port at the chosen
// band point. The blocks' ABCD matrices are multiplied from RFIN to RFOUT, and the product gives
// S21 between 50 ohm ports, following A, TRIM16, TRIM8 and frequency_hz at once with no RF delay.
//
// Parameters: +model_params=PATH names the file that tcl/model_params.tcl writes, read once at
// time 0. An unknown A or trim pin gives NaN at s21_db and s21_deg.
//
//   iverilog -g2012 -o sim.vvp model/cielo_step_model.sv rtl/cielo_step_ctrl.sv your_bench.sv
//   vvp -n sim.vvp +model_params=PATH

module cielo_step_model (
    input  logic       DIN,
    input  logic       CLK,
    input  logic       LEN,
    input  logic       RST,
    output logic       SDO,
    input  logic [2:0] TRIM16,
    input  logic [2:0] TRIM8,
    output logic [5:0] A,
    input  real        frequency_hz,
    output real        s21_db,
    output real        s21_deg
);

    localparam real Z0 = 50.0;
    localparam real PI = 3.14159265358979323846;
    localparam int BLOCKS = 15;
    localparam int POINTS = 16;
    localparam real FIRST_HZ = 7.6e9;
    localparam real STEP_HZ = 0.1e9;

    // blocks from RFIN to RFOUT
    localparam int BLEED_IN = 0, STUB_IN = 1, ATT2 = 2, LINE1 = 3, ATT16 = 4, LINE2 = 5, ATT1 = 6,
                   LINE3 = 7, ATT8 = 8, LINE4 = 9, ATT05 = 10, LINE5 = 11, ATT4 = 12, STUB_OUT = 13,
                   BLEED_OUT = 14;

    // S11, S21, S12 and S22 as real and imaginary parts, for each block, state, code and point
    real s_parameters [0:BLOCKS*2*8*POINTS*8-1];
    bit  present [0:BLOCKS*2*8*POINTS-1];
    bit  loaded = 0;

    // ABCD of the chain so far and of the next block, as {Ar Ai Br Bi Cr Ci Dr Di}.
    // Icarus passes no arrays to tasks, so these two live here.
    real chain [0:7];
    real step [0:7];

    cielo_step_ctrl control (
        .DIN(DIN), .CLK(CLK), .LEN(LEN), .RST(RST), .A(A), .SDO(SDO)
    );

    function automatic int entry(input int block, input int state, input int code, input int point);
        return ((block * 2 + state) * 8 + code) * POINTS + point;
    endfunction

    function automatic string block_name(input int block);
        case (block)
            BLEED_IN:  return "bleed_in";
            STUB_IN:   return "stub_in";
            ATT2:      return "att2";
            LINE1:     return "line1";
            ATT16:     return "att16";
            LINE2:     return "line2";
            ATT1:      return "att1";
            LINE3:     return "line3";
            ATT8:      return "att8";
            LINE4:     return "line4";
            ATT05:     return "att05";
            LINE5:     return "line5";
            ATT4:      return "att4";
            STUB_OUT:  return "stub_out";
            BLEED_OUT: return "bleed_out";
            default:   return "";
        endcase
    endfunction

    function automatic bit is_cell(input int block);
        return block == ATT2 || block == ATT16 || block == ATT1 || block == ATT8 || block == ATT05 || block == ATT4;
    endfunction

    function automatic bit is_trimmed(input int block);
        return block == ATT16 || block == ATT8;
    endfunction

    // band point of a frequency, or -1
    function automatic int point_of(input real frequency);
        real position;
        int point;
        position = (frequency - FIRST_HZ) / STEP_HZ;
        point = $rtoi(position + 0.5);
        if (position < -0.5 || point < 0 || point >= POINTS)
            return -1;
        if ((frequency - (FIRST_HZ + point * STEP_HZ)) > 1e3 || (FIRST_HZ + point * STEP_HZ - frequency) > 1e3)
            return -1;
        return point;
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1e30 && value > -1e30;
    endfunction

    // parameter file
    initial begin
        string path, line, name, extra;
        int file, count, number, block, state, code, point, index;
        real frequency;
        real values [0:7];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "cielo_step_model: no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cielo_step_model: cannot open %s", path);

        number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            number++;
            name = "";
            extra = "";
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.len() == 0 || name[0] == "#")
                continue;
            count = $sscanf(line, "%s %d %d %f %f %f %f %f %f %f %f %f %s", name, state, code, frequency,
                            values[0], values[1], values[2], values[3],
                            values[4], values[5], values[6], values[7], extra);
            if (count != 12 || $isunknown(state) || $isunknown(code))
                $fatal(1, "cielo_step_model: %s line %0d is not BLOCK STATE CODE FREQUENCY_HZ and eight numbers",
                       path, number);
            block = -1;
            for (int candidate = 0; candidate < BLOCKS; candidate++)
                if (name == block_name(candidate))
                    block = candidate;
            if (block < 0)
                $fatal(1, "cielo_step_model: %s line %0d names no block ('%s')", path, number, name);
            if (state < 0 || state > (is_cell(block) ? 1 : 0) || code < 0 || code > (is_trimmed(block) ? 7 : 0))
                $fatal(1, "cielo_step_model: %s line %0d has state %0d code %0d, out of range for %s",
                       path, number, state, code, name);
            point = point_of(frequency);
            if (point < 0)
                $fatal(1, "cielo_step_model: %s line %0d is at %0.0f Hz, not a band point", path, number, frequency);
            foreach (values[k])
                if (!finite(values[k]))
                    $fatal(1, "cielo_step_model: %s line %0d holds a value that is not finite", path, number);
            index = entry(block, state, code, point);
            if (present[index])
                $fatal(1, "cielo_step_model: %s line %0d repeats %s %0d %0d at %0.0f Hz",
                       path, number, name, state, code, frequency);
            present[index] = 1;
            foreach (values[k])
                s_parameters[index * 8 + k] = values[k];
        end
        $fclose(file);

        // every block, state, code and point must be there
        for (block = 0; block < BLOCKS; block++)
            for (state = 0; state <= (is_cell(block) ? 1 : 0); state++)
                for (code = 0; code <= (is_trimmed(block) ? 7 : 0); code++)
                    for (point = 0; point < POINTS; point++)
                        if (!present[entry(block, state, code, point)])
                            $fatal(1, "cielo_step_model: %s has no line for %s %0d %0d at %0.0f Hz", path,
                                   block_name(block), state, code, FIRST_HZ + point * STEP_HZ);

        // let the bench set frequency_hz at time 0 before the first evaluation
        #0 loaded = 1;
    end

    // complex arithmetic on real pairs
    task automatic multiply(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic divide(input real ar, ai, br, bi, output real cr, ci);
        real denominator;
        denominator = br * br + bi * bi;
        cr = (ar * br + ai * bi) / denominator;
        ci = (ai * br - ar * bi) / denominator;
    endtask

    // ABCD of one block from its S-parameters (50 ohm):
    //   A = ((1 + S11)(1 - S22) + S12 S21) / 2 S21
    //   B = Z0 ((1 + S11)(1 + S22) - S12 S21) / 2 S21
    //   C = ((1 - S11)(1 - S22) - S12 S21) / (2 S21 Z0)
    //   D = ((1 - S11)(1 + S22) + S12 S21) / 2 S21
    task automatic s_to_abcd(input int index);
        real s11r, s11i, s21r, s21i, s12r, s12i, s22r, s22i;
        real productr, producti, termr, termi;
        s11r = s_parameters[index * 8 + 0];
        s11i = s_parameters[index * 8 + 1];
        s21r = s_parameters[index * 8 + 2];
        s21i = s_parameters[index * 8 + 3];
        s12r = s_parameters[index * 8 + 4];
        s12i = s_parameters[index * 8 + 5];
        s22r = s_parameters[index * 8 + 6];
        s22i = s_parameters[index * 8 + 7];
        multiply(s12r, s12i, s21r, s21i, productr, producti);

        multiply(1.0 + s11r, s11i, 1.0 - s22r, -s22i, termr, termi);
        divide(termr + productr, termi + producti, 2.0 * s21r, 2.0 * s21i, step[0], step[1]);

        multiply(1.0 + s11r, s11i, 1.0 + s22r, s22i, termr, termi);
        divide(Z0 * (termr - productr), Z0 * (termi - producti), 2.0 * s21r, 2.0 * s21i, step[2], step[3]);

        multiply(1.0 - s11r, -s11i, 1.0 - s22r, -s22i, termr, termi);
        divide(termr - productr, termi - producti, 2.0 * Z0 * s21r, 2.0 * Z0 * s21i, step[4], step[5]);

        multiply(1.0 - s11r, -s11i, 1.0 + s22r, s22i, termr, termi);
        divide(termr + productr, termi + producti, 2.0 * s21r, 2.0 * s21i, step[6], step[7]);
    endtask

    // chain = chain x step
    task automatic cascade;
        real ar, ai, br, bi;
        real product [0:7];
        for (int row = 0; row < 2; row++)
            for (int column = 0; column < 2; column++) begin
                multiply(chain[row * 4 + 0], chain[row * 4 + 1],
                         step[column * 2 + 0], step[column * 2 + 1], ar, ai);
                multiply(chain[row * 4 + 2], chain[row * 4 + 3],
                         step[4 + column * 2 + 0], step[4 + column * 2 + 1], br, bi);
                product[row * 4 + column * 2 + 0] = ar + br;
                product[row * 4 + column * 2 + 1] = ai + bi;
            end
        for (int k = 0; k < 8; k++)
            chain[k] = product[k];
    endtask

    // S21 of the chain at the present state, trim codes and band point
    always @(loaded or A or TRIM16 or TRIM8 or frequency_hz) begin
        real sumr, sumi, s21r, s21i;
        int point, state, code;
        if (loaded) begin
            point = point_of(frequency_hz);
            if (point < 0)
                $fatal(1, "cielo_step_model: frequency_hz = %0.0f is not a band point (7.6 to 9.1 GHz in 0.1 GHz steps)",
                       frequency_hz);
            if ($isunknown(A) || $isunknown(TRIM16) || $isunknown(TRIM8)) begin
                s21_db = $bitstoreal(64'h7ff8000000000000);
                s21_deg = $bitstoreal(64'h7ff8000000000000);
            end else begin
                for (int k = 0; k < 8; k++)
                    chain[k] = k == 0 || k == 6 ? 1.0 : 0.0;
                for (int block = 0; block < BLOCKS; block++) begin
                    case (block)
                        ATT2:    state = A[2];
                        ATT16:   state = A[5];
                        ATT1:    state = A[1];
                        ATT8:    state = A[4];
                        ATT05:   state = A[0];
                        ATT4:    state = A[3];
                        default: state = 0;
                    endcase
                    code = block == ATT16 ? TRIM16 : block == ATT8 ? TRIM8 : 0;
                    s_to_abcd(entry(block, state, code, point));
                    cascade();
                end

                // S21 = 2 / (A + B / Z0 + C Z0 + D)
                sumr = chain[0] + chain[2] / Z0 + chain[4] * Z0 + chain[6];
                sumi = chain[1] + chain[3] / Z0 + chain[5] * Z0 + chain[7];
                divide(2.0, 0.0, sumr, sumi, s21r, s21i);
                s21_db = 20.0 * $log10($sqrt(s21r * s21r + s21i * s21i));
                s21_deg = $atan2(s21i, s21r) * 180.0 / PI;
            end
        end
    end

endmodule
