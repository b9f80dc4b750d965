# Routed slack at one corner

# Load the routed block with one Liberty
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report both slacks for the script
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
