foreach name {TIMING_RESULTS TIMING_LIBERTY TIMING_SDC} {
    if {![info exists ::env($name)]} {
        puts "timing: $name is not set"
        exit 1
    }
}

# DESIGN
read_db $::env(TIMING_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

# COMPLETENESS
with_output_to_variable text { check_setup -verbose }
if {[string trim $text] ne ""} {
    puts $text
    puts "timing: check_setup is not clean"
    exit 1
}
with_output_to_variable text { report_parasitic_annotation }
puts $text
if {![regexp {Found 0 unannotated drivers} $text] || ![regexp {Found 0 partially unannotated} $text]} {
    puts "timing: some drivers have no parasitics"
    exit 1
}

# SLACK
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {abs($setup) >= 1e29 || abs($hold) >= 1e29} {
    puts "timing: no constrained path"
    exit 1
}
puts [format "slack setup %.4f hold %.4f" [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
