Current density
===============

The RF path's wires, straps and via arrays are held to the kit's current
figures at the largest input the datasheet states, +9 dBm available. That is
17.8 mA peak and 12.6 mA rms on the through path in the reference state.
The kit gives only DC figures (process specification, Maximum Current
Densities, 11 years at 105 C), so we hold the rms current to them:

=========================  ===================================
layer                      kit's figure
=========================  ===================================
Metal1                     0.36 mA under 0.36 um wide, 1 mA/um above
Metal2 to Metal5           2 mA/um
TopMetal1, TopMetal2       15 and 16 mA/um
Contact                    0.3 mA a cut
Via1 to Via4               0.4 mA a cut
TopVia1, TopVia2           1.4 and 10 mA a cut
=========================  ===================================

Each branch's share comes from the cell itself: the finger-merged extraction
alone between 50 ohm ports at 8.4 GHz and tt, with the source scaled so that
Ms carries 12.6 mA rms in the reference state, and the same source in the
attenuation state at trim code 100. The ports are interchangeable, so both
arms are held to the current of the arm at the driven port. Cut counts are
taken from the GDS, and for an array the table gives the current a cut
(the branch's current over its cuts). Where a strap is fed from one half
only, the current in the middle of the strip is half the strip's current.

16 dB Pi cell
-------------

Each branch's share comes from an ac run of the cell alone between 50 ohm
ports at 8.4 GHz and tt (the extracted and merged netlist of
``layout/att16_pi.tcl`` at commit 6da3cfb, with a 0 V source put in series
with each branch, not kept in the project). The source was set for +9 dBm
available, and the currents below are scaled so that the input carries
12.6 mA in the reference state (the run read 13.42 mA, since the cell's
input is not exactly 50 ohm). With the same source the input carries
13.9 mA in the attenuation state. Arm a, at the input, carries the larger
share. The cut counts are taken from the GDS.

In the reference state Ms carries 11.3 mA, the series chain 0.43 mA and each
arm about 0.7 mA. In the attenuation state (trim code 111) Mpa carries
9.8 mA, which splits into 5.4 mA through Rp, 5.5 mA through Cc and 0.21 mA
through each trim unit that is on, while the series chain carries 2.6 mA
and the off Ms 0.85 mA.

=====================================  ===============================  ==========  ==========
item                                   width or cuts                    rms (mA)    kit (mA)
=====================================  ===============================  ==========  ==========
RFA and RFB port strips, TopMetal2     5.0 um                           13.9        80
RFA stack, TopVia2                     30 cuts                          12.6        300
RFA stack, TopVia1                     154 cuts                         12.6        216
RFA stack, Via4 and Via3               378 cuts each                    12.6        151
RFB stack, TopVia2 and TopVia1         30 and 154 cuts                  12.6        300, 216
RFB stack, Via4                        168 cuts                         12.6        67
Ms drain bars, Metal3 over Metal2      two, each 3.0 um on 3.0 um       5.7 each    12
Ms source bars, Metal4 under Metal5    two, each 3.0 um on 3.0 um       5.7 each    12
Ms strip end, Metal1, Metal2, Metal3   0.26, 0.2 and 0.26 um            0.57        1.28
Ms Via1 and Via2                       99 (drain) and 90 (source) a     11.3        36
                                       level
Ms Via3 (source)                       90 cuts                          11.3        36
Ms contacts                            116 (drain) and 115 (source)     11.3        34
Mp drain plate, TopMetal1              2.9 um at its narrowest          9.8         43
Mp drain stacks, Via3, Via4, TopVia1   90, 90 and 18 cuts               9.8         36, 36, 25
Mp strip end, Metal1, Metal2, Metal3   0.26, 0.2 and 0.26 um            0.61        1.28
Mp Via1 and Via2 at the strips         36 (drain) and 32 (source) a     9.8         12.8
                                       level
Mp Via3 (source)                       32 cuts                          9.8         12.8
Mp contacts                            about 93 a terminal              9.8         28
Mp source bars, Metal4                 two, each 2.8 um                 4.9 each    5.6
arm bus next to Mp, Metal4, Metal3,    2.3, 2.3 and 2.0 um              9.8         13.2
Metal2
arm bus towards Rp and Cc, Metal4 and  2.8 um each                      9.8         11.2
Metal3
Rp heads, contacts                     19 a head                        5.4         5.7
Rp heads, Via1                         15 a head                        5.4         6.0
Rp ends, Via2 and Via3 (Via4 at VSS)   30 cuts a level                  5.4         12
Rp to Cc's bottom plate, Metal5        3.3 um                           5.4         6.6
Cc top plate landing, TopVia1          8 cuts                           5.5         11.2
Cc top plate landing, Via4 and Via3    40 cuts each                     5.5         16
trim unit heads, contacts              2 a head                         0.21        0.6
trim unit heads, Via1                  1 a head                         0.21        0.4
trim unit to the arm bus, Via2, Via3   2 cuts each                      0.21        0.8
unit switch strip, Metal1              0.26 um                          0.21        0.36
series chain heads (Rs1 to Rs3),       13 contacts and 11 Via1 cuts a   2.6         3.9, 4.4
contacts and Via1                      head
RFA to Rs1, Via2                       20 cuts                          2.6         8.0
Rs2 to Mx, Via2                        36 cuts                          2.6         14
Mx to Rs3, Via2 and Via3               27 cuts each                     2.6         10.8
rsil to RFB, Via2 and Via3             27 cuts each                     2.6         10.8
Mx contacts and Via1                   about 24 and 17 a terminal       2.6         7.2, 6.8
rsil heads, contacts and Via1          11 and 9 a head                  2.6         3.3, 3.6
Mx bars, Metal3 and Metal4             0.9 um                           1.3 each    1.8
Mx source to Rs3, Metal4               1.5 um                           2.6         3.0
=====================================  ===============================  ==========  ==========

Every item is within the kit's figure. The tightest are Rp's contacts (5.4
against 5.7 mA), which the rppd generator draws at its minimum pitch across
each head, the unit switches' Metal1 strips (0.21 against 0.36 mA) and the
Mx bars. Rp was drawn as three pieces rather than two partly for this,
since a head of a 4.4 um piece has 13 contacts for 3.9 mA. The straps of
each switch are tapped at both ends, so each end of a strip carries half of
its fingers' current, and Metal1, Metal2 and Metal3 share it in proportion
to their conductance (about 31%, 30% and 39% on Ms).

8 dB Pi cell
------------

Figures from a scratch deck (not kept in the project) on the extraction of
the cell as drawn at commit 3764f93, with the cut counts of that GDS. The
through path carries 12.6 mA in the reference state. In the attenuation
state the series chain carries 6.8 mA, the arm at the driven port 5.4 mA
(4.3 mA in Rp, 0.5 mA in Cc, 0.13 mA in each unit of the 4-unit segment)
and the other arm 1.9 mA.

================================================  ==================  ========  =============  =====
element                                           size or cuts        mA rms    kit's          held
================================================  ==================  ========  =============  =====
TopMetal2 strip, each side                        5 um, 8 um          12.6      80 mA          yes
TopVia2 array, each side                          24 cuts             0.53      10 a cut       yes
TopMetal1 plate, each side                        8.2 um              12.6      123 mA         yes
TopVia1 array, each side                          72 cuts             0.18      1.4 a cut      yes
Metal2 to Metal5 plates of each stack             8.2 um a level      12.6      16 mA          yes
Via2, Via3, Via4 arrays of each stack             313 cuts a level    0.04      0.4 a cut      yes
Metal2 comb and Metal3 to Metal5 over Ms          4.1 um, 4 levels    12.6      33 mA          yes
Via2 to Via4 over each comb                       104 cuts a level    0.12      0.4 a cut      yes
Ms Via1 columns, inner strip                      10 cuts             0.21      0.4 a cut      yes
Ms contacts, inner strip                          27 cuts             0.08      0.3 a cut      yes
Ms Metal1 strip, middle of an inner strip         0.26 um             1.05      0.36 mA        no
Rs1 ends (rppd 9 um)                              26 contacts         0.26      0.3 a cut      yes
Rs1 ends, Via1 and Via2                           88, 76 cuts         0.09      0.4 a cut      yes
series_1 plate and Mx's RFB plate, Metal3         9 um                6.8       18 mA          yes
Via2 on Mx's combs                                56 cuts             0.12      0.4 a cut      yes
Mx Via1 columns, inner strip                      8 cuts              0.34      0.4 a cut      yes
Mx contacts, inner strip                          22 cuts             0.12      0.3 a cut      yes
Mx Metal1 strip, middle of an inner strip         0.26 um             1.35      0.36 mA        no
TopMetal1 bus from the port to Mp                 4.3 um              5.4       65 mA          yes
TopVia1 and Via2 to Via4 over Mp's drain comb     20, 27 cuts         0.27      0.4 a cut      yes
Mp Via1 columns, inner strip                      4 cuts              0.34      0.4 a cut      yes
Mp contacts, inner strip                          13 cuts             0.10      0.3 a cut      yes
Mp Metal1 strip, middle of an inner strip         0.26 um             0.68      0.36 mA        no
arm node, Metal3 plate over Mp's source comb      3.3 um              5.4       6.6 mA         yes
Rp ends (rppd 5.5 um)                             16 contacts         0.27      0.3 a cut      yes
Rp's arm end, Via1 and Via2                       52, 44 cuts         0.10      0.4 a cut      yes
Rp's VSS end and the VSS Metal1 to the plane      5.5 um              4.3       5.5 mA         yes
trim unit ends and their Via2                     1 cut each          0.13      0.3 a cut      yes
trim switch Metal1 strips                         0.26 um             0.13      0.36 mA        yes
================================================  ==================  ========  =============  =====

The Metal1 strips of the three wide switches are the exception. Each strip
is tapped on its own half by the Metal2 comb above it, so the strip's own
Metal1 carries half its current to the contacts on the other half: 1.05 mA
in Ms, 1.35 mA in Mx and 0.68 mA in Mp, against 0.36 mA for a 0.26 um
strip. Full-length Metal2 and Metal3 straps on every strip would carry it.
In a test cell of Ms alone between two stacks (extracted, not kept) they
added 31 fF across the switch and raised the resistance from the two ports
to the fingers from 1.39 to 1.85 ohm, because the combs then sit one via
level higher; in the cell that would take the wiring comparison's
reference-loss change over its 0.25 dB limit. Splitting Ms into 36 shorter
fingers brings the strip current under the figure, but its combs become
bars 1 um wide, and the same test cell read 3.37 ohm. These strips stay
listed in the pending list.
