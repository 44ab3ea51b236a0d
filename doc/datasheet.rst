CIELO-STEP datasheet
====================

CIELO-STEP is a 6-bit digital step attenuator hard macro for IHP SG13G2. It
sets 0 to 31.5 dB of attenuation in 0.5 dB steps between two 50 ohm ports
from 7.6 to 9.1 GHz, and is placed once in every element channel of an
X-band phased-array core chip. The RF path holds six cells on an artificial
50 ohm line: switched Pi cells for the 16, 8 and 4 dB bits and bridged-T
cells for the 2, 1 and 0.5 dB bits. Each cell is built from sg13_lv nMOS
switches whose off-capacitance is part of the cell's design values, rppd and
rsil resistors, and MIM capacitors. Every switch gate is fed through its own
rhigh resistor so that it floats with the RF swing, and the RF path sits at
0 V DC, so the ports need no blocking capacitors. A serial interface in
standard cells sets the state, and six static trim pins set the 16 dB and
8 dB cells once in production.

Block diagram
-------------

::

                        TRIM16[2:0]                 TRIM8[2:0]
                             |                          |
   RFIN -[att2_bt]-L1-[att16_pi]-L2-[att1_bt]-L3-[att8_pi]-L4-[att05_bt]-L5-[att4_pi]- RFOUT
             |               |              |              |              |               |
            A[2]            A[5]           A[1]           A[4]           A[0]            A[3]
             +---------------+--------------+--------------+--------------+---------------+
                                         cielo_step_ctrl
                 DIN, CLK, LEN, RST -> 6-bit shift register -> LEN latch -> A[5:0]
                                                  `-> SDO (on the falling CLK edge)

The 2 dB cell comes first because its on series switch carries the full
input swing with little voltage across it, and the 16 dB cell second, so
that the cells behind it see 16 dB less in the high states. L1 to L5 and the
two port stubs are microstrip on TopMetal2 over a Metal1 plane; with the
cells' node capacitance they form the 50 ohm line. Each cell has its CMOS
driver inverters on the 1.2 V supply beside it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - RFIN, RFOUT
     - RF
     - 50 ohm ports at 0 V DC, held there by 10 kohm to VSS inside the
       macro; the path is passive and either port can be the input
   * - VDD, VSS
     - supply
     - 1.2 V (1.14 to 1.26 V) and ground; VSS is also the substrate and the
       return of the line sections
   * - DIN
     - input
     - serial data, sampled on the rising edge of CLK, 16 dB bit first
   * - CLK
     - input
     - shift clock, up to 25 MHz
   * - LEN
     - input
     - latch enable; A[5:0] take the shift register on its falling edge
   * - RST
     - input
     - asynchronous, active high; clears the shift register, the latch
       and SDO (reference state)
   * - SDO
     - output
     - last shift-register stage, changed on the falling CLK edge, for
       chaining macros on one DIN line
   * - TRIM16[2:0], TRIM8[2:0]
     - input
     - static trim codes of the 16 dB and 8 dB cells; 100 is the design
       centre

The inputs are CMOS levels on VDD and must be driven by standard cells of
the same supply. There is no power-on reset, so RST must be asserted after
power-up before the first frame.

Serial interface
----------------

A frame is six bits, shifted in MSB first (the 16 dB bit first), and takes
effect on the falling edge of LEN. A bit at 1 switches its cell into
attenuation, so the attenuation relative to state 0 is 0.5 dB times the
frame's value. Extra clocks before LEN shift the earlier bits out through
SDO, and only the last six bits count.

::

   time (ns)  0        40       80      ...     240      280 290
   CLK        ____/‾‾‾‾\____/‾‾‾‾\__ ... __/‾‾‾‾\____________
   DIN        ==X== b5 ==X== b4 ==X ... X== b0 ==X============
   LEN        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾\______
                                                        |
                                   A[5:0] and S21 change here

DIN changes just after each rising CLK edge and is sampled on the next one.
LEN falls between two rising CLK edges, at least 10 ns from either.

.. list-table:: Serial timing (VDD 1.14 to 1.26 V, -40 to 85 C)
   :header-rows: 1

   * - parameter
     - value
     - source
   * - CLK frequency
     - 25 MHz maximum, 50% duty
     - flow timing, slow and fast libraries, 5% derate
   * - DIN and RST changes after the rising CLK edge
     - 0.5 ns minimum, 5 ns maximum (setup 35 ns, hold 0.5 ns)
     - flow timing
   * - LEN fall after the last rising CLK edge of a frame
     - 10 ns minimum
     - flow timing
   * - LEN fall before the next rising CLK edge
     - 10 ns minimum
     - flow timing
   * - RST pulse
     - 20 ns minimum, released at least 30 ns before the first rising CLK edge
     - whole-circuit benches
   * - SDO at the DIN of a chained macro
     - valid with the second macro's CLK 2 ns late or early
     - flow timing, control testbench
   * - A[5:0] after the LEN fall
     - 5 ns maximum
     - flow timing
   * - RF settled within 0.1 dB after the LEN fall
     - 20 ns maximum (specification), see Electrical characteristics
     - settle bench

The flow timing is the control logic after the kit's stock OpenROAD flow,
with a 5% derate, at the slow and fast libraries (``make flow``); the worst
slacks of the run named under Electrical characteristics were 3.62 ns setup
and 0.31 ns hold.

.. list-table:: Frame bits
   :header-rows: 1

   * - frame bit (order shifted in)
     - control
     - cell
     - weight
   * - 1 (first)
     - A[5]
     - att16_pi
     - 16 dB
   * - 2
     - A[4]
     - att8_pi
     - 8 dB
   * - 3
     - A[3]
     - att4_pi
     - 4 dB
   * - 4
     - A[2]
     - att2_bt
     - 2 dB
   * - 5
     - A[1]
     - att1_bt
     - 1 dB
   * - 6 (last)
     - A[0]
     - att05_bt
     - 0.5 dB

For example, 22 dB is state 44, frame 101100, shifted in as 1, 0, 1, 1, 0, 0.

Electrical characteristics
--------------------------

The figures below are simulated in ngspice with the kit's models at five
corners, every RF switch on the kit's RF model card:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors and capacitors
     - supply
     - temperature
   * - tt
     - typical
     - typical
     - 1.2 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - 1.14 V
     - 85 C
   * - slow_cold
     - ss
     - wcs
     - 1.14 V
     - -40 C
   * - fast_cold
     - ff
     - bcs
     - 1.26 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 1.14 V
     - 85 C

The 16 dB and 8 dB cells are their extracted layouts, the other four cells
are schematics with the kit's junction areas and estimated wire loads, and
the line sections are the estimates in the core netlist. Errors are taken
after trim, with the codes found at 27 C and 1.2 V held at the corner, and
the untrimmed figure is at code 100 on both cells. No figure here comes from
silicon.

.. include:: characteristics.rst

.. list-table:: Further figures
   :header-rows: 1

   * - parameter
     - value
     - source
   * - input for 1 dB of gain change, 8.4 GHz
     - +10.4 dBm (state 32, fast_hot), +12.5 dBm (state 32, tt)
     - power sweep, ``make plots`` at commit a121353, before the 8 dB and
       16 dB cells were redrawn
   * - RMS error after trim, 40 mismatch samples
     - 0.111, 0.225 and 0.095 dB worst at tt, slow_hot and fast_cold
     - ``make mismatch`` at commit 1bafbe9, with the 16 dB cell's first
       drawing, see Production trim

Typical curves
--------------

All curves but the trim plot come from the runs of ``make
datasheet-plots`` at commit a121353 (``tcl/plots.tcl`` drives gnuplot over
the run folders that it leaves in ``build/plots``), and show the circuit
before the 8 dB and 16 dB cells were redrawn, not the one of the table
above. The trim plot reads the ``make mismatch`` record of commit 1bafbe9,
which had the 16 dB cell's first drawing (120 um series switch), and was not
drawn again.

.. figure:: plot_s21.png

   Magnitude of S21 of the 64 states across the band at tt, after trim.

.. figure:: plot_error.png

   Attenuation error of each state at 8.4 GHz (attenuation relative to
   state 0 minus 0.5 dB times the state), after trim, at each corner.

.. figure:: plot_phase.png

   Insertion phase of each state relative to state 0 at 8.4 GHz, after trim,
   at each corner.

.. figure:: plot_return_loss.png

   Worst return loss of both ports over the 64 states across the band, at
   each corner.

.. figure:: plot_power.png

   Gain change against available input power at 8.4 GHz for states 0, 32
   and 63, at tt and fast_hot, from the gain at -20 dBm.

.. figure:: plot_settle.png

   S21 at 8.4 GHz against time after the LEN fall, from state 0 to 63 and
   back, whole circuit with its logic at tt. The tone is demodulated over
   four periods, so the first half nanosecond is smeared (5.1 ns to settle
   within 0.1 dB).

.. figure:: plot_trim.png

   RMS amplitude error before trim (code 100) and after trim on 40 mismatch
   samples at tt, slow_hot and fast_cold.

Largest RF input
----------------

The specification's rating is +3 dBm available at 8.4 GHz, where the gain
changes by at most 0.069 dB in states 0 and 63 at every corner (Electrical
characteristics). Above about +6 dBm the off series switch of the 16 dB
cell begins to conduct on the peaks in the states where that cell
attenuates with the cells behind it idle (state 32 is the worst), so the
attenuation falls and the gain expands. In the power sweep of ``make
plots``, run before the 8 dB and 16 dB cells were redrawn (commit
a121353), the gain first moves by 1 dB at +10.4 dBm in state 32 at
fast_hot (+12.5 dBm at tt); state 0 compresses instead and moves 1 dB only
above +13 dBm. We therefore give +9 dBm
available as the largest input for which every state stays within 1 dB of
its small-signal gain, and +3 dBm as the input of the figures above. At
+9 dBm the peak voltage at a matched port is about 0.9 V (sqrt(100 P)),
below the 1.2 V supply of the sg13_lv devices that stand off it.

Supply
------

The macro draws current from VDD only while the control logic and the
drivers switch. With CLK stopped it draws 1.2 uA at tt (leakage of
the standard cells and drivers). The RF path takes no supply current.

Production trim
---------------

The 16 dB and 8 dB cells carry binary-weighted shunt segments that a tester
sets once per die through TRIM16 and TRIM8. In the core at tt the 16 dB
cell steps by 0.068 to 0.118 dB a code (design deck at commit 6da3cfb), and
the 8 dB cell spans 7.796 to 8.128 dB over its eight codes, with steps of
0.035 to 0.055 dB (design deck at commit 3764f93); both runs are in the
design notes, under the redraw of the 16 dB cell and the 8 dB Pi cell. The
procedure is ``make trim`` in simulation and reads the same on a tester:

1. Hold the die at 27 C and VDD at 1.2 V, with a network analyser on RFIN
   and RFOUT at 8.4 GHz, -20 dBm or less.
2. Load and measure S21 for the 544 settings of the trim plan: the 64 states
   at codes 100/100, then each other code of one cell in every state where
   that cell attenuates with the other at 100, the idle offset of each code in
   state 0, and 18 check settings at the extreme codes. Each setting is one
   frame (six CLK cycles and a LEN fall, 0.3 us at 25 MHz) and one S21 point.
3. Compose the S21 of every state at each of the 64 code pairs from these
   runs, in dB, and check the composition against the 18 check settings
   (within 0.005 dB).
4. Choose the code pair with the least RMS error over the 64 states at
   8.4 GHz; a tie goes to the pair nearer 100/100.
5. Write TRIM16 and TRIM8 (three bits each, the design centre is 100) into
   the chip's configuration, to be driven on the trim pins from power-up.

``make trim`` writes the codes to ``build/trim/codes.txt`` with the RMS error
before and after; ``PROCESS``, ``RES`` and ``SEED`` choose a corner die or a
mismatch sample. The simulation takes about 45 s of one core for a die (``make trim`` at tt). On a tester the
time is set by the analyser: 544 points at a few milliseconds each take a
few seconds per die.

On 40 mismatch samples at each of tt, slow_hot and fast_cold, the codes
chosen at 27 C and 1.2 V lowered the RMS error as follows (``make mismatch``,
``doc/mismatch.rst``). The figures
are schematic with the 16 dB and 8 dB cells extracted, in dB over the 40
samples.

.. list-table:: Trim on mismatch samples (make mismatch, commit 1bafbe9, with the 16 dB cell's first drawing)
   :header-rows: 1

   * - corner
     - before trim, mean / worst
     - after trim, mean / worst
     - trim gain, mean / least
   * - tt
     - 0.138 / 0.184
     - 0.090 / 0.111
     - 0.048 / -0.001
   * - slow_hot
     - 0.358 / 0.412
     - 0.171 / 0.225
     - 0.187 / 0.153
   * - fast_cold
     - 0.080 / 0.114
     - 0.068 / 0.095
     - 0.012 / -0.018

The trim lowers the error on average at every corner, but it has little to
give on fast dies, where 10 of the 40 fast_cold samples came out slightly
worse with the codes found at 27 C and 1.2 V held at -40 C and 1.26 V. On
slow dies it ran out of range: the 16 dB code went to its end (000) on 38 of
the 40 slow_hot samples and the 8 dB code on 35. Open items gives the
trim reach of the redrawn cells.

Drawn cells
-----------

.. figure:: att16_pi_layout.png

   The 16 dB Pi cell with its trim segments and drivers (``make layout``).

.. figure:: att8_pi_layout.png

   The 8 dB Pi cell.

The core, the other four cells and the line sections are not drawn yet, so
the macro's outline and pin positions are open; see Open items.

Real-number model
-----------------

``model/cielo_step_model.sv`` is a real-number SystemVerilog model of the
macro for chip simulations. Its serial pins run the control RTL itself, and
its RF side multiplies the ABCD matrices of the fifteen blocks from RFIN to
RFOUT (bleeds, stubs, six cells and five line sections), each cell in its
present state and trim code, at one of the sixteen band points from 7.6 to
9.1 GHz. The blocks' S-parameters come from a parameter file that block runs
of the transistor netlists write at one corner.

.. list-table:: Model ports
   :header-rows: 1

   * - port
     - type
     - function
   * - DIN, CLK, LEN, RST, SDO
     - logic
     - the macro's serial pins, with the timing above
   * - TRIM16[2:0], TRIM8[2:0]
     - logic
     - the trim pins
   * - A[5:0]
     - logic, output
     - the latched state
   * - frequency_hz
     - real, input
     - the band point, 7.6e9 to 9.1e9 in 0.1e9 steps
   * - s21_db, s21_deg
     - real, output
     - S21 between 50 ohm ports, magnitude and phase

The outputs follow A, the trim pins and frequency_hz at once, so the RF
settling after LEN is not modelled, and an unknown control or trim bit gives
NaN. A frequency off the band points, or a parameter file with a missing,
repeated or unreadable line, stops the simulation with $fatal. To use it::

    make model                      # block runs at tt, and the model bench
    iverilog -g2012 -o chip.vvp model/cielo_step_model.sv rtl/cielo_step_ctrl.sv chip_tb.sv
    vvp -n chip.vvp +model_params=build/signoff/cielo_step.sim.model/spec/model/tt/model_params.txt

For another corner, run ``signoff sim signoff/cielo_step.toml model --corner
slow_hot`` and take the file from that corner's run folder. The model bench
holds the model to the transistors at every corner: within 0.060 dB of
S21 magnitude over the 64 states on the core at 8.4 GHz and over three trim settings
(100/100, 001/110 and 110/001) on the whole macro in one transient (see
Electrical characteristics). The logic bench checks the model's state and
attenuation after every LEN fall through its serial pins.

Touchstone files
----------------

``make touchstone`` writes one two-port Touchstone file a state
(``build/touchstone/CORNER/cielo_step_stateNN.s2p``, 1 to 18 GHz in 0.1 GHz
steps, real and imaginary parts, 50 ohm) from the same circuit as the
figures above, for example ``make touchstone CORNER=slow_hot TRIM16=3
TRIM8=5``. The corner is one of the five above, and the trim codes default
to 100/100. Each file's header names the state, the codes, the temperature,
the supply and which cells are extracted.

Open items
----------

These items are open and listed in the project's pending list with their
figures:

- At the crossings of the corners the phase deviation fails the
  specification's 8 degrees with ss switches and bcs passives at 85 C
  (8.7 degrees) and with ff switches and wcs passives at -40 C and 1.26 V
  (8.1 degrees), with the line loss as estimated. With twice the estimated
  line loss the reference loss reaches 10.3 dB against 10 with ss switches
  and bcs passives at 85 C.
- The 16 dB trim takes its end code 000 at slow_hot and slow_cold, with ff
  switches and wcs passives, and on all 8 slow_hot mismatch samples, so it
  has no step to spare there. The 8 dB trim keeps a step to spare: the same
  samples set it to 001 or 010.
- The core, the 4 dB and bridged-T cells and the line sections are not
  drawn.
- The benches and CI run over their CPU budgets.
