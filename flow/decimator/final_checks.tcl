# =============================================================================
# final_checks.tcl : routing DRC and antennas of the final layout
# =============================================================================

set results $::env(CHECK_RESULTS)

read_db $results/6_final.odb
set block [ord::get_db_block]

# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------

set antenna_nets [check_antennas -report_file $results/6_final_antennas.rpt]

# -----------------------------------------------------------------------------
# Routing DRC
# -----------------------------------------------------------------------------
# The router's own report comes from before the fill cells were placed, so the
# final database is checked again.

drt::check_drc -output_file $results/6_final_drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "check_drc left no DRC marker category"
}

puts "figure antenna_nets $antenna_nets"
puts "figure final_drc [$category getMarkerCount]"
