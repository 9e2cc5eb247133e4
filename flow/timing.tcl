# Final timing at one Liberty corner
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design jonpzdrv_regs
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Read the constraints as after the tree, so that port budgets follow its mean arrival
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Count the registers that no clock reaches
set clocked {}
foreach register [all_registers -clock [all_clocks]] {
  dict set clocked [get_full_name $register] 1
}
set unclocked 0
foreach register [all_registers] {
  if {![dict exists $clocked [get_full_name $register]]} {
    puts "unclocked register [get_full_name $register]"
    incr unclocked
  }
}
puts "registers [llength [all_registers]], unclocked registers $unclocked"

# Report the worst paths and slacks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
