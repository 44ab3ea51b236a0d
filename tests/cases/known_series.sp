known two-port: 50 ohm in series between 50 ohm ports
Vb1 b1 0 dc 0 ac 1 portnum 1 z0 50
Vb2 b2 0 dc 0 ac 0 portnum 2 z0 50
Rb b1 b2 50
.control
set filetype=ascii
sp lin 3 1e9 9e9
write series.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
