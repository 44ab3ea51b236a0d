* 8 dB cell alone between 50 ohm ports at 8.4 GHz: its step at code 100 and the span of its trim

.param bit=0 t2=1 t1=0 t0=0
Vsupply vdd 0 {vdd}
Va a 0 {vdd*bit}
Vt2 trim2 0 {vdd*t2}
Vt1 trim1 0 {vdd*t1}
Vt0 trim0 0 {vdd*t0}
Vport1 rfa 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfb 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfa rfb a trim2 trim1 trim0 vdd 0 att8_pi

.control
set num_threads=1
option noopiter

* code 100
sp lin 1 8.4e9 8.4e9
let s21 = db(s_2_1)
set ref100 = "$&s21"
alterparam bit = 1
reset
sp lin 1 8.4e9 8.4e9
let s21 = db(s_2_1)
set att100 = "$&s21"

* code 111
alterparam t1 = 1
alterparam t0 = 1
reset
sp lin 1 8.4e9 8.4e9
let s21 = db(s_2_1)
set att111 = "$&s21"
alterparam bit = 0
reset
sp lin 1 8.4e9 8.4e9
let s21 = db(s_2_1)
set ref111 = "$&s21"

* code 000
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
reset
sp lin 1 8.4e9 8.4e9
let s21 = db(s_2_1)
set ref000 = "$&s21"
alterparam bit = 1
reset
sp lin 1 8.4e9 8.4e9
let s21 = db(s_2_1)
set att000 = "$&s21"

let step_db = $ref100 - $att100
let trim_span_db = ($ref111 - $att111) - ($ref000 - $att000)
print step_db
print trim_span_db
quit
.endc
.end
