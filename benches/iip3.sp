CIELO-STEP iip3: two tones at 8.40 and 8.45 GHz, -10 dBm available each
.include spice/cielo_step_core.spice

* supply
Vsupply VDD 0 {vdd}

* controls through standard-cell buffers, static in this bench
.param a5=0 a4=0 a3=0 a2=0 a1=0 a0=0
Vset5 set5 0 {a5*vdd}
Vset4 set4 0 {a4*vdd}
Vset3 set3 0 {a3*vdd}
Vset2 set2 0 {a2*vdd}
Vset1 set1 0 {a1*vdd}
Vset0 set0 0 {a0*vdd}
Xdrive5 A5 set5 VDD 0 sg13g2_buf_1
Xdrive4 A4 set4 VDD 0 sg13g2_buf_1
Xdrive3 A3 set3 VDD 0 sg13g2_buf_1
Xdrive2 A2 set2 VDD 0 sg13g2_buf_1
Xdrive1 A1 set1 VDD 0 sg13g2_buf_1
Xdrive0 A0 set0 VDD 0 sg13g2_buf_1

* trim code 100 on both cells
Vtrim_one trim_one 0 {vdd}
Vtrim_zero trim_zero 0 0
Xdrive16_2 TRIM16_2 trim_one VDD 0 sg13g2_buf_1
Xdrive16_1 TRIM16_1 trim_zero VDD 0 sg13g2_buf_1
Xdrive16_0 TRIM16_0 trim_zero VDD 0 sg13g2_buf_1
Xdrive8_2 TRIM8_2 trim_one VDD 0 sg13g2_buf_1
Xdrive8_1 TRIM8_1 trim_zero VDD 0 sg13g2_buf_1
Xdrive8_0 TRIM8_0 trim_zero VDD 0 sg13g2_buf_1

* core
Xcore RFIN RFOUT A5 A4 A3 A2 A1 A0 TRIM16_2 TRIM16_1 TRIM16_0 TRIM8_2 TRIM8_1 TRIM8_0 VDD 0 cielo_step_core

* two tones in series from 50 ohm; 50 ohm load
.param drive=-10
Vtone1 source tone2 dc 0 sin(0 {sqrt(0.4*pwr(10, drive/10))} 8.40e9)
Vtone2 tone2 0 dc 0 sin(0 {sqrt(0.4*pwr(10, drive/10))} 8.45e9)
Rsource source RFIN 50
Rload RFOUT 0 50

* Numerical floor. IM3 lies 65 to 80 dB under the tones, so the step is held at a
* fixed 3 ps (trtol=1000 keeps the error control from moving it, because a varying
* step puts spurs on the IM3 bins) and the Newton tolerances are tight. Checked at tt
* against a 1.5 ps step, which moved IM3 by less than 0.02 dB, and against a drive
* 6 dB lower, which moved IM3 by 18.3 dB as a cubic term must. The 8.30 and 8.55 GHz
* bins stay at least 30 dB under IM3.
.options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-15 trtol=1000 klu

.control
set appendwrite
shell rm -f iip3.raw
foreach state 0 63
  let code = $state
  let bit = floor(code/32)
  alterparam a5 = $&bit
  let bit = floor(code/16) - 2*floor(code/32)
  alterparam a4 = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam a3 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam a2 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam a1 = $&bit
  let bit = code - 2*floor(code/2)
  alterparam a0 = $&bit
  reset
  save v(source) v(rfout)
  tran 3p 28n 0 3p
  set curplottitle = "state $state"
  write iip3.raw v(source) v(rfout)
end
rusage time
.endc

.end
