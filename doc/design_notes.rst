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
found at 27 C and 1.2 V the 16, 8 and 4 dB cells move by up to 0.15, 0.12 and
0.07 dB at the slow and fast-hot corners, against budgets of 0.10, 0.06 and
0.04 dB. The whole-core figures are in the results table of the README.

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

**Sp analysis with one port.** ngspice refuses an ``sp`` analysis with only
one port source, so every S-parameter deck has both ports.
