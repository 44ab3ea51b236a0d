CIELO-STEP settle: S21 after LEN falls from state 0 to 63 and from 63 to 0

.include spice/cielo_step_core.spice
.include spice/cielo_step.spice
.include build/ctrl/cielo_step_ctrl.spice

* Timing (ns). Frame 63 is shifted in on rising CLK edges from 50 to 250 and LEN falls at 290.
* Six zeros follow from 360 to 560 and LEN falls again at 600. The tone is on from 10 ns
* before each fall to 45 ns after it, with its ramps outside that span.
* open-circuit peak of a 50 ohm source with tone_dbm available
.param tone_dbm=-10
.param tone_peak={sqrt(0.4 * pwr(10, tone_dbm / 10))}
.param tone_freq=8.4e9

* supplies
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* macro
Xdut rfin rfout din clk len rst sdo trim16_2 trim16_1 trim16_0 trim8_2 trim8_1 trim8_0 vdd 0 cielo_step

* RF source and load
Btone tone 0 v = {tone_peak} * v(gate) * sin(2 * pi * {tone_freq} * time)
Rsource tone rfin 50
Rload rfout 0 50

* tone gate
Vgate gate 0 pulse(0 1 279.5n 0.5n 0.5n 55.5n 310n 2)
Rgate gate 0 1meg

* serial sources
Vrst rst_source 0 pwl(0 {vdd} 19.75n {vdd} 20.25n 0)
Vlen len_source 0 pulse({vdd} 0 289.75n 0.5n 0.5n 49.5n 310n 2)
Vdin din_source 0 pwl(0 0 29.75n 0 30.25n {vdd} 269.75n {vdd} 270.25n 0)
Vclk0 clk_a 0 pulse(0 {vdd} 49.75n 0.5n 0.5n 19.5n 40n 6)
Vclk1 clk_source clk_a pulse(0 {vdd} 359.75n 0.5n 0.5n 19.5n 40n 6)

* pin drivers
Xdrive_din din din_source vdrive 0 sg13g2_buf_1
Xdrive_clk clk clk_source vdrive 0 sg13g2_buf_1
Xdrive_len len len_source vdrive 0 sg13g2_buf_1
Xdrive_rst rst rst_source vdrive 0 sg13g2_buf_1
Rsdo sdo 0 1meg

* trim code 100 on both cells
Xdrive_t16_2 trim16_2 vdrive vdrive 0 sg13g2_buf_1
Xdrive_t16_1 trim16_1 0 vdrive 0 sg13g2_buf_1
Xdrive_t16_0 trim16_0 0 vdrive 0 sg13g2_buf_1
Xdrive_t8_2 trim8_2 vdrive vdrive 0 sg13g2_buf_1
Xdrive_t8_1 trim8_1 0 vdrive 0 sg13g2_buf_1
Xdrive_t8_0 trim8_0 0 vdrive 0 sg13g2_buf_1

* A touch of damping on the trapezoidal rule (xmu 0.49 instead of 0.5): at fast_cold the
* undamped rule rang in the input stub at a CLK edge with the tone off and stopped with
* 'timestep too small' at rfin.
.options xmu=0.49 klu

* A 50 ps maximum step, because the RF switch card's step collapses ('timestep too
* small') where a free step falls from a nanosecond to a few picoseconds at an edge, as
* it did at slow_cold and fast_cold. The settling time compares the envelope with its
* own final value in the same run, so the tone's small offset from its .ac level
* (about 0.25 dB low at slow_cold with a free step) drops out.
.control
save v(rfout) v(len) v(gate)
tran 1n 650n 0 50p
write settle.raw v(rfout) v(len) v(gate)
rusage time
.endc

.end
