# Sign-off reports of the routed logic at each corner, derate included
set results $::env(RESULTS_DIR)
set reports $::env(HEMTRIP_REPORTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(HEMTRIP_SDC)

foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 > $reports/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 > $reports/hold_$corner.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes $corner -digits 4 -no_line_splits > $reports/rules_$corner.rpt
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4 > $reports/paths_$corner.rpt
}

check_setup -verbose -unconstrained_endpoints > $reports/unconstrained.rpt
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
