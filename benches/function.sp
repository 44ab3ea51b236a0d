CIELO-STEP function: single-bit frames through the serial interface

.include spice/cielo_step_core.spice
.include spice/cielo_step.spice
.include build/ctrl/cielo_step_ctrl.spice

* Timing (ns). Frame k (values 1, 2, 4, 8, 16, 32 for k = 0 to 5) starts with LEN rising at
* 60 + 290k, its six rising CLK edges come every 40 ns from 20 ns later, and LEN falls at
* 310 + 290k, 30 ns after the last one. The tone is on for 3 ns ending 1 ns before each fall,
* from 25 to 28 ns after it, and from 30 to 33 ns for the reference state after reset.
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

* tone gate: reference window, then one before and one after each LEN fall
Vgate_ref gate_a 0 pulse(0 1 30n 0.5n 0.5n 2n 1u 1)
Vgate_before gate_b gate_a pulse(0 1 306n 0.5n 0.5n 2n 290n 6)
Vgate_after gate gate_b pulse(0 1 335n 0.5n 0.5n 2n 290n 6)
Rgate gate 0 1meg

* serial sources
Vrst rst_source 0 pwl(0 {vdd} 19.75n {vdd} 20.25n 0)
Vlen len_source 0 pulse({vdd} 0 309.75n 0.5n 0.5n 39.5n 290n 6)
Vdin din_source 0 pulse(0 {vdd} 259.75n 0.5n 0.5n 39.5n 250n 6)

* CLK: a burst of six pulses a frame
Vclk0 clk_a 0 pulse(0 {vdd} 79.75n 0.5n 0.5n 19.5n 40n 6)
Vclk1 clk_b clk_a pulse(0 {vdd} 369.75n 0.5n 0.5n 19.5n 40n 6)
Vclk2 clk_c clk_b pulse(0 {vdd} 659.75n 0.5n 0.5n 19.5n 40n 6)
Vclk3 clk_d clk_c pulse(0 {vdd} 949.75n 0.5n 0.5n 19.5n 40n 6)
Vclk4 clk_e clk_d pulse(0 {vdd} 1239.75n 0.5n 0.5n 19.5n 40n 6)
Vclk5 clk_source clk_e pulse(0 {vdd} 1529.75n 0.5n 0.5n 19.5n 40n 6)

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

* With the switches on the RF card and the tone on, the step collapses ('timestep too
* small' at a line node) where it falls from a nanosecond to a few picoseconds, at a
* control edge or where the tone begins. A 50 ps maximum step keeps it from falling so
* far and lets every corner through, at about four times the CPU time of a free step.
* A voltage tolerance of 100 uV (vntol) alone let only tt and slow_hot through. The
* relative levels agree with the smallsig bench's .ac at tt within 0.04 dB, far inside
* the 0.25 dB that separates a bit from its neighbours.
* KLU in place of the default sparse solver: factoring the 4600 equations (mostly internal
* nodes of the PSP devices) took three fifths of the run, and KLU takes the same time points
* about four times faster at slow_cold.
.options vntol=1e-4 klu
.control
save v(rfout) v(len) v(gate)
tran 1n 1800n 0 50p
write function.raw v(rfout) v(len) v(gate)
rusage time
.endc

.end
