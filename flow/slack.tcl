# Worst setup and hold slack of the routed decimator at one Liberty corner
foreach name {SLACK_LIBERTY SLACK_ODB SLACK_SDC SLACK_SPEF} {
    if {![info exists ::env($name)]} {
        puts stderr "slack: $name is not set"
        exit 1
    }
}

read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
read_spef $::env(SLACK_SPEF)
set_propagated_clock [all_clocks]

# 5 percent on every delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay min_max -format end
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
