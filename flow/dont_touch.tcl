# Sourced by the flow before floorplanning: our domino gates stay exactly as instantiated
# (repair and resizing must not swap, remove or rewire them). The dont_touch flag is kept
# in the odb, so it holds through every later step.
proc elkeep_cells {} {
  return [get_cells -filter "ref_name == ek_dand2_r4" *]
}
set elkeep_count [llength [elkeep_cells]]
if { $elkeep_count < 8 } {
  error "elkeep: expected at least 8 ek_dand2_r4 instances, found $elkeep_count"
}
# global_connect skips dont_touch instances (ODB-0383): tie the supply pins first, or
# the netlist (and write_cdl) would leave our VDD/VSS floating.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [elkeep_cells]
puts "elkeep: set_dont_touch on $elkeep_count ek_dand2_r4 instances"
