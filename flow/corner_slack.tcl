# EXTRACTION PER CORNER
# The flow extracts once with the platform's nominal rules. Each corner is extracted again
# with the kit's own rules, maximum RC at slow and minimum RC at fast, before it is timed.
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
foreach {corner model} {slow max fast min} {
  extract_parasitics -ext_model_file $rules.$model.calibre
  write_spef $::env(RESULTS_DIR)/6_final_$corner.spef
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
}

# WORST SLACK PER CORNER
set slack_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts $slack_report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner -$delay]]
  }
}
close $slack_report

# PATHS AND ANNOTATION
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt
report_parasitic_annotation > $path_report
check_setup -verbose >> $path_report
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $path_report
}
