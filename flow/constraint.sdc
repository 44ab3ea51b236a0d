# Timing constraints of cielo_step_ctrl

current_design cielo_step_ctrl

# clocks
create_clock -name CLK -period 40 [get_ports CLK]

# LEN is timed as a clock because its falling edge loads the latch. The datasheet
# lets LEN fall anywhere from 10 ns after a rising CLK edge to 10 ns before the
# next one. We put the edge at mid-period and make that window the uncertainty
# from CLK to LEN, so the shift register to latch paths get 10 ns on each side
# in both setup and hold (and RST its recovery and removal there likewise).
create_clock -name LEN -period 40 -waveform {0 20} [get_ports LEN]
set_clock_uncertainty -setup 0.2 [get_clocks {CLK LEN}]
set_clock_uncertainty -hold 0.05 [get_clocks {CLK LEN}]
set_clock_uncertainty -from [get_clocks CLK] -to [get_clocks LEN] -setup 10
set_clock_uncertainty -from [get_clocks CLK] -to [get_clocks LEN] -hold 10

# drivers and loads
# A[5:0] cross the macro to the first driver inverter of each RF cell.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {DIN CLK LEN RST}]
set_load 0.1 [get_ports {A[*]}]
set_load 0.02 [get_ports SDO]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports on CLK
# DIN and RST come from registers of the serial master on the rising CLK edge.
# SDO feeds the DIN of a chained macro, whose CLK may be 2 ns late.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 5 [get_ports {DIN RST}]
set_input_delay {*}$outside -min 0.5 [get_ports {DIN RST}]
set_output_delay {*}$outside -max 2 [get_ports SDO]
set_output_delay {*}$outside -min -2 [get_ports SDO]

# latch outputs
# A[5:0] get 5 ns after the LEN fall, a quarter of the settling budget. The timer
# captures them at the next LEN fall, one period on, hence 40 - 5 ns.
set_output_delay -clock LEN -clock_fall -max 35 [get_ports {A[*]}]
set_output_delay -clock LEN -clock_fall -min 0 [get_ports {A[*]}]
