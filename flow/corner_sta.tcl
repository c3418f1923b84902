# ----------------------------------------------------------------------------
# corner_sta.tcl  Worst slack of the routed design at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design trim_search

# The SDC is read before the SPEF, because an output load set after the
# SPEF is timed wrongly until the SPEF is read again.
read_sdc flow/trim_search.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Paths and limits for the log ----
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---- Summary ----
set report [open $::env(REPORT) w]
puts $report "setup_slack = [format %.4f [worst_slack -max]]"
puts $report "hold_slack = [format %.4f [worst_slack -min]]"
close $report
