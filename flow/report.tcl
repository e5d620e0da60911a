# Sign-off reports of the routed logic at each corner, derate included
set results $::env(RESULTS_DIR)
set reports $::env(HEMTRIP_REPORTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
set ::sta_recovery_removal_checks_enabled 1
read_sdc $::env(HEMTRIP_SDC)

# Recovery and removal fall in the group asynchronous of the setup and hold
# reports, and the clock gate's enable checks in their own reports
set enable [get_pins clock_gate/GATE]
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 > $reports/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 > $reports/hold_$corner.rpt
    report_checks -path_delay max -to $enable -scenes $corner -format slack_only -digits 4 > $reports/gating_setup_$corner.rpt
    report_checks -path_delay min -to $enable -scenes $corner -format slack_only -digits 4 > $reports/gating_hold_$corner.rpt
    report_checks -path_delay min_max -to $enable -scenes $corner -format full_clock_expanded -digits 4 > $reports/gating_paths_$corner.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes $corner -digits 4 -no_line_splits > $reports/rules_$corner.rpt
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4 > $reports/paths_$corner.rpt
}

check_setup -verbose -unconstrained_endpoints > $reports/unconstrained.rpt

# Paths to outputs that no constraint covers, from every input and register.
# OpenSTA reports an endpoint's worst path only, so a path that misses every
# constraint hides behind a constrained one to the same output.
set file [open $reports/unconstrained_paths.rpt w]
set starts [concat [all_inputs] [all_registers -output_pins]]
foreach output [all_outputs] {
    foreach start $starts {
        set key [expr {[llength [get_ports -quiet [get_full_name $start]]] ? "-from" : "-through"}]
        foreach path_end [find_timing_paths -unconstrained $key $start -to $output -path_delay max] {
            if {[$path_end is_unconstrained]} {
                puts $file "from [get_full_name $start] to [get_full_name $output]"
            }
        }
    }
}
close $file
check_antennas -report_file $reports/antenna.rpt

# Cells less fill
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller]} {
        incr cells
    }
}
set file [open $reports/cells.rpt w]
puts $file "cells $cells"
close $file
