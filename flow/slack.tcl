# Worst setup and hold slack of the routed phase generator at one corner
#
# Only this corner's Liberty is loaded, so no clock latency of the other corner
# mixes into the paths.

foreach lib $::env(SLACK_LIBS) {
  read_liberty $lib
}
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics of the routed nets
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RCX_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

# Every port and cell input that ends a path must be timed, since an endpoint
# left out reads as infinite slack and drops out of the worst.
set untimed {}
foreach pin [sta::endpoints] {
  if {![$pin is_top_level_port] && [get_property $pin direction] ne "input"} {
    continue
  }
  foreach kind {slack_max slack_min} {
    set slack [get_property $pin $kind]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      lappend untimed "[get_full_name $pin] $kind"
    }
  }
}
if {[llength $untimed] > 0} {
  error "untimed endpoints: [join $untimed {, }]"
}

# Likewise every data input must start a timed path, since an input without an
# input delay starts none and its paths drop out unseen.
set untimed {}
foreach port [all_inputs -no_clocks] {
  foreach kind {max min} {
    if {[llength [find_timing_paths -from $port -path_delay $kind]] == 0} {
      lappend untimed "[get_full_name $port] $kind"
    }
  }
}
if {[llength $untimed] > 0} {
  error "inputs that start no timed path: [join $untimed {, }]"
}

# reports for the record
set reports $::env(SLACK_REPORTS)
report_checks -path_delay max -fields {slew cap input_pins} -digits 3 > $reports.setup.rpt
report_checks -path_delay min -fields {slew cap input_pins} -digits 3 > $reports.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports.limits.rpt

# A slack read off a slew or load beyond the Liberty tables is extrapolated
if {[file size $reports.limits.rpt] > 0} {
  error "Liberty limits broken, see $reports.limits.rpt"
}

puts "slack setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "slack hold [sta::format_time [sta::worst_slack_cmd min] 4]"
