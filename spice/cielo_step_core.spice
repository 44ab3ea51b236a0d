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
* The cells bring about 23 ohm of series resistance and 600 fF to ground in the
* reference state, which no lumped chain matches to 10 dB of return loss. The line
* sections L1 to L5 and the two port stubs turn that capacitance into an artificial
* line, each with an inductance near Z0^2 times the capacitance of the cells beside
* it. Each is a 5 um wide TopMetal2 line 11.2 um above the substrate (about 97 ohm,
* effective permittivity 2.9), estimated at 0.55 pH, 0.058 fF and 3 mohm a micron
* (11 mohm/sq at DC, doubled for skin effect and the substrate return at 8.4 GHz),
* with half of its capacitance at each end. The lengths are set for return loss over
* 7.6 to 9.1 GHz in all 64 states.
*
* The cell netlists come from the xschem leaf schematics and are included by the benches.

.subckt cielo_step_core RFIN RFOUT A5 A4 A3 A2 A1 A0 TRIM16_2 TRIM16_1 TRIM16_0 TRIM8_2 TRIM8_1 TRIM8_0 VDD VSS

* port bleeds, 10 kohm, hold the RF path at 0 V
XRbleed_in RFIN VSS VSS rppd w=0.5u l=19.2u m=1 b=0
XRbleed_out RFOUT VSS VSS rppd w=0.5u l=19.2u m=1 b=0

* input stub, 236 um
Lstub_in RFIN stub_in_m 129.8p
Rstub_in stub_in_m in_2 0.708
Cstub_in_a RFIN VSS 6.84f
Cstub_in_b in_2 VSS 6.84f

Xatt2 in_2 out_2 A2 VDD VSS att2_bt

* L1, 384 um
Lline1 out_2 line1_m 211.2p
Rline1 line1_m in_16 1.152
Cline1_a out_2 VSS 11.14f
Cline1_b in_16 VSS 11.14f

Xatt16 in_16 out_16 A5 TRIM16_2 TRIM16_1 TRIM16_0 VDD VSS att16_pi

* L2, 464 um
Lline2 out_16 line2_m 255.2p
Rline2 line2_m in_1 1.392
Cline2_a out_16 VSS 13.46f
Cline2_b in_1 VSS 13.46f

Xatt1 in_1 out_1 A1 VDD VSS att1_bt

* L3, 464 um
Lline3 out_1 line3_m 255.2p
Rline3 line3_m in_8 1.392
Cline3_a out_1 VSS 13.46f
Cline3_b in_8 VSS 13.46f

Xatt8 in_8 out_8 A4 TRIM8_2 TRIM8_1 TRIM8_0 VDD VSS att8_pi

* L4, 464 um
Lline4 out_8 line4_m 255.2p
Rline4 line4_m in_05 1.392
Cline4_a out_8 VSS 13.46f
Cline4_b in_05 VSS 13.46f

Xatt05 in_05 out_05 A0 VDD VSS att05_bt

* L5, 256 um
Lline5 out_05 line5_m 140.8p
Rline5 line5_m in_4 0.768
Cline5_a out_05 VSS 7.42f
Cline5_b in_4 VSS 7.42f

Xatt4 in_4 out_4 A3 VDD VSS att4_pi

* output stub, 168 um
Lstub_out out_4 stub_out_m 92.4p
Rstub_out stub_out_m RFOUT 0.504
Cstub_out_a out_4 VSS 4.87f
Cstub_out_b RFOUT VSS 4.87f

.ends cielo_step_core
