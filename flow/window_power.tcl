# Power of the routed register interface over a simulated window
read_liberty $::env(WINDOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Clocks as in the flow, then the activity of the window
create_clock -name clk -period 250 [get_ports clk]
set_propagated_clock [all_clocks]
read_vcd -scope $::env(WINDOW_SCOPE) $::env(WINDOW_VCD)

# Report the power of every group, and the load on the clock input, which the report leaves out
report_power -digits 6
report_units
report_net -digits 6 clk
