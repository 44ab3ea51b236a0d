Current density of the RF path
==============================

The kit gives current limits for DC over 11 years at 105 C and no figure for
RF. We hold the rms current at the largest input that the datasheet states,
+9 dBm available, to those DC limits. At +9 dBm the reference state carries
12.6 mA rms (17.8 mA peak) on the through path.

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

The kit's figures are Metal1 0.36 mA under 0.36 um wide and 1 mA/um above,
Metal2 to Metal5 2 mA/um, TopMetal1 15 and TopMetal2 16 mA/um, and a cut of
Contact 0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA and TopVia2 10 mA. A
strap of several metals is taken at the sum of its layers' figures.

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
