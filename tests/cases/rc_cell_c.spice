* Capacitance-only view of a test cell for the wiring comparison: a kit resistor of
* 40 ohm from RFA to RFB, 150 fF at RFB, and 20 mS from RFB to VSS while A is high.
.subckt rc_cell RFA RFB A VSS
X0 RFA RFB VSS rkit r=40
C0 RFB VSS 150f
Bshunt RFB VSS I = v(RFB,VSS) * (v(A,VSS) > 0.6 ? 0.02 : 0)
.ends rc_cell
