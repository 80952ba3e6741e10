# Sourced by the flow before CTS. The gates' CLK pins are clock sinks: CTS must reconnect
# them to its buffered clock nets, which dont_touch forbids (ODB-0370). Lift the flag for
# clock_tree_synthesis alone and set it again right after, before any timing repair.
source [file join [file dirname [info script]] elkeep_cells.tcl]
rename clock_tree_synthesis elkeep_clock_tree_synthesis_kit
proc clock_tree_synthesis { args } {
  unset_dont_touch [elkeep_cells]
  elkeep_clock_tree_synthesis_kit {*}$args
  set_dont_touch [elkeep_cells]
  puts "elkeep: dont_touch restored on [llength [elkeep_cells]] domino instances after CTS"
}
