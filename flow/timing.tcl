# Routed sram_seq at one Liberty corner alone, parasitics extracted with that corner's rules

foreach name {TIMING_LIB TIMING_RCX TIMING_ODB TIMING_SDC TIMING_SPEF} {
  if { ![info exists ::env($name)] } {
    error "timing.tcl: $name is not set"
  }
}

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# constraints as read
puts "derate early [expr {1.0 - $derate_pct / 100.0}] late [expr {1.0 + $derate_pct / 100.0}]"
check_setup -verbose

# paths
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# routing
set drc [[ord::get_db_block] findMarkerCategory DRC]
if { $drc == "NULL" } {
  error "timing.tcl: the routed database holds no DRC markers from detailed routing"
}
puts "drc_markers [$drc getMarkerCount]"
puts "antenna_nets [check_antennas]"
