# Routing and antenna checks on the final layout
read_db $::env(FLOW_RESULTS)/6_final.odb

# Run the detailed router's rule checker on the whole die
drt::check_drc -output_file $::env(FLOW_REPORTS)/final_drc.rpt

# Check every net against the antenna rules
check_antennas -report_file $::env(FLOW_REPORTS)/final_antenna.rpt
