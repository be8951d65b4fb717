read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# UNTIMED PINS
# check_setup returns 1 when it finds nothing to warn about.
if {![check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock -loops]} {
  error "check_setup found untimed pins, a missing clock or a loop"
}
foreach port [all_outputs] {
  if {[llength [find_timing_paths -to $port -path_delay min_max]] != 2} {
    error "[get_full_name $port] has no setup or no hold path"
  }
}
foreach port [all_inputs] {
  if {[llength [find_timing_paths -from $port -path_delay min_max]] != 2} {
    error "[get_full_name $port] starts no setup or no hold path"
  }
}

# PATHS
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
