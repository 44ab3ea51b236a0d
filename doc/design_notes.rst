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

Trim reach of the drawn 16 dB cell
----------------------------------

The figures in this section come from a short design deck of the core at
8.4 GHz (states 0 and 32 at every 16 dB code, the 8 dB code at 100, the
16 dB and 8 dB cells extracted and merged, the others from their
schematics), run through ``signoff sim`` at 27 C and 1.2 V on each process
and passive corner and again at the corner's own temperature and supply.
The cases marked "scaled" give every rppd contact the sheet's corner
(rzspec 31.5e-6 at bcs, 38.5e-6 at wcs), as ``tcl/crossings.tcl`` does.
The trim keeps a step to spare at each end when the bit's zero lies between
codes 001 and 110 in every case. On the cell as first drawn it read -0.318
(ff, bcs, scaled) to +0.370 dB (ss, wcs, scaled) at code 100, which needs
codes 111 and 000. Of that, the capacitor corner alone gives +0.161 and
-0.153 dB through Cc, the scaled contacts about 0.14 dB each way, and the
switch corner about 0.04 dB.

The first attempt is the entry on the spread of the drawn cell above.
Attempts 2 to 5 below were made on a copy of the merged extraction with
values changed. The Ms finger metal and the Ms and Mx junction areas were
scaled with the width in the copy.

**Attempt 2, a capacitor across Rs.** A cap_cmim of 3.5 um square (about
20 fF) from RFA to RFB would follow the capacitor corner against Cc. At tt
it moved the bit by -0.564 dB and the phase step by +7.2 degrees, and the
capacitor corner then moved the bit by +0.103 and -0.095 dB instead of
+0.161 and -0.153 dB. Restoring the phase takes about 70 fF more of Cc
(about 0.1 degrees and 0.008 dB a fF near 9.7 um square), and the corner of
that capacitance takes the gain back, so this was not pursued.

**Attempt 3, Cc without a corner.** With Cc as a plain 182 fF capacitor,
which is how a drawn metal-finger capacitor would extract, the spread fell
to -0.190 to +0.183 dB, and the phase steps at the ss-bcs and ff-wcs
corners to +0.99 and -0.34 degrees (+2.74 and -2.43 before). This was not
used. The kit gives extracted metal no corner at all, so the figure would
hide the variation of such a capacitor on silicon rather than remove it, and
the plan makes Cc a cap_cmim.

**Attempt 4, a narrower Ms.** Cc balances the off capacitance and the
finger metal of Ms, so a narrower Ms needs less of it. With Ms at 80 um
(Cc 9.66 um square, Rp 3.349 um, trim unit 3.8 um) the spread was -0.216
to +0.257 dB, and at 64 um (Cc 9.11 um, Rp 3.118 um) -0.173 to +0.201 dB.
The reference loss rose by 0.16 and 0.30 dB at tt, and with 80 um the drift
at code 100 grew to -0.071, +0.100 and -0.108 dB at slow_hot, fast_cold and
fast_hot, because the on-resistance of Ms now sets more of the reference
loss and Mx no longer balanced it. We kept 80 um, since 64 um would bring
the reference loss to 9.15 dB at slow_hot in this deck.

**Attempt 5, Mx and rsil for the narrower Ms.** With Ms at 80 um, Mx at
13.54 um zeroed the supply slope and an rsil 4.35 um long the temperature
slope at tt (finite differences in the design deck). Mx then takes 13 ohm
more of the series resistance. Keeping the rppd pieces of Rs at 0.55 by
4.28 um and centring with Rp (3.809 um, unit 4.0 um) gave -0.215 to
+0.278 dB. Pieces of 0.5 by 4.455 um (44.9 ohm each, which keeps the series
resistance) gave -0.203 to +0.193 dB, because the shorter pieces put more of
their resistance in the contacts, and the cell then moves less with the kit's
resistor corner.

**Attempt 6, drawn.** The cell is now drawn with Ms of 8 fingers of 10 um
(80 um), Mx of 2 fingers of 6.77 um, Rs pieces of 0.5 by 4.455 um, the rsil
4.35 um long, Cc of 9.75 um square (143 fF) and trim units 3.8 um long
(2070 ohm). Its first extraction, with Cc at 9.8 um and Rp at 3.35 um, read
-0.014 dB at -0.32 degrees at tt, and Cc and Rp were then set on a copy (Rp
3.33 um, -0.002 dB at -0.10 degrees). Cc's bottom plate then ended 0.1 um
short of the arm node's via stack, which left four Metal5 notches (M5.b), so
the Metal5 strip between them is now as wide as the stack. In the design deck
the bit read -0.014 dB at code 001 with ss, wcs and scaled contacts and
+0.006 dB at code 110 with ff, bcs and scaled contacts. The whole circuit's
search (``signoff sim`` smallsig on a configuration of our own with the
crossings' scaled netlists, extracted) still picked 000 for the 16 dB cell at
ss, wcs, 85 C and 1.14 V with scaled contacts, at an RMS error of 0.0524 dB
against 0.0549 dB at 001, because the 8 dB cell sat at its own end code 000
and the 16 dB code took up part of its error. At ff, bcs, -40 C and 1.26 V it
picked 110, with 0.0357 dB against 0.0788 dB at best with 111.

**Attempt 7, centre for the whole-circuit search.** A quadratic through the
RMS error at neighbouring codes puts the whole circuit's best 16 dB code at
0.46 and 5.78 in those two runs, so a lighter bit leaves more room at the
low end. We moved it by one 10 nm step of Rp (Magic writes lengths to
10 nm), from 3.33 to 3.34 um, which keeps the cell alone at ff, bcs with
scaled contacts within 0.006 dB of zero at code 110, and the bit reads
-0.013 dB at tt.
The same runs then put the best code at 0.58 and 5.71. ``signoff run`` on
``signoff/att16_pi.toml`` passes (DRC, LVS, extraction, and the cell alone
at 15.96 to 16.16 dB over the corners). The Ms finger coupling fell from
19.2 to 13.0 fF and the reference-state node capacitance of the cell alone
from 257 to 244 fF, through the smaller junctions of Ms. Cc changes it
little, since Mp's off capacitance is in series with it (242.6 and 242.3 fF
with Cc at 11 and 9 um square on a copy with the 80 um Ms). In the design
deck, before attempt 2 and now, the bit at code 100 and the code nearest to
zero read:

.. list-table::
   :header-rows: 1

   * - case, 27 C and 1.2 V
     - before
     - now
     - code now
   * - tt
     - +0.000 dB
     - -0.013 dB
     - 100
   * - ss, wcs
     - +0.235 dB
     - +0.087 dB
     - 011
   * - ff, bcs
     - -0.172 dB
     - -0.039 dB
     - 100
   * - ss, bcs
     - -0.114 dB
     - +0.011 dB
     - 100
   * - ff, wcs
     - +0.163 dB
     - +0.025 dB
     - 100
   * - ss, wcs, scaled
     - +0.370 dB
     - +0.218 dB
     - 001
   * - ff, bcs, scaled
     - -0.318 dB
     - -0.177 dB
     - 110
   * - ss, bcs, scaled
     - -0.263 dB
     - -0.129 dB
     - 110
   * - ff, wcs, scaled
     - +0.296 dB
     - +0.154 dB
     - 010
   * - tt, wcs capacitors
     - +0.161 dB
     - +0.086 dB
     - 011
   * - tt, bcs capacitors
     - -0.153 dB
     - -0.107 dB
     - 101

The widest cases read -0.024 dB at code 001 (ss, wcs, scaled) and -0.006
and +0.084 dB at codes 110 and 111 (ff, bcs, scaled). The trim steps are
0.069 to 0.096 dB at tt and at most 0.102 dB at 27 C on any corner (ff,
bcs), against 0.068 to 0.095 and 0.104 dB before, and 0.114 dB at fast_cold
itself (0.116 dB before). The drift from 27 C and 1.2 V at code 100 is
+0.005 dB to 85 C and +0.008 dB to 1.14 V at tt, +0.037 dB at slow_hot,
+0.015 dB at fast_cold and -0.013 dB at fast_hot, and it still changes by
about 0.011 dB a code. At the nearest codes above it is +0.048 dB at slow_hot
(011), against +0.035, +0.068 and -0.071 dB before at slow_hot (001),
fast_cold and fast_hot (110). Doubling the unit switches on a copy left the
change with code as it was (0.050 against 0.050 dB from code 000 to 111 at
85 C, tt), as on the schematic before.

**The whole circuit with the cell of attempt 7.** ``signoff sim`` smallsig
runs (16 dB and 8 dB cells extracted and merged, the others from their
schematics; the scaled cases on a configuration of our own with the
netlists of ``tcl/crossings.tcl`` and the corners named) give:

.. list-table::
   :header-rows: 1

   * - run
     - codes 16/8
     - RMS error after trim (untrimmed), dB
     - reference loss, dB
     - worst return loss, dB
     - phase deviation, deg
   * - tt
     - 100/011
     - 0.064 (0.079)
     - 7.81
     - 13.88
     - 0.71
   * - slow_hot
     - 011/000
     - 0.147 (0.228)
     - 8.89
     - 13.40
     - 3.56
   * - slow_cold
     - 011/000
     - 0.114 (0.183)
     - 7.92
     - 13.21
     - 5.78
   * - fast_hot
     - 100/011
     - 0.070 (0.055)
     - 8.31
     - 14.15
     - 5.56
   * - ss_bcs_hot, scaled
     - 101/101
     - 0.062 (0.132)
     - 8.92
     - 14.09
     - 7.35
   * - ff_wcs_cold, scaled
     - 010/000
     - 0.101 (0.253)
     - 7.32
     - 13.20
     - 7.07
   * - ss, wcs, 85 C, 1.14 V, scaled
     - 001/000
     - 0.195 (0.357)
     - 8.90
     - 13.30
     - 4.71
   * - ff, bcs, -40 C, 1.26 V, scaled
     - 110/101
     - 0.057 (0.150)
     - 7.06
     - 13.90
     - 4.28

Against the whole run of the README and the crossings run, the RMS error
fell at tt and slow_hot (0.076 and 0.160 dB before), the reference loss
rose by 0.09 to 0.14 dB (7.72 and 8.75 dB before at tt and slow_hot), and
the worst return loss went from 13.98 to 13.88 dB at tt and from 12.82 to
13.21 dB at slow_cold. The phase deviation at the two crossings fell from
8.63 and 8.81 to 7.35 and 7.07 degrees, since the smaller Cc moves the 16 dB
cell's phase step less with the capacitor corner. The 16 dB code keeps a
step to spare in every run, and at ss, wcs with scaled contacts the search
chose 001 at 0.0510 dB against 0.0565 dB at 000. The 8 dB cell is still at
its end code 000 with wcs passives. At fast_hot the codes found at 27 C
leave 0.070 dB against 0.055 dB at 100/100. Eight fixed-seed mismatch samples at
slow_hot (``signoff sim`` smallsig with ``--samples 8``) set the 16 dB cell
to 010 on four and 011 on four, where ``make mismatch`` had found 000 on 38
of 40, and the 8 dB cell to 000 on six and 001 on two. Their RMS error after
trim is 0.125 to 0.165 dB and their mean trim gain 0.098 dB.
Eight samples at fast_cold set the 16 dB cell to 100 on six and 101 on two,
with a mean trim gain of 0.018 dB, against the specification's 0.01 dB and
0.022 dB with eight samples in the whole run of the README. One sample comes
out 0.017 dB worse after trim.
The crossings with twice the line loss, the function deck and the whole
``make mismatch`` were not run again.

Drift and node capacitance of the drawn 16 dB cell
--------------------------------------------------

The figures in this section come from a design deck of the core at 8.4 GHz
like the one of the section above (states 0 and 32 at every 16 dB code, the
8 dB code at 100, both Pi cells extracted and merged, the others from their
schematics), run through ``signoff sim`` on a configuration of our own. Each
run takes one process and passive corner at 27 C and 1.2 V and then, in the
same ngspice session, 85 C and 1.14 V, -40 C and 1.26 V, 85 C and 1.2 V and
27 C and 1.14 V, so slow_hot is the ss and wcs run at 85 C and 1.14 V, and
fast_cold and fast_hot are the ff and bcs run at -40 C and 1.26 V and at 85 C
and 1.14 V. The same deck drives the cell alone with both ports tied
(reference state, code 100) for its node capacitance. The changed cells are
copies of the merged extraction with values or connections changed, and
nothing was redrawn. On the drawn cell the deck reads -0.014 dB at code 100
and 243.5 fF at tt, as in attempt 7 above.

The whole circuit's search picks a 16 dB code near the bit's zero at 27 C
and 1.2 V, so the entries give the drift at that zero, interpolated between
the two codes around it. For the drawn cell it is +0.050 dB at slow_hot (zero at code
2.87), -0.018 dB at fast_hot and +0.020 dB at fast_cold (zero at 4.42).

**Where the drift comes from.** Runs with one corner at a time (drawn cell,
code 100, 85 C at 1.2 V against 27 C) give +0.004 dB at tt, +0.008 dB with
ss switches, +0.018 dB with wcs resistors, +0.020 dB with wcs resistors and
capacitors and +0.024 dB with all of them. With bcs resistors it is
-0.010 dB, with ff switches 0.000 dB and with bcs capacitors +0.002 dB. A
``.param`` after the kit's library moved one sheet resistance at a time to
its bcs value on the copy of attempt 4 below. The rppd sheet alone moves the
85 C figure by -0.007 dB, rhigh by -0.004 dB and rsil by less than
0.001 dB. By hand, the temperature coefficients of the rppd bodies account
for only about 0.001 dB of that, so the rppd sheet acts mostly through the
share of the switches in each branch, which grows as Rp and Rs get shorter. The second part is the
trim step itself, which falls by 8% from 27 to 85 C and by 5% from 1.2 to
1.14 V (tt), about 0.007 and 0.004 dB a code. Since wider unit switches left
it as it was (attempt 1), it most likely comes from Mp's on-resistance in
series with the arm rather than from the unit switches.

**Attempt 3, fewer rppd contacts in Rs.** Rs1 and Rs2 became one rppd piece
(4.46 by 1.383 um), which removes two of the six contacts and their
-950 ppm/K, and the rsil went from 4.35 to 0.6 um to keep a zero
temperature slope at tt. The corner part of the 85 C figure fell from +0.020
and -0.020 dB to +0.014 and -0.014 dB (ss with wcs, ff with bcs, against
tt), and the drift at code 100 to +0.026, +0.014 and -0.010 dB at slow_hot,
fast_cold and fast_hot. The longer rppd body follows the resistor corner,
so the bit spreads wider at 27 C (+0.112 and -0.099 dB against +0.087 and
-0.039 dB at code 100, with the copy not centred again, -0.028 dB at tt),
the zeros move outwards (codes 2.56 and 5.08 against 2.87 and 4.42), and
the drift at the zero is still +0.043 dB at slow_hot.

**Attempt 4, trim units that fall with temperature.** Each trim unit
became an rppd of 0.5 by 1.85 um in series with an rhigh of 2 by 1 um
(rhigh's PCell minimum length is 0.96 um), whose -2300 ppm/K makes the unit
conduct more when hot and holds the step. With Rs as in attempt 3 (Rs3
0.57 um), Mx at 14.36 um for zero supply slope and an rsil of 7 by 0.5 um
for zero temperature slope at tt, the change with code fell to 0.0026 dB a
code at 85 C (0.0071 dB before), and the drift at the zero is +0.027 dB at
slow_hot, -0.030 dB at fast_hot and +0.022 dB at fast_cold. The bit at code
100 reads +0.001 dB at tt. With scaled contacts its zero lies between codes
001 and 010 at ss with wcs and between 101 and 110 at ff with bcs, so a step
is left at each end, but the steps at ff with bcs reach 0.114 dB (0.102 dB
on the drawn cell), because rhigh is 25% low at bcs. An earlier form of the
units (rppd 1.7 um with an rhigh of 1 by 0.5 um, under that minimum) with Mx
at 13.54 um and no rsil gave +0.035, -0.020 and +0.016 dB, and the units
above with Mx at 13.9 um +0.037, -0.020 and +0.014 dB. Mx trades the slow
corner against the fast ones, and the corner part of the temperature slope
stays at 0.015 to 0.018 dB.

**Attempt 5, the shunt switch at the port.** This one was made for the
node capacitance and is described in the next entry. With the trim units of
attempt 4 (rppd 3.94 um, rhigh 2 by 1 um), Mx at 15.6 um, Rs3 at 0.677 um
and the rsil at 1.25 um, the drift at the zero is +0.018 dB at slow_hot,
-0.024 dB at fast_hot and +0.029 dB at fast_cold, and with the plain units
of 5.4 um and the rsil at 2.1 um +0.018, -0.025 and +0.032 dB. Since the
cell now spreads little with the corners, the zeros stay near code 100
(3.7 to 4.0), and the fast corners, whose temperature slope has the larger
corner part (-0.020 dB at 85 C), set the figure.

**Node capacitance.** Copies of the drawn cell with one part taken out give
how much each part brings of the 243.5 fF (cell alone, tt): the port wiring
(16.4 fF to VSS at each port) 32.7 fF, the wiring of the two arm nodes
(20.9 fF to VSS each) 32.2 fF, the junctions of Ms 27.3 fF, the two Mp
38.8 fF, of which 18.8 fF are junctions, and the trim units 31.4 fF, of
which 23.4 fF are their switches. A longer gate resistor for Ms changed
nothing. Since Rp (75 ohm) shunts Cc, the arm nodes are close to the ports
at 8.4 GHz, so everything on them counts almost in full. Magic's extraction
spreads the port wiring over the TopMetal2 strip, the Metal3 RF bus along
each arm, the Metal2 landings and TopMetal1, and a hand estimate from its
areas and perimeters gives none of them more than about 4 fF.

**Node capacitance, attempt 2, no plane under the RF strip.** Without the
Metal1 VSS plane under the TopMetal2 strip (a copy of the layout script,
extracted), the port wiring went from 16.36 to 16.28 fF, so the plane was
kept.

**Node capacitance, attempt 3, the shunt switch at the port.** In each arm
Mp now runs from the port to the arm node, and Rp, Cc and the trim units
(now to VSS) from the arm node to ground. In the attenuation state the arm
is the same series network, but in the reference state the off Mp stands
between the port and everything on the arm node. On the copied netlist the
node capacitance fell from 243.5 to 166.0 fF, and the core's reference loss
from 7.81 to 7.42 dB at tt. The arm node's own capacitance now adds to Cc,
so Cc went from 9.75 to 4.1 um square, Rp to 3.514 um and the trim units to
5.4 um, with Mx at 15.6 um, Rs3 at 0.651 um and the rsil at 2.1 um for zero
supply and temperature slope at tt. The bit reads -0.008 dB at +0.25
degrees at tt, +0.032 dB at -0.10 degrees at ss with wcs and +0.005 dB at
+0.89 degrees at ff with bcs, against +0.087 and -0.039 dB at -2.0 and
+2.1 degrees on the drawn cell, since the small Cc moves little with the
capacitor corner. With scaled contacts it reads +0.163 and -0.135 dB
(+0.218 and -0.177 dB before), with its zeros between codes 010 and 011 and
between 101 and 110. The steps are 0.088 to 0.115 dB at tt, so the units
would need to be longer still to hold 0.1 dB. The copy keeps each extracted
wiring capacitance on its old net, so Mp's drain wiring and its
drain-source finger coupling, which would sit on the port in a redrawn
cell, are not in the 166.0 fF.

The whole circuit does not gain from it yet. ``signoff sim`` smallsig at tt
on a configuration of our own with this copy (and an LVS view changed to
match) gives a reference loss of 7.42 dB, an RMS error of 0.076 dB and a
phase deviation of 0.69 degrees, but the worst return loss falls from 13.88
to 13.04 dB, in state 0 at RFOUT and 7.6 GHz (state 32 there before). The
line sections were set for the drawn cell's capacitance, and shortening L1
and L2 by Z0 squared times the capacitance taken out (496 and 452 um instead
of 712 and 668 um) gave 13.01 dB. In state 0 the return loss at RFIN rose
from 20.3 to 21.8 dB over the band to 26.8 to 34.3 dB with the copy, while
at RFOUT it fell from 13.9 to 14.8 dB to 13.0 to 13.6 dB. The worst return
loss is set at RFOUT by the cells near it, and the drawn 16 dB cell's
reflection most likely had partly cancelled theirs there, so a smaller node
capacitance in the 16 dB cell pays only together with the 8 dB and 4 dB
cells and new line lengths. The cell was not redrawn.

Layout of the 16 dB cell
------------------------

The entries of this section are about the cell as first drawn by
layout/att16_pi.tcl, with its ports on the long edges and arm b turned by
180 degrees. The section on the redraw below describes the cell as it is
now. In both, each arm holds a row of nine trim units (a dummy at each end,
then segments 2 1 2 0 2 1 2 interleaved), each active unit with its own
1 um switch above it, and the dummy units have both ends on their own ring
(VSS), so signoff drops them as shorted dummies.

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

**Floorplan along the axis, attempt 1.** The plan puts the ports on the
cell's short edges, so a trial variant of the layout script, not landed, takes
the gate resistors out of the row above arm a. Each arm's four resistors
stand at the end of its own trim row, past the last dummy unit, with their
gate ends towards the gate lines. Arm a's drive ends go up on Metal4 to the
drive lines, and arm b's go out on Metal3 to the channel at the left edge,
which now carries drive lines instead of gate lines. Rgs and Rgx lie flat on
their Metal4 gate risers just above arm a's gate lines, with the drive lines
and the drivers above them. Arm b's Mp sources still cross the axis between
the ends of RFA and RFB, after a Metal5 jog under Mp. The cell grows from
71.35 to 82.0 um along the axis and shrinks from 80.25 to 73.2 um across it
(79.65 and 72.6 um without the n-well's overhang), so the ports now sit on
the short edges. Its area goes from 5726 to 6002 um². ``signoff run
signoff/att16_pi.toml`` passes on it (DRC, LVS, extraction, fault, and the
cell's row at 15.96 to 16.17 dB over the five corners).

The cell alone in 50 ohm at 8.4 GHz (a design deck through ``signoff sim`` on
a configuration of our own, tt, code 100) and the whole circuit (``signoff
sim`` smallsig at tt, codes 100/011 in both) compare as follows, each from the
extracted and merged layout of the drawn cell at commit 4d0e70a and of the
variant:

==========================================  ==============  ==============
Figure                                      drawn cell      attempt 1
==========================================  ==============  ==============
cell reference loss, dB                     1.625           1.627
cell step, dB                               16.016          16.017
cell phase step, deg                        -0.257          -0.351
node capacitance at RFA, fF                 124.2           125.0
node capacitance at RFB, fF                 119.3           119.1
node capacitance, both ports, fF            243.5           244.0
core reference loss, dB                     7.808           7.809
worst return loss, dB                       13.88           13.88
RMS error after trim (untrimmed), dB        0.064 (0.079)   0.065 (0.081)
phase deviation, deg (state 49)             0.71            0.81
==========================================  ==============  ==============

The longer cell adds 5.3 um of TopMetal2 at each port, which Magic extracts
as capacitance only, so the core's line sections would have to give up that
length when they abut. Three points of the plan are still open. The arms are
turned by 180 degrees rather than mirrored about the axis. Each arm's drive
ends face the RF path, so its drive lines run back past the gate end. Arm b's
drive lines cross the axis at the left edge under RFA's TopMetal2, as its
gate lines did before, though now on the driver side of the resistors.

Wiring resistance of the 16 dB cell
-----------------------------------

Every row is simulated on the capacitance-only extraction, so the cell's
wiring resistance is shown apart by the ``rc_compare`` bench of
``signoff/att16_pi.toml`` (``tcl/rc_compare.tcl``). It puts Magic's
capacitance-only netlist and signoff's RC netlist of the cell (fingers
unmerged in both) side by side between 50 ohm ports at 8.4 GHz and tt,
multiplies every wiring resistor of the RC one by 2.2, and prints the
differences in reference loss, step at code 100 and phase step. Its budget
rows hold the cell's share of the wiring budget and its coarse row 0.25 dB.

**Known answer.** On the cell as drawn at commit bd71348, ``signoff sim
signoff/att16_pi.toml rc_compare --corner tt`` and the same script with a
scale of 1 in the bench's run folder read:

=========================  ==============  ==============  ==============
figure                     capacitance     RC, scale 1     RC, scale 2.2
=========================  ==============  ==============  ==============
reference loss, dB         1.506           4.678           7.524
step at code 100, dB       15.829          13.403          11.505
phase step, deg            -1.10           +8.55           +17.50
=========================  ==============  ==============  ==============

So the resistors as extracted add 3.172 dB of reference loss, take 2.425 dB
off the step and move the phase step by 9.65 degrees, and at 2.2 times
6.018 dB, 4.324 dB and 18.59 degrees. Every RF stack from Metal3 (or
Metal2) to TopMetal2 is one cut a level, about 21 ohm typical, and two of
them sit in series with Ms.

**Where the ohms sit.** A scratch script (not kept) solved the RC
netlist's resistor network of one net at a time for the resistance between
the port label and a device's terminals (typical, unscaled):

===========================================  =========
path                                         ohm
===========================================  =========
RFA label to the drains of Ms                22.3
RFB label to the sources of Ms               22.6
RFA label to Rs1                             33.1
Rs1 to Rs2                                   4.4
Rs2 to Mx                                    10.2
Mx to Rs3                                    10.4
Rs3 to the rsil                              4.8
rsil to the RFB label                        33.6
RFA label to Rpa (through Ms's stack)        23.9
RFA label to the seven trim units of arm a   29.8
Rpa to the drains of Mpa                     4.8
VSS label to the sources of Mpa and Mpb      2.7 and 3.0
===========================================  =========

The through path thus carries 45 ohm of stacks against about 7.5 ohm of
Ms, and the series chain about 97 ohm of wiring against its 190 ohm. Copies
of the RC netlist with the resistors of every net shorted (scale 1e-6)
except one group at 2.2 show which group moves which figure:

=================================  ==========  =========  ==========
group at 2.2, the rest shorted     loss (dB)   step (dB)  phase (deg)
=================================  ==========  =========  ==========
none                               -0.071      -0.228     -0.21
RFA                                +3.403      -2.668     +3.90
RFB                                +3.421      -2.629     +3.56
arm_a, arm_b (each)                -0.076      -0.278     +2.00
series_2, series_x, series_3       -0.070      +1.401     +1.81
Rs1 to Rs2                         -0.071      +0.107     +0.18
trim segment nets                  -0.071      -0.241     -0.24
VSS                                -0.053      -1.640     +4.81
gate nets                          -0.070      -0.225     -0.19
=================================  ==========  =========  ==========

The port stacks set the reference loss and most of the step, the series
chain's stacks and narrow Metal2 and Metal3 links raise the step, and the
long Metal5 run from each Mp's sources to the VSS rail at the top edge
lowers it.

**The comparison's floor.** With every wiring resistor shorted the RC
netlist still reads -0.071 dB, -0.228 dB and -0.21 degrees against the
capacitance-only one. Magic's RC netlist gives the kit's resistors
postsim=1, which takes the part of each head's contact resistance that an
extraction adds (4.5 ohm um a head) and part of the body's capacitance out
of the model, and Magic then adds the head's contact cuts as wiring at
15 ohm a cut. A copy of the capacitance-only netlist with postsim=1 and
15 ohm a cut (cuts at 0.36 um across the head) in series with every head
reproduces this: -0.069 dB, -0.229 dB and -0.215 degrees with the heads
shorted, +0.079 dB of step with them at scale 1, and -0.068 dB, +0.429 dB
and +0.25 degrees at 2.2. At 2.2 each head gains about 7.4 ohm um over
the kit's own figure, which is 7.4% of an rppd piece 0.5 um long whatever
its width, and 37% of the 4.35 um rsil. Taken one group at a time from the
-0.229 dB with the heads shorted, the six heads of Rs1 to Rs3 add +0.57 dB
to the step and the two of the rsil +0.22 dB, while Rp's heads add
-0.10 dB and the trim units' -0.01 dB, since resistance in the shunt arms
lowers the step. The step of a matched 16 dB Pi moves by
+6.29 dB for a unit change of ln Rs and by -6.26 dB for one of ln Rp, so
the heads cancel only when the series and shunt resistors carry the same
fraction of contact. With the present contact-heavy Rs pieces and a
body-heavy Rp, no via array brings the step within its budget of 0.03 dB
or the coarse row within 0.25 dB.

Redraw of the 16 dB cell
------------------------

The cell was drawn again in one pass (``layout/att16_pi.tcl`` at commit
6da3cfb, schematic ``cells/att16_pi.sch`` to match). Unless an entry says
otherwise, the figures below come from that layout, extracted and merged,
through a design deck of the core at 8.4 GHz (states 0 and 32 at every
16 dB code, the 8 dB code at 100, not kept in the project) and the cell
deck of ``signoff/att16_pi.toml``, both run through ``signoff sim`` and
ngspice on the netlists that ``make drawn`` writes.

**Floorplan.** RFA and RFB sit on the short edges, on the axis, and the RF
path runs straight along it on TopMetal2. Ms lies across the axis in the
middle, with the RFA stack at its left and the RFB stack at its right. The
series chain (Rs1, Rs2, Mx, Rs3 and the rsil) runs above it from stack to
stack. Arm a lies above the axis and arm b is its mirror image below: each
has Mp in the middle, Cc and Rp towards the RFA end, and the row of nine
trim units with their switches towards the RFB end. The only difference
between the arms is the TopMetal1 plate that takes Mp's drains to its own
port stack, to the left for arm a and to the right for arm b. Each arm's
gate resistors lie flat in a row above its gate lines. Its drivers sit on a
row of their own at the RFB end, beside the resistor row rather than
beyond it, so the schematic now has a driver row for each arm, with VSS and
VDD rails towards the top and bottom edges. The drive lines run along the
cell's outer edge above the resistors, and no drive line crosses the axis.
The driver rows come within 15 um of the port strip, over the VSS plane,
where the resistors are 29 um from it. Rows beyond the resistors would make
the cell about 26 um taller, that is taller than it is long. VDD and the four control inputs of arm
b's row cross it on Metal2 at the RFB end, and Ms's gate line runs below
the axis to Rgs in arm b's row. VSS is a stack of planes at the RFA edge,
where the pin is, a Metal1 plane under each port strip and a band below Ms
that ties the RFB end to it. The cell is 101.8 um along the axis and
76.0 um across it (7737 um²).

**Vias and straps.** Every RF-path via is an array, sized for resistance and
current: the RFA stack from Metal3 to TopMetal2 has 378 cuts of Via3 and
of Via4, 154 of TopVia1 and 30 of TopVia2, the RFB stack from Metal4 the
same above Via4 (168 cuts). Ms is 20 fingers of 4 um, Mx 6 of 2.335 um
and Mp 16 of 4 um, all with Metal3 straps over Metal2 pads on their strips,
tapped at both ends: the drains on Metal3 bars at the outer ends, the
sources through Via3 on Metal4 bars. Straps and bars add drain-source
capacitance, measured on each switch alone in Magic's extraction: 29 fF on
Ms (40 against 11 fF bare), 5.0 fF on Mx and 12 fF on Mp, whose straps run
only 0.9 um in from each end. The Ms bars have Metal2 and Metal5 under and
over them, the arm bus runs on Metal4 with Metal3 and Metal2 under it where
Rp's and Cc's currents run, and each resistor end on the RF path has its
own array of Via2 and Via3 cuts.

**Wiring rows, attempt 1: arrays, straps in end zones.** With the stacks
as arrays, Ms's straps in 0.9 um zones at each end and VSS only at the RFA
edge, ``rc_compare`` read +0.529 dB, +0.495 dB and +7.82 degrees. Copies of
the RC netlist with one group of nets at 2.2 and the rest shorted showed
VSS at +0.15 dB of reference loss, because the capacitance at RFB returned
to the pin through a long Metal5 path. The band below Ms that ties the
RFB end to the VSS pin took it to +0.377 dB, +0.109 dB and +4.08 degrees.

**Wiring rows, attempt 2: Ms strapped along its whole fingers.** What stays
is set by Ms's contacts and its Via1 and Via2, which can only run at their
minimum pitch along 0.26 um strips. Straps longer into the fingers lower the
reference loss but couple drain and source:

=================================  ================  ====================
Ms's strap zone at each end (um)   reference loss    drain-source (fF)
=================================  ================  ====================
0.9                                +0.377 dB         26.7
1.4                                +0.318 dB         33.1
2.0 (the whole finger)             +0.297 dB         40.9
=================================  ================  ====================

(RFA to RFB capacitance of the whole capacitance-only extraction.) With the
TopMetal pads of the stacks larger, Metal2 under the drain bars and Metal5
over the source bars, the whole-finger straps read +0.242 dB, so the coarse
row was met, and the other zones were not kept. Each ohm in series with the
port adds 0.090 dB at tt (a resistor put in the merged netlist), so the
through path holds about 1.3 ohm of wiring. By hand, from the cut counts
and the kit's figures a cut, about 0.3 ohm of it is in Ms's 231 contacts, 0.45 ohm in its 189 cuts of Via1 and of Via2 and its 90 of Via3,
0.2 ohm in the port strips and 0.3 ohm in the stacks and bars. A Pi cell
with an 80 um series switch thus cannot reach the budget of 0.05 dB, which
at 2.2 times leaves about 0.3 ohm for everything.

**Wiring rows, attempt 3: the series chain.** The chain's links up to
Metal3 and Metal4 each had one column of cuts. Two- and three-column arrays
at Rs1, Rs2, Mx, Rs3 and the rsil, and Mx strapped along its whole fingers,
took the step from +0.29 to +0.07 dB. The current-density work below then
gave Rp's ends two rows of cuts and the arm bus more metal, and Rp became
three pieces instead of two (next entry). These lowered the shunt arms'
wiring, and with Rp centred again the step read +0.12 dB. At commit 6da3cfb
``signoff sim signoff/att16_pi.toml rc_compare --corner tt`` reads:

=========================  ==============  ==============  ==============
figure                     capacitance     RC, scale 1     RC, scale 2.2
=========================  ==============  ==============  ==============
reference loss, dB         1.236           1.334           1.464
step at code 100, dB       16.231          16.211          16.354
phase step, deg            -4.78           -2.07           +0.96
=========================  ==============  ==============  ==============

The coarse row is met at 0.228 dB. The budget rows are not: +0.228 dB
against 0.05, +0.123 dB against 0.03 and +5.74 degrees against 0.37. With
every resistor shorted the RC netlist reads -0.011 dB, -0.156 dB and
+0.31 degrees (the postsim floor of the entry above). The step is a balance
of the series side (the heads of Rs1 to Rs3 and the rsil, Mx's cuts) against
the shunt arms (Rp's heads, Mp's cuts, the arm bus, VSS): it read +0.003 dB
before the current-density fixes lowered the shunt side, so it can only be
met by keeping current density over the kit's figure in the arms. The
reference loss and the phase step are out of reach for the reason of
attempt 2.

**Rp in short pieces.** Rp is three rppd pieces of 6.43 by 0.5 um in
series, like the pieces of Rs, so that the contact resistance, whose share
is about 35% in both, moves Rs and Rp by the same fraction. The step of a
matched 16 dB Pi does not move when both move together (previous entry),
so the rppd contacts scaled like their sheet now move the bit by about
0.02 dB, against 0.13 to 0.17 dB on the drawn cell before. Three pieces
rather than two give each head 19 contacts for Rp's 5.4 mA at +9 dBm.

**Node capacitance: the shunt switch at the port.** Mp now runs from the
port to the arm node, with Rp, Cc and the trim units from the arm node to
VSS and Cc's bottom plate on VSS (the node capacitance's attempt 3, now
drawn). The cell brings 207.5 fF at both ports together in the reference
state (cell deck at tt, code 100), 105.8 fF at RFA and 101.3 fF at RFB,
against 243.5 fF before, with 7.88 ohm in series. Of Mp's share, its
drain-source coupling is 20 fF with the straps. The budget of 85 fF is not
met.

**Line sections L1 and L2.** The cell's smaller node capacitance and longer
port strips changed what the lines next to it see. A deck of the core over
all 64 states at 7.6, 8.35 and 9.1 GHz (tt, codes 100/100, the cell at an
earlier centring with Cc at 11.6 um, not kept) gave the worst return loss
for lengths of L1 and L2:

===========  ===========  ====================================  ==========
L1 (um)      L2 (um)      worst return loss (dB)                loss (dB)
===========  ===========  ====================================  ==========
712          668          12.91 (state 56 at RFIN, 9.1 GHz)     7.639
600          668          12.32 (state 56 at RFIN)              7.614
820          668          13.37 (state 0 at RFOUT, 7.6 GHz)     7.666
820          860          13.54 (state 56 at RFIN)              7.670
900          860          13.48 (state 0 at RFOUT)              7.693
900          960          13.56 (state 0 at RFOUT)              7.700
===========  ===========  ====================================  ==========

L1 and L2 are now 850 and 860 um. Longer lines pay for themselves here
because the worst case at RFIN in state 56 improves with L1 until RFOUT in
state 0 takes over, so shortening them by the capacitance taken out of the
cell, as attempt 3 of the node capacitance did, went the wrong way.

**Centring.** The larger drain-source coupling of the strapped Ms needs a
larger Cc: 11.7 um square (207 fF) sets the phase step at code 100 to
-0.5 degrees at tt in the core. Rp sets the bit, Mx (14.0 um in 6 fingers)
the supply slope and the rsil (4 by 0.5 um) what is left of the
temperature slope, and the trim units are 0.5 by 3.0 um for steps near
0.1 dB. The cell alone between 50 ohm ports reads about 0.24 dB heavier
than the bit in the core (16.199 against 15.954 dB at code 100 and tt), so
the cell's own row, which holds the cell alone within 15.5 to 16.5 dB,
bounds how heavy the bit can be centred: at Rp 6.58 um the row read
16.530 dB at slow_cold. At Rp 6.43 um the row reads 15.896 to 16.470 dB
over the corners and the bit's zero lies at code 4.45 at tt. The design
deck gives, at 27 C and 1.2 V, the bit at the codes 000 to 111 (dB) and
the phase step at code 100:

================  ======  ======  ======  ======  ======  ======  ======  ======  =======
case              000     001     010     011     100     101     110     111     deg
================  ======  ======  ======  ======  ======  ======  ======  ======  =======
tt                -0.459  -0.361  -0.243  -0.147  -0.046  +0.049  +0.117  +0.210  -0.52
ss, wcs           -0.150  -0.067  +0.037  +0.118  +0.206  +0.286  +0.339  +0.419  -1.56
ff, bcs           -0.734  -0.623  -0.494  -0.384  -0.271  -0.164  -0.082  +0.024  +1.09
ss, bcs           -0.686  -0.580  -0.456  -0.352  -0.244  -0.142  -0.062  +0.039  +2.12
ff, wcs           -0.188  -0.102  +0.008  +0.093  +0.185  +0.269  +0.325  +0.408  -2.73
tt, wcs caps      -0.237  -0.144  -0.031  +0.060  +0.155  +0.245  +0.309  +0.397  -2.49
tt, bcs caps      -0.673  -0.570  -0.446  -0.345  -0.239  -0.140  -0.066  +0.032  +1.52
ss, wcs, scaled   -0.127  -0.045  +0.060  +0.141  +0.229  +0.308  +0.362  +0.441  -1.47
ff, bcs, scaled   -0.739  -0.628  -0.499  -0.390  -0.278  -0.171  -0.088  +0.017  +1.04
================  ======  ======  ======  ======  ======  ======  ======  ======  =======

The capacitor corner now sets most of the spread (+0.20 and -0.19 dB
through the 207 fF of Cc), and the zeros run from code 1.4 to 6.8, so the
trim keeps a step to spare at the low end but not at the high end, where
ff switches with bcs passives need code 111. The steps at tt are 0.068 to
0.118 dB. The drift from 27 C and 1.2 V at code 100 is +0.001 dB to 85 C,
-0.011 dB to -40 C and -0.005 dB to 1.14 V at tt, and -0.019, -0.006,
-0.008 and -0.013 dB to slow_hot, slow_cold, fast_hot and fast_cold. At the
codes the search picks there (001 and 111) it is +0.027, -0.007, -0.046 and
+0.024 dB. The phase step moves by +1.6 degrees from 27 to 85 C at tt, most
of it from the on-resistance of Mx and Mp (copies with each switch held at
27 C by trise), and reads +3.35 degrees at fast_hot.

**The whole circuit.** ``signoff sim --samples 0 --corner X
signoff/cielo_step.toml smallsig`` at commit 6da3cfb (other cells from their
schematics, no mismatch samples) gives:

==========  =======  ==========  ==========  =========  ============  =========
corner      codes    RMS error   untrimmed   ref. loss  return loss   phase
            16/8     (dB)        (dB)        (dB)       (dB)          (deg)
==========  =======  ==========  ==========  =========  ============  =========
tt          100/011  0.0558      0.0701      7.697      13.56         1.07
slow_hot    001/001  0.0922      0.2398      8.754      13.17         2.17
slow_cold   001/001  0.0966      0.2477      7.829      12.35         6.29
fast_cold   111/010  0.0626      0.1838      6.952      13.57         2.16
fast_hot    111/010  0.0517      0.1862      8.168      13.73         7.23
==========  =======  ==========  ==========  =========  ============  =========

Against the cell as drawn before (README), the reference loss is 0.11 dB
lower at tt and 0.14 dB lower at slow_hot, the RMS error after trim lower
at tt and the slow corners, the worst return loss 0.3 dB lower at tt and
0.9 dB lower at slow_cold, and the phase deviation 1.7 degrees higher at
fast_hot, where the 16 dB cell's phase step follows the temperature. The
compress bench reads 0.051 dB (reference) and 0.045 dB (31.5 dB state) at
slow_cold and 0.053 and 0.016 dB at fast_hot, and the model bench an
err_max_db of 0.0498 dB at tt. With 8 fixed-seed mismatch samples
(``signoff sim --samples 8``) the RMS error after trim reads 0.050 to
0.068 dB at tt, 0.043 to 0.063 dB at fast_cold and 0.084 to 0.108 dB at
slow_hot, and the mean trim gain 0.017, 0.128 and 0.158 dB. The 16 dB code
is 100 or 101 at tt, 110 or 111 at fast_cold and 001 on every sample at
slow_hot. An earlier centring with Cc at 11.6 um read
7.63 degrees at fast_hot. Cc at 11.76 um read 6.84 degrees there but 6.73
degrees at slow_cold and sent the search to code 000 at slow_cold (copied
netlists), so Cc went to 11.7 um.

**Layout faults.** The old fault cut a trim segment's bus one unit short,
which left that unit between the same nodes through its own switch. The
fault ``att16_trim_unit_via_left_out`` leaves out the Via3 cuts that take one
unit of arm a's 4-unit segment to the arm bus, an open that LVS catches
(11 rppd ends in the layout against 10 in the schematic). The fault
``att16_rfa_stack_one_cut`` draws the RFA stack's Via3 array as one cut,
rebuilds both extractions (``make -B layout drawn``) and is caught by the
coarse row at 1.74 dB. ``signoff run -j 2 signoff/att16_pi.toml`` at commit
6da3cfb passes DRC, LVS, extraction, both faults, the cell's row and the
coarse row, and leaves the three budget rows open.

8 dB Pi cell
------------

The cell is drawn by ``layout/att8_pi.tcl`` from the kit's Magic device
generators, 86 um along the RF axis and 85.2 um across it. RFA and RFB sit
on its two short edges on the axis, and the RF path runs straight on
TopMetal2 between them, 5 um wide at the edges and 8 um inside, so that the
line sections can abut. Ms lies on the axis at the middle with an RF via
stack on each side, and the series chain (Rs1 and Mx, turned so that their
current runs along the axis) lies above it. Each shunt arm has Mp at its
port: Mp's drain takes the arm's current from the port's stack on
TopMetal1, and its source feeds the arm node, from which Rp, Cc and the trim
segments go to VSS. Arm a lies above the axis and arm b below, each the
mirror of the other, with the trim units and their switches left of the
series section and Mp, Rp and Cc beside it. Each arm has its own gate
resistors and drivers at its own edge, beyond the resistors, so no drive
line crosses the axis; Ms's gate resistor and driver are on arm b's side and
Mx's on arm a's. The control inputs and VDD are therefore labelled at both
edges and joined where the core instantiates the cell (``joined`` in both
configurations). The entries from here to the floorplan's attempt 1 describe
the first drawing; the redraw follows them.

**Estimated wire loads.** The first schematic carried a capacitor to VSS at
each RF node (``Cw_`` and the node's name), sized from the floorplan: 5.4 fF at
each port for its TopMetal2 stub and the arm's bus, 2.7 fF at each arm node,
1.0 fF at each node of the series arm and 0.4, 1.4 and 2.4 fF at the nodes of
the 1, 2 and 4 unit trim segments. With them the cell brought 71.2 fF to
ground at each port in the reference state at 8.4 GHz, against 58.7 fF
without (imaginary part of Y11 + Y12 of the cell alone, schematic, tt). Since
the cell is drawn, the schematic carries the extraction's lumped values
instead (next entries), and its LVS view leaves every ``Cw_`` capacitor out.

**Centring on the RF card.** In the core at tt with code 100 the 8 dB bit read
+0.142 dB heavy at 8.4 GHz with a phase step of 1.48 degrees, and the trim
steps ran from 0.045 to 0.069 dB (the 011 to 100 step was the largest).
Scratch runs of the core at 8.4 GHz (each cell from its schematic) gave these
slopes: Rp 5% longer, -0.116 dB; Cc 5% wider and longer, -0.43 degrees; the
trim unit 10% longer, a step 0.006 dB smaller. The steps were uneven
mostly because the segment nodes' wire loads were not in proportion to the
segments, so an off segment with a larger load already conducted part of a
unit through it. With 0.4, 1.4 and 2.4 fF and the unit at 7.8 um (4.1 kohm)
the steps were 0.041 to 0.052 dB. Rp went to 1.485 um and Cc to 5.52 um
square, which left the bit +0.002 dB heavy with a phase step of 0.61 degrees
(``signoff sim`` smallsig at tt, schematic). The node capacitance stayed at
71.0 fF.

**Temperature slope after centring.** The longer Rp and trim units raised the
drift from 27 C and 1.2 V to slow_hot from +0.018 to +0.026 dB. Rs2 (rsil)
went from 1.79 to 1.2 um and Rs1 (rppd) from 0.525 to 0.54 um, which keeps
Rs and brings the drift to +0.017 dB at slow_hot and at most 0.007 dB
elsewhere (scratch runs, schematic).

**Finger metal of the series switch.** The first drawing coupled RFA to RFB
by 34.7 fF, because the kit's generator puts Metal1 and Metal2 over every
source and drain strip of Ms, and the twelve gaps between them run 9 um each
(Ms alone with its gate grounded reads 4.5 fF). The cell alone read a step of
7.72 dB with a phase step of 5.0 degrees (extraction with merged fingers,
tt). The switches are now generated without vias on their strips, and via1
and Metal2 are drawn only on each strip's own half: RFA strips under the
upper comb, RFB strips under the lower one. The coupling fell to 18.3 fF,
and the phase step to 3.0 degrees. Mp and Mx are drawn the same way.

**Centring on the extraction.** In the core at tt the extracted cell then
read -0.170 dB at code 100 and 2.98 degrees. Cc went from 5.52 to 6.95 um
square (78 fF) against the extra finger coupling, Rp from 1.485 to 1.475 um
(113.0 ohm) and the trim unit from 7.8 to 7.2 um (3.8 kohm). The bit now
reads -0.002 dB with a phase step of 0.14 degrees (scratch run, extracted,
with the trim switches of a segment merged into one device, see the next
entry). The schematic's wire loads now hold the extraction's lumped
values, including the finger coupling across Ms (18.3 fF) and Mx (6.3 fF),
and it reads +0.007 dB and 0.82 degrees in the same scratch run. The
reference-state node capacitance of the drawn cell is 103.1 fF against
71.2 fF with the estimated loads, mostly Mp's off capacitance and finger
metal seen through the larger Cc, and the worst return loss at tt fell from
16.8 to 15.2 dB.

**Merged fingers and rounded lengths.** The fingers of Ms, Mx and Mp are
merged into one device each by ``tcl/merge_fingers.tcl``, and the trim unit
switches stay one device per unit, as in the schematic (m=2 and m=4). Merged
into one 4-finger device instead, the 4-unit segment made the 011 to 100 step
0.042 dB rather than 0.031 dB and the bit 0.006 dB heavier. Magic writes
resistor lengths rounded to 10 nm, so the extraction sees Rp at 1.48 um for
both 1.475 and 1.48 um, and Rp moves the bit in steps of about 0.016 dB. The
signed-off netlist reads -0.008 dB at code 100 with a phase step of
0.30 degrees (``signoff sim`` smallsig at tt, the whole circuit with the
drawn cell), a reference loss of 6.81 dB and a worst return loss of
15.15 dB.

**Gate wiring of Ms.** The extraction puts 19 fF of wiring on Ms's gate
(10.8 fF to VSS, 5.9 fF to RFA and 2.3 fF to RFB), so Rgs times the gate
capacitance rises from 1.8 to 1.98 ns at tt, just inside the 2 ns rule.

**Trim steps compressed by the segment nodes.** Extracted, the segment nodes
carry 1.35, 3.4 and 6.4 fF (to VSS, to the arm node and to the gates
together), and an off segment conducts part of its units through them. The
steps were 0.022 to 0.038 dB, with the 110 to 111 step the smallest. With the
segment nodes' capacitance removed from the extraction they were 0.043 to
0.057 dB. The Metal4 joins of the 2 and 4 unit segments first ran 0.3 um
apart (2.2 fF between them) and now run 2.7 um apart (0.6 fF). The shorter
unit brings the steps to 0.027 to 0.042 dB at tt and at most 0.049 dB at
fast_cold.

The drawn cell in the core, code 100, 8.4 GHz (scratch runs, extracted and
merged as signed off, the other cells from their schematics). Reach is the
change from code 100 to codes 000 and 111, drift the change from 27 C and
1.2 V to the corner at the same code, and the rz cases scale the rppd contact
resistance with the sheet (rzspec 31.5e-6 at bcs, 38.5e-6 at wcs).

.. list-table::
   :header-rows: 1

   * - case
     - error at 100 (dB)
     - reach (dB)
     - largest step (dB)
     - drift (dB)
     - phase step at 27 C (deg)
   * - tt
     - -0.008
     - -0.148, +0.097
     - 0.040
     -
     - +0.30
   * - slow_hot, slow_cold (ss, wcs)
     - +0.029
     - -0.126, +0.081
     - 0.035
     - +0.007, -0.006
     - -0.73
   * - fast_cold, fast_hot (ff, bcs)
     - -0.008
     - -0.167, +0.112
     - 0.045
     - +0.012, -0.015
     - +1.47
   * - ss switches, bcs passives
     - -0.000
     - -0.159, +0.107
     - 0.043
     -
     - +1.60
   * - ff switches, wcs passives
     - +0.007
     - -0.133, +0.086
     - 0.037
     -
     - -0.93
   * - ff, bcs, contacts scaled
     - -0.064
     - -0.166, +0.111
     - 0.045
     -
     - +1.51
   * - ss, wcs, contacts scaled
     - +0.091
     - -0.127, +0.082
     - 0.035
     -
     - -0.76
   * - ss, bcs, contacts scaled
     - -0.059
     - -0.158, +0.106
     - 0.043
     -
     - +1.64
   * - ff, wcs, contacts scaled
     - +0.067
     - -0.134, +0.086
     - 0.037
     -
     - -0.97

The widest case, ss with wcs and scaled contacts, is trimmed best at code 001
(-0.001 dB) and keeps 000 to spare, and ff with bcs and scaled contacts at
110 (+0.008 dB) with 111 to spare. In the whole circuit (``signoff sim``
smallsig, drawn cell) the bit's phase step at the corners themselves is
-0.16 (slow_hot), -0.82 (slow_cold), +1.08 (fast_cold) and +1.92 degrees
(fast_hot), so it leaves the 1.2 degree budget at the fast corners.

**Resistor markers.** Magic writes rppd and rhigh without EXTBlock and rhigh
without nSD, so LVS found no resistor at all. ``layout/resistor_marks.py``
adds both, 0.18 um around each resistor's poly. Magic's own EXTBlock around
the rsil came 0.31 um rule-close to the pSD of the rsil's guard ring
(EXTB.c), so Rs2 is drawn without a ring, on the substrate.

**Segments not joined.** The first drawing gave each unit its own switch and
node, which LVS reported as extra resistors and switches. The units of each
segment are now joined on Metal4 above their switches.

**Simulation time of the drawn cell.** The merged extraction has 74 nets and
347 capacitors against the schematic's 38 nets and 14 wire loads. At tt
ngspice takes 97.1 s for smallsig, 6.8 s for compress and 239.8 s for
settle with the drawn cell, against 63.3, 4.4 and 169.0 s with the schematic
cell ("Total analysis time", ``signoff sim`` at tt, one thread). About half
of the capacitors are below 0.05 fF (3.8 fF of 350 fF in all), and 34 nets
are resistor bodies that Magic extracts with only capacitance on them.
Without those capacitors compress took 5.0 s and printed the same figures.

**Node capacitance and the shunt switch.** In a scratch deck at tt (cell
alone, code 100, imaginary part of Y11 + Y12 at 8.4 GHz) the drawn cell
brings 104.4 fF to ground at each port in the reference state. With Mp at
27 instead of 36 um on a copied netlist, its extracted areas and perimeters
scaled, it brought 101.5 fF, and the whole circuit's reference loss fell by
0.04 dB at tt. The ports' share of Ms's 60 fF of junctions and the port
wiring make up most of the rest, so a narrower Mp cannot reach the 80 fF of
the budget, and the cell was not redrawn. The capacitors across the trim
segments (see Crossings) left the figure within 0.6 fF.

**Corner spread in the core.** The next three entries were made with a
short design deck (not kept in the project) that runs the core at 8.4 GHz in
states 0 and 16 at each 8 dB trim code, with the 16 dB code at 100, and the
8 dB cell alone with both ports driven together for its node capacitance. It
ran through ``signoff sim`` at commit df06b39 on a copy of the merged
extraction with Ms, Mx, Cc, Rp and the trim unit as parameters (Ms's and
Mx's junction areas and finger coupling scaled with the width, the rppd
contacts not scaled), the 16 dB cell extracted and merged and the other
cells from their schematics. The cases at 27 C and 1.2 V pair a switch
corner with a passive corner, and slow_cold and fast_hot are the corners
themselves. With the 16 dB cell redrawn, the drawn 8 dB cell reads:

============================  ==========  ===========  ==========  ===========
case                          step at     phase step   step,       phase step,
                              100 (dB)    (deg)        re-centred  re-centred
============================  ==========  ===========  ==========  ===========
tt                            8.036       -0.20        7.971       -0.16
ss switches, wcs passives     8.102       -1.22        8.037       -1.16
ff switches, bcs passives     8.002       +0.95        7.936       +0.98
ss switches, bcs passives     8.024       +1.09        7.959       +1.12
ff switches, wcs passives     8.070       -1.43        8.004       -1.37
slow_cold                     8.094       -1.31        8.029       -1.25
fast_hot                      7.990       +1.36        7.926       +1.37
============================  ==========  ===========  ==========  ===========

The re-centred columns are the copy with Rp at 1.52 instead of 1.48 um and
Cc at 6.86 instead of 6.95 um square. The phase step follows the passive
corner and hardly the switch corner, and each trim code adds 0.33 to 0.36
degrees in the direction the corner already took it.

**Phase spread, attempt 3: a narrower Ms.** We expected a narrower Ms to
need a smaller Cc, so that the capacitor corner would move less lag. With Ms
at 82.5 um (0.75 of its width) the copy needed Cc at 6.8 um and Rp at 1.33 um
(8.036 dB and +0.10 degrees at tt). The phase step then read -0.93 and
-1.09 degrees with wcs passives and +1.25 and +1.35 degrees with bcs
passives (ss and ff switches, 27 C), a spread of 2.44 degrees against 2.52
for the drawn cell, and the reference loss rose by 0.11 dB at tt. Cc hardly
shrinks because most of the lead it balances is not Ms's off capacitance,
so the spread stays that of the cmim Cc and the rppd Rp against a lead
that does not follow their corners. Re-centred (previous entry), the step
at code 100 lies between -1.37 and +1.37 degrees over the seven cases,
0.17 degrees over the budget of 1.2 before the trim adds its share. Not
kept.

**Node capacitance, attempt 3: Ms and Mx.** In the same deck at tt the
drawn cell brings 104.4 fF to ground at each port in the reference state.
Ms at 0.75 and 0.6 of its width (Cc and Rp unchanged) brought 99.2 and
96.0 fF, at 0.11 and 0.25 dB more reference loss, and Mx at 0.6 of its width
100.6 fF, but the bit then read 0.78 dB heavy and loses the supply balance
that Mx was sized for. Ms's junctions thus make about 21 fF at each port and
Mx's about 10 fF, with Mp about 12 fF and the port and arm wiring about
14 and 13 fF. The 80 fF of the budget would need both switches at well
under half their width, with the reference loss and the drift balance that
costs, so the cell was not changed.

**Trim reach, attempt 3: the cell re-centred light.** The whole circuit's
search picks code 010 at tt, where the design deck reads the bit 0.036 dB
heavy, so the search wants the 8 dB bit about a code lighter than the deck's
zero, and with wcs passives that pushed it to the end code 000. The copy
with Rp at 1.52 um and Cc at 6.86 um square (both on Magic's 10 nm grid)
moves the bit 0.065 dB lighter at every case and leaves the phase centred
(table above). Its zero in the deck then lies between codes 001 and 010 with
ss switches and wcs passives, and at 110 with ff and bcs. A ``signoff sim``
smallsig run at slow_hot with no mismatch samples on a configuration of our
own with that copy picked 011/010 (16/8) at an RMS error of 0.135 dB, a trim
gain of 0.058 dB, 8.89 dB of reference loss, 13.52 dB of worst return loss
and 2.83 degrees, against 011/000, 0.147 dB, 0.081 dB, 8.89 dB, 13.40 dB and 3.56 degrees in
the same run with the drawn cell. The fast corners
then keep one code to spare at most, and the mismatch samples were not run,
so the copy stays a candidate for the next drawing of the cell.

**Floorplan, attempt 1: gate resistors beside the arms.** The gate
resistors and drivers made the drawn cell tall, so we moved them out of the
stack across the axis in a trial revision of ``layout/att8_pi.tcl``, which
is not part of the landed cell (the whole-circuit benches at the corners
have not run on it). The arms, Ms, Mx and the trim rows stay where they were. Each arm's
four gate resistors now stand in a column beside its Mp, inside the arm's own
band, with their outer ends on the arm's gate tracks and their inner ends on
drive tracks that run between the resistors and the axis. The drivers sit on
their rails at the top edge beyond the resistors, at the RFB end, and the
drive lines of arm b, Ms and Mx reach them through a Metal2 channel that
crosses the axis under the TopMetal2 strip. The cell is then 89.5 um along
the axis and 63 um across it, so RFA and RFB are on its short edges. The
cell's own ``signoff run`` passed DRC, LVS, extraction, its row at the five
corners and its fault. The schematic is unchanged.

=========================================  ================  ================
figure                                     drawn cell        attempt 1
=========================================  ================  ================
size along and across the axis (um)        50 by 104         89.5 by 63
area (um2)                                 5200              5638.5
wiring capacitance (fF)                    350.2             321.2
port wiring to VSS, RFA and RFB (fF)       13.9 and 13.5     13.9 and 16.7
node capacitance, RFA and RFB (fF)         104.4 and 104.0   104.8 and 107.7
reference loss, cell alone (dB)            1.433             1.444
step at code 100, cell alone (dB)          7.972             7.969
phase step at code 100, cell alone (deg)   +0.30             +0.34
step over the five corners (dB)            7.969 to 8.017    7.966 to 8.014
whole circuit, reference loss (dB)         7.808             7.819
whole circuit, worst return loss (dB)      13.88             13.80
whole circuit, RMS error after trim (dB)   0.0636            0.0621
whole circuit, phase deviation (deg)       0.71              0.69
=========================================  ================  ================

All figures are from the extracted layout with the fingers merged. The node
capacitance is the reference state at code 100 with both ports driven
together, and the cell-alone figures are at tt between 50 ohm ports at
8.4 GHz, from a design deck (not kept in the project) run through
``signoff sim`` on a configuration of our own. The five-corner range is the
cell's own row, and the whole-circuit figures are ``signoff sim`` smallsig at
tt with no samples, both versions picking 100/011 (16/8). The drawn cell's
figures come from the same runs on a configuration that points at its layout
at commit 4d0e70a.

Because Ms and Mx stay near RFA, the TopMetal2 strip inside the cell grows
at RFB from 16 to 55.6 um, and that strip alone adds 3.2 fF at RFB
(0.08 fF per um, against 0.064 fF per um for the line section L4). The table
keeps L4 at its full length, as the core does for the present 16 um stubs.
With L4 shortened by the 39.6 um on a copy of the core, the whole circuit
read 13.57 dB of worst return loss and 7.820 dB of reference loss, which
understates the line's inductance, since Magic extracts none for the strip.

Two parts of the plan are still not met. One driver row serves both arms, so
the drive lines of arm b, Ms and Mx still cross the axis, and their drivers
are not beyond their resistors as seen from the RF path. A second driver row
at the bottom edge of the same end would put them there without making the
cell taller, but it would need the schematic's drivers split by arm and rails
at two edges. The two ports also carry unequal strips, and moving Ms and Mx
to the middle of the axis would need the arms' RF buses and the series
section drawn again. The row stays open.

**Wiring resistance of the first drawing.** The wiring comparison
(``rc_compare``, the RC extraction against the capacitance-only one, fingers
unmerged in both, cell alone between 50 ohm ports at 8.4 GHz and tt) gives
this known answer on the cell as drawn at commit bd71348:

========================  ================  ===============  ===============
figure                    capacitance only  RC, resistors    RC, resistors
                                            as extracted     times 2.2
========================  ================  ===============  ===============
reference loss (dB)       1.230             1.607 (+0.377)   2.094 (+0.865)
step at code 100 (dB)     7.872             9.204 (+1.331)   10.321 (+2.448)
phase step (deg)          -0.05             +2.42 (2.47)     +5.76 (5.82)
========================  ================  ===============  ===============

The times-2.2 column is ``signoff sim signoff/att8_pi.toml rc_compare
--corner tt``, and the middle one the same script with a scale of 1 in that
run's folder. To find where the ohms sit we solved each net's extracted
resistor network for the resistance between its terminals, and reran the
comparison on copies of the RC netlist with the resistors of one net shorted
(scale 1):

====================================  ===========  ===================================
path                                  ohm          where
====================================  ===========  ===================================
RFA to Ms, RFB to Ms                  2.09, 2.36   1.28 ohm a side in a one-cut
                                                   TopVia2 and its stub; 3.06 ohm a
                                                   strip in Ms's Via1 and Via2 columns
RFA to Rs1, Rs1 to Mx                 11.2, 13.3   Via2 and Via3 stacks 0.2 um tall
                                                   (one to three cuts), a 0.55 um
                                                   Metal4 run, one Via2 cut to Mx
Mx to Rs2, Rs2 to RFB                 8.7, 11.6    the same on the lower side
port to Rp, port to Cc                5.6, 4.5     a Via2 to Via4 stack 0.8 um tall
                                                   and the 1 um Metal5 bus
Rp to the Mp drains                   10.3         a 0.6 um Metal3 arm node 35 um
                                                   long, one Via2 row on Rp's end
Mp sources to the VSS label           9.6          a four-cut Via1 and Via2 stack
                                                   (4.6 ohm) and the Metal1 edges
====================================  ===========  ===================================

So the series chain carries about 45 ohm of wiring against its 62 ohm of
resistor and switch, which makes the bit 1.3 dB heavy, and the through path
4.4 ohm, which is the 0.38 dB of extra reference loss (0.087 dB an ohm in
50 ohm). Shorting series_1 alone took the step change from +1.33 to
+0.65 dB and series_x to +0.88 dB; shorting RFA or RFB halved the
reference-loss change. The arms' and VSS wiring work the other way, since
they lighten the bit: shorted, they raise the step change to +1.44 and
+1.79 dB.

With every wiring resistor shorted the comparison still reads -0.044 dB
of reference loss, -0.156 dB of step and +0.04 degrees. The RC netlist's
resistors carry postsim=1, with which the kit's model leaves out each end's
contact resistance (4.5 ohm um over the width), because an RC extraction
brings the contacts itself; the capacitance-only netlist keeps it in the
model. The bench's factor of 2.2 applies to those extracted contacts too,
although the kit's maximum for a contact is 1.3 times its typical figure.

**Wiring, attempt 1: via arrays on the first floorplan.** On a trial
revision of the first drawing (not landed) every RF stack became an array
(TopVia2 from one cut to 14 a side), the Rs1 and Rs2 ends got a Via2 row
along their whole width and Metal3 pads to Mx, the RFB comb of Ms got a
Metal5 run beside its Metal4 one, and the arm node and the Mp sources' way
to VSS were widened. The comparison then read +0.350 dB of reference loss,
-0.060 dB of step and 3.83 degrees (resistors times 2.2, tt). The step was
small only because the chain's 14 ohm of wiring and the arms' and VSS
wiring cancelled: shorting VSS alone took it to +1.09 dB. The through path
still had 1.8 ohm, half of it in Ms's strips, and the arms were 30 um from
their ports, so the cell was redrawn instead.

**Redraw, floorplan.** The redraw puts the ports on the short edges and Ms
at the middle of the axis (previous entry on the floorplan, and the cell's
description at the top of this section). Splitting the drivers by arm adds
eight inverters, and the schematic now has one set at each edge (``Mn1a``
to ``Mpt0a_2`` for arm a, ``Mn1b`` to ``Mpt0b_2`` for arm b and Ms). Arm a's
first A inverter drives only its second one, so it is the trim inverters'
0.5 and 1 um; arm b's keeps the 2 and 4 um that drive Ms through Rgs. The
cell is 86 by 85.2 um (7327 um2 against 5200 um2), and the DRC, LVS,
fault and cell row of ``signoff run signoff/att8_pi.toml`` pass on it at
commit bccdfae.

**Node capacitance: the shunt switch at the port.** With Mp between the
arm node and VSS the port sees Rp, Cc, the trim units and everything on the
arm node in the reference state. Moved to the port, Mp's off capacitance
hides the rest of the arm. On a copy of the merged extraction at tt the
cell alone went from 109.4 to 78.2 fF at each port and from 1.48 to 1.06 dB
of reference loss, and the drawn cell brings 83.4 fF at RFA and 76.8 fF at
RFB (both ports driven together, 8.4 GHz, design deck of the cell alone on
the extraction of commit bccdfae). Mp's smaller drain (its four inner
strips) faces the port. Since its source is now the arm node, the trim
switches' sources sit on VSS and the units between the arm node and their
switches.

The line sections next to the cell were set again with the design deck of
the core (states 0 and 16 at 7.6, 8.4 and 9.1 GHz) and then with
``signoff sim`` smallsig at tt. On the copy with Mp at the port, shortening
L3 and L4 by Z0 squared times the capacitance taken out (to 475 and 228 um)
made the worst return loss worse, 12.62 against 14.07 dB with them as they
were. Longer sections
helped instead, mostly L4, which lies between this cell and the 0.5 dB
cell. On the drawn cell the whole circuit read:

=======  =======  ==========  ==========  ==========  ==========
L3 (um)  L4 (um)  reference   return      RMS error   phase
                  loss (dB)   loss (dB)   (dB)        deviation
                                                      (deg)
=======  =======  ==========  ==========  ==========  ==========
725      478      7.513       14.16       0.0886      0.44
725      678      7.524       15.19       0.0844      0.48
825      878      7.557       16.42       0.0681      1.01
925      878      7.568       16.44       0.0679      1.07
825      978      7.578       16.98       0.0640      1.09
=======  =======  ==========  ==========  ==========  ==========

(``signoff sim`` smallsig at tt with no samples, on a configuration of our
own pointing at copies of the core and of the merged extraction before the
last value changes of this section). L3 is now 825 um and L4 978 um, in two
halves each.

**Phase with the shunt switch at the port.** Less reference-state
capacitance at the ports means less lag in the reference state, so the
phase step went negative: -1.93 degrees in the core with Mp moved on the
copy. A cap_cmim of 4 um across the series arm (RFA to RFB) brought it to
+0.11 degrees on the copy. The drawn cell then had 22 fF of wiring across
Ms (the Metal1 fingers and the two Metal2 combs with the plates above
them) and read +3.46 degrees with that capacitor, so it was left out, and
Cc came back across Rp, from the arm node to VSS: 3.3 um square (16.9 fF)
puts the step at +0.20 degrees at tt and code 100.

**Wiring, attempts 2 to 6 on the redrawn cell.** Each is the comparison of
``signoff sim signoff/att8_pi.toml rc_compare --corner tt``, resistors
times 2.2:

====================================================  ==========  ======  =======
attempt                                               reference   step    phase
                                                      loss (dB)   (dB)    (deg)
====================================================  ==========  ======  =======
2, first extraction, Metal2 combs on Ms, Mx and Mp    +0.289      +0.377  +2.02
3, Rs1 and Rs2 wide and short, device rings tied      +0.242      +0.142  +1.42
4, Cc across Rp, TopVia2 and Via1 arrays larger,      +0.227      +0.195  +1.24
Rs1 and Rp widened for their contacts' current
5, Rs2 (rsil) left out (next entry)                   +0.234      +0.040  +1.24
6, Via2 on Mx's combs 42 to 56 cuts, Rs1 9 um wide    +0.233      +0.008  +1.23
====================================================  ==========  ======  =======

The coarse row (0.25 dB) is met from attempt 3 on. On the drawing of
commit bccdfae the nets add, with everything else as extracted (shorted on
a copy): RFA and RFB +0.211 dB of reference loss and +0.63 degrees, the
series chain +0.275 dB of step, the arms -0.123 dB and VSS -0.057 dB, and
the rest is the contacts the model leaves out (-0.061 dB and +0.33
degrees with every wiring resistor shorted). The through path has 1.10 ohm
(0.53 ohm from RFA to Ms's fingers, 0.57 ohm from RFB), and 0.29 ohm a side
of it is in Ms's own strips: Magic gives each strip 1.96 ohm for its
contacts, its Via1 column and its Metal1. That alone is 0.11 dB at 2.2
times, so the reference-loss budget of 0.05 dB is out of reach with this
switch, and so is the phase budget of 0.3 degrees, which the through path
(+0.63) and the left-out contacts (+0.33) exceed between them. The step
is the difference of the chain's and the arms' wiring: on attempt 5 the
chain still had 0.81 ohm in each of Rs1's ends and 0.77 ohm on each side of
Mx, and attempt 6 gave Mx's combs more Via2 cuts and Rs1 26 contacts an end,
which brought the step within its budget of 0.02 dB (commit 3764f93).

**Drift and the rsil.** On the redrawn cell the bit rose 0.047 dB from 27
to 85 C at tt and code 100, against about 0.01 dB for the first drawing, so
it drifted +0.060 dB from the 27 C point to slow_hot and -0.039 dB to
fast_cold. The supply slope was still zero, so the switches balanced, and
the resistors did not. The kit gives the rppd contacts a negative
temperature coefficient (about -1300 ppm/K, worked out from two Rs1
geometries), and widening Rs1 from 4.815 to 7.8 um to give its ends more
contacts cut their share of Rs1 from 33 to 19%. Rs1 back at 4.815 by
0.54 um took the slope to +0.024 dB, and the rsil's shape made no
difference (its coefficient acts on its contacts too). Without Rs2, and
with Rs1 2.9 ohm longer (46.5 ohm), the slope is +0.011 dB from 27 to 85 C
and -0.003 dB from 27 to -40 C (design deck of the core, commit bccdfae).
The chain lost two resistor ends as well, which took the comparison's step
from +0.195 to +0.040 dB. Rs1 at 9 by 1.34 um (wiring attempt 6) has a
smaller share of contact again, and the slope is +0.016 and -0.009 dB, so
the bit drifts +0.028 dB from the 27 C point to slow_hot and at most
0.011 dB at the other corners (commit 3764f93).

**Current density.** At +9 dBm the Rs1 ends carried 0.32 mA a contact and
the Rp ends 0.39 mA, against 0.3 mA. Rs1 is now 9 um wide (26 contacts an
end, 0.26 mA) and Rp 5.5 by 2.45 um (16 contacts, 0.27 mA), with the same
resistance. The
Metal1 strips of Ms, Mx and Mp stay over their figure (the table in
``doc/current_density.rst``).

**Centre on the extraction.** In the core at code 100 and 8.4 GHz (design
deck on the extraction of commit 3764f93, other cells as in the whole
circuit) the bit and its phase step read:

==========================  ==============  ==============  ==============
case                        code 000        code 100        code 111
==========================  ==============  ==============  ==============
tt                          7.796, -0.85    7.998, +0.22    8.128, +1.01
slow_hot                    7.947, -0.56    8.105, +0.47    8.205, +1.22
slow_cold                   7.886, -1.03    8.068, +0.04    8.183, +0.83
fast_cold                   7.702, -0.86    7.944, +0.23    8.103, +1.05
fast_hot                    7.761, -0.21    7.961, +0.82    8.092, +1.58
ss switches, bcs passives   7.784, -0.49    7.996, +0.54    8.134, +1.31
ff switches, wcs passives   7.826, -1.13    8.015, -0.03    8.133, +0.77
ss, wcs, 27 C, 1.2 V        7.897, -0.98    8.077, +0.08    8.190, +0.86
ff, bcs, 27 C, 1.2 V        7.728, -0.57    7.950, +0.49    8.095, +1.29
==========================  ==============  ==============  ==============

(step in dB, phase step in degrees). The steps at tt are 0.035 to
0.055 dB. With the rppd contacts scaled like their sheet, ss with wcs
passives is best at code 010 (8.024 dB) and ff with bcs at 110
(8.016 dB), so a code is left at each end. The phase step lies between
-0.03 and +0.82 degrees at code 100 over these cases, within the cell's
budget of 1.2 degrees. The cell alone reads a step of 7.972 dB and a phase
step of +0.09 degrees at tt, with 84.5 fF at RFA and 76.8 fF at RFB in the
reference state.

**Whole circuit with the redrawn cell.** ``signoff sim
signoff/cielo_step.toml`` at commit 3764f93, the 16 dB cell as drawn on
main and the other cells from their schematics (smallsig with no samples
at slow_cold and fast_hot, with its 8 samples at the other corners):

==========  ========  =========  =========  =========  =========  ==========
corner      RMS       RMS        codes      reference  return     phase
            error     error      16/8       loss (dB)  loss (dB)  deviation
            (dB)      untrimmed                                   (deg)
==========  ========  =========  =========  =========  =========  ==========
tt          0.0652    0.0652     100/100    7.575      17.03      0.86
slow_hot    0.1366    0.2133     011/010    8.629      15.55      1.70
slow_cold   0.0904    0.1605     011/010    7.696      15.60      3.60
fast_cold   0.0679    0.0679     100/100    6.838      18.18      2.61
fast_hot    0.0602    0.0602     100/100    8.039      17.71      5.45
==========  ========  =========  =========  =========  =========  ==========

The mismatch samples read at most 0.089 dB (tt), 0.154 dB (slow_hot) and
0.074 dB (fast_cold) after trim, and at slow_hot they set the 8 dB trim to
001 on one sample and to 010 or 011 on the others. Compression at +3 dBm
is 0.054 and 0.016 dB (reference and 31.5 dB states) at fast_hot and 0.047
and 0.053 dB at slow_cold, and the model bench reads err_max_db = 0.057 at
tt. Against the first drawing (the clean-clone run at afcb941) the
reference loss is 0.24 to 0.26 dB lower and the worst return loss 2.3 dB
higher. At commit bccdfae (wiring attempt 5) every figure was within
0.006 dB and 0.04 degrees of these, with 8 dB codes 010 and 011 on the
slow_hot samples.

**Trim gain at tt and fast_cold.** The mean trim gain of the 8 samples is
0.0098 dB at tt and 0.0043 dB at fast_cold against the specification's
0.01 dB (0.095 dB at slow_hot, commit 3764f93). The redrawn cell is
centred: the search keeps 100/100 at tt and at fast_cold, so the untrimmed
error there is the trimmed one, and a sample gains only where mismatch
moves a bit by more than half a step. The wider Rs1 and Rp made that
rarer. The first drawing met the row because its bit sat about 0.04 dB
heavy at code 100, so the search at tt picked 011 or 010 and every sample
gained from that offset. Attempt 1, the redraw with its rsil, read 0.0079
and -0.0055 dB (its drift then turned the 27 C trim against the error at
fast_cold). Attempt 2, rsil left out, read 0.0041 and 0.0038 dB. Attempt
3, on a copy with Rp 0.05 um shorter (the bit 0.044 dB heavy at code 100),
met the row at tt with 0.018 dB at the same trimmed error (0.0669 dB), but
with 0.091 dB untrimmed instead of 0.066 dB. That figure measures the
offset built into the cell rather than the trim, so the copy was not kept.
Attempt 4, wiring attempt 6 above, reads 0.0098 and 0.0043 dB. With the
redrawn 16 dB cell and the small cells' new wire loads in the same circuit
the search moves off 100/100 at every corner, and the row reads 0.061 dB at
fast_cold and more elsewhere (Line sections, both Pi cells redrawn), so it
is met again, for the same reason as on the first drawing.

**Layout fault.** ``tests/faults/att8_unit_drawn_as_dummy.patch`` now lists
the last unit of arm a's 4-unit segment as a dummy in arm a's own call, so
that arm's 4-unit segment has three units and three switches while arm b
keeps four. LVS fails on it (``signoff run signoff/att8_pi.toml``, faults
passed at commit bccdfae).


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
16 dB cell gave about 21 dB of RMS error at every corner. Once the 16 dB cell
entered the benches as its extracted layout, a slip in its schematic no longer
reached the simulated netlist. The same slip in the 4 dB cell opened that
cell's series path in the reference state (Mx is off there too), and the
smallsig bench then stopped on its trim composition check, which is no catch.
The planted circuit fault is now the slip in the 2 dB cell, still simulated
from its schematic: 2.01 dB of RMS error at tt.

**The 2 dB fault at the fast corners.** With the 16 dB cell redrawn on an
80 um series switch, the whole clean-clone run at commit afcb941 met every
row but failed the planted 2 dB fault. Patched, the smallsig bench read
2.10, 2.00 and 1.96 dB of RMS error at tt, slow_hot and slow_cold, but at
fast_cold and fast_hot its trim search stopped on the composition check
(state 15 at codes 000/000 measured -14.1504 dB against -14.1448 dB composed,
over the 0.005 dB that the search allows), so the row had no value there and
sign-off counted the fault as not caught. The broken 2 dB cell reflects
enough that the cells no longer compose in dB, which is the case the check is
there for. The fault is now held by function_typical: in a patched clone at
commit 4d0e70a the function deck read the 2 dB frame at -0.93 dB and gave
bits_wrong = 1 at tt (``signoff sim``, 510 s).

**LEN fault no longer caught by the function deck.** With the switches on the
RF card the function deck stopped at tt under the LEN fault's frame sequence
("timestep too small", see the entry on transients on the RF switch card), so
its row gave no value. The fault is now held by logic_bench, the model's
testbench, which sees A change at the LEN rise (see the logic bench around the
model). The control testbench sees it too, but its row carries the SDO fault
instead.

**A goal that saw nothing.** The control testbench's count was first bounded
by a goal on logic.ctrl_failures. The whole run found no such figure, because
signoff's goals read only the figures of rows, and the goal failed on a clean
copy. A row of our own (control_testbench, at most 0, at tt) holds it now.

**Sp analysis with one port.** ngspice refuses an ``sp`` analysis with only
one port source, so every S-parameter deck has both ports.

**Trim gain on 40 mismatch samples.** The mismatch run (``make mismatch``,
figures in ``doc/mismatch.rst``, 16 dB and 8 dB cells extracted, the others
schematics) gives a mean trim gain of 0.048 dB at tt, 0.187 dB at slow_hot and
0.012 dB at fast_cold against the row's 0.01 dB, so fast_cold has 0.002 dB to
spare (0.013 dB with the 8 samples of CI). At fast_cold 10 of the 40 samples
come out worse after trim, by up to 0.018 dB, and one at tt by 0.001 dB,
because the codes found at 27 C and 1.2 V are held at -40 C and 1.26 V. At
slow_hot the search set the 16 dB cell to its end code 000 on 38 samples and
the 8 dB cell on 35, so the trim has no step to spare on the ss, wcs die.
Neither is mended yet.

**A wiring comparison that read nothing of the circuit.** The first
``rc_compare`` deck included only the two extractions under their own names,
and signoff gave the bench no value ("never read $SIGNOFF_NETLIST, so its
figures are not this circuit's"). The deck now also includes the signed-off
netlist and simulates it on a third pair of ports, and prints its loss, step
and phase beside the two extractions. They enter no difference, so the
comparison still reads the two extractions only.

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

**Wire loads.** The 4 dB cell and the bridged-T cells now carry an estimated
wire-load capacitor (Cw and the node's name) from each RF node and port to
VSS, sized from the floorplan each cell needs and noted with its geometry
beside it. They range from 0.8 fF (a Metal5 stub to the shunt resistor) to
5.2 fF (the Metal1 strap between the two wide bridge resistors of the 2 dB
cell), 11 fF in the 4 dB cell and 11 to 15 fF in each bridged-T cell. The
port loads are a TopMetal2 landing 8 um by 15 um with its Metal5 fan-out,
9.77 um over the Metal1 plane. With them alone the bits moved from +0.021,
+0.053, +0.058 and +0.091 dB to +0.019, +0.049, +0.052 and +0.082 dB (0.5 to
4 dB), the reference loss rose from 6.58 to 6.64 dB and the worst return loss
fell from 18.1 to 16.9 dB (schematic, the smallsig circuit at code 100/100
and tt). A drawn cell drops them.

**Bits heavy on the RF card.** With the wire loads and the microstrip line
sections every bit still read heavy, +0.017, +0.044, +0.047 and +0.078 dB at
8.4 GHz (same circuit and code). Each cell was re-centred in the core by
scaling its bridge (or series arm) down and its shunt arm up by the same
factor, which keeps the bridged-T match (Rb·Rsh near Z0²) and keeps the rsil
share of the bridge. The steps were 4.3, 5.9, 3.2 and 2.3% (0.5, 1, 2 and
4 dB). When the Pi cells' wire loads came in, the bits read -0.005, -0.006,
-0.010 and +0.002 dB, and a second step of 1.3, 0.9 and 0.7% back on the
bridged-T cells put all four within 0.002 dB at 8.4 GHz, with the 2 dB bit
spanning -0.004 to +0.005 dB over the band.

**Bits light on the drawn Pi cells.** With the extracted 16 and 8 dB cells
and the line sections retuned for them, the bridged-T bits read light,
-0.009, -0.011 and -0.017 dB, and the 4 dB bit +0.001 dB. A third step of
2.3, 1.6 and 1.1% on the bridged-T cells put all four within 0.001 dB at
8.4 GHz. Over the band the bits now span up to ±0.010 dB (1 dB -0.008 to
+0.008, 2 dB -0.006 to +0.007, 4 dB -0.010 to +0.008), about twice what they
did beside the schematic Pi cells. The slope is not the cells' own: the 1 dB
cell's Cx at 6 instead of 9 fF moved its phase step by 0.11 degrees and left
its slope as it was, so it comes from the reflections of the neighbours.

**4 dB drift at slow_hot.** After the first re-centring the 4 dB cell moved
by +0.017 dB from ss at 27 C and 1.2 V to slow_hot, against about 0.01 dB for
an untrimmed cell. Split on ss, 85 C gave +0.012 dB and 1.14 V gave +0.005 dB,
so both the temperature and the supply slope were left over. The first
attempt halved the rsil of Rs (0.95 to 0.48 ohm, the rest in rppd). It zeroed
the temperature slope (+0.004 and -0.001 dB at 85 and -40 C on ss), but the
supply term stayed at +0.0045 dB, and slow_hot still read +0.008 dB. The
second attempt widened Mx from 70 to 90 um, with the halved rsil. It swung
every term past zero (-0.020 dB at 85 C, +0.019 dB at -40 C, -0.010 dB at
1.14 V), which shows that Mx carries a large cancelling share of the cell's
drift and is a fine knob for it, about 0.7 mdB of supply term a micron. Mx is
now 76 um with Rs2 back at 0.87 ohm of rsil, and Rs1 takes up the 0.7 ohm
that Mx lost. Beside the drawn Pi cells and with the final values, the cell
moves by +0.004, -0.002, +0.004 and -0.005 dB from 27 C and 1.2 V to
slow_hot, slow_cold, fast_cold and fast_hot, and the three bridged-T cells by
0.0044 dB or less (0.5 dB), 0.0071 dB or less (1 dB) and 0.0085 dB or less
(2 dB, at fast_hot). Mx's gate is now 125 fF, 1.9 ns with its 15 kohm Rgx.

**Phase steps against the Pi cells.** The small cells' phase capacitors
(Cca of the 4 dB cell, Cx of the bridged-T cells) are set so that their
steps offset the Pi cells' at the corner where the whole circuit is worst.
With the schematic Pi cells, state 63 read 8.9 degrees at fast_hot, code
100/100, over the specification's 8 degrees, mostly from the 16 and 8 dB
cells (5.7 and 2.1 degrees), and the 4 and 2 dB cells added +0.61 and
+0.28 degrees there, because the capacitor corner lowers their capacitors.
Cca went from 17 to 22 fF and the 2 dB cell's Cx from 14 to 18 fF, which
brought the two steps to +0.21 and +0.14 degrees at fast_hot. The drawn 16
and 8 dB cells turned the other way. At slow_cold, with the codes that the
search picks there (001/000), they step by -3.9 and -2.6 degrees, and the
smallsig run at slow_cold read 7.93 degrees (state 59), 0.07 degrees from
the limit, with the small cells adding -1.5 degrees. Cca is now 16 fF, the
2 dB cell's Cx 14 fF and the 1 dB cell's Cx 6.3 fF, each cell re-centred
after. At tt the steps are +0.22, -0.01, -0.12 and -0.08 degrees (4 dB down
to 0.5 dB), and the smallsig runs read 7.13 degrees at slow_cold and
6.58 degrees at fast_hot.

**Wider series switches.** To win back reference loss we tried the three
bridged-T cells' Ms at 95 um instead of 75 um. The reference loss fell only
from 7.24 to 7.13 dB at tt, because each bridge already parallels its Ms and
the wider junctions are lossy on the RF card, while the bits went 0.08 to
0.10 dB heavy and each Mx balance would have had to be found again. Ms stays
at 75 um.

**Figures on the final values.** The smallsig and compress runs at each
corner (``signoff sim`` with no mismatch samples, the 16 and 8 dB cells as
extracted and merged, the other cells and the core from the schematic) read:

============  =========  =======  =========  =========  =======  =======  =========
corner        codes      RMS err  untrimmed  trim gain  ref.     worst    phase
              (16/8)     (dB)     (dB)       (dB)       loss     RL (dB)  dev. (deg)
============  =========  =======  =========  =========  =======  =======  =========
tt            100/010    0.075    0.101      0.025      7.72     13.98    1.10
slow_hot      001/000    0.160    0.314      0.155      8.75     13.21    4.41
slow_cold     001/000    0.123    0.299      0.177      7.82     12.82    7.13
fast_cold     110/010    0.071    0.103      0.031      7.00     14.49    3.45
fast_hot      110/010    0.100    0.181      0.081      8.20     14.60    6.58
============  =========  =======  =========  =========  =======  =======  =========

The 8 dB cell's code sits at 000 at both slow corners. At tt the smallsig run
with 8 mismatch samples read 0.077 to 0.101 dB of RMS error, a trim gain of
0.040 dB (mean of the samples), 13.72 dB of worst return loss and at most
1.77 degrees. At +3 dBm the gain moved by 0.031 dB (reference state),
0.020 dB (31.5 dB state), 0.019 dB (state 32) and 0.018 dB (state 48) at tt,
and by 0.041, 0.0003, 0.023 and 0.023 dB at fast_hot.

**Wire loads from the drawn Pi cells.** The first wire loads of the 4 dB and
bridged-T cells, 2.1 to 4.0 fF a port and nothing across the series switch,
were light. The drawn cells' extraction reads 16.4 fF at each port of the
16 dB cell and 13.9 and 13.5 fF on the 8 dB cell, and 13.0 and 18.3 fF of
finger metal between the drain and source of their series switches (80 and
110 um, 0.165 fF a micron of switch). To carry these over, we extracted
copies of the drawn cells' GDS (commit bd71348) in Magic with parts of the
layout erased, the same capacitance-only extraction that signoff makes, and
read the port net's capacitance to VSS:

==============================================================  ==========
part (8 dB cell unless noted)                                   capacitance
==============================================================  ==========
TopMetal2 strip, RF stack and series-switch comb at a port      6.6 fF (6.3 fF on the 16 dB cell)
arm resistor and phase capacitor taps with their Metal5 bus     3.3 fF
rest of the arm's 1 um Metal5 bus                               0.12 fF/um
seven trim-unit drops                                           1.2 fF
capacitor bottom plate and arm resistor risers (arm node)       3.8 fF
shunt switch's drain comb and Metal3 riser (arm node)           0.19 fF/um of switch
==============================================================  ==========

The four cells now carry these parts, each with its geometry beside it in
the schematic. A bridged-T cell's arm and bridge taps are counted like the
Pi cell's arm taps, and the bus along its wide rsil bridge like the arm bus.
The finger metal goes across the series switch and across the compensation
switch Mx as a capacitor of its own (Cw_RFA_RFB, Cw_series_1_x,
Cw_bridge_x_RFB), which the LVS view drops with the other wire loads.

=========  ============  ============  ==========  ==========  ==============
cell       port A (fF)   port B (fF)   across Ms   across Mx   inner node
=========  ============  ============  ==========  ==========  ==============
att4_pi    2.6 to 9.9    2.6 to 9.9    20.6        12.5        arm, 1.1 to 7.6
att2_bt    3.6 to 12.7   2.1 to 12.9   12.4        4.7         mid, 1.4 to 9.9
att1_bt    4.0 to 13.2   2.1 to 12.9   12.4        4.9         mid, 1.4 to 6.7
att05_bt   4.0 to 13.2   2.1 to 12.9   12.4        8.3         mid, 1.4 to 5.3
=========  ============  ============  ==========  ==========  ==============

In the reference state the four cells now bring 63, 62, 54 and 53 fF a side
instead of 50, 48, 42 and 42 fF (cell alone between 50 ohm ports at
8.4 GHz and tt). In a design deck of the core at tt and codes 100/100 (the
smallsig circuit with the 16 and 8 dB cells extracted and merged, not kept)
the new loads alone raised the reference loss
from 7.81 to 8.01 dB and took the worst return loss to 12.37 dB at RFOUT
(state 52, 9.1 GHz). The 4 dB bit went 0.056 dB light with its phase step
1.1 degrees further ahead, since 20.6 fF now sits across a switch of 24 fF
off capacitance. The bridged-T bits moved by 0.004 to 0.006 dB and the 2 dB
cell's phase step by +0.23 degrees.

Attempt 1 re-centred the small cells in that deck: the 4 dB cell's Cca and
Ccb from 3.2 to 4.3 um square, the bridges and shunt arms scaled against
each other as before (2 dB 0.75% lighter with Cx from 3.0 to 3.65 um square,
1 dB 0.5% and 0.5 dB 1.6% heavier). Only the output side of the line needed
setting again. A scan of L5 and the output stub at tt and at the slow and
fast corners showed that a longer L5 raised the worst return loss at RFOUT
at every corner for about 0.02 dB of reference loss, while the input stub
only traded the input's return loss for reference loss. L5 went from 238 to
580 um, and the input and output stubs kept 416 and 156 um. The four bits
then read +0.001, +0.001, +0.002 and +0.002 dB at tt and 8.4 GHz, and their
moves to the other corners stayed within 0.006 dB of the old ones. With the
smallsig run (commit 6536342) the phase deviation read 6.54 degrees at
slow_cold, and the crossing run 7.92 degrees at ff_wcs_cold against 7.07
before (state 56, codes 001/000), because the larger Cca spreads the 4 dB
cell's phase step over the capacitor corners (-0.28 degrees with wcs
capacitors, +0.86 with bcs).

Attempt 2 (kept) set Cca and Ccb at 4.0 um square, with Rs1 at 0.61 um to
re-centre the bit, so that the 4 dB cell's phase step is +0.56 degrees at tt
and the worst crossings on both sides read alike: 7.52 degrees at
ss_bcs_hot and 7.51 at ff_wcs_cold (``signoff sim benches/crossings.toml
smallsig``, commit d825851), against 7.35 and 7.07 before. The smallsig and
compress runs (``signoff sim signoff/cielo_step.toml smallsig --corner X``
with no mismatch samples, and compress at fast_hot, the 16 and 8 dB cells as
extracted and merged, the other cells and the core from the schematic)
read, before at commit bd71348 and after at commit d825851:

============  ===========  ===============  ===============  ===============  ===============
corner        codes 16/8   RMS err (dB)     ref. loss (dB)   worst RL (dB)    phase (deg)
============  ===========  ===============  ===============  ===============  ===============
tt            100/011 to   0.064 to 0.078   7.81 to 8.02     13.88 to 14.42   0.71 to 1.20
              100/010
slow_hot      011/000 to   0.147 to 0.162   8.89 to 9.11     13.40 to 13.62   3.56 to 4.20
              010/000
slow_cold     011/000 to   0.114 to 0.121   7.92 to 8.14     13.21 to 13.62   5.78 to 6.25
              010/000
fast_cold     100/011      0.040 to 0.053   7.05 to 7.27     13.90 to 15.04   2.53 to 2.86
fast_hot      100/011      0.070 to 0.066   8.31 to 8.54     14.15 to 14.94   5.56 to 6.00
============  ===========  ===============  ===============  ===============  ===============

The untrimmed RMS error rose from 0.079 to 0.112 dB at tt and from 0.228 to
0.279 dB at slow_hot. Compression at fast_hot moved by less than 0.002 dB
(0.0478 to 0.0464 dB in the reference state, 0.0150 to 0.0156 dB in the
31.5 dB state). The reference loss rose by 0.21 to 0.23 dB at every corner,
0.02 dB of it from the longer L5. The worst return loss rose by 0.2 to
1.1 dB, since L5 is now set for the heavier cells. The 16 and 8 dB bits
read 0.03 to 0.04 dB heavier in the cascade at tt (design deck, codes
100/100), because their neighbours'
ports are heavier and only L5 and the stubs could be set again. The search
takes it back with a code less of one cell (the 16 dB cell at 010 at both
slow corners, the 8 dB cell at 010 at tt), which leaves the 16 dB cell two
codes from its end at the slow corners. With the trim steps' own phase and
the 4 dB cell's new phase step, the phase deviation rose by 0.3 to
0.6 degrees. With twice the line loss
the crossing at ss_bcs_hot now reads 10.57 dB of reference loss and
8.59 degrees, and ff_wcs_cold 7.39 degrees (``signoff sim
benches/crossings.toml smallsig_lossy``, commit d825851), against 10.18 dB
and 8.12 degrees before; the pending list carries both.

Line sections
-------------

The line sections and port stubs are microstrip, a 5 um TopMetal2 strip over
a Metal1 plane on VSS, and the core netlist gives each one's length,
geometry and loss. The plane's top is 1.46 um and the strip's underside
11.23 um above the substrate, and the strip is 3 um thick. Hammerstad and
Jensen's formulas with that thickness give 84 ohm and an effective
permittivity of 2.60, and so 0.452 pH and 0.064 fF a micron. The loss comes
from Wheeler's incremental inductance rule at 8.4 GHz. The strip's skin depth
is 1.0 um (11 mohm/sq at DC), which gives 2.2 mohm a micron, and the Metal1
return is 0.42 um thick, under its 1.2 um skin depth, so it carries the
current through its whole thickness at 110 mohm/sq and adds 1.6 mohm a
micron. The loss for a given inductance, with the line's own capacitance
counted (every femtofarad of line asks for more inductance), is flat from 3
to 5 um and grows for wider lines, so the width stayed at 5 um.

**Line sections too short.** Capped at the planned 132 pH, the line sections
gave only 10.7 dB of return loss, because the cells bring about 610 fF rather
than 400 fF. At 211 to 255 pH (384 to 464 um of 5 um TopMetal2) the worst
return loss is 14.9 dB at typical, and the reference loss fell from 3.71 to
3.42 dB.

**No drawn return.** The first estimates put the ground at the substrate
surface and counted the strip's loss only (0.55 pH, 0.058 fF and 3 mohm a
micron). Over the Metal1 plane the same inductance needs 22% more length and
brings 10% more capacitance and 27% more resistance a micron. With the
sections stretched to the same inductances the reference loss rose from 6.64
to 7.07 dB and the worst return loss at slow_hot was 14.9 dB. The line
sections and stubs now cost 1.12 dB of the reference loss (7.23 dB at tt
against 6.11 dB with their resistors near zero), and with twice their loss,
as in the crossing runs, the reference loss is 8.29 dB at tt.

**Shorter sections.** A search for the least reference loss with at least
14 dB of return loss at tt and slow_hot shortened the sections by about 15%.
It saved only 0.05 dB (7.02 instead of 7.07 dB) and the worst return loss at
slow_hot fell to 13.9 dB, so it was not kept. After the Pi cells' wire loads
came in, the lengths were set by a search for at least 15 dB of return loss
at tt and slow_hot: 310, 504, 520, 565, 565, 312 and 204 um (input stub, L1
to L5, output stub).

**Drawn Pi cells.** The extracted 16 and 8 dB cells bring 132 and 104 fF a
side in the reference state, against 78 and 71 fF on their schematics. With
the lengths above the worst return loss fell to 12.45 dB at tt and 11.94 dB
at slow_hot, in state 56 at the input and 9.1 GHz, and the reference loss
rose to 7.70 dB. The input side sets it. A longer input stub and L1 (416 and
712 um) raised the worst return loss at slow_hot to 13.8 dB, and L1 beyond
712 um gave nothing more. The other sections then only moved the reference
loss, and the search settled on 416, 712, 668, 725, 478, 238 and 156 um. The
three sections over 600 um are now two lumped halves each. At these lengths
a single section read the reference loss within 0.003 dB and the worst return
loss within 0.05 dB of the halves.

**Function deck at a line node.** With the final core the function deck
still stops at tt with "timestep too small" at 1786 ns, now at the middle node
of L3's second half (line3b_m), as it did at line3_m before the split (see
the pending list). A 1 kohm resistor across every line and stub inductor, to
damp the trapezoidal rule's ringing in them, only moved the stop to 1498 ns
at rfin, so it was not kept. The settle deck, which damps the rule itself,
runs through at tt with the final core (5.38 ns).

**Twice the line loss.** The crossing runs double every line and stub
resistor. With the final lengths the reference loss then reads 10.04 dB at
slow_hot (design figure, code 100/100) and 9.98 dB in the smallsig_lossy run
of the crossings at ss_bcs_hot, 0.02 dB inside the specification's 10 dB.
Two ways out were tried and not kept, because each takes most of the return
loss margin at slow_cold (12.82 dB with the codes picked there, 001/000). All
sections 10% shorter gave 9.91 dB at slow_hot and 12.20 dB of return
loss at slow_cold, and the bridged-T cells' Ms at 100 um instead of 75 um
gave 9.85 dB at slow_hot and 9.93 dB at ss_bcs_hot with 12.27 dB of return
loss at slow_cold, before the re-centring and the Mx balance that it would
need. The case stands in the pending list.

**Both Pi cells redrawn, with the small cells' new wire loads.** The three
changes were made side by side and each set only its own lines: the 4 dB and
bridged-T cells' wire loads with L5 (580 um), the 16 dB cell's redraw with
L1 and L2 (850 and 860 um) and the 8 dB cell's with L3 and L4 (825 and
978 um), while the stubs stayed at 416 and 156 um. Together (``signoff sim
signoff/cielo_step.toml smallsig --samples 0`` at commit 50d20b9, the 16 and
8 dB cells extracted and merged, the others schematics) they read:

==========  =======  ==========  ==========  =========  ============  =========
corner      codes    RMS error   untrimmed   ref. loss  return loss   phase
            16/8     (dB)        (dB)        (dB)       (dB)          (deg)
==========  =======  ==========  ==========  =========  ============  =========
tt          011/011  0.0577      0.1250      7.667      12.72         1.42
slow_hot    000/001  0.1013      0.3254      8.709      12.32         1.35
slow_cold   000/001  0.0938      0.3400      7.808      11.58         4.90
fast_cold   101/100  0.0629      0.1272      6.940      13.42         1.79
fast_hot    101/100  0.0604      0.1143      8.119      14.43         7.01
==========  =======  ==========  ==========  =========  ============  =========

Every row is met, but each change had been centred against the others as
they were before. The small cells' heavier ports make the 16 dB bit about
0.1 dB heavier in the cascade, so the search now takes the end code 000 at
the slow corners, and the worst return loss at slow_cold fell from 12.35 dB
(16 dB redraw alone) to 11.58 dB. With 8 fixed-seed mismatch samples at tt,
slow_hot and fast_cold the worst RMS error after trim is 0.138 dB (slow_hot,
sample 3) and the smallest mean trim gain 0.061 dB (fast_cold). The function
deck at tt reads bits_wrong 0, the settle deck 8.0 ns at slow_cold and the
model bench 0.058 dB at tt. At the crossings the phase deviation reaches
8.73 degrees at ss_bcs_hot with the line loss as estimated, and the
reference loss 10.32 dB there with twice it (pending list). We leave the
lines and the 16 dB centre as they are until the four small cells are
drawn, when their extraction replaces these wire loads and the core is
centred once more.

Unless they say otherwise, the figures of this section come from the
smallsig circuit at code 100/100, on the schematic cells and, from the entry
on the drawn Pi cells on, the extracted 16 and 8 dB cells.

Crossings
---------

The figures of this section come from
``signoff sim benches/crossings.toml`` runs of smallsig and smallsig_lossy at commit
59f18c4, or from a scratch design deck (not kept in the project) that runs
the same circuit at 8.4 GHz in all 64 states with the trim codes held at the
search's picks. The deck reads the smallsig run's phase deviation to 0.01
degrees and its reference loss to 0.001 dB. The 16 and 8 dB cells are
extracted and merged, with the rppd contacts scaled as in the crossing runs,
and an attempt on a copied netlist says so. Nothing of this section changed
the circuit.

**Worst states at the crossings.** The two crossings that miss pull in
opposite directions. At ss_bcs_hot state 63 reads +8.63 degrees, and at
ff_wcs_cold state 59 reads -8.81 degrees. The steps of the single cells in
the same runs were:

========  ==========================  ==========================
cell      ss_bcs_hot, codes 111/100   ff_wcs_cold, codes 000/000
========  ==========================  ==========================
16 dB     +5.52                       -5.12
8 dB      +1.68                       -2.98
4 dB      +0.71                       -0.14
2 dB      +0.14                       -0.07
1 dB      +0.01                       -0.22
0.5 dB    -0.01                       -0.11
========  ==========================  ==========================

Re-centring a cell therefore only moves margin from one crossing to the
other. The spread between them is 17.44 degrees (18.23 with twice the line
loss) and must come under 16. In the design deck at 27 C and 1.2 V, tt
switches and codes 111/100, the 8 dB step reads -0.13 degrees with typical
passives, +0.57 with bcs capacitors, +0.38 with bcs resistors and +1.05 with
both. With typical passives, ss switches at 85 C and 1.14 V read +0.55
degrees. The trim moves the step by 0.36 degrees a code (-2.98, -1.54 and
-0.51 degrees at 000, 100 and 111, ff_wcs_cold), because an on unit lowers
the arm's resistance with no capacitor across it. At ff_wcs_cold the search
picks 000, which adds -1.44 degrees there. The 16 dB cell's trim moves its
step by about 0.63 degrees a code in the same way (tt, 100 against 111).

**Capacitors across the trim segments.** To make the trim neutral in phase,
we put a cap_cmim from the RF port to each segment node on a copied netlist
of the 8 dB cell, scaled with the segment's unit count, so that an arm keeps
its time constant when a unit switches on. At 1.9 um square a unit (about
5.7 fF) the slope at ff_wcs_cold fell from +0.36 to -0.04 degrees a code. Cc
then had to shrink from 6.95 to about 6.2 um to hold the step at code 100,
and the 8 dB step spread over the two crossings by 3.13 degrees (+1.77 and
-1.36) instead of 4.66. The whole circuit read +8.73 and -7.24 degrees, and
+8.93 and -7.97 degrees with twice the line loss (design deck, the present
codes), so the miss only moved to ss_bcs_hot. Not kept.

**Trim leaning against the corner.** Larger segment capacitors turn the
slope over, so that the trim adds phase where the search goes to 000. At 3.3
um a unit (16.9 fF) and Cc at 5.9 um the design deck read +8.01 and -6.75
degrees, and +7.98 and -7.86 degrees with twice the line loss (copied
netlist, the present codes). A smallsig_lossy run at ff_wcs_cold with Cc at
6.0 um stopped in the trim search, though: state 48 at codes 000/000
measured -32.5147 dB against -32.5084 dB composed, over the 0.005 dB that
the search allows, because both trims now move the phase and the two cells'
reflections no longer add in dB. Each arm would also have carried 118 fF
more MIM. Not kept, and the drawn cell is unchanged.

**Line lengths against the phase.** Each line section and stub at 0.85 and
1.15 times its length (design deck, copied core) moved the two crossings
together by at most 0.13 degrees. For example, L3 at 0.85 read +8.51 and
-8.93 degrees and L1 at 1.15 read +8.59 and -8.82 degrees. The spread stayed
within 0.05 degrees of 17.44, so the lines only re-centre.

**Reference loss with twice the line loss.** The smallsig_lossy run at
ss_bcs_hot reads 10.10 dB (codes 111/101). Four attempts were made, and none
was kept.

- The 4 dB cell's Ms at 150 instead of 125 um saved 0.02 dB and cost return
  loss (design deck, copied netlist).
- The trim-segment capacitors above saved 0.03 dB at 1.9 um and 0.08 dB at
  3.3 um with Cc kept at 6.95 um. In the reference state each on unit feeds
  the off shunt switch's capacitance through 3.8 kohm, which is a lossy
  shunt, and the capacitor bypasses it. A larger Cc does the same for Rp (Cc
  at 5.9 instead of 6.95 um loses 0.016 dB more).
- The 8 dB cell's Mp at 27 instead of 36 um (copied netlist, its extracted
  areas and perimeters scaled) saved 0.05 dB, since its lossy junction loads
  the arm node.
- Shorter line sections. Every section at 0.85 of its length saved 0.02 to
  0.06 dB, most at the input side (stub 0.043 dB, L1 0.056 dB), which also
  sets the worst return loss. We tried an input stub of 333 um, L1 of 570 um
  and L3 of 616 um in the core, on top of commit 59f18c4. The smallsig_lossy
  run at ss_bcs_hot read 9.942 dB and 9.04 degrees, and the smallsig run at
  ff_wcs_cold 11.25 dB of worst return loss (12.44 before), 8.89 degrees
  (8.81 before) and 0.163 dB of RMS error (0.126 before). The five corners
  moved more. At tt (``signoff sim signoff/cielo_step.toml smallsig``) the
  search picked 011/010 instead of 100/010, and the RMS error rose from
  0.075 to 0.112 dB, the worst return loss fell from 13.98 to 12.79 dB and
  the phase deviation rose from 1.10 to 1.88 degrees. At slow_cold it picked
  000/000 instead of 001/000, and the phase deviation rose from 7.13 to 7.91
  degrees, mostly because the 16 dB trim moves the phase by 0.63 degrees a
  code. That leaves no room for mismatch, which moved the phase by up to
  0.67 degrees at tt, so the core keeps its lengths. With the input side
  alone at 0.8 the lossy run read 9.977 dB, and with 0.9 on the input side
  and 0.85 on L2 and L3 the design deck read 9.982 dB and -7.36 degrees at
  slow_cold at the old codes.

With Mp narrowed, the segment capacitors at 1.9 um and L3 shortened, the
separate savings add up to about 0.11 dB, just enough on paper. It needs a
redraw of the 8 dB cell and its re-centring, and was not tried.

**The high supply with ff switches and wcs passives.** The crossings ran at
1.14 V alone, and the ff/wcs crossing at -40 C and 1.26 V
(``ff_wcs_cold_hv``) fails the phase row: with both Pi cells redrawn it
reads 8.12 degrees in state 49 against 6.58 degrees in state 33 at 1.14 V,
codes 000/010 at both (``signoff sim benches/crossings.toml smallsig`` at
commit 9e81173). The 16 dB cell makes the difference: its phase step
(state 32) goes from -6.32 to -7.81 degrees with the supply, while no other
cell's step moves by more than 0.17 degrees (both runs' trimmed sweeps at
8.4 GHz, read with the bench's own procedures by a script not kept). The
extra gate drive most likely lowers the on-resistance of Mx and Mp, which
also moves the cell's step with temperature (redraw of the 16 dB cell);
the switches were not separated one by one. Not mended: the case stands in
the pending list until the 16 dB cell is re-centred with the core on six
drawn cells.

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

**Transients stop on the RF switch card.** Once the RF-path switches moved to
the kit's RF card, the function deck stopped with "timestep too small" at tt
(at 335 ns, line4_m, with every cell from its schematic, and at 625 ns, rfout,
with both Pi cells drawn), and the settle deck at slow_cold and fast_cold. The
node named changes from run to run (line middle nodes, rfin, rfout, a cell's
shunt node, a control pin). We ran the tt function deck with each change below,
then the three worst corners:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - DC card (rfmode=0) on every switch
     - runs through (85 s at tt)
   * - RF card, tone at -200 dBm
     - runs through
   * - RF card with NQS off (swnqs=0 in a copy of the kit's card, for the
       diagnosis only)
     - runs through at slow_cold, fast_cold and fast_hot
   * - RF card on the trim switches only, or on the switches of any one cell
     - runs through to 500 ns at fast_cold
   * - gear, xmu=0.49, itl4=100, gmin=1e-10, chgtol=1e-12, trtol=20,
       abstol=1e-9, KLU, rshunt=1e12, 1 fF on each line's middle node, a
       0.25 ns maximum step
     - stops at tt or at a corner
   * - vntol=1e-4 (default 1e-6)
     - runs through at tt and slow_hot, stops at slow_cold, fast_cold and
       fast_hot; with gear or xmu added it still stops at two of them
   * - vntol=1e-3
     - stops at slow_cold and fast_cold
   * - a 20 ps maximum step
     - runs through to 400 ns at fast_cold, at 14 ms a time point (about
       10 minutes for the deck)
   * - a 50 ps maximum step (from the model bench, see the real-number
       model), vntol=1e-4 kept
     - function runs through at tt, slow_hot, fast_cold and fast_hot
       (bits_wrong = 0, 936 to 970 s each with five runs side by side,
       442 s at fast_cold alone), and had not finished at slow_cold after
       30 minutes; settle runs through at fast_cold (4.4 ns, 366 s) and
       slow_cold (8.1 ns, 1768 s)

So the stop comes from the RF card's non-quasi-static charges (swnqs=5) on the
wide switches together, with the tone or an edge moving them, where the step
falls suddenly from a nanosecond to a few picoseconds. The kit's own issue
tracker has the same report for rfmode=1 transients. Both decks now keep
vntol=1e-4 and a 50 ps maximum step, which keeps the step from falling so far.
The function deck then runs through at every corner but slow_cold, where it
is still running when signoff's 30-minute time-out ends it, and the settle
deck at every corner, with 45 minutes allowed for slow_cold. The function
levels agree with the smallsig bench's .ac within 0.04 dB. The small-signal,
compression and IIP3 benches run on the RF card at every corner (compress and
iip3 hold a fixed maximum step of 4 and 3 ps).

**Benches over their CPU budgets.** In the whole clean-clone run of this
landing the benches took 191 s (smallsig), 291 s (function, which stopped at
1786 ns) and 439 s (settle) of simulator time at tt against 60, 120 and 120 s,
and the run 35.8 minutes of wall time on 8 cores. The first landing's run took
48, 98 and 154 s. The RF card's gate, junction and NQS terms, the drawn cells'
extracted capacitors (about 350 a cell, half of them under 0.05 fF) and a
machine with every core busy all add to it. Leaving out the smallest
capacitors took compress from 6.8 to 5.0 s with the same figures, and is the
first step still to take. The pending list carries both.

**Function deck at slow_cold.** With the 50 ps maximum step the function
deck still ran past signoff's 30-minute time-out at slow_cold. We ran its
first 400 ns at slow_cold (ngspice's own counts, with about six other runs on
the machine):

.. list-table::
   :header-rows: 1

   * - deck
     - time points (rejected)
     - analysis time, s
   * - 50 ps maximum step, default sparse solver
     - 9244 (283)
     - 708, of which the matrix factor 446
   * - 100 ps maximum step
     - 5352 (287)
     - 443, of which the factor 273
   * - free step, a 2.5 GHz sine on an isolated capacitor gated on with
       2 ns ramps around every source edge and ahead of every tone window
     - 5266 (1231)
     - 448
   * - 50 ps maximum step, KLU
     - 9244 (283)
     - 184, of which the factor 15

The circuit has 4609 equations, most of them internal nodes of the PSP
devices, and the default solver spent three fifths of the run factoring
them. KLU takes exactly the same time points, so the figures do not move, at
a quarter of the time. The gated step control held the step no longer than
a fixed cap did. The function deck now sets ``klu`` and runs through at
slow_cold with bits_wrong = 0 in 806 s, and at tt in 779 s (``signoff sim``
runs of this landing, the two side by side on a busy machine). The other
transients (settle, compress, IIP3, idd, power sweep and the model bench's
transient) set it too. compress gave the same figures at tt (0.031 and
0.0198 dB) in 12.1 s of analysis against 21.4 s, and IIP3 28.21 dBm as
before. KLU alone did not help the small-signal decks, whose ``sp`` analyses
took 328 s with it against 289 s without (smallsig at tt, the same figures);
the entries below take that further.

The entries below come from ``signoff sim`` runs of one bench at one corner,
with the 16 dB and 8 dB cells extracted and merged and the others schematics,
on a machine that other runs kept busy, so a time can be off by a third from
one run to the next. The times are the "Total analysis time" that ngspice
reports, which counts its own CPU time.

**Operating points of the small-signal runs.** A profile of the smallsig
deck's first 20 search runs at tt (``rusage all``) showed almost all of the
time in the operating point that precedes each one-frequency ``sp``: about 45
Newton iterations of dynamic gmin stepping, and a fresh Markowitz ordering of
the 3162 equations by Sparse 1.3 at every operating point, which alone took a
quarter of the time. The ``sp`` analysis itself added 60 ms a run, because it
keeps every node voltage of the circuit in its plot. We tried, on those 20
runs:

.. list-table::
   :header-rows: 1

   * - change
     - iterations
     - analysis (s)
   * - none (Sparse, gmin factor 10)
     - 944
     - 7.5
   * - gmin factor 100, 1000
     - 736, 564
     - 7.6, 5.6
   * - no ``noopiter`` (Newton first)
     - 2949
     - 15.7
   * - KLU
     - 5872
     - 21.9
   * - KLU, gmin factor 1000
     - 543
     - 3.6
   * - the same with ``ac`` of S21 and only rfout saved
     - 543
     - 2.6
   * - KLU, gmin factor 300, 3000, 10000
     - 546, 2398, 2685
     - 2.6, 7.5, 8.3

The bench now sets ``option klu`` and ``option gminfactor=300`` (well clear of
the jump between 1000 and 3000), and the trim search, which needs S21 alone,
runs ``ac`` from port 1 with only rfout saved. Since the port's source is 1 V
behind 50 ohm and port 2 ends in 50 ohm, S21 = 2 V(rfout), which agreed with
``sp`` to 1e-17. The 128 band sweeps keep ``sp``, because S22 would need a
second ``ac`` run and so a second operating point, which took a third longer
on 8 states. The whole bench at tt went from 290 s to 133 s (KLU and a factor
of 1000) and 108 s, and at slow_cold from 232 s to 80 s, with every
S-parameter of its three raw files within 1e-10 dB and 1e-9 degrees of the
first run at each corner.

**Small capacitors of the extractions.** The merged 16 dB and 8 dB cells keep
178 and 183 capacitors under 0.05 fF (2.9 and 3.8 fF in all). Folding each
into the capacitance to VSS of both its nets, which keeps every net's total
within 3 ppm, took compress at tt from 19.8 to 18.0 s (gain_dev_max_db 0.0198
against 0.0197), but moved smallsig's il_ref_db from 7.7165 to 7.7222 dB, its
phase deviation from 1.104 to 1.119 degrees and S11 by up to 0.044 dB.
Leaving them out moved il_ref_db to 7.7068 dB and the phase deviation to 1.136
degrees. Several of them join an RF node to a switch gate, which follows the
RF swing through its rhigh resistor, or to a floating net, so the same
capacitance to ground is a different load. Both moves exceed the 0.002 dB that a change of solver may
cost, so neither is used.

**KLU in the transients.** With ``.options klu`` the settle deck took 491 s
against 863 s at tt, with the same figures (4.905 and 5.262 ns, steps of
31.637 dB), and 626 s against 2378 s at slow_cold. There t_settle_ns stays at
8.119 ns, but the rising edge reads 7.881 against 8.000 ns: the envelope
track is taken one carrier period (119 ps) apart, and near the 0.1 dB line the
two runs differ by 0.002 to 0.003 dB, which moves its last crossing by one
step. The model bench's transient took 235 s (the same deck run alone)
against 366 s at tt, with its three readings within 0.0004 dB. Both decks now
use KLU, and the settle bench is back on signoff's 30-minute time-out, where
slow_cold had 45 minutes. Since KLU orders the pivots differently, and the
stops on the RF card depend on the corner, both decks were also run at other
corners, with no baseline beside them: settle runs through at fast_cold and
fast_hot (4.429 and 3.714 ns, 672 and 517 s), and the model bench at
fast_cold, fast_hot and slow_hot (err_max_db 0.0496, 0.0490 and 0.0524 dB,
transients of 275, 280 and 250 s).

**Where the settle deck's time goes.** The KLU run at tt (``rusage all``) took
21371 accepted and 3670 rejected time points and 65803 Newton iterations, and
spent 406 of its 491 s loading the devices and 40 s factoring. A ``perf``
profile of its first 120 ns gives 44% to the PSP evaluation of the standard
card, 14% to the maths library that it calls, and 8% to the NQS card of the RF
switches. So the control logic, buffers and drivers, evaluated at every time
point whether they switch or not, cost most of the run, and the two serial
frames at the 50 ps maximum step (about 9,400 of the points) cost more than
the two tone windows. A faster CLK would shorten the frames, but the
specification's register loads at 25 MHz, so the deck keeps it. Shorter idle
spans around the frames would save under a tenth. A maximum step above 50 ps
was not tried again, because the stops on the RF card came back at one
corner or another with 0.25 ns in the function deck, and each check at
slow_cold takes half an hour.

Real-number model
-----------------

The model (``model/cielo_step_model.sv``) runs the control RTL on its serial
pins and, for the RF path, multiplies the ABCD matrices of the fifteen blocks
from RFIN to RFOUT at the chosen band point, each block in its present state
and trim code. The S-parameters come from block runs at the corner
(``tcl/model_params.tcl``): each cell alone between 50 ohm ports with its
pins driven through the kit's buffers, and each line section, stub and bleed
from its own subcircuit in the core netlist. The model bench
(``tcl/model.tcl``) compares the model with the core at 8.4 GHz in all 64
states at codes 100/100, and with the whole macro in one transient that loads
frame 48 through the serial pins and then steps the trim pins through
100/100, 001/110 and 110/001 with the tone on.

Since the blocks share only ideal supplies, the cascade is exact for the
small-signal core, and the 64 states agree with the core's .ac to 0.0000 dB
at every corner run. What is left in err_max_db is the transient's reading of
the tone.

**Thirty ports in one sp analysis.** The first parameter deck put every block
between its own pair of ngspice port sources and ran ``sp``. Its operating
point took seconds, but the analysis had not finished after 5 minutes at tt.
Each port is now a source behind 50 ohm, each configuration is two ``.ac``
runs (from port A, then from port B), and the S-parameters come from the port
voltages (S11 = 2 V1 / E - 1, S21 = 2 V2 / E). The 16 configurations take
about 16 s.

**A fixed step through the frame load.** The first transient held a 4 ps
maximum step over all 360 ns, so that the tone's level reads true, and had not
finished after 9.5 minutes at tt. Every Newton iteration of the macro on the
RF card costs about 4 ms there. An isolated capacitor driven at four times the
tone frequency, gated with the tone, now holds the error control to about
4 ps only while the tone is on, and the frame load takes about 500 time
points. The readings were then shortened to 2 ns (16 periods), once a run at
tt had shown the trim steps settled within 2 mdB after 5 ns and the state flat
22 ns after the LEN fall. At that step the tone reads 0.020 dB under the
core's .ac at tt in every window (-31.817 against -31.797 dB for frame 48 at
100/100).

**Stops at slow_cold and fast_cold.** The model bench's transient met the
known stop on the RF switch card ("timestep too small", see the entry on
transients on the RF switch card) at the cold corners, each time with the
tone still off. We ran the following, each at the corner named:

.. list-table::
   :header-rows: 1

   * - corner and deck
     - result
   * - slow_cold, vntol=1e-4
     - stops at 270.6 ns at rfin, on the last CLK fall
   * - slow_cold, vntol=1e-4 and xmu=0.49 (as in the settle deck)
     - runs through, err_max_db 0.055
   * - fast_cold, the same
     - stops at 280.3 ns at the 4 dB cell's arm_a, on the LEN fall
   * - fast_cold, step control on from 276 ns at the tone frequency
     - stops at 278.9 ns at the middle node of L5
   * - fast_cold, step control on from 276 ns at four times the tone
       frequency
     - stops at 276.6 ns at the 4 dB cell's arm_a, as the step control comes on
   * - fast_cold, 20 ps maximum step
     - runs through to 300 ns (159 s)
   * - fast_cold, 50 ps maximum step
     - runs through to 300 ns (64 s), and the whole bench then gives
       err_max_db 0.050

So the stop follows a sudden fall of the step from a nanosecond to a few
picoseconds, at an edge or wherever the step control begins, and a 50 ps
maximum step avoids it. The bench keeps vntol=1e-4, xmu=0.49 and the 50 ps
maximum step. The slight damping of xmu lowers the tone's reading to about
0.05 dB under .ac, which is the whole of err_max_db in the runs below.

**Figures.** The model bench at each corner (``signoff sim`` runs of the
bench alone, no mismatch sample, the 16 dB and 8 dB cells extracted and
merged, the others schematics), and the same bench with the crossed-trim
fault patched into a copy. The core's 64 states agree with the model to
0.0000 dB in every run, so each figure is the transient's. The time is the
whole bench on one core with four workers on the machine.

============  ==========  ============  ===============  ========
corner        err_max_db  where         crossed trims    time (s)
============  ==========  ============  ===============  ========
tt            0.052       001/110       0.325            158
slow_hot      0.053       001/110                        153
slow_cold     0.055       110/001       0.286            433
fast_cold     0.050       001/110                        170
fast_hot      0.049       001/110       0.322            162
============  ==========  ============  ===============  ========

With the buses crossed, the macro at 001/110 reads what the model gives at
110/001 (-31.904 against -31.854 dB at tt), and the model's own 001/110 lies
0.275 dB away (-31.579 dB), so the fault shows by more than the limit.

**Block runs without a reset.** The parameter deck set each state and code by
``alterparam`` and ``reset``, and every reset parsed the whole deck again
(about a second each, 16 times). The drive sources are now moved by
``alter`` to a multiple of the supply source's own value (``@vsupply[dc]``), so
the deck is parsed once, and the deck saves only the port voltages that it
writes. With the small-signal bench's solver settings the block runs took
6.3 s at tt against 28.9 s, the 64 core states 9.1 s against 20.3 s (``ac`` of
S21 as in the trim search), and the transient 281 s against 369 s. At
slow_cold the three took 6.1, 10.0 and 292 s against 39.6, 19.6 and 954 s,
with the machine less busy for the second run. The parameter files agree with
the old ones within 3e-8 degrees and 4e-9 dB, and err_max_db reads 0.0515
against 0.0519 dB at tt and 0.0542 against 0.0551 dB at slow_cold, where the
transient's readings moved by up to 0.0009 dB with KLU.

**The crossed-trim fault at one corner.** Aimed at the model row, the fault
reruns the model bench at all five corners in turn (slow_cold alone took
727 s before the solver changes above, 308 s after), a large part of CI's
wall time. We tried it as a command of its own at tt alone, which must exit
non-zero and print the row as missed: in a patched copy ``signoff sim`` gave
err_max_db 0.3255 dB at tt against the specification's 0.2 dB and exited
with 1, two runs at tt in place of five. It was not kept, because the fault
is there to show that crossed trim buses move the model row at every corner,
so it stays on the row.

Logic bench around the model
----------------------------

The logic bench (``tcl/logic.tcl``) writes the model's parameter file at tt in
its own run folder and runs ``tb/cielo_step_model_tb.sv`` on the model, which
compiles ``rtl/cielo_step_ctrl.sv`` itself. The testbench loads each of the 64
states once through DIN, CLK and LEN at 25 MHz, with the setup and hold of the
control testbench, and after every LEN fall checks A and the relative
attenuation at 8.4 GHz (S21 in state 0 minus S21 in the state) against 0.5 dB
a state within half an LSB. In every state it steps TRIM16 and TRIM8 through
their eight codes, and a code step must raise the attenuation of its own
cell's states and leave the others alone. It also asserts RST in the middle of
a frame, gives extra clocks ahead of LEN, and loads 12-bit frames into a second
model chained on SDO. The control testbench runs beside it on the RTL, the
Yosys netlist and the routed netlist (``make routed``). The model at tt
(``signoff sim`` of the logic bench with the model's first cut, parameter file
from the drawn cells' merged extractions and the other cells' schematics)
gives:

.. list-table::
   :header-rows: 1

   * - figure
     - testbench limit
     - model at tt
   * - failed checks (logic.failures)
     - 0
     - 0
   * - worst state error, trim 100/100
     - 0.25 dB
     - 0.091 dB
   * - least trim step, 16 dB cell
     - at least +0.02 dB
     - +0.066 dB
   * - least trim step, 8 dB cell
     - at least +0.01 dB
     - +0.023 dB
   * - largest move of a state by the idle cell's code
     - 0.005 dB
     - 0.0014 dB

The relative attenuation is taken against state 0 at the same codes, because
the idle cell's code moves state 0 by a few millidecibels (see the trim search
plan above). The three planted logic faults are held by its row
(logic_bench), with these counts in a faults-only signoff run on the model:

.. list-table::
   :header-rows: 1

   * - fault
     - logic.failures
   * - LEN latch on the rising edge
     - 246
   * - SDO on the rising CLK edge
     - 573
   * - shift register not cleared by RST
     - 12

**A row with no fault.** Every logic fault named logic_bench, so nothing
showed that the control testbench's row (control_testbench) can fail. The SDO
patch now has a second entry, sdo_on_rising_clk_control, that names that row,
with the same build (``make ctrl routed``), because the control testbench runs
on the RTL and on the synthesised and routed netlists made from it. In a clone
at commit bd71348 with the patch applied and ``make ctrl routed`` run,
``signoff sim signoff/cielo_step.toml logic`` printed ctrl_failures = 1572
(524 on each of the RTL, synthesised and routed netlists) beside failures =
573, and the same command on the clean tree printed ctrl_failures = 0 and
failures = 0. The whole fault run was not made for this, since it reruns every
fault at every corner.

**Parameter runs on the old core.** The first signoff run of the bench
stopped in the parameter runs with "unknown subckt: xbleed_in", because the
core did not yet hold each line section, stub and bleed as a subcircuit of its
own. The bench needs the core that came with the model.

**Routed netlist beside the bench.** The flow bench routes the control in its
own run folder, and no other bench can read it, so ``make routed`` runs the
stock flow alone into ``build/routed`` before signoff (37 s), and the logic
bench simulates that netlist. The LEN fault stops the stock flow in clock-tree
repair (RSZ-0060, maximum buffer count), so that fault is built without it and
the control testbench then sees the clean routed netlist.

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

We then tried the kit's own KLayout filler (``filler.py`` with its Activ,
metal and TopMetal macros) on the routed block, outside the flow, and ran the
kit's density rules alone (``run_drc.py --density_only``) on the result. On
the block as routed it filled nothing, because it fills the inside of the
chip's edge seal (EdgeSeal holes), which a macro does not have. With a
temporary seal ring drawn around the 140 um block for the fill and removed
afterwards, it reached Activ 30.8%, GatPoly 22.7%, Metal1 24.5%, Metal2
36.6%, Metal3 29.4%, Metal4 32.3%, Metal5 31.3%, TopMetal1 31.9% and
TopMetal2 30.3%, so five rules (AFil.g, M1.j, M3.j, M4.j and M5.j, at least
35%) were still missed, against nine on the unfilled block. In batch mode the
filler keeps its default spacing (1.5 to 2 um between 1 um squares), which is
set for a whole die where the wide empty areas carry the density. The
density stays with the chip's fill.

**An empty DRC report.** An empty router DRC report cannot be told from a
check that never ran, so the flow bench counts the markers in the routed
database instead. A flip-flop moved by 2.4 um gave 9 markers.

**The LEN clock.** Without LEN declared a clock the timer reports 6
unclocked latch pins and 12 unconstrained endpoints, and the flow bench stops
with an error rather than print slack that times nothing.

Readable schematics
-------------------

The six leaf schematics were first a column of devices, each with a label on
every pin, so the circuit could only be read from the netlist. They are now
drawn the way we sketch the cells. The series path runs left to right from RFA
to RFB, with Ms drawn across it. In the Pi cells each shunt arm hangs from its
port node, with Rp and Cc next to the node and the trim segments beside them,
and the shunt switch below the arm node. In the bridged-T cells the bridge row
sits above the two 50 ohm arms and the shunt arm hangs from the middle node.
Every gate runs by wire to its rhigh resistor, the resistors drop onto one
bus for each drive net, and the CMOS drivers sit in a row below. Labels are
used only for VDD, VSS and the control pins, plus one name on each internal
net so that the netlist keeps its node names. The wire loads stay beside the
node they load, and the notes on sizes stay beside their devices. The seven
identical notes of a trim segment's units became one note over the segment.

Each cell also has a symbol with the pins in the order of its ``.subckt``
line, and ``cells/cielo_step.sch`` places the six symbols in the core's order,
with the line sections drawn as labelled inductors and the control as one
block. That sheet is only for reading. ``make netlists`` netlists it, so a pin
order that no longer matches the core shows as a failed build, but nothing
simulates it.

``make schematic-compare REV=a7efa59`` netlists the cells as they were before
the redraw and compares each with today's netlist through
``tcl/netlist_compare.tcl``. The script matches devices by instance name,
compares model, value and parameters, and maps every node position by
position. Ports must keep their names, and an internal net may change its name
only where the old name was an xschem default (net1 and so on), in which case
the one-to-one mapping is printed. All six cells came out identical after
sorting, and in fact line for line apart from the ``sch_path`` comment, so no
net was renamed. The two drawn cells were signed off again on the redrawn
netlists (``signoff run`` on ``signoff/att16_pi.toml`` and
``signoff/att8_pi.toml``): both passed, with LVS matched and the planted
layout fault of each caught.

=========  ==========================  =============
cell       devices (with wire loads)   comparison
=========  ==========================  =============
att16_pi   73                          identical
att8_pi    70                          identical
att4_pi    24                          identical
att2_bt    23                          identical
att1_bt    21                          identical
att05_bt   21                          identical
=========  ==========================  =============

**Global labels.** The ground symbol of xschem's own library, relabelled VSS,
added ``.GLOBAL VSS`` to the netlist, since it is a global label. VSS is a pin
of every cell, so the sheets use plain pin labels for VDD and VSS instead.

**Pictures.** ImageMagick stopped on xschem's SVG with "vector graphics nested
too deeply" once a sheet had a few hundred styled elements.
``doc/schematic_png.tcl`` therefore writes each style class out as attributes
of its elements before the conversion. Pin labels turned by 90 degrees land
away from their wire in xschem's SVG export, so every label on the sheets is
horizontal.

**A stale fault patch.** The planted fault of the 2 dB cell was a patch on the
old sheet, which moved the label at the series gate resistor's lower end.
After the redraw that resistor reaches its driver by a wire, so the patch no
longer applied, and the whole clean-clone run at commit e1c7ed0 failed on it
(the fault could not be built). The patch now moves the resistor's wire from
the series driver's bus to the shunt driver's, and its netlist differs from
the good one in that one connection only (XRgs on drive_shunt).
