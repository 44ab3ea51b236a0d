* RC view of the same test cell: one wiring resistor of 5 ohm between the kit
* resistor and RFB, 11 ohm once scaled by 2.2.
.subckt rc_cell RFA RFB A VSS
X0 RFA n1 VSS rkit r=40
Rw0 n1 RFB 5
C0 RFB VSS 150f
Bshunt RFB VSS I = v(RFB,VSS) * (v(A,VSS) > 0.6 ? 0.02 : 0)
.ends rc_cell
