* CIELO-STEP attenuator core: six cells on an artificial 50 ohm line
*
* | control | weight  | cell     |
* |---------|---------|----------|
* | A5      | 16 dB   | att16_pi |
* | A4      | 8 dB    | att8_pi  |
* | A3      | 4 dB    | att4_pi  |
* | A2      | 2 dB    | att2_bt  |
* | A1      | 1 dB    | att1_bt  |
* | A0      | 0.5 dB  | att05_bt |
*
* Order from RFIN: att2_bt, att16_pi, att1_bt, att8_pi, att05_bt, att4_pi.
* The 2 dB cell comes first because its on series switch carries the full input
* swing with little voltage across it. The 16 dB cell follows, so that the cells
* behind it see 16 dB less in the high states, and the Pi cells are kept apart so
* that their reflections do not add at one node. We kept this order after trying
* the 16 dB cell first: the +3 dBm gain of state 63 then moved 0.009 dB instead of
* 0.001 dB, the other compress states 0.025 dB instead of 0.020 dB, and the worst
* return loss fell from 15.0 to 14.7 dB (compress and all 64 states at tt).
*
* In the reference state the cells bring about 36 ohm of series resistance and
* 830 fF to ground at 8.4 GHz (7.9, 5.5, 4.8, 6.5, 5.8 and 5.6 ohm, and 104, 81,
* 63, 62, 54 and 53 fF a side, from the 16 dB cell down, the 16 and 8 dB cells as
* extracted and the others with their wire loads), which no lumped chain matches
* to 10 dB of return loss. The line sections L1 to L5 and the two port stubs turn
* that capacitance into an artificial line, each with an inductance near Z0^2 times
* the capacitance beside it.
*
* Each section is microstrip, a 5 um wide TopMetal2 line over a Metal1 plane on
* VSS, which is its return and keeps the field out of the substrate. The strip is
* 3 um thick and its underside 9.77 um above the plane's top, in oxide of
* permittivity 4.1. Hammerstad and Jensen's formulas give 84 ohm and an effective
* permittivity of 2.60, so 0.452 pH and 0.064 fF a micron. Wheeler's incremental
* inductance rule gives 3.8 mohm a micron at 8.4 GHz, 2.2 in the strip (skin depth
* 1.0 um, 11 mohm/sq at DC) and 1.6 in the plane, which is thinner than its skin
* depth and carries the return at its DC 110 mohm/sq, about 0.2 dB a millimetre.
* The passivation over the strip is left out and would add a few percent of
* capacitance. Each section is one L and R with half its capacitance at each end,
* and one longer than 600 um (11 degrees at 9.1 GHz) is split into two such halves.
* The lengths are set for return loss over 7.6 to 9.1 GHz in all 64 states.
*
* The crossing runs double every Rline and Rstub value, so these stay plain numbers.
*
* Each line section, stub and bleed is a subcircuit of its own, named as in the
* real-number model's parameter file, so that the model's block runs simulate
* exactly these elements. Their ports are A (towards RFIN), B and VSS.
*
* The cell netlists come from the xschem leaf schematics, or from the extraction of a
* drawn cell, and are included by the benches.

.subckt cielo_step_core RFIN RFOUT A5 A4 A3 A2 A1 A0 TRIM16_2 TRIM16_1 TRIM16_0 TRIM8_2 TRIM8_1 TRIM8_0 VDD VSS
Xbleed_in RFIN VSS bleed_in
Xstub_in RFIN in_2 VSS stub_in
Xatt2 in_2 out_2 A2 VDD VSS att2_bt
Xline1 out_2 in_16 VSS line1
Xatt16 in_16 out_16 A5 TRIM16_2 TRIM16_1 TRIM16_0 VDD VSS att16_pi
Xline2 out_16 in_1 VSS line2
Xatt1 in_1 out_1 A1 VDD VSS att1_bt
Xline3 out_1 in_8 VSS line3
Xatt8 in_8 out_8 A4 TRIM8_2 TRIM8_1 TRIM8_0 VDD VSS att8_pi
Xline4 out_8 in_05 VSS line4
Xatt05 in_05 out_05 A0 VDD VSS att05_bt
Xline5 out_05 in_4 VSS line5
Xatt4 in_4 out_4 A3 VDD VSS att4_pi
Xstub_out out_4 RFOUT VSS stub_out
Xbleed_out RFOUT VSS bleed_out
.ends cielo_step_core

* port bleeds, 10 kohm, hold the RF path at 0 V
.subckt bleed_in RF VSS
XRbleed_in RF VSS VSS rppd w=0.5u l=19.2u m=1 b=0
.ends bleed_in

.subckt bleed_out RF VSS
XRbleed_out RF VSS VSS rppd w=0.5u l=19.2u m=1 b=0
.ends bleed_out

* input stub, 416 um of 5 um TopMetal2 9.77 um over Metal1, 0.08 dB at 8.4 GHz
.subckt stub_in A B VSS
Lstub_in A stub_in_m 188.0p
Rstub_in stub_in_m B 1.580
Cstub_in_a A VSS 13.31f
Cstub_in_b B VSS 13.31f
.ends stub_in

* L1, 850 um of 5 um TopMetal2 9.77 um over Metal1, 0.17 dB at 8.4 GHz, in two halves
.subckt line1 A B VSS
Lline1a A line1a_m 192.1p
Rline1a line1a_m line1_c 1.615
Lline1b line1_c line1b_m 192.1p
Rline1b line1b_m B 1.615
Cline1_a A VSS 13.60f
Cline1_c line1_c VSS 27.20f
Cline1_b B VSS 13.60f
.ends line1

* L2, 860 um of 5 um TopMetal2 9.77 um over Metal1, 0.17 dB at 8.4 GHz, in two halves
.subckt line2 A B VSS
Lline2a A line2a_m 194.4p
Rline2a line2a_m line2_c 1.634
Lline2b line2_c line2b_m 194.4p
Rline2b line2b_m B 1.634
Cline2_a A VSS 13.76f
Cline2_c line2_c VSS 27.52f
Cline2_b B VSS 13.76f
.ends line2

* L3, 825 um of 5 um TopMetal2 9.77 um over Metal1, 0.16 dB at 8.4 GHz, in two halves
.subckt line3 A B VSS
Lline3a A line3a_m 186.4p
Rline3a line3a_m line3_c 1.566
Lline3b line3_c line3b_m 186.4p
Rline3b line3b_m B 1.566
Cline3_a A VSS 13.20f
Cline3_c line3_c VSS 26.40f
Cline3_b B VSS 13.20f
.ends line3

* L4, 978 um of 5 um TopMetal2 9.77 um over Metal1, 0.19 dB at 8.4 GHz, in two halves
.subckt line4 A B VSS
Lline4a A line4a_m 221.0p
Rline4a line4a_m line4_c 1.857
Lline4b line4_c line4b_m 221.0p
Rline4b line4b_m B 1.857
Cline4_a A VSS 15.65f
Cline4_c line4_c VSS 31.30f
Cline4_b B VSS 15.65f
.ends line4

* L5, 580 um of 5 um TopMetal2 9.77 um over Metal1, 0.11 dB at 8.4 GHz
.subckt line5 A B VSS
Lline5 A line5_m 262.1p
Rline5 line5_m B 2.203
Cline5_a A VSS 18.56f
Cline5_b B VSS 18.56f
.ends line5

* output stub, 156 um of 5 um TopMetal2 9.77 um over Metal1, 0.03 dB at 8.4 GHz
.subckt stub_out A B VSS
Lstub_out A stub_out_m 70.5p
Rstub_out stub_out_m B 0.592
Cstub_out_a A VSS 4.99f
Cstub_out_b B VSS 4.99f
.ends stub_out
