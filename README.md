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

The 16 dB and 8 dB cells are drawn, and every figure below simulates them as their extracted layouts with the fingers of each switch merged (see Drawn cells). The other four cells are xschem schematics with the kit's junction areas and wire loads estimated from the drawn cells' extraction, the line sections are hand estimates of microstrip in the core netlist, and the control is the synthesised netlist on the kit's cell SPICE. All RF switches use the kit's RF card. The figures come from the whole `.ci/run` in a clean clone at commit 51b2aa3 (`make test`), where every row of `signoff/cielo_step.toml` was met at every corner. The worst corner is the worst of tt, slow_hot, slow_cold, fast_cold and fast_hot (see `signoff/cielo_step.limits.toml`). Errors are taken after trim, with the codes found at 27 C and 1.2 V held at the corner.

| figure | limit | tt | worst corner | met |
|---|---|---|---|---|
| single-bit frames decoded wrong through the serial interface | 0 | 0 | 0 at every corner (1) | yes |
| RMS amplitude error, 64 states, 7.6 to 9.1 GHz | 0.7 dB (stretch 0.4) | 0.058 dB | 0.101 dB, slow_hot | yes |
| the same, 8 mismatch samples at tt, slow_hot, fast_cold | 0.7 dB | 0.083 dB (worst sample) | 0.138 dB, slow_hot sample 3 | yes |
| RMS amplitude error untrimmed (code 100) | printed | 0.125 dB | 0.340 dB, slow_cold | |
| trim gain, mean of 8 mismatch samples | at least 0.01 dB | 0.063 dB | 0.061 dB, fast_cold | yes |
| reference insertion loss at 8.4 GHz | 10 dB | 7.67 dB | 8.71 dB, slow_hot | yes |
| return loss, both ports, all states, in band | at least 10 dB | 12.72 dB | 11.58 dB, slow_cold | yes |
| peak phase deviation at 8.4 GHz | 8 deg | 1.42 deg | 7.01 deg, fast_hot | yes |
| gain change at +3 dBm, reference state | 1 dB | 0.040 dB | 0.069 dB, slow_hot | yes |
| gain change at +3 dBm, 31.5 dB state | 1 dB | 0.026 dB | 0.050 dB, slow_hot | yes |
| IIP3, worst of reference and 31.5 dB states | stretch 15 dBm | 26.7 dBm | (tt only) | yes |
| settling after the LEN fall, within 0.1 dB | 20 ns | 5.3 ns | 8.0 ns, slow_cold | yes |
| static supply current | 100 uA | 1.2 uA | (tt only) | yes |
| failed checks of the control testbench, RTL, synthesised and routed netlists | 0 | 0 | | yes |
| outputs unknown after reset, RTL, synthesised and routed netlists | 0 | 0 | | yes |
| control logic after the stock flow: violations, worst setup and hold slack (slow, fast) | 0, at least 0 | 0; 3.62, 4.32; 0.56, 0.31 ns | | yes |
| 16 dB cell alone, DRC, LVS, extraction and step at code 100 | 15.5 to 16.5 dB | 16.20 dB | 15.90 to 16.47 dB | yes |
| 8 dB cell alone, DRC, LVS, extraction and step at code 100 | 7.85 to 8.15 dB | 7.97 dB | 7.94 to 8.06 dB | yes |
| wiring resistance of the 16 dB cell at 2.2 times (tt only): reference loss, step, phase step added | coarse 0.25 dB; budget 0.05 dB, 0.03 dB, 0.37 deg | 0.228 dB, 0.123 dB, 5.74 deg | | coarse only |
| wiring resistance of the 8 dB cell at 2.2 times (tt only): reference loss, step, phase step added | coarse 0.25 dB; budget 0.05 dB, 0.02 dB, 0.30 deg | 0.233 dB, 0.008 dB, 1.23 deg | | coarse and step |
| model against transistors, \|S21\| over 64 states on the core and three trim settings on the whole macro | 0.2 dB | 0.058 dB | 0.060 dB, slow_cold | yes |
| self-checking bench around the model, failed checks | 0 | 0 | (tt only) | yes |

(1) On the RF switch card the function and settle decks need a 50 ps maximum step to run through (design notes, transients on the RF switch card). With the default solver the function deck at slow_cold ran past signoff's 30-minute time-out; with KLU it runs through at every corner (design notes, function deck at slow_cold).

The gain change at +3 dBm is the absolute value of the gain at +3 dBm available minus the gain at -20 dBm, so a compression and an expansion both count. The wiring rows compare each drawn cell's RC extraction, every wiring resistor at 2.2 times its value, with its capacitance-only extraction (Drawn cells); their budget rows are open in `signoff/pending`. The crossings of passives against transistors, run once outside CI, are in `doc/crossings.rst`, its tables for the cells before the redraw. The smallsig crossings on the redrawn cells (design notes, line sections) read 8.73 degrees of phase deviation at ss switches with bcs passives and 85 C with the line loss as estimated, and 8.12 degrees with ff switches and wcs passives at -40 C and 1.26 V (ff_wcs_cold_hv, commit 9e81173), both failing the specification's 8 degrees, and 10.32 dB of reference loss there with twice that loss, and the 16 dB trim takes its end code at the slow corners and the ff_wcs crossings, which the pending list carries.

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
| `make routed` | the control logic through the stock flow alone, for the routed netlist that the logic bench simulates (part of `make build`) |
| `make model` | the model bench at tt: block runs, the model's parameter file and its comparison with the transistors |
| `make flow` | the control logic through the stock OpenROAD flow, its DRC and timing |
| `make trim` | the production trim of one die (`PROCESS`, `RES`, `SEED`), codes in `build/trim/codes.txt` |
| `make trim-samples` | the same on the mismatch samples `SEEDS` |
| `make layout` | the drawn cells' GDS |
| `make plots` | the datasheet's curves and the drawn cells' pictures in `doc/` (runs in `build/plots`; needs `make mismatch` first) |
| `make touchstone` | a two-port Touchstone file of each of the 64 states in `build/touchstone/CORNER` (`CORNER`, `TRIM16`, `TRIM8`) |
| `make mismatch` | the small-signal bench on 40 mismatch samples at tt, slow_hot and fast_cold, recorded in `doc/mismatch.rst` (about 75 minutes on three cores) |
| `make schematic-plots` | pictures of the macro sheet, the 4 dB Pi and the 2 dB bridged-T in `doc/` |
| `make schematic-compare REV=...` | the cells' netlists at another revision against today's, device by device |
| `make crossings` | the crossing runs of `benches/crossings.toml`, once outside CI (`make -j5 crossings`), results in `build/crossings/` |

The tools are ngspice, xschem, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (under `FLOW_HOME`, default `/opt/orfs/flow`), KLayout with its Python module (`PYTHON_EXE`) for the kit's DRC deck, Magic and Netgen, ImageMagick for the schematic pictures, gnuplot for the datasheet's curves, and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), with Tcl 8.6 and GNU make from Debian. `.ci/run` installs the Debian packages, checks that the other tools are there, and calls `make test`.

The project is signed off by `signoff`, a sign-off command installed on the machine (`signoff help`), which the project needs and does not contain. It simulates the benches at every corner of `signoff/cielo_step.limits.toml` and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. What is not met or not built yet is listed, with its reason, in `signoff/pending`, which `make test` prints.

## Model and datasheet

`model/cielo_step_model.sv` is a real-number model of the macro for chip simulations: the control RTL on its serial pins, and the ABCD matrices of the RF path's fifteen blocks multiplied at a band point, from a parameter file that block runs at a corner write (`tcl/model_params.tcl`). The model bench compares it with the transistors at every corner, and the logic bench (`tb/cielo_step_model_tb.sv`) checks it after every LEN fall. `doc/datasheet.rst` is the datasheet, with its curves from `make plots`, and `doc/mismatch.rst` the record of the trim on 40 mismatch samples a corner.

## Drawn cells

The 16 dB cell is drawn by a Magic script (`layout/att16_pi.tcl`, `make layout`) and signed off alone by `signoff/att16_pi.toml`: DRC, LVS, extraction, one row on the cell between 50 ohm ports, and the rows of the wiring comparison below. Its ports RFA and RFB sit on its short edges, on the axis of the line sections, and the RF path runs straight along it on TopMetal2. The shunt arms mirror each other about the axis, each with its shunt switch at the port, and each arm has its own row of drivers at the RFB end, so that no drive line crosses the RF path. Magic extracts each finger of a switch as a device of its own, and the RF card's gate, bulk and junction terms scale with the finger count, so ten one-finger devices do not behave like one 100 um switch of ten fingers (24% less series capacitance and a quarter of the drain loss at 8.4 GHz). `tcl/merge_fingers.tcl` therefore joins the fingers of each switch back into one device (ng, rfmode=1, pre_layout=0), and the cell is signed off, and enters every row of the whole circuit, on that merged netlist. `tests/merge.test` compares one drawn switch, merged, with its schematic device. `make plots` draws `doc/att16_pi_layout.png`.

That merged netlist holds capacitance only, so the cell's wiring resistance is shown apart by the `rc_compare` bench: signoff's RC extraction with every wiring resistor at 2.2 times its value (the kit's maximum a via cut) against the capacitance-only extraction, cell alone at 8.4 GHz and tt. Every RF-path via is an array and the switch fingers are strapped, which takes the reference loss added by the wiring from 6.0 to 0.23 dB. The coarse row (0.25 dB) is met, and the budget rows of reference loss, step and phase are open (`signoff/pending`). The current density of the RF path at +9 dBm, against the kit's figures, is in `doc/current_density.rst`.

The 8 dB cell is drawn and signed off the same way, by `layout/att8_pi.tcl` and `signoff/att8_pi.toml`, with `doc/att8_pi_layout.png` as its picture. Its RF ports sit on its two short edges on the axis, with the RF path straight on TopMetal2 between them, Ms on the axis at the middle and the series chain above it. Each shunt arm has its switch at the port and mirrors the other about the axis, with its gate resistors and drivers at its own edge, so the control inputs and VDD are labelled at both edges and joined where the core instantiates the cell (`joined` in both configurations). Every RF-path via is an array. The `rc_compare` bench of `signoff/att8_pi.toml` compares the cell's RC extraction, its resistors at 2.2 times their value, with the capacitance-only one; its coarse row and its step budget row are met, and the budget rows of reference loss and phase step are pending. The currents of the RF path at +9 dBm are tabulated in `doc/current_density.rst`. The floorplan, the node capacitance, the wiring attempts and the centring on the extraction are in the design notes.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | xschem leaf schematics of the six RF cells, their symbols, and a macro sheet for reading (`cielo_step.sch`, not simulated) |
| spice/ | the core (`cielo_step_core.spice`) and the macro (`cielo_step.spice`) |
| rtl/ | control logic in SystemVerilog |
| flow/ | Yosys script of the transistor-level netlist, and the OpenROAD flow of the control logic with its constraints |
| benches/ | ngspice decks of the transistor benches, the cell benches of the drawn cells and the configuration of the crossing runs |
| tcl/ | measurement code: raw-file reader, S-parameters, I/Q envelope, trim search, bench scripts, finger merge |
| layout/ | Magic scripts of the drawn cells, and the KLayout script that adds the resistor markers to their GDS |
| model/ | the real-number model |
| tb/ | SystemVerilog testbenches of the control logic and of the model |
| tests/ | Tcl tests, their inputs (cases/) and the planted faults (faults/) |
| signoff/ | sign-off configurations (the whole macro and the two drawn cells), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossings, mismatch record, bench times, and the pictures and curves with their generators |
