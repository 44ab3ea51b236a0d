* att16_pi alone between two 50 ohm ports at 8.4 GHz: step at code 100 and trim span
.param att=0 c2=1 c1=0 c0=0
Vdd vdd 0 dc {vdd}
Va a 0 dc {vdd*att}
Vt2 t2 0 dc {vdd*c2}
Vt1 t1 0 dc {vdd*c1}
Vt0 t0 0 dc {vdd*c0}
Vport1 rfa 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfb 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfa rfb a t2 t1 t0 vdd 0 att16_pi

.control
option noopiter

* reference state, then attenuation at codes 100, 000 and 111
sp lin 1 8.4e9 8.4e9
let loss = -db(s_2_1)
set ref = "$&loss"
alterparam att=1
reset
sp lin 1 8.4e9 8.4e9
let loss = -db(s_2_1)
set code100 = "$&loss"
alterparam c2=0
reset
sp lin 1 8.4e9 8.4e9
let loss = -db(s_2_1)
set code000 = "$&loss"
alterparam c2=1 c1=1 c0=1
reset
sp lin 1 8.4e9 8.4e9
let loss = -db(s_2_1)
set code111 = "$&loss"

let step = $code100 - $ref
let span = $code111 - $code000
echo "step_db = $&step"
echo "trim_span_db = $&span"
echo "ref_loss_db = $ref"
.endc
.end
