trim search conditions written at 50 C instead of 27 C
Vsupply vdd 0 dc 1.2
Rload vdd 0 1k
Btemp tsense 0 V=temper
.control
option temp=50
op
write search.raw v(tsense) v(vdd)
.endc
.end
