# Register interface constraints
source /opt/signoff/sdc.tcl
current_design jonpzdrv_regs

# System clock, 4 MHz
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the ports against the registers' mean clock arrival. SCL and SDA enter two-stage
# synchronizers and the outputs drive level shifters, so a fifth of the period serves.
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n scl sda_in}]
set outputs [all_outputs]
set_input_delay {*}$outside -max 50 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 50 $outputs
set_output_delay {*}$outside -min 0 $outputs
