Crossings
=========

The corners of the specification move the switches and the passives
together. Before the corners count as closed, every block's shortest bench
runs once at the crossings that the ranges allow: ss switches with bcs
resistors and capacitors, and ff switches with wcs ones, each at -40 and
85 C and at the low supply of 1.14 V. With ff switches and wcs passives at
-40 C and the high supply of 1.26 V (ff_wcs_cold_hv) the phase deviation
fails the specification's 8 degrees: 8.12 degrees in state 49, codes
000/010, with the line loss as estimated and both Pi cells redrawn, where
the same crossing at 1.14 V reads 6.58 degrees in state 33, so the supply
alone moves it (``signoff sim benches/crossings.toml smallsig`` at both
corners, commit 9e81173).
``make -j5 crossings`` runs them from ``benches/crossings.toml`` and prints
a summary (``build/crossings/``). It is not part of CI.

How the crossings are built
---------------------------

The kit's rppd model holds each piece's contact resistance (``rzspec``,
35 ohm um) fixed across the resistor corners, while the sheet resistance
moves by about 10%. Short rppd pieces, such as the 16 dB cell's series
pieces, then barely follow their corner in simulation, although their
contacts will on silicon. ``tcl/crossings.tcl`` therefore copies every cell
netlist (the finger-merged extractions of the two drawn Pi cells, the
schematics of the others) and gives each rppd instance
``rzspec={35e-6*contact_scale}``. The crossing corners set ``contact_scale``
to 0.9 with bcs passives and to 1.1 with wcs passives, as the sheet moves.
The same script writes a core whose line and stub resistors are doubled
(``smallsig_lossy``), for the case where the line sections lose twice the
estimate. The trim codes are searched at 27 C and 1.2 V on the same
crossing, as at every corner.

Results
-------

The small-signal figures come from ``signoff sim benches/crossings.toml``
runs of smallsig and smallsig_lossy at the four crossings at commit e10873d,
with the 16 dB cell redrawn with an 80 um series switch (16 dB and 8 dB
cells extracted and merged, the other cells from their schematics).
Compression and static current come from the earlier run of ``make -j5
crossings``, with the first drawing of the 16 dB cell, and were not run
again.

Small signal, line sections as estimated (``smallsig``):

.. list-table::
   :header-rows: 1

   * - corner
     - codes 16/8
     - RMS error (untrimmed), dB
     - reference loss, dB
     - return loss, dB
     - phase deviation, deg
   * - ss_bcs_cold
     - 101/101
     - 0.043 (0.116)
     - 7.96
     - 13.89
     - 5.21
   * - ss_bcs_hot
     - 101/101
     - 0.062 (0.132)
     - 8.92
     - 14.09
     - 7.35
   * - ff_wcs_cold
     - 010/000
     - 0.101 (0.253)
     - 7.32
     - 13.20
     - 7.07
   * - ff_wcs_hot
     - 010/000
     - 0.143 (0.274)
     - 8.26
     - 13.37
     - 4.97

Small signal, twice the line loss (``smallsig_lossy``):

.. list-table::
   :header-rows: 1

   * - corner
     - codes 16/8
     - RMS error (untrimmed), dB
     - reference loss, dB
     - return loss, dB
     - phase deviation, deg
   * - ss_bcs_cold
     - 101/110
     - 0.048 (0.139)
     - 9.24
     - 13.88
     - 6.02
   * - ss_bcs_hot
     - 101/110
     - 0.079 (0.163)
     - 10.18, missed
     - 14.08
     - 8.12, missed
   * - ff_wcs_cold
     - 010/010
     - 0.104 (0.215)
     - 8.56
     - 13.76
     - 6.60
   * - ff_wcs_hot
     - 010/010
     - 0.125 (0.229)
     - 9.49
     - 13.70
     - 4.52

Compression (``compress``) stays within 0.05 dB at every crossing (worst
0.050 dB in the reference state at ss_bcs_hot, 0.043 dB in state 32 at
ff_wcs_hot). The static current (``idd``) is 1.14 to 1.64 uA. The function
deck, run again with the KLU solver at commit 33fa8fb, before the 16 dB cell
was redrawn (``signoff sim
benches/crossings.toml function`` at the four crossings, trim code 100), reads
every single-bit frame right at every crossing (bits_wrong = 0). The 16 dB
frame reads 15.67 and 15.73 dB with ss switches and bcs passives and 16.26
and 16.29 dB with ff switches and wcs passives, the untrimmed spread of the
16 dB cell that the trim takes out. Each run took 724 to 1020 s with the
machine busy.

What the crossings show
-----------------------

The RMS error stays far inside the specification's 0.7 dB everywhere. In
those runs, with the 16 dB cell's series switch narrowed from 120 to 80 um
and its Cc from 182 to 143 fF, the 16 dB code sat at 101 with ss switches
and bcs passives and at 010 with ff switches and wcs passives, a step from
each end, and the 8 dB code at its end code 000 with ff switches and wcs
passives and at 110 with twice the line loss and ss, bcs. With both Pi
cells redrawn the search, made at 27 C and 1.2 V, takes 000/010 with ff
switches and wcs passives (runs at commit 9e81173), so the 16 dB code is
the one at its end (pending list).

In those runs the phase deviation with the estimated line loss stayed under
the specification's 8 degrees at every crossing (7.35 at ss_bcs_hot). With
both Pi cells redrawn it fails the row at ss_bcs_hot (8.73 degrees, pending
list) and with ff switches and wcs passives at -40 C and 1.26 V
(8.12 degrees, above). With twice the line loss it reached 8.12 degrees at
ss_bcs_hot in those runs, and the reference loss 10.18 dB there, over the
10 dB limit. Before the 16 dB cell's series switch was narrowed the phase
missed at ss_bcs_hot (8.63) and ff_wcs_cold (8.81), with opposite signs,
so no cell could be re-centred to mend both. In those runs (commit 59f18c4) the worst
states and the steps of the single cells were:

.. list-table::
   :header-rows: 1

   * - corner
     - worst state, deg
     - 16 dB
     - 8 dB
     - 4 dB
     - 2 dB
     - 1 dB
     - 0.5 dB
   * - ss_bcs_hot
     - 63, +8.63
     - +5.52
     - +1.68
     - +0.71
     - +0.14
     - +0.01
     - -0.01
   * - ff_wcs_cold
     - 59, -8.81
     - -5.12
     - -2.98
     - -0.14
     - -0.07
     - -0.22
     - -0.11

The 16 dB and 8 dB cells' phase steps grow with the capacitor and resistor
corners against the switch corner, and each trim moves its cell's step by
0.63 and 0.36 degrees a code in the direction the corner already took it. At
ff_wcs_cold the 8 dB code 000 alone adds -1.44 degrees. The narrower series
switch of the 16 dB cell shrank its step's spread and raised the reference
loss at ss_bcs_hot with twice the line loss from 10.10 to 10.18 dB. The design notes give the
attempts made on both misses under Crossings and under the 16 dB cell.

None of the misses is mended; each stands in the pending list with its
figure.
