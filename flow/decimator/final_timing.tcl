# =============================================================================
# final_timing.tcl : one corner's timing of the routed decimator
# =============================================================================

set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set here    [file dirname [file normalize [info script]]]

# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------
# The flow's extraction rules hold one nominal set, so the slow corner reads
# the capacitance 12% high and the fast corner 12% low.

array set library {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
array set capacitance {
  slow 1.12
  fast 0.88
}
if {![info exists library($corner)]} {
  error "unknown corner $corner"
}

# -----------------------------------------------------------------------------
# Design and parasitics
# -----------------------------------------------------------------------------

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$library($corner)
read_db $results/6_final.odb
read_sdc $here/constraint.sdc
set_propagated_clock [all_clocks]

set source [open $results/6_final.spef]
set text [read $source]
close $source
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $capacitance($corner) PF" text]} {
  error "6_final.spef has no C_UNIT line of 1 PF"
}
set scaled $results/6_final_$corner.spef
set target [open $scaled w]
puts -nonewline $target $text
close $target
read_spef $scaled

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

set sta_recovery_removal_checks_enabled 1

if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
  error "the constraints leave paths untimed"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure $corner setup_slack_ns [format %.4f [worst_slack -max]]"
puts "figure $corner hold_slack_ns [format %.4f [worst_slack -min]]"
puts "figure $corner slew_violations [sta::max_slew_violation_count]"
puts "figure $corner capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure $corner fanout_violations [sta::max_fanout_violation_count]"
