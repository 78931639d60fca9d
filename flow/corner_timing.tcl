# ======================================================================
# corner_timing.tcl  routed anctri_seq timed at one Liberty corner
# ======================================================================
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
set report  $::env(FLOW_REPORTS)/timing_$corner.rpt

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# The derates are set again, so the figures do not depend on the flow
# writing them back into its SDC.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- reports
report_parasitic_annotation -report_unannotated > $report
check_setup -verbose >> $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# ---------------------------------------------------------------- figures
puts "corner = $corner"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
