set corner $::env(STA_CORNER)
set reports $::env(REPORTS_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/5_route.odb

# Constraint warnings stop the run, because a name that matches nothing leaves its paths untimed.
utl::redirectStringBegin
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
check_setup -verbose
set messages [utl::redirectStringEnd]
puts -nonewline $messages
if { [regexp -nocase {warning|error} $messages] } {
  error "constraints are incomplete at the $corner corner"
}

# The derate is set here too, so that the figures keep it whatever the constraints say.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $reports/sta_$corner.spef
read_spef $reports/sta_$corner.spef

# reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $reports/sta_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > $reports/sta_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/sta_${corner}_electrical.rpt

# figures
set endpoints [sta::endpoint_count]
if { $endpoints == 0 } {
  error "no timing endpoint at the $corner corner"
}
set electrical [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count] }]
puts "$corner endpoints = $endpoints"
puts "$corner electrical_violations = $electrical"
puts "$corner setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "$corner hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
