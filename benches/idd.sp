CIELO-STEP idd: static supply current with a frame loaded and CLK stopped

.include spice/cielo_step_core.spice
.include spice/cielo_step.spice
.include build/ctrl/cielo_step_ctrl.spice

* Frame 63 is shifted in on rising CLK edges from 50 to 250 ns and LEN falls at 290 ns.
* The current is averaged from 400 ns on, with every input still.

* supplies, the pin drivers on their own so that Vdd carries the macro alone
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* macro, RF ports terminated
Xdut rfin rfout din clk len rst sdo trim16_2 trim16_1 trim16_0 trim8_2 trim8_1 trim8_0 vdd 0 cielo_step
Rsource rfin 0 50
Rload rfout 0 50

* serial sources
Vrst rst_source 0 pwl(0 {vdd} 19.75n {vdd} 20.25n 0)
Vlen len_source 0 pwl(0 {vdd} 289.75n {vdd} 290.25n 0)
Vdin din_source 0 pwl(0 0 29.75n 0 30.25n {vdd} 269.75n {vdd} 270.25n 0)
Vclk clk_source 0 pulse(0 {vdd} 49.75n 0.5n 0.5n 19.5n 40n 6)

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

.tran 1n 600n
.meas tran idd_mean avg i(Vdd) from=400n to=600n
.meas tran idd_ua param='-1e6 * idd_mean'
.options acct klu

.end
