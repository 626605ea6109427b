# ROUTED DESIGN
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one SPEF with the kit's nominal rules, and both corners read it.
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK
# report_worst_slack takes no corner in this OpenROAD, so the per-corner figure comes
# from the command beneath it.
set setup ""
set hold ""
set notes {}
foreach corner $::env(CORNERS) {
  set corner_setup [sta::worst_slack -corner $corner -max]
  set corner_hold [sta::worst_slack -corner $corner -min]
  if { ![string is double -strict $corner_setup] || ![string is double -strict $corner_hold] } {
    error "no slack at corner $corner"
  }
  lappend notes [format "# %s: setup slack %.3f ns, hold slack %.3f ns" \
    $corner $corner_setup $corner_hold]
  if { $setup eq "" || $corner_setup < $setup } {
    set setup $corner_setup
  }
  if { $hold eq "" || $corner_hold < $hold } {
    set hold $corner_hold
  }
}

# ROUTING VIOLATIONS
# Detailed routing leaves its final violations as markers in the category DRC.
proc count_markers { category } {
  set count [llength [$category getMarkers]]
  foreach subcategory [$category getMarkerCategories] {
    incr count [count_markers $subcategory]
  }
  return $count
}

set category [[ord::get_db_block] findMarkerCategory DRC]
if { $category eq "NULL" || $category eq "" } {
  error "no DRC markers from detailed routing in 6_final.odb"
}
set violations [count_markers $category]

# CELLS
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![[$inst getMaster] isFiller] && [[$inst getMaster] getType] ne "CORE_WELLTAP" } {
    incr cells
  }
}
lappend notes "# cells without taps and fillers: $cells"

# FIGURES
set file [open $::env(FIGURES) w]
puts $file [format "setup_slack_ns = %.3f" $setup]
puts $file [format "hold_slack_ns = %.3f" $hold]
puts $file "violations = $violations"
puts $file [join $notes "\n"]
close $file
