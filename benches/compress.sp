CIELO-STEP compress: one tone at 8.4 GHz, -20 and +3 dBm available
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

* tone from 50 ohm, drive in dBm available; 50 ohm load
.param drive=-20
Vsource source 0 dc 0 sin(0 {sqrt(0.4*pwr(10, drive/10))} 8.4e9)
Rsource source RFIN 50
Rload RFOUT 0 50

* States 0 and 63 give the figures. State 4 puts the input cell's shunt switch under
* the full swing, and 31 every cell but the 16 dB one into attenuation. State 32 puts
* the whole input across the off 16 dB series switch, and 48 adds the 8 dB one.
.options klu
.control
set appendwrite
shell rm -f compress.raw
foreach state 0 63 4 31 32 48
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
  foreach level -20 3
    alterparam drive = $level
    reset
    save v(source) v(rfout)
    tran 1p 3.5n 0 4p
    set curplottitle = "state $state drive $level"
    write compress.raw v(source) v(rfout)
  end
end
rusage time
.endc

.end
