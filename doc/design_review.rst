Design review
=============

The plan of CIELO-STEP was reviewed before any circuit was drawn. Each
reviewer worked concrete cases through it by hand, and only faults shown by a
failing case were kept. The table below is what that review found, how the
plan changed, and which test or run of this project covers each case now.
"Pending" means the covering part is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 2 dB and 1 dB cells were drawn on each other's control bit, so
       frames 2 and 4 gave 2 and 1 dB and 32 states were off by 1 dB
       (0.71 dB RMS).
     - Breaks the function and RMS rows
     - A2 drives att2_bt and A1 drives att1_bt; the core netlist carries a
       bit-to-cell table.
     - function bench (bits_wrong) at every corner; smallsig rms_err_db
   * - 2
     - Return loss was budgeted from capacitance alone. About 70 ohm of
       series switch resistance with 150 fF gives 7.7 dB at typical and
       6.5 dB at the slow corner.
     - Breaks return loss at every corner
     - Series resistance and node capacitance are budgeted together
       (29 ohm, about 400 fF), and line sections of about Z0²·C between
       the cells make the reference path an artificial line.
     - smallsig rl_min_db at every corner; the core netlist lists each
       line estimate with its geometry
   * - 3
     - An on series switch brings about 340 fs of Ron times junction
       capacitance at any width, so the 16 dB switch alone exceeded its
       cell's capacitance budget.
     - Breaks return loss
     - Both junctions of every on switch are counted in the node
       capacitance, and the line sections absorb it.
     - smallsig rl_min_db; each switch's Ron and capacitance are noted
       beside it in its schematic
   * - 4
     - The off capacitance of the Pi cells' series switch across Rs leads
       the phase by 10 to 12 degrees in the 16 dB cell, and no switch size
       removes it.
     - Breaks the phase row
     - A cap_cmim across each shunt resistor is a designed part of every
       Pi cell, solved together with Rs and Rp.
     - smallsig phase_dev_deg at every corner
   * - 5
     - Large gate resistors load a small gate with their own end
       capacitance, so an off switch is driven by up to 0.45 V at +3 dBm.
     - Costs compression and IIP3 margin
     - Rg stays at 30 kohm or less, and the gate-tracking ratio counts the
       resistor's end capacitance.
     - compress at every corner, including fast_hot, which also prints the
       worst of several other states
   * - 6
     - With 43% of a shunt arm in the switch, the switch's +0.3 %/K moves
       the 16 dB cell by about 1 dB between 27 C and 85 C, after a trim
       found at 27 C.
     - Breaks the RMS row at four corners
     - Each cell is designed for zero first-order temperature slope: the
       switch share of a shunt arm is 15% or less and part of each Pi
       cell's Rs is rsil.
     - smallsig rms_err_db at every corner, the trim held from 27 C
   * - 7
     - The rsil bridges of the bridged-T cells were said to drift less than
       0.05 dB, but the 2 dB cell moves 0.14 to 0.19 dB over temperature.
     - Costs margin
     - The bridge drift is used to cancel the cell's switch drift.
     - as 6
   * - 8
     - The trim reach was smaller than the spread of the passives, most of
       all where ss switches meet bcs resistors (0.70 dB on the 16 dB cell).
     - Breaks RMS at the process crossings
     - The reach is sized from the corners and crossings with 30% to
       spare, and the step is kept at 0.1 dB or less.
     - smallsig trim_gain_db with mismatch (trim_lowers_error at tt,
       slow_hot and fast_cold); the crossing runs, which are pending
   * - 9
     - Cells centred alone in 50 ohm put state 63 at +1.1 dB once
       cascaded, and a model that adds cell attenuations misses by the
       same.
     - Breaks RMS and model agreement
     - Cell values are centred in the core netlist; the model cascades
       full two-port S-parameters.
     - smallsig rms_err_db; the model bench (pending)
   * - 10
     - A latch that acts on the rising LEN edge, or is transparent while
       LEN is high, passes a bench that pulses LEN after the frame.
     - A row passes with a broken latch
     - Frames are loaded with LEN high, and S21 just before the fall must
       still show the previous state.
     - function bench (bits_wrong) at every corner; the control testbench
       in the logic bench checks A[5:0] stable while LEN is high, and a row
       of our own (control_testbench) holds its count of failed checks at 0.
       The planted fault len_latch_on_rising_edge (the latch on the rising
       LEN edge) is held by logic_bench, the model's testbench (246 failed
       checks, design notes, logic bench around the model).
   * - 11
     - SDO taken on the rising CLK edge races a second macro chained on
       the same clock (0.07 to 0.16 ns of margin against the skew).
     - Breaks the chained frame
     - SDO comes from a stage clocked on the falling CLK edge.
     - the control testbench in the logic bench, with two chained
       instances and ±2 ns of CLK skew, on the RTL and the synthesised
       netlist
   * - 12
     - The path from the shift register to the LEN latch was untimed, so
       LEN falling within clock-to-Q latches a shifted frame unseen.
     - A row passes with a broken interface
     - LEN setup and hold of 10 ns in the datasheet; the SDC makes LEN a
       clock whose falling edge is timed against CLK.
     - flow slack rows at the slow and fast libraries, which fail when no
       path from the shift register to the latch is timed; the control
       testbench's LEN setup and hold cases (event order only, at zero
       delay)
   * - 13
     - At state 63 a -20 dBm tone is smaller at RFOUT than the charge the
       switch gates inject, so a settling detector reads the glitch.
     - False settling figure
     - A -10 dBm tone, and its amplitude by I/Q demodulation over whole
       carrier periods.
     - settle bench; the detector's Tcl test on a known step with a slow
       pulse added
   * - 14
     - A continuous tone through two frame loads needs about 160,000 time
       points, 8 to 16 minutes a corner.
     - Costs CI time
     - Frames are loaded with the tone off, and the tone is gated on only
       around each LEN fall.
     - settle CPU time at the typical corner in doc/bench_times.rst (over
       its 120 s budget, see the design notes)
   * - 15
     - A trim search run at the wrong temperature still prints plausible
       figures.
     - A row passes on the wrong conditions
     - The smallsig Tcl stops with an error when ngspice reports any other
       temperature or supply for the search.
     - Tcl tests with a search written at 50 C by ngspice and with a
       search at 1.14 V, which must fail
   * - A
     - TRIM16 and TRIM8 crossed in the top netlist pass every row, because
       smallsig trims the core and the model is compared at code 100 only.
       Codes found on the core then reach the wrong cells (about 0.6 dB on
       the 16 dB cell).
     - Ships a wrong trim
     - The model bench must also compare the model with the whole circuit,
       driven at its macro trim pins, at unequal codes such as 001/110 and
       110/001, inside err_max_db.
     - model bench (pending; the rule stands in its pending row)
   * - B
     - A one-sided maximum on gain deviation passes a 1.5 dB compression if
       the figure is signed one way, and a 1.5 dB expansion if signed the
       other.
     - A row passes with a compressing or expanding state
     - gain_dev_ref_db and gain_dev_max_db are the absolute value of the
       gain at +3 dBm minus the gain at -20 dBm.
     - compress bench; Tcl test with one compressing and one expanding
       case

Review of the first circuit
---------------------------

The first circuit was reviewed again after it landed, by running it. The
table below is what that review found, how the design changed, and what
covers each case now. Numbers follow the review's own list, and the last row
gathers its smaller findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Every RF switch was simulated on the kit's DC card. On the RF card
       the reference loss read 6.55 dB instead of 4.68 dB, every bit read
       heavy (16 dB bit +0.34 dB) and the trim search ran into 000/000.
     - Margins and trim reach gone
     - Every RF-path switch (series, shunt, compensation and trim) uses
       the RF card, and the six cells and the line sections were
       re-centred on it, the Pi cells on their extracted layouts.
     - smallsig at every corner and on the mismatch samples; compress,
       iip3, function and settle on the same card, the transients with a
       50 ps maximum step and KLU, which run through at every corner
       (design notes, function deck at slow_cold).
   * - 17
     - The trim reach leaned on the kit's fixed rppd contact resistance.
       With the contacts scaled like the sheet the first 16 dB cell moved
       -0.13 and +0.17 dB instead of +0.03 and +0.02 dB.
     - Trim reach gone at the ends
     - The crossing runs scale every rppd contact (contact_scale 0.9 at
       bcs, 1.1 at wcs). The 8 dB unit is 7.2 um and keeps a spare code
       at each end. The drawn 16 dB cell does not: it needs codes 000 and
       111 with scaled contacts.
     - make crossings (doc/crossings.rst); the 16 dB miss is in the
       pending list
   * - 18
     - No wire loads inside the cells. 5 fF at each cell port took the
       worst return loss from 12.87 to 12.29 dB at tt, and 12 fF to
       10.47 dB at slow_hot.
     - The specification's wire-load rule; return-loss margin
     - Each RF node and port of the schematic cells carries an estimated
       wire-load capacitor (Cw and the node's name) with its geometry
       beside it. The drawn Pi cells lose them in their LVS view and bring
       their extracted wiring instead.
     - smallsig rl_min_db and the bit errors at every corner
   * - 19
     - The line sections took the substrate surface as their ground and
       counted conductor loss only. Twice that loss gave 5.33 dB of
       reference loss.
     - Margin
     - Microstrip on TopMetal2 over a Metal1 plane on VSS. Inductance,
       capacitance and the strip and return loss at 8.4 GHz come from the
       kit's layer stack and stand beside each section in the core
       netlist.
     - smallsig il_ref_db and rl_min_db at every corner; the crossing run
       with twice the line loss (smallsig_lossy)
   * - 20
     - The compress bench missed state 32, which puts the whole input
       across the off 16 dB series switch (+0.32 dB at +6 dBm at
       fast_hot).
     - Coverage
     - States 32 and 48 run beside the reference and 31.5 dB states and
       are printed (gain_dev_state32_db, gain_dev_state48_db).
     - compress bench; Tcl tests with both states and a bench without
       state 32, which must fail
   * - 21
     - The control testbench gated nothing: with the LEN fault it printed
       ctrl_failures = 318 and exited 0.
     - A broken SDO or shift register passes
     - A row of our own (control_testbench) holds logic.ctrl_failures at
       0, since signoff's goals read only the rows' figures. The planted
       SDO fault (SDO on the rising CLK edge) has a second entry that names
       this row, so the count is shown to fail.
     - control_testbench row; fault sdo_on_rising_clk_control (1572 failed
       checks, 524 on each of the RTL, synthesised and routed netlists);
       fault sdo_on_rising_clk holds the same slip on logic_bench (573),
       both in the design notes, logic bench around the model
   * - 22
     - The flow's DRC left the kit's antenna rules out and said nothing of
       it.
     - A check skipped without record
     - run_drc.py runs with --antenna, its markers count in violations,
       and the flow bench stops when the antenna deck left no log.
     - flow bench (0 antenna markers)
   * - 23
     - Changing max to min in the RMS over the band passed every test,
       because the known core was flat over frequency; point_at had no
       test.
     - A later edit can understate the headline figure
     - Tests with the worst band point first and last, point_at at the
       first, middle and last points and off the band, and a known core
       with 0.3 nH at RFIN whose reference loss at 8.4 GHz and worst
       return loss at 9.1 GHz are known.
     - tests/smallsig.test (both edits now fail it)
   * - 24
     - Magic writes each finger of a switch as a device of its own, and on
       the RF card ten one-finger devices are not one 100 um switch of ten
       fingers: 12.7 fF series and 0.074 mS drain conductance against
       16.8 fF and 0.261 mS at 8.4 GHz (off, device alone).
     - Moves the drawn cells and their phase; CI time
     - tcl/merge_fingers.tcl joins the fingers of each switch into one
       device (ng, w and junction areas summed, rfmode=1 and pre_layout=0
       on the switches whose gates are fed through an rhigh), and the
       drawn cells are signed off and simulated on that netlist.
     - tests/merge.test (one drawn switch against its schematic device, a
       hand-written finger list, garbled and missing input);
       signoff/att16_pi.toml and signoff/att8_pi.toml pex and the whole
       circuit with the extracted key
   * - 25
     - Model runs at slow_hot and fast_cold side by side would share one
       parameter file in model/ and overwrite it, and about 0.8 dB of
       error would come from the other corner's cells.
     - Breaks model_agreement by run order
     - The model bench and the logic bench each write their own parameter
       file in their run folder from block runs at their corner, and pass
       it to the model by plusarg. model/ holds only the model's source,
       and nothing generated is committed.
     - model bench at every corner (err_max_db 0.049 to 0.055 dB in the
       same run); logic bench at tt
   * - 26
     - Comparing the model only at trim codes 100/100 hides crossed trim
       buses, since both cells then see the same code.
     - A wiring slip passes every row
     - The model bench also runs the whole macro in one transient with an
       8.4 GHz tone: frame 48 through the serial pins, then the trim pins
       at 100/100, 001/110 and 110/001, and err_max_db takes the worst of
       these too.
     - planted fault trim_buses_crossed (TRIM16 and TRIM8 crossed in the
       macro netlist) on model_agreement: err_max_db 0.252 to 0.386 dB
       with it at the five corners (whole clean-clone run at e1c7ed0)
   * - –
     - The testbench printed failure times 100 times too large; its LEN
       setup and hold case ran CLK at 100 MHz and checked event order
       only; the settle deck read the tone 0.25 dB low without saying so;
       rows 10 and 12 of the first table were stale; the README lacked
       tools and targets.
     - Documentation
     - $timeformat in ns; setup and hold cases at 25 MHz with a comment
       that they check event order; a note in the settle deck; rows 10
       and 12 rewritten; the README's tools and make targets.
     - the control testbench in the logic bench

Review of the drawn cells
-------------------------

The landing with both Pi cells drawn, the model and the datasheet was
reviewed again by running it, after the main figure had been reproduced with
an independent deck on the merged extractions. The plan for the wiring
resistance that came out of it was then reviewed in turn before any work
began (rows 36 to 40). Most of these cases go back to one fact: the
extraction that every row simulates holds capacitance only. Rows 33 and 34
and the smaller findings of the last row are open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Every RF-path via stack of the drawn 16 dB cell was one cut a level
       from Metal3 to TopMetal2, about 21 ohm typical a stack. Its RC
       extraction against its capacitance-only one (fingers unmerged, cell
       alone at 8.4 GHz and tt) read 4.68 against 1.51 dB of reference
       loss and a step of 13.40 against 15.83 dB.
     - The die misses reference loss (about 11 dB) and the 16 dB bit by 2
       to 3 dB, beyond the trim; no signed-off figure saw it.
     - Every RF-path via is an array sized for resistance and current, and
       the cell is re-centred where the resistance moves it.
     - rc_compare rows att16_wiring_ref_loss, att16_wiring_step,
       att16_wiring_phase and att16_wiring_coarse in the 16 dB cell's own
       configuration, the RC netlist's resistors at 2.2 times: after the
       redraw 0.228 dB, 0.123 dB and 5.74 degrees, so the coarse row is
       met and the three budget rows are open in the pending list
   * - 28
     - The same comparison on the drawn 8 dB cell read 1.61 against
       1.23 dB of reference loss and a step of 9.20 against 7.87 dB.
     - The 8 dB bit 1.3 dB heavy on the die
     - The resistive wiring (series chain, straps, arm taps) is widened or
       strapped.
     - rc_compare rows att8_wiring_ref_loss, att8_wiring_step,
       att8_wiring_phase and att8_wiring_coarse in the 8 dB cell's own
       configuration: after the redraw 0.233 dB, 0.008 dB and 1.23
       degrees, so the coarse and step rows are met and the reference-loss
       and phase rows are open in the pending list
   * - 29
     - The 16 dB cell's series-switch strips were Metal1, 0.26 um wide and
       9.86 um long, tapped at one end: 1.6 mA rms each at +3 dBm against
       the kit's 0.36 mA for that width, and 6.3 mA rms through one Via3
       cut against 0.4 mA.
     - Reliability at the datasheet's largest input
     - Straps on Metal2 or Metal3, tapped at both ends.
     - the current-density table of the RF path at the largest stated
       input, rms, against the kit's figures (doc/current_density.rst);
       the 8 dB cell's Metal1 finger strips stay over the kit's figure and
       are listed in the pending list
   * - 30
     - The 16 dB cell's layout fault cut a trim bus one unit short, which
       left that unit between RFA and arm_a through its own switch: the same
       circuit at every code, failing LVS on a net count only.
     - The planted fault proves nothing about a real slip.
     - A real open: the via from the RF bus to one trim unit left out.
     - the trim-via fault, in place of the trim-bus fault, on the 16 dB
       cell's LVS
   * - 31
     - Every logic fault named logic_bench, while this table and the
       design notes said that the LEN and SDO faults were held by the
       control testbench's row.
     - A row whose count was never shown to fail
     - A second entry of the SDO fault, sdo_on_rising_clk_control, names
       control_testbench; rows 10 and 21 name the rows that hold each
       fault.
     - fault sdo_on_rising_clk_control (1572 failed checks, design notes,
       logic bench around the model)
   * - 32
     - Changing max to min in settle::main's pick of the slower edge passed
       all 12 settle tests, and a dropped factor 2 or out and in exchanged
       in model::read_tran or read_core passed all 19 model tests.
     - A later edit can understate settling or the model's error.
     - Tests through settle::main with the slower edge first and second,
       and of both raw readers on synthetic runs with a known answer, in
       both orders, with the vectors exchanged and cut short.
     - the settle-main tests in tests/settle.test and the read-tran and
       read-core tests in tests/model.test; each of the three edits fails
       them
   * - 33
     - ``make mismatch`` last ran on the first 16 dB drawing: the record
       reads 0.412 dB untrimmed at slow_hot against 0.228 dB today, and 38
       of 40 samples at the end code, which no longer holds.
     - The specification's trim evidence is not of the delivered circuit.
     - Open: the mismatch run is made again after the redraw, each figure
       naming its run.
     - open (the mismatch record; the pending list)
   * - 34
     - ``make trim`` writes codes as 100 and 011, ``make touchstone``
       refuses 100 and reads 011 as octal, the Touchstone headers print
       decimal, and a second run at other codes overwrites the first.
     - An integrator's trim set up wrong
     - Open: three-bit binary everywhere, and the codes in the folder
       name.
     - open (Tcl tests of the argument parsing to come)
   * - 35
     - The 4 dB and bridged-T schematics carried 2.1 to 4.0 fF a port and
       no finger metal across the series switch, against 16.4 and 13.9 fF
       a port on the drawn cells. With the drawn cells' figures the worst
       return loss fell from 13.93 to 12.98 dB at tt.
     - Return-loss margin overstated by about 1 dB
     - Wire loads taken from the drawn cells' extraction, 9.9 to 13.2 fF a
       port and 0.165 fF a micron of switch across each series and
       compensation switch, the four cells re-centred, and L5 lengthened
       from 238 to 580 um (design notes, wire loads from the drawn Pi
       cells).
     - smallsig rl_min_db at every corner
   * - 36
     - One wiring allowance served every cell and was never summed:
       0.049 dB and 0.29 degrees would pass the 0.5 dB cell at 2.5 times
       its own error budget, and six cells at 0.29 degrees add 1.7 degrees
       in state 63 to a crossing already at 7.35 degrees.
     - The phase row at the crossings and the small cells' budgets
     - Each cell's wiring takes at most a quarter of its own error and
       phase budgets, and the six together at most 0.3 dB of reference
       loss, as the plan's wiring budget table sets them.
     - each drawn cell's wiring rows at its own budget (0.05 dB, 0.03 and
       0.02 dB, 0.37 and 0.30 degrees for the 16 and 8 dB cells), open in
       the pending list where the redraws miss them
   * - 37
     - Only typical via resistance was compared, and the RC netlist's
       resistors do not follow the corners; the kit's maximum a cut is 2.2
       times typical for Via1 to Via4, so a drawing just inside 0.05 dB at
       typical reads about 0.11 dB at the maximum.
     - A row met on paper and missed on the die
     - Every resistor of the RC netlist is scaled by 2.2 before the
       comparison.
     - rc_compare (resistor_scale printed); tests/rc_compare.test, a
       known cell through ngspice at the bench's scale
   * - 38
     - The one-cut via fault was aimed at a budget row that stays pending
       until the redraw, and a fault must turn a passing item into a
       failing one.
     - A fault that can never be caught
     - A coarse row (reference loss and step moved by at most 0.25 dB),
       met today, carries the fault.
     - the one-cut via fault on att16_wiring_coarse
   * - 39
     - The floorplan and node-capacitance attempts move the Pi cells'
       ports and take 78 fF from the 16 dB cell, about a line section,
       after the via redraw, the core and the records had been done once.
     - Each Pi cell drawn twice, and the core and records set twice
     - One final redraw of each Pi cell settles vias, floorplan and node
       capacitance together; the other cells and the records follow it.
     - the redraws of the 16 and 8 dB cells; the pending list
   * - 40
     - signoff puts the signed-off netlist in place of a deck's own
       definition of a project cell, so two netlists under the cell's name
       compare the merged one with itself and read zero; a layout fault
       built by ``make layout`` alone leaves a stale RC netlist.
     - A row that reads zero whatever the wiring
     - A command bench includes both extractions under names of their own
       (cell_c and cell_rc); the known answer of the first drawings is
       recorded in the design notes, and the layout faults' builds remake
       both extractions.
     - rc_compare; tests/rc_compare.test (renaming, a second or missing
       subcircuit, figures in both orders, a known cell); the via fault's
       build
   * - 41
     - Crossings ran at 1.14 V only; ff/wcs at -40 C and 1.26 V fails phase
       unlisted; the datasheet quoted pre-redraw cells.
     - Misleads tile budgets
     - Corner added and listed; the datasheet's figures retaken on the
       redrawn cells.
     - pending crossings_phase; make crossings
   * - –
     - Smaller findings: rhigh pieces simulate about 9% above their
       labels; the bridged-T Rgp reads 32 kohm against the 30 kohm rule
       and the 4 dB cell's Rgx·Cg 2.05 ns against 2 ns; the line-loss
       comments are worked at the strip's own 84 ohm, about half the loss
       on the loaded 50 ohm line; the trim switches' extracted gate wiring
       lowers their gate tracking; figures retyped in the datasheet's prose
       differ from its table; the pending list quotes bench times that
       doc/bench_times.rst no longer holds; the datasheet lacks absolute
       maximum ratings, an ESD statement, the ports' reference plane, pin
       capacitance, SDO drive, minimum LEN width, dynamic supply current,
       and the model and Touchstone files as delivered views.
     - Documentation and margins
     - Open
     - open (later work)
