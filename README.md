# CIELO-STEP

CIELO-STEP is a 6-bit digital step attenuator hard macro for the core chip of an X-band phased-array tile in IHP SG13G2. It gives 0 to 31.5 dB of attenuation in 0.5 dB steps from 7.6 to 9.1 GHz between two 50 ohm ports. The switches are sg13_lv_nmos devices whose off capacitance is designed into each cell's values, with every gate fed through its own rhigh resistor so that it floats with the RF swing. A serial interface in standard cells sets the state, and six static trim pins adjust the 16 dB and 8 dB cells in production.

```
                     TRIM16[2:0]                 TRIM8[2:0]
                          |                          |
RFIN -[att2_bt]-L1-[att16_pi]-L2-[att1_bt]-L3-[att8_pi]-L4-[att05_bt]-L5-[att4_pi]- RFOUT
          |               |              |              |              |               |
         A[2]            A[5]           A[1]           A[4]           A[0]            A[3]
          +---------------+--------------+--------------+--------------+---------------+
                                      cielo_step_ctrl
                DIN, CLK, LEN, RST -> 6-bit shift register -> LEN latch -> A[5:0]
                                                 `-> SDO (retimed on the falling CLK edge)
```

The Pi cells (16, 8 and 4 dB) and the bridged-T cells (2, 1 and 0.5 dB) sit on an artificial 50 ohm line: the line sections L1 to L5 and the port stubs absorb the cells' node capacitance in the reference state, which no lumped chain could match to 10 dB of return loss.

## Results

All figures come from the schematic (xschem leaf netlists with the kit's junction areas, the hand-written core with its estimated line sections, and the synthesised control on the kit's cell SPICE). They were made by the whole `make test` run in a clean clone whose times are in `doc/bench_times.rst`; no cell is drawn yet, so no figure is from an extracted layout. The worst corner is the worst of tt, slow_hot, slow_cold, fast_cold and fast_hot (see `signoff/cielo_step.limits.toml`). Errors are taken after trim, with the codes found at 27 C and 1.2 V held at the corner.

| figure | limit | tt | worst corner | met |
|---|---|---|---|---|
| single-bit frames decoded wrong through the serial interface | 0 | 0 | 0 | yes |
| RMS amplitude error, 64 states, 7.6 to 9.1 GHz | 0.7 dB (stretch 0.4) | 0.036 dB | 0.076 dB, fast_hot | yes |
| the same, 8 mismatch samples at tt, slow_hot, fast_cold | 0.7 dB | 0.049 dB | 0.089 dB, fast_cold | yes |
| RMS amplitude error untrimmed (code 100) | printed | 0.036 dB | 0.181 dB, fast_cold | |
| trim gain, mean of 8 mismatch samples | at least 0.01 dB | 0.022 dB | 0.018 dB, slow_hot | yes |
| reference insertion loss at 8.4 GHz | 10 dB | 4.68 dB | 5.49 dB, slow_hot | yes |
| return loss, both ports, all states, in band | at least 10 dB | 12.87 dB | 11.72 dB, slow_hot | yes |
| peak phase deviation at 8.4 GHz | 8 deg | 0.50 deg | 4.69 deg, fast_hot | yes |
| gain change at +3 dBm, reference state | 1 dB | 0.042 dB | 0.076 dB, slow_hot | yes |
| gain change at +3 dBm, 31.5 dB state | 1 dB | 0.018 dB | 0.041 dB, slow_hot | yes |
| IIP3, worst of reference and 31.5 dB states | stretch 15 dBm | 23.3 dBm | (tt only) | yes |
| settling after the LEN fall, within 0.1 dB | 20 ns | 6.2 ns | 9.5 ns, slow_cold | yes |
| static supply current | 100 uA | 1.2 uA | (tt only) | yes |
| outputs unknown after reset, RTL and netlist | 0 | 0 | | yes |
| control logic after the stock flow: violations, worst setup and hold slack (slow, fast) | 0, at least 0 | 0; 3.62, 4.32; 0.56, 0.31 ns | | yes |
| model against transistors | 0.2 dB | not built | | pending |
| self-checking bench around the model | 0 | not built | | pending |

The gain change at +3 dBm is the absolute value of the gain at +3 dBm available minus the gain at -20 dBm, so a compression and an expansion both count.

## Ports

| port | direction | function |
|---|---|---|
| RFIN, RFOUT | RF | 50 ohm ports at 0 V DC, interchangeable |
| VDD, VSS | supply | 1.2 V (1.14 to 1.26 V) and ground; VSS is the substrate |
| DIN | input | serial data, sampled on the rising edge of CLK |
| CLK | input | shift clock, 25 MHz |
| LEN | input | latch enable; A[5:0] takes the shift register on its falling edge |
| RST | input | asynchronous, active high; clears the shift register and the latch (reference state) |
| SDO | output | last shift-register stage, changed on the falling CLK edge, for chaining |
| TRIM16[2:0], TRIM8[2:0] | input | static trim codes of the 16 dB and 8 dB cells; 100 is the design centre |

A frame is six bits, 16 dB bit first. A bit at 1 switches its cell into attenuation. There is no power-on reset, so RST must be asserted at power-up.

## Building and testing

| target | what it does |
|---|---|
| `make` | xschem netlists, control synthesis, then the function bench at typical |
| `make test` | Tcl tests, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make ctrl-tb` | the control testbench on the RTL and on the synthesised netlist |
| `make flow` | the control logic through the stock OpenROAD flow, its DRC and timing |
| `make trim` | the production trim of one die (`PROCESS`, `RES`, `SEED`), codes in `build/trim/codes.txt` |
| `make trim-samples` | the same on the mismatch samples `SEEDS` |
| `make layout`, `make plots` | the drawn cells' GDS, and their pictures in `doc/` |
| `make crossings` | the crossing runs of `benches/crossings.toml`, once outside CI (`make -j5 crossings`), results in `build/crossings/` |

The tools are ngspice, xschem, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (under `FLOW_HOME`, default `/opt/orfs/flow`), KLayout with its Python module (`PYTHON_EXE`) for the kit's DRC deck, Magic and Netgen, and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), with Tcl 8.6 and GNU make from Debian. `.ci/run` installs the Debian packages, checks that the other tools are there, and calls `make test`.

The project is signed off by `signoff`, a sign-off command installed on the machine (`signoff help`), which the project needs and does not contain. It simulates the benches at every corner of `signoff/cielo_step.limits.toml` and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed, with its reason, in `signoff/pending`, which `make test` prints.

## Drawn cells

The 16 dB cell is drawn by a Magic script (`layout/att16_pi.tcl`, `make layout`) and signed off alone by `signoff/att16_pi.toml`: DRC, LVS, extraction and one row on the cell between 50 ohm ports. Magic extracts each finger of a switch as a device of its own, and the RF card's gate, bulk and junction terms scale with the finger count, so ten one-finger devices do not behave like one 100 um switch of ten fingers (24% less series capacitance and a quarter of the drain loss at 8.4 GHz). `tcl/merge_fingers.tcl` therefore joins the fingers of each switch back into one device (ng, rfmode=1, pre_layout=0), and the cell is signed off, and enters every row of the whole circuit, on that merged netlist. `tests/merge.test` compares one drawn switch, merged, with its schematic device. `make plots` draws `doc/att16_pi_layout.png`.

The 8 dB cell is drawn and signed off the same way, by `layout/att8_pi.tcl` and `signoff/att8_pi.toml`, with `doc/att8_pi_layout.png` as its picture. Its floorplan, the finger coupling of its series switch and its centring on the extraction are in the design notes.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | xschem leaf schematics of the six RF cells |
| spice/ | the core (`cielo_step_core.spice`) and the macro (`cielo_step.spice`) |
| rtl/ | control logic in SystemVerilog |
| flow/ | Yosys script of the transistor-level netlist, and the OpenROAD flow of the control logic with its constraints |
| benches/ | ngspice decks of the transistor benches, the cell benches of the drawn cells and the configuration of the crossing runs |
| tcl/ | measurement code: raw-file reader, S-parameters, I/Q envelope, trim search, bench scripts, finger merge |
| layout/ | Magic scripts of the drawn cells, and the KLayout script that adds the resistor markers to their GDS |
| tb/ | SystemVerilog testbench of the control logic |
| tests/ | Tcl tests, their inputs (cases/) and the planted faults (faults/) |
| signoff/ | sign-off configurations (the whole macro and the two drawn cells), the locked limits and the pending list |
| doc/ | design review, design notes, crossings, bench times, pictures of the drawn cells with their generator |
