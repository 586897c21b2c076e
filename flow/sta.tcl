# DESIGN AT ONE CORNER
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
read_spef $::env(CTRL_SPEF)
set_propagated_clock [all_clocks]

# CONSTRAINTS AS READ
check_setup -verbose
report_clock_properties

# PATHS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# Recovery and removal checks of the reset synchroniser's outputs count as
# setup and hold here, as OpenSTA reports them.
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "endpoints [llength [sta::endpoints]]"
