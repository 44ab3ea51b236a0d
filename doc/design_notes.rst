Design notes
============

Each entry is a circuit, bench or measurement that did not work at first,
with its cause and the fix that went in. Figures are from the schematic at
the typical corner unless an entry says otherwise.

Pi cells
--------

**Node capacitance over budget.** With the switch share of each shunt arm at
15% or less and about 5 ohm of series resistance, the Pi cells bring 158, 121
and 93 fF to ground in the reference state (16, 8 and 4 dB) against 85, 80 and
65 fF in the budget. The 16 dB cell's shunt switch alone brings 29 fF an arm
and the trim about 10 fF. We kept the series-resistance budget, because it
sets the reference loss and the drift, and the line sections of the core were
sized for about 600 fF in total instead of 400 fF.

**16 dB spread wider than the trim.** The first 16 dB cell moved -0.29 and
+0.24 dB across the process corners in the core, beyond what three bits of
0.1 dB reach with 30% to spare. The switch resistance does not follow the
resistor corner, and the large phase capacitor Cc follows the capacitor
corner. The rppd part of Rs is now three short pieces (4 um wide, 0.535 um
long), whose contact resistance the kit's models hold fixed across the
resistor corners, and rsil went to 18% of Rs to restore zero temperature
slope. Note that this leans on the kit's model of contact resistance. Full
cancellation would need pieces 0.21 um long, below the rppd minimum length, and
the same split on the 8 dB cell broke that minimum too, so it was not used
there.

**8 dB trim reach.** The first 8 dB trim unit (6 kohm, 0.028 dB a step)
reached only +0.084 dB against the -0.101 dB of ss switches with bcs
resistors. The unit is now 3.7 kohm.

**Uneven trim steps.** Steps alternated (0.036 and 0.048 dB on the 8 dB cell)
because a segment switch with more fingers does not scale its junction
capacitance with its width, and that capacitance is comparable to the unit
conductance at 8.4 GHz. The 2 and 4 unit segments now use 2 and 4 copies of
one unit switch, each with its own gate resistor scaled by the count.

**Values moved by grid rounding.** Rounding resistor lengths to the 5 nm grid
moved values enough to make the centring wander by 0.03 dB. Width and length
are now chosen together so that each value lands within 0.1%.

**Drift after trim at low supply.** At 1.14 V the switch resistance rises by
about 8%, and the series switch's reference loss and the shunt switch's share
move the attenuation the same way, which rsil cannot cancel. After a trim
found at 27 C and 1.2 V the first cells moved by up to 0.15, 0.12 and 0.07 dB
(16, 8 and 4 dB), and at slow_hot and fast_cold the trim made the RMS error
worse (trim_gain_db of -0.114 and -0.046 dB, means of 8 mismatch samples).
Each Pi cell now has a small nMOS (Mx) in series with Rs, on only in the
attenuation state, with its gate on the shunt driver through its own rhigh.
Its on-resistance rises with the other switches at low supply and adds series
resistance, which cancels the lighter shunt arms and the heavier reference
loss. In the reference state Ms shorts it together with Rs. All the wide
switches move by the same fraction with supply, temperature and process, so
once the supply slope is zero the switches' temperature slope cancels too, and
the rsil only trims what is left. The cells now move by less than 0.02 dB from
27 C and 1.2 V to any corner, and the worst RMS error fell from 0.27 to
0.08 dB. Mx costs 11, 25 and 42 fF of node capacitance, so the worst return
loss fell from 12.6 to 12.05 dB and the reference loss rose by about 0.4 dB.

**Resistor limits after Mx.** With Mx taking part of Rs, the 4 dB cell's rsil
length came out negative and the 8 dB cell's rppd came out under the 0.5 um
minimum. The rsil is now 20 um wide (6 um in the 8 dB cell) and the rppd
4.8 um wide, and both slopes were zeroed again with the final geometry,
because the wider resistors had brought back a slope of about 0.013 dB over
the temperature range.

16 dB cell on the RF card
-------------------------

The figures in this section are taken in the core with the other cells
unchanged, at 8.4 GHz and trim code 100 unless stated, from the schematic
with its estimated wire loads up to the entry on finger metal and from the
merged extraction of the drawn cell after it. Most come from a short design
deck that runs only states 0 and 32 at every trim code (about 3 s a corner);
the smallsig runs named in the entries confirm them.

**Centre.** On the RF card the 16 dB bit read +0.340 dB heavy with a phase
step of +3.39 degrees, and the trim search ran into code 000. Lengthening Rpa
and Rpb alone from 3.265 to 3.60 um brought the bit to -0.056 dB with the
phase still at +2.63 degrees. Cc then set the phase: 8.515 um gave +2.63
degrees, 9.6 um -1.21 degrees and 10.5 um -3.15 degrees, and each 10 fF of Cc
adds about 0.06 dB, which Rp takes back (about 1.2 dB per um of its length).

**Drift after the new centre.** With Rp at 3.65 um and Cc at 9.2 um the bit
was centred, but the cell moved +0.042 dB from 27 C to 85 C, -0.039 dB to
-40 C and +0.011 dB from 1.2 to 1.14 V (tt), because the longer Rp lowered the
shunt switch's share of the arm and Mx now over-compensated. Widening Mx from
17 to 19.2 um zeroed the supply slope. The rsil then had too much weight, and
going from 13.2 ohm (2 um wide) to 8.6 ohm (4 um wide, 3.63 um long, since a
2 um piece would fall under the minimum length) brought the temperature
moves to -0.000 and +0.006 dB. The rppd pieces of Rs went from 47.0 to
49.7 ohm (0.55 um long) to keep the series resistance at 189 ohm.

**Trim reach.** The spread of the bit at code 100 and 27 C is set mostly by
the capacitor corner (+0.084 and -0.078 dB at wcs and bcs with tt switches),
then the switches (+0.045 dB ss, -0.050 dB ff). With the rppd contact
resistance scaled like the sheet (31.5e-6 at bcs, 38.5e-6 at wcs) it widens to
+0.27 dB (ss, wcs) and -0.22 dB (ff, bcs), because the short Rs pieces then
follow the resistor corner. Steps of 0.08 dB (unit of 2900 ohm) could not
cover that with a spare code at each end, so the unit is now 4.85 um long
(2600 ohm) and the steps are 0.085 to 0.102 dB. A 4.6 um unit gave steps up to
0.107 dB. Doubling the unit switches to 2 um did not change the drift with
code (next entry) and raised the reference loss by 0.06 dB, so they stayed at
1 um. The smallsig runs of this schematic cell read +0.020 and +0.018 dB at
the ss-bcs and ff-wcs crossings and -0.133 and -0.213 dB with scaled contacts
at bcs (ss and ff), against +0.019, +0.015, -0.135 and -0.214 dB in the
design deck.

**Drift with code at the corners.** The drift to a corner depends on the
resistor corner and on the code, by about 0.006 dB a code. At ss with wcs
the cell moves +0.017 dB to slow_hot at code 100 and +0.024 dB at code 011;
at ff with bcs it moves +0.032 and -0.030 dB to fast_cold and fast_hot at
code 100 and about 0.04 dB at code 101. The kit scales the rsil's temperature
coefficient with its corner but holds the contact resistance of the short
rppd pieces, whose negative coefficient balances the rsil at typical, so the
balance tips with the resistor corner. This is open (see the pending list).

At this point the schematic cell had Rp 12 x 3.64 um, Cc 9.0 um square
(122 fF), Rs of three rppd pieces of 49.7 ohm and an rsil of 8.6 ohm, Mx
19.2 um and trim units of 0.5 x 4.85 um, and its reference-state node
capacitance went from 161.9 to 164.0 fF, estimated wire loads included. The
entries below took it on to the drawn cell.

**Finger metal of the wide switches.** The first extraction of the drawn cell,
merged, read -1.04 dB at +14.5 degrees in the core (tt, code 100), and the
reference loss rose from 6.61 to 7.02 dB. Magic gives 2.9 fF of drain-source
coupling for each 10 um gap of the generator's fingers, with Metal1 and Metal2
on every strip, so Ms alone put 37 fF across Rs. The schematic's device
(pre_layout=1) carries only 6.4 fF of its own for such a switch. Ms, Mx and
Mp now keep Metal2 off their fingers and take it only under the bars that
join them (1.45 fF a gap), which left 19.2 fF and read -0.40 dB at +6.9
degrees.

**Centre on the extracted cell.** The rest was taken up by the cell's values,
since the drawn cell is what every row simulates: Cc went from 9 to 11 um
square (182 fF) for the phase, and Rp from 3.64 to 3.84 um. The larger Cc
shrank the trim steps to 0.061 dB, so the trim unit went from 4.85 to 3.6 um
(1970 ohm), with steps of 0.068 to 0.095 dB. The merged extraction now reads
+0.007 dB at -0.27 degrees in the core, in the design deck, and
+0.012 dB at -0.24 degrees in the smallsig run at tt with the other cells as
schematics. The reference loss is 6.88 dB and the worst return loss
12.58 dB (against 6.63 and 16.10 dB with the schematic cell), because the
drawn cell brings 16.4 fF at each port and 21 fF at each arm node against
the 4 and 2.5 fF that were estimated. Its reference-state node capacitance
(both ports driven together, 8.4 GHz, cell alone) is 256 fF, against 143.7 fF
for the schematic before this work and 161.9 fF with its first wire-load
estimates; the larger Cc and the port wiring account for most of it. The
schematic's wire loads now carry these extracted values and the Ms finger
coupling (Cw_RFA_RFB, 19.2 fF), and with them the schematic reads -0.24 dB
at +3.4 degrees. The rest comes from couplings that it does not carry, such
as the 7 fF from RFA to the gate of Ms.

**Spread of the drawn cell.** With Cc at 182 fF the capacitor corner moves
the bit by +0.177 and -0.155 dB (tt switches), against +0.084 and -0.078 dB
at 122 fF. At 27 C and code 100 the extracted cell reads +0.244 dB at ss
with wcs, -0.164 dB at ff with bcs, -0.109 dB at ss with bcs and +0.174 dB
at ff with wcs, each within the codes 001 to 110. With the contact resistance
scaled like the sheet it reads +0.378, -0.309, -0.257 and +0.305 dB, which
needs codes 000 and 111, so no step is left at either end. The drift from
27 C and 1.2 V is -0.019 and +0.020 dB at 85 C and -40 C and -0.010 and
+0.008 dB at 1.14 and 1.26 V (tt), but it grows with the resistor corner and
the code, to +0.030 dB at slow_hot (code 001), +0.073 dB at fast_cold (code
110) and -0.088 dB at fast_hot (code 111). Both are open (see the pending
list). A smaller Cc would need less of the series capacitance that it
cancels, that is a narrower Ms or less finger metal.

**Corners and crossings with the drawn cell.** The smallsig runs of the whole
circuit with the extracted cell (the other cells as schematics, 8 dB cell not
yet re-centred) give the 16 dB bit at code 100 and 8.4 GHz, and the 16 dB
code that the search picked:

.. list-table::
   :header-rows: 1

   * - run
     - bit at code 100
     - code
     - RMS after trim
     - worst return loss
   * - tt
     - +0.012 dB
     - 011
     - 0.105 dB
     - 12.58 dB
   * - slow_hot
     - +0.241 dB
     - 000
     - 0.214 dB
     - 11.55 dB
   * - slow_cold
     - +0.246 dB
     - 000
     - 0.130 dB
     - 11.19 dB
   * - fast_cold
     - -0.109 dB
     - 101
     - 0.117 dB
     - 13.86 dB
   * - fast_hot
     - -0.216 dB
     - 101
     - 0.114 dB
     - 14.38 dB
   * - ss, bcs, 27 C
     - -0.107 dB
     - 100
     - 0.125 dB
     - 13.85 dB
   * - ff, wcs, 27 C
     - +0.180 dB
     - 001
     - 0.121 dB
     - 11.32 dB
   * - ss, bcs, contacts scaled
     - -0.255 dB
     - 110
     - 0.095 dB
     - 14.34 dB
   * - ff, bcs, contacts scaled
     - -0.306 dB
     - 111
     - 0.095 dB
     - 14.64 dB
   * - ss, wcs, contacts scaled
     - +0.384 dB
     - 000
     - 0.287 dB
     - 11.12 dB
   * - ff, wcs, contacts scaled
     - +0.311 dB
     - 000
     - 0.195 dB
     - 11.07 dB

The search minimises the RMS error of all 64 states, so its codes also carry
the 8 dB cell, which still reads heavy and sits at code 000 in every run.
Every row of the whole circuit holds in these runs (phase deviation at most
6.5 degrees), but the 16 dB code reaches 000 and 111, as the spread entry
above says.

**Whole-circuit benches with the drawn cell.** With the extracted 16 dB cell
(the other cells as schematics) the tt benches took, in ngspice's "Total
analysis time": smallsig 110 s, compress 7 s and settle 309 s (5.6 ns
settling), against 48, 4 and 154 s in the last whole run, on a machine
shared by four workers. The design deck takes the same 2.1 s on the
schematic cell and on the merged extraction. The function deck stopped at
601 ns with "timestep too small" at rfin after 59 s. The same deck stops
with the 16 dB cell as it stood before this work, on the RF card and without
wire loads, at 335 ns (line4_m), so the fault lies in the deck's time step on
the RF card rather than in the drawn cell. With the drawn cell it also stops
with xmu=0.49 (601 ns), gear (260 ns) and reltol=1e-4 (510 ns), each at a
control edge. This is open (see the pending list).

Layout of the 16 dB cell
------------------------

The cell is drawn by layout/att16_pi.tcl. The RF path runs on TopMetal2 along
the axis from RFA at the left edge to RFB at the right, over Ms, which lies
across the axis with its drains barred to RFA and its sources to RFB. The
series chain (Rs1, Rs2, Mx, Rs3, Rs4) lies just above Ms. Arm a sits above
the axis and arm b below, arm b being arm a turned by 180 degrees so that
each arm's Cc and RF stack sit at its own port and both ports carry the same
wiring. Each arm holds Cc, Rp, Mp and a row of nine trim units (a dummy at
each end, then segments 2 1 2 0 2 1 2 interleaved), each active unit with
its own 1 um switch above it. All gate resistors and the drivers are in rows
above arm a, with the VSS and VDD rails at the top edge, and arm b's gate
lines run down a channel at the left edge. The dummy units have both ends on
their own ring (VSS), and signoff drops them as shorted dummies. The cell is
72.6 um along the RF path and 79.7 um across, so its ports sit on the long
edges rather than the short ones that the plan asks for (see the pending
list).

**Resistor markers.** Magic's GDS carries rppd and rhigh without EXTBlock
and rhigh without nSD, and its resistors then read as no device in LVS (0
rppd and 0 rhigh against 10 each). A KLayout script adds both layers over the
bounding box of each resistor's poly, grown 0.18 um. Over the poly heads
alone they gave EXTBlock notches and Rhi.a errors.

**Gate pads of the small drivers.** The generator's Metal2 gate pad on a
0.5 um nMOS lies 0.2 um from its drain strip (M2.b), and with a guard ring
there is no room to leave on Metal1. The drivers have no rings: their gates
are joined on Metal1, and substrate and well taps run under the VSS and VDD
rails.

**Wide Metal1 against the rings.** The VSS plane and the Mp source pad first
touched the rings of Ms and Mp, which made the rings wide lines and put them
within 0.22 um of the gate ring inside (M1.e). The plane now has substrate
taps of its own and keeps off Ms, and the Mp source pad lands only on Rp's
ring, with a 0.6 um tie from there to Mp's ring.

**Mp sources through the substrate.** LVS refused the shunt switches' sources,
which reached VSS only through the substrate. Each arm now takes them up to
the VSS rail on Metal5, landing between the drivers' outputs (the first
landing shorted drive_trim2 to VSS).

**Extraction and merge.** A whole signoff run writes the extracted key (the
merged netlist) to build/extracted, so the merge once read its own output and
dropped the unit switches' m. Magic's extraction now goes to build/magic, and
the merge refuses a netlist with ng or m other than 1. The unit switches stay
separate lines, since signoff compares a merged m=2 line as one 1 um device.

Benches and measurement
-----------------------

**Operating points of the small-signal bench.** Every ngspice ``sp`` run after
a state change fell back to dynamic gmin stepping. From a cold start the
Newton iteration does not converge through the kit's buffer cell and the
cell's own two driver inverters in cascade, although each part alone
converges. The run took 160 ms, and the trim search 11 minutes. The bench now
sets ``option noopiter`` (80 ms a run), and the trim search measures only the
states and codes that matter (next entry).

**Trim search plan.** A trim segment conducts only while its cell's shunt
switch is on, so each code of the 16 dB and 8 dB cells is measured in the
states where that cell attenuates, and the S21 of every other state and code
pair is composed in dB. The first plan assumed that an idle cell's code does
not matter at all, but state 0 moved by 6 mdB between codes 000/000 and
100/100 through the segment switches' capacitance. The idle offset of each
code is now measured in state 0, and check runs hold the composition to
5 mdB at every run of the bench (2.5 mdB at typical). The search takes 544
runs instead of 4096.

**Envelope on an uneven grid.** A straight line between time points reads a
tone of 8.4 GHz about 1% low at 10 ps steps, and the error changes with the
step, which an uneven transient grid turns into a false amplitude change of
about 0.1 dB. The I/Q detector now integrates the parabola through each time
point and its neighbours against cos and sin exactly, which leaves 0.04% at
10 ps steps.

**A planted fault that no row caught.** The first circuit fault put the
1 dB cell's series-switch gate resistor on the shunt driver. The cell then
gave about 0.4 dB instead of 1 dB, and the RMS error rose only to 0.41 dB,
under the 0.7 dB limit, so sign-off rejected the fault. The same slip in the
16 dB cell gives about 21 dB of RMS error at every corner and is the planted
fault now.

**Sp analysis with one port.** ngspice refuses an ``sp`` analysis with only
one port source, so every S-parameter deck has both ports.

Bridged-T cells and core
------------------------

**Bridge drift.** A bridge all of rsil moved the 2 dB cell by +0.21 dB from
-40 to 85 C. Each bridge is now rsil in series with rppd, with the rsil share
set for zero first-order temperature slope of the cell. In the core the three
cells now move by 0.002 to 0.008 dB over the temperature range.

**Phase step of the 2 dB cell.** With the shunt switch at the ground end of
the shunt arm the 2 dB cell stepped the phase by 1.43 degrees. With the
switch's drain on the middle node it was 0.51 degrees, and a small cap_cmim
from the shunt node to VSS (13.5, 9.0 and 3.4 fF in the 2, 1 and 0.5 dB
cells) brings it to about zero.

**Line sections too short.** Capped at the planned 132 pH, the line sections
gave only 10.7 dB of return loss, because the cells bring about 610 fF rather
than 400 fF. At 211 to 255 pH (384 to 464 um of 5 um TopMetal2) the worst
return loss is 14.9 dB at typical, and the reference loss fell from 3.71 to
3.42 dB.

**Resistor rounding.** Lengths rounded to 0.01 um on wide, short rppd
resistors left the 2 dB step 0.014 dB off. Width and length are now solved on
the 5 nm grid together.

**Compression bench time.** The first compress deck took 35 s. A 3.5 ns
transient at a 4 ps step takes 20 s, and its figures moved by less than
0.001 dB.

**IIP3 numerical floor.** Letting ngspice choose the step moved IM3 by up to
4 dB in state 63, so the step is held at 3 ps with tight tolerances (halving
it moves IM3 by under 0.02 dB). Options set inside the control section were
lost at each reset and are now an ``.options`` line. A window starting at
2 ns read IM3 0.3 dB off while the gate resistors settled, so the window is
now 8 to 28 ns.

**Bridged-T drift with supply.** After the Pi cells were compensated, the
trim gain at slow_hot was +0.00998 dB (mean of 8 samples, limit 0.01),
because the bridged-T cells still moved by -0.040, -0.030 and -0.014 dB (2, 1
and 0.5 dB) from ss at 27 C and 1.2 V to slow_hot. Splitting the drivers'
supplies showed that two thirds of it came from the series switch's reference
loss and one third from the shunt switch. Each bridge now holds a small nMOS
(Mx) with an rppd (Re) across it, on only in the attenuation state, so that
its on-resistance rise at low supply adds bridge resistance. With Re across
Mx the bridge still parallels Ms in the reference state, and a plain series
switch would have needed 150 to 250 um. Ms was narrowed from 110 to 75 um to
win back return loss, because the 9.1 GHz return loss is set by capacitance
rather than series resistance (a 140 um Ms gave 10.9 dB at slow_hot). The
cells now move by less than 0.004 dB from 27 C and 1.2 V to any corner, and
the trim gain at slow_hot is +0.018 dB. The cost is 0.6 to 1 dB more
reference loss and a worst return loss of about 11.6 dB. Each cell now moves
by about 0.02 dB between the ss and ff resistor corners at 27 C, which the
trim search sees before it picks.

Control logic and whole-circuit benches
---------------------------------------

**Time step of the whole-circuit decks.** A fixed 0.1 ns maximum step made the
function bench take 230 s, and error control with tight tolerances
(``reltol=1e-4``) gave 20 to 24 points a carrier period and 393 s for settle.
The default trapezoidal control gives about 8 points a period and agrees with
those runs within 0.02 dB, so the decks use it. A 10 ns maximum step, or
``reltol=2e-3``, stopped the function deck at slow_cold with "timestep too
small" on a CLK or DIN edge while the tone was off, so neither is used.

**Settle stopped at fast_cold.** With the compensated cells the settle deck
stopped at fast_cold with "timestep too small" at rfin on a CLK edge at 90 ns,
while the tone was off. The undamped trapezoidal rule rings in the input
stub's inductance and capacitance at steps of a nanosecond. The deck now sets
``xmu=0.49``, a slight damping of the rule, and runs through (5.1 ns at
fast_cold).

**Measurement windows past the tone gate.** The first windows of the function
bench reached past the gate's full-on span. The Tcl checks the gate over every
window now, and that check found it.

**Vector ports lost in synthesis.** ``splitnets -ports`` split A[5:0] into
separate ports, so the testbench could not bind it. It is gone from the Yosys
script, and the SPICE writer expands vector ports itself.

**Settle over its CPU budget.** About 90% of the settle deck's time points
are the two 55 ns tone windows, and the deck takes 135 to 148 s at one corner
against 120 s. ``reltol=2e-3`` brings it to about 104 s but stops the function
deck at slow_cold, so it is not used. The figure itself is 4 to 10 ns against
the 20 ns limit.

Flow of the control logic
-------------------------

**Timer crash.** OpenROAD 26Q2 stops with a segmentation fault in the
fanout-violation count when it runs before any check report, so the timing
script reports the check types first.

**Density rules.** On the 140 um block the flow's KLayout deck found 13
violations, all of them density rules, even with the flow's metal fill. The
macro's density is set by the chip's fill, so the flow bench runs the kit's
DRC deck without its density rules, and the skipped rules stand in the
pending list.

**An empty DRC report.** An empty router DRC report cannot be told from a
check that never ran, so the flow bench counts the markers in the routed
database instead. A flip-flop moved by 2.4 um gave 9 markers.

**The LEN clock.** Without LEN declared a clock the timer reports 6
unclocked latch pins and 12 unconstrained endpoints, and the flow bench stops
with an error rather than print slack that times nothing.
