set corner $::env(FIGURES_CORNER)
set reports $::env(REPORTS_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)

# The rules hold one nominal set, so the slow corner takes RC 11% above it and the fast corner 11%
# below.
set scale [dict get {slow 1.11 fast 0.89} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
read_spef $::env(RESULTS_DIR)/6_final_$corner.spef
set_propagated_clock [all_clocks]

# reports
check_setup -verbose > $reports/figures_${corner}_check.rpt
if { [file size $reports/figures_${corner}_check.rpt] > 0 } {
  error "check_setup finds unconstrained or unclocked logic at the $corner corner"
}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} > $reports/figures_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} > $reports/figures_${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/figures_${corner}_electrical.rpt

# figures
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  error "no constrained path at the $corner corner"
}
set antennas [check_antennas -report_file $reports/figures_antennas.rpt]
set figures [open $reports/figures_$corner.txt w]
puts $figures "setup_slack [format %.3f $setup]"
puts $figures "hold_slack [format %.3f $hold]"
puts $figures "antenna_violations $antennas"
close $figures
