set corner $::env(STA_CORNER)
set out $::env(STA_OUT)

# DESIGN AND PARASITICS
# One corner a session, so that no latency of one corner mixes into the other.
define_corners $corner
read_liberty -corner $corner $::env(STA_LIB)
read_db $::env(STA_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)
write_spef $out/final.spef
read_spef $out/final.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
write_sdc -no_timestamp $out/readback.sdc

# REPORTS
set report [open $out/timing.rpt w]
puts $report "corner $corner"
close $report
proc section {name} {
  set report [open $::out/timing.rpt a]
  puts $report "== $name"
  close $report
}
section check_setup
check_setup -verbose >> $out/timing.rpt
section worst_slack
report_worst_slack -max -digits 4 >> $out/timing.rpt
report_worst_slack -min -digits 4 >> $out/timing.rpt
section setup_path
report_checks -path_delay max -digits 4 -fields {slew cap fanout} >> $out/timing.rpt
section hold_path
report_checks -path_delay min -digits 4 -fields {slew cap fanout} >> $out/timing.rpt
section design
tee -file $out/timing.rpt -append -quiet {report_design_area}
tee -file $out/timing.rpt -append -quiet {report_cell_usage}
section end
