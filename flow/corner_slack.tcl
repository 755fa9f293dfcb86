# ============================================================================
# corner_slack.tcl  --  worst slack of the routed logic at one corner
# ============================================================================

foreach library $::env(CORNER_LIBERTY) {
    read_liberty $library
}

read_db   $::env(FLOW_RESULTS)/6_final.odb
read_sdc  $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose > $::env(CHECK_REPORT)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
