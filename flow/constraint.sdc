# Register interface constraints
source /opt/signoff/sdc.tcl
current_design jonpzdrv_regs

# System clock, 4 MHz
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# START and STOP capture, clocked by SDA falling and rising. Each clock is defined at its flag's own
# clock pin, so that SDA's path into the bus synchronizer stays a data path that the flow can
# repair. The period is Fast-mode's 2.5 us, and SCL is held for a START's or STOP's 0.6 us of setup
# and hold around the edge.
create_clock -name sda_fall -period 2500 [get_pins start_flag*/CLK_N]
create_clock -name sda_rise -period 2500 [get_pins stop_flag*/CLK]

# The flags reach the system clock through the wake-up synchronizer and the engine's wake-up, so
# those crossings are bounded by a period. SCL's timing against SDA's edges applies to the flags
# alone, because its own synchronizer is timed against clk. The engine clears the flags
# asynchronously.
set_max_delay 250 -ignore_clock_latency -from [get_clocks {sda_fall sda_rise}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {sda_fall sda_rise}] -to [get_clocks clk]
set_false_path -from [get_clocks {sda_fall sda_rise}] -through [get_ports scl] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -to [get_clocks {sda_fall sda_rise}]

# SCL's timing against one SDA edge bears only on that edge's flag
set_false_path -from [get_clocks sda_rise] -to [get_clocks sda_fall]
set_false_path -from [get_clocks sda_fall] -to [get_clocks sda_rise]

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the ports against the registers' mean clock arrival. SCL and SDA enter two-stage
# synchronizers and the outputs drive level shifters, so a fifth of the period serves. SCL also
# reaches the START and STOP flags, against SDA's edges.
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n scl sda_in}]
set outputs [all_outputs]
set_input_delay {*}$outside -max 50 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 50 $outputs
set_output_delay {*}$outside -min 0 $outputs
set_input_delay -clock sda_fall -clock_fall -add_delay -max 1900 [get_ports scl]
set_input_delay -clock sda_fall -clock_fall -add_delay -min 600 [get_ports scl]
set_input_delay -clock sda_rise -add_delay -max 1900 [get_ports scl]
set_input_delay -clock sda_rise -add_delay -min 600 [get_ports scl]
