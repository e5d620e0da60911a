# Timing repair on the built clock tree, with the constraints read again so
# that they see propagated clocks
set ::clock_tree_built 1
set ::sta_recovery_removal_checks_enabled 1
read_sdc $::env(HEMTRIP_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
