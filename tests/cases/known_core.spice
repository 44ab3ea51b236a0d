* Known two-port with the core's ports: ideal resistive Pi cells of exact
* weight, the 16 dB cell 0.3 dB heavy at trim code 100 and moved 0.1 dB a
* code, and 5 ohm with 0.3 nH in series at RFIN.
*
* With Z = 5 + jwL the input sees Z + 50 in every state, so S11 = Z/(Z + 100) and
* the reference |S21| = 100/|Z + 100|, both changing across the band; the worst
* return loss is at 9.1 GHz. The cells stay matched, so the relative attenuation
* does not depend on frequency. The trim search must pick TRIM16 = 001 and
* TRIM8 = 100, untrimmed RMS error is 0.3*sqrt(32/64) dB.

.subckt known_pi a b ctl t2 t1 t0 vss weight=1 trim_step=0
.param z0=50
Bseries a b I = v(a,b) * (v(ctl) > 0.6 ? 1/(z0*(pwr(k(v(t2),v(t1),v(t0)),2)-1)/(2*k(v(t2),v(t1),v(t0)))) : 1e6)
Bshunt_a a vss I = v(a,vss) * (v(ctl) > 0.6 ? (k(v(t2),v(t1),v(t0))-1)/(z0*(k(v(t2),v(t1),v(t0))+1)) : 0)
Bshunt_b b vss I = v(b,vss) * (v(ctl) > 0.6 ? (k(v(t2),v(t1),v(t0))-1)/(z0*(k(v(t2),v(t1),v(t0))+1)) : 0)
.func code(x2,x1,x0) {4*(x2 > 0.6) + 2*(x1 > 0.6) + (x0 > 0.6)}
.func k(x2,x1,x0) {pwr(10, (weight + trim_step*(code(x2,x1,x0) - 4))/20)}
.ends known_pi

.subckt cielo_step_core RFIN RFOUT A5 A4 A3 A2 A1 A0 TRIM16_2 TRIM16_1 TRIM16_0 TRIM8_2 TRIM8_1 TRIM8_0 VDD VSS
Lseries RFIN nl 0.3n
Rseries nl n0 5
X2 n0 n1 A2 VSS VSS VSS VSS known_pi weight=2
X16 n1 n2 A5 TRIM16_2 TRIM16_1 TRIM16_0 VSS known_pi weight=16.3 trim_step=0.1
X1 n2 n3 A1 VSS VSS VSS VSS known_pi weight=1
X8 n3 n4 A4 TRIM8_2 TRIM8_1 TRIM8_0 VSS known_pi weight=8 trim_step=0.1
X05 n4 n5 A0 VSS VSS VSS VSS known_pi weight=0.5
X4 n5 RFOUT A3 VSS VSS VSS VSS known_pi weight=4
Rload_vdd VDD VSS 1e6
.ends cielo_step_core
