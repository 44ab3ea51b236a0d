Crossings
=========

The corners of the specification move the switches and the passives
together. Before the corners count as closed, every block's shortest bench
runs once at the crossings that the ranges allow: ss switches with bcs
resistors and capacitors, and ff switches with wcs ones, each at -40 and
85 C and at the low supply of 1.14 V. ``make -j5 crossings`` runs them from
``benches/crossings.toml`` and prints a summary (``build/crossings/``). It
is not part of CI.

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

All figures come from the run of ``make -j5 crossings`` on the circuit of
this landing (16 dB and 8 dB cells extracted and merged, the other cells
from their schematics), at the corners named. The smallsig rows of
ss_bcs_hot and ff_wcs_cold were run again at commit 59f18c4 with
``signoff sim benches/crossings.toml smallsig`` and gave the same figures.
Nothing else was run again.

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
     - 111/100
     - 0.039 (0.222)
     - 7.89
     - 14.43
     - 6.25
   * - ss_bcs_hot
     - 111/100
     - 0.098 (0.262)
     - 8.81
     - 14.43
     - 8.63, missed
   * - ff_wcs_cold
     - 000/000
     - 0.126 (0.372)
     - 7.22
     - 12.44
     - 8.81, missed
   * - ff_wcs_hot
     - 000/000
     - 0.163 (0.370)
     - 8.13
     - 12.86
     - 6.33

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
     - 111/101
     - 0.045 (0.246)
     - 9.19
     - 14.37
     - 6.77
   * - ss_bcs_hot
     - 111/101
     - 0.117 (0.294)
     - 10.10, missed
     - 14.43
     - 9.11, missed
   * - ff_wcs_cold
     - 000/001
     - 0.145 (0.352)
     - 8.49
     - 13.72
     - 9.12, missed
   * - ff_wcs_hot
     - 000/001
     - 0.146 (0.339)
     - 9.38
     - 13.68
     - 6.61

Compression (``compress``) stays within 0.05 dB at every crossing (worst
0.050 dB in the reference state at ss_bcs_hot, 0.043 dB in state 32 at
ff_wcs_hot). The static current (``idd``) is 1.14 to 1.64 uA. The function
deck, run again with the KLU solver at commit 33fa8fb (``signoff sim
benches/crossings.toml function`` at the four crossings, trim code 100), reads
every single-bit frame right at every crossing (bits_wrong = 0). The 16 dB
frame reads 15.67 and 15.73 dB with ss switches and bcs passives and 16.26
and 16.29 dB with ff switches and wcs passives, the untrimmed spread of the
16 dB cell that the trim takes out. Each run took 724 to 1020 s with the
machine busy.

What the crossings show
-----------------------

The RMS error stays far inside the specification's 0.7 dB everywhere, but
the trim has no step to spare: the 16 dB code sits at 111 with ss switches
and bcs passives and at 000 with ff switches and wcs passives, and the 8 dB
code at 000 with ff and wcs. The 16 dB cell moves most, because the 182 fF
of Cc that cancels its series switch's finger metal follows the capacitor
corner (+0.18 and -0.16 dB on its own) and the scaled contacts of its short
series pieces follow the resistor corner.

The phase deviation misses the specification's 8 degrees at ss_bcs_hot
(8.63) and ff_wcs_cold (8.81), and at both with twice the line loss (9.11
and 9.12). The two misses have opposite signs, so no cell can be re-centred
to mend both. In the runs of commit 59f18c4 the worst states and the steps
of the single cells were:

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
ff_wcs_cold the 8 dB code 000 alone adds -1.44 degrees. With twice the line
loss the reference loss reaches 10.10 dB at ss_bcs_hot, over the 10 dB
limit. The design notes give the attempts made on both misses under
Crossings.

None of these has been mended. Each stands in the pending list with its
figure.
