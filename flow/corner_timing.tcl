# Routed sequencer timed at one corner alone

foreach name {LIB_FILE ODB_FILE SPEF_FILE SDC_PATH REPORT_FILE} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

read_liberty $::env(LIB_FILE)
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_PATH)
read_spef $::env(SPEF_FILE)
set_propagated_clock [all_clocks]

# Set again here, so the figure holds whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

check_setup -verbose

# Worst paths of each group and both delays
set_cmd_units -time ns -capacitance pF
set report $::env(REPORT_FILE)
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
