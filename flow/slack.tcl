# Worst slack of the finished design at each corner

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
source $::env(PLATFORM_DIR)/setRC.tcl
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# A missing input delay or an unconstrained endpoint is listed in the log.
check_setup -verbose

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}

foreach corner $::env(CORNERS) {
  foreach side {max min} {
    puts "worst_slack $side $corner [sta::worst_slack -$side -corner $corner]"
  }
}
