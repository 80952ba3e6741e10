# Sourced by the flow before floorplanning: our domino gates stay exactly as instantiated
# (repair and resizing must not swap, remove or rewire them). The dont_touch flag is kept
# in the odb, so it holds through every later step.
source [file join [file dirname [info script]] elkeep_cells.tcl]
# The routed block (elkeep.flow.block) holds every cell ELKEEP_COPIES times, which its
# runner sets; a design that uses some of the cells (a user's copy of examples/orfs) does
# not set it.
if { [info exists ::env(ELKEEP_COPIES)] } {
  foreach master [elkeep_masters] {
    set count [llength [elkeep_instances_of $master]]
    if { $count < $::env(ELKEEP_COPIES) } {
      error "elkeep: expected at least $::env(ELKEEP_COPIES) $master instances, found $count"
    }
  }
}
# global_connect skips dont_touch instances (ODB-0383): tie the supply pins first, or
# the netlist (and write_cdl) would leave our VDD/VSS floating.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [elkeep_cells]
# The gates' input nets too: one register bit feeds several gates, and the resizer would
# buffer such a net by reconnecting the gates' pins, which their dont_touch forbids
# (RSZ-3006). The register drives them as they are.
set elkeep_input_nets [get_nets -of_objects [elkeep_data_pins]]
set_dont_touch $elkeep_input_nets
puts "elkeep: set_dont_touch on [llength [elkeep_cells]] instances of [elkeep_masters]\
      and their [llength $elkeep_input_nets] input nets"
