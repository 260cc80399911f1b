# ==============================================================================
# corner_timing.tcl : routed ermis_ctrl timed at one corner
# ==============================================================================

set corner $::env(ERMIS_CORNER)
set libraries "[string toupper $corner]_LIB_FILES"
if { ![info exists ::env($libraries)] || [llength $::env($libraries)] == 0 } {
  error "no Liberty files for the corner $corner"
}

foreach library $::env($libraries) {
  read_liberty $library
}
set_cmd_units -time ps -capacitance fF
read_db $::env(RESULTS_DIR)/6_final.odb

# The SPEF is read after the SDC, because a load set later is timed wrongly
# until the parasitics are read again
set ::clock_tree_built 1
read_sdc $::env(ERMIS_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

foreach {figure side} {setup_slack_ps max hold_slack_ps min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if { abs($slack) > 1e20 } {
    error "no constrained $side path at the corner $corner"
  }
  puts [format "ermis %s %s = %.2f" $corner $figure $slack]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Fillers, taps and decaps have no signal pin and are left out
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set signal 0
  foreach terminal [$master getMTerms] {
    if { [$terminal getSigType] eq "SIGNAL" } {
      set signal 1
      break
    }
  }
  if { !$signal } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $units / $units }]
}
puts [format "ermis %s cells = %d" $corner $cells]
puts [format "ermis %s cell_area_um2 = %.2f" $corner $area]
