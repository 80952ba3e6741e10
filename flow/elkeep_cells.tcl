# The one place the Tcl side (constraint.sdc, the flow hooks, signoff_sta.tcl) finds our
# domino cells. Their names come from ELKEEP_CELLS, which src/elkeep/flow/block.py sets
# from the cell descriptions (elkeep.cells.descriptions()); nothing here names a cell.
# What a pin is (data or clock) and which checks it carries come from the Liberty.

proc elkeep_masters {} {
  if { ![info exists ::env(ELKEEP_CELLS)] || [llength $::env(ELKEEP_CELLS)] == 0 } {
    error "elkeep: ELKEEP_CELLS is not set: run the flow through `python -m elkeep.flow.block run`\
           (or set it in the design's config.mk, as examples/orfs/config.mk does)"
  }
  return $::env(ELKEEP_CELLS)
}

# Instances of one domino cell.
proc elkeep_instances_of { master } {
  return [get_cells -quiet -filter "ref_name == $master" *]
}

# Instances of every domino cell.
proc elkeep_cells {} {
  set found {}
  foreach master [elkeep_masters] {
    foreach instance [elkeep_instances_of $master] {
      lappend found $instance
    }
  }
  return $found
}

# The data pins of our instances: inputs whose Liberty port is not `clock : true`.
proc elkeep_data_pins {} {
  set found {}
  foreach instance [elkeep_cells] {
    foreach pin [get_pins -of_objects $instance -filter "direction == input"] {
      if { ![get_property [$pin liberty_port] is_clock] } {
        lappend found $pin
      }
    }
  }
  return $found
}

# Data pins whose Liberty checks are non-sequential (non_seq_*): OpenSTA times those
# against the clock edge of time 0, with no cycle accounting (see constraint.sdc).
proc elkeep_nonseq_data_pins {} {
  set found {}
  foreach pin [elkeep_data_pins] {
    set port [[$pin liberty_port] name]
    set cell [get_lib_cells -of_objects [get_cells -of_objects $pin]]
    foreach arc_set [$cell timing_arc_sets] {
      if { [[$arc_set to] name] == $port && [string match "non-sequential*" [$arc_set role]] } {
        lappend found $pin
        break
      }
    }
  }
  return $found
}

# The multicycle the non_seq data pins need (constraint.sdc says why): their setups moved
# to the next rising edge, their holds kept. Returns how many pins it constrained.
proc elkeep_nonseq_multicycle {} {
  set pins [elkeep_nonseq_data_pins]
  if { [llength $pins] > 0 } {
    set_multicycle_path -setup 2 -to $pins
    set_multicycle_path -hold 1 -to $pins
  }
  return [llength $pins]
}

# Loads a design into OpenSTA as the runner (src/elkeep/flow/block.py, sta_env) describes
# it in the environment: the routed block ELKEEP_ODB, or ELKEEP_LEFS and the netlist
# ELKEEP_VERILOG of top module ELKEEP_TOP; every corner of ELKEEP_CORNERS with its Liberty
# files ELKEEP_LIBS_<corner>; the SDC ELKEEP_SDC; with ELKEEP_SPEF, that SPEF at every
# corner and the clocks propagated through the routed tree. Returns the corners.
proc elkeep_read_design {} {
  if { [info exists ::env(ELKEEP_ODB)] } {
    read_db $::env(ELKEEP_ODB)
  } else {
    foreach lef $::env(ELKEEP_LEFS) {
      read_lef $lef
    }
  }
  set corners $::env(ELKEEP_CORNERS)
  define_corners {*}$corners
  foreach corner $corners {
    foreach lib $::env(ELKEEP_LIBS_$corner) {
      read_liberty -corner $corner $lib
    }
  }
  if { ![info exists ::env(ELKEEP_ODB)] } {
    read_verilog $::env(ELKEEP_VERILOG)
    link_design $::env(ELKEEP_TOP)
  }
  read_sdc $::env(ELKEEP_SDC)
  if { [info exists ::env(ELKEEP_SPEF)] } {
    set_propagated_clock [all_clocks]
    foreach corner $corners {
      read_spef -corner $corner $::env(ELKEEP_SPEF)
    }
  }
  return $corners
}
