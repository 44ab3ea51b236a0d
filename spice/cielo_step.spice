* CIELO-STEP macro: RF core and serial control
.subckt cielo_step RFIN RFOUT DIN CLK LEN RST SDO TRIM16_2 TRIM16_1 TRIM16_0 TRIM8_2 TRIM8_1 TRIM8_0 VDD VSS
Xcore RFIN RFOUT A5 A4 A3 A2 A1 A0 TRIM16_2 TRIM16_1 TRIM16_0 TRIM8_2 TRIM8_1 TRIM8_0 VDD VSS cielo_step_core
Xctrl DIN CLK LEN RST A5 A4 A3 A2 A1 A0 SDO VDD VSS cielo_step_ctrl
.ends cielo_step
