# one library corner alone, as sign-off times it
read_liberty $::env(CTRL_LIBERTY)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_RESULTS)/6_final.spef

# an unclocked register or a free endpoint would drop out of the worst slack
if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks] } {
  error "the constraints leave paths untimed"
}

set_cmd_units -time ns
report_checks -path_delay $::env(CTRL_CHECK) -format full_clock_expanded -digits 4
report_worst_slack -$::env(CTRL_CHECK) -digits 4
