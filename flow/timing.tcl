# LIBRARIES AND LAYOUT
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(DECODER_SDC)

# The flow extracts one RC corner, which both timing corners use.
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK AT EACH CORNER
set report [open $::env(TIMING_REPORT) w]
puts $report "outputs [llength [all_outputs]]"
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1000 \
      -endpoint_path_count 1000 -unique_paths_to_endpoint]
    set worst inf
    set endpoints [dict create]
    foreach path $paths {
      set slack [get_property $path slack]
      if { $worst == "inf" || $slack < $worst } {
        set worst $slack
      }
      dict set endpoints [get_full_name [get_property $path endpoint]] 1
    }
    puts $report "$corner $check paths [llength $paths] endpoints [dict size $endpoints] slack $worst"
  }
}

# ELECTRICAL RULES
# The violation counters crash unless a check report has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts $report "max_slew violations [sta::max_slew_violation_count]"
puts $report "max_capacitance violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout violations [sta::max_fanout_violation_count]"
close $report

report_checks -corner slow -path_delay max -format full_clock_expanded
report_checks -corner fast -path_delay min -format full_clock_expanded
