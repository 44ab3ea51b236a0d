known two-ports for the S-parameter reader
* A: ideal 6.0206 dB Pi pad (150 ohm shunts, 37.5 ohm series), S21 = 0.5, S11 = S22 = 0
* B: 50 ohm in series, S11 = S22 = 1/3, S21 = S12 = 2/3
Va1 a1 0 dc 0 ac 1 portnum 1 z0 50
Va2 a2 0 dc 0 ac 0 portnum 2 z0 50
Ra1 a1 0 150
Ra2 a1 a2 37.5
Ra3 a2 0 150
.control
sp lin 3 1e9 9e9
write pad.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
