# The constraints OpenSTA applies to the block, for src/elkeep/flow/spec.py, which compares
# them with the table in flow/README.md. Run by spec.py:
#   openroad -no_init -exit report_constraints.tcl   with the environment
#   elkeep_read_design reads (elkeep_cells.tcl: the corners, their Liberty files, the SDC
#   and the design: the block's netlist, or the routed block with its SPEF),
#   ELKEEP_SDC_OUT (where the SDC is written back), ELKEEP_CELLS and ELKEEP_FLOW_DIR (the
#   SDC reads elkeep_cells.tcl).
# The values are read back from OpenSTA, not from the SDC's text: the clocks through their
# getters, the rest from the SDC OpenSTA writes of what it holds (every Tcl expression
# evaluated, every object named), each command of which is read here by a stub of the
# same name. Prints (ns, pF):
#   ELKEEP_PORT name direction                        every port of the design
#   ELKEEP_CLOCK name period rise fall source...      every clock
#   ELKEEP_SDC kind object field... value             one applied value, by command:
#     uncertainty clock setup|hold value
#     input_delay|output_delay port clock rise|fall rise|fall max|min value options
#     driving_cell port lib_cell pin from_pin rise|fall max|min input_transition
#     load port pin|wire max|min value
#     max_transition|max_capacitance|max_fanout object value
#     derate|multicycle - <the command's arguments>
#     other - <command>                                 a command none of the above reads
# and with a SPEF, every pin's slew and every driver's load at every corner, of which
# spec.py takes the largest (the figures OpenSTA's max slew and max capacitance checks
# judge; no worst is taken here):
#   ELKEEP_SLEW pin corner rise fall                  ns, each vertex of the pin
#   ELKEEP_LOAD pin corner capacitance                pF, the net a driver pin drives
# then ELKEEP_CONSTRAINTS_DONE.
source [file join [file dirname [info script]] elkeep_cells.tcl]
elkeep_read_design

proc ns { seconds } { return [format %.6f [expr {$seconds * 1e9}]] }

foreach port [get_ports *] {
  puts "ELKEEP_PORT [get_full_name $port] [get_property $port direction]"
}
foreach clk [all_clocks] {
  set sources [lmap source [$clk sources] { get_full_name $source }]
  puts "ELKEEP_CLOCK [get_full_name $clk] [ns [$clk period]] [lmap edge [$clk waveform] { ns $edge }]\
        $sources"
}

write_sdc -no_timestamp -digits 6 $::env(ELKEEP_SDC_OUT)

# Stubs for the commands of the written SDC, evaluated in their own namespace (get_ports
# and the other queries stay OpenSTA's).
namespace eval elkeep_sdc {
  # Names of objects (OpenSTA objects, or names as written).
  proc names { objects } {
    set out {}
    foreach object $objects {
      if { [string match "_*_p_*" $object] } {
        lappend out [get_full_name $object]
      } else {
        lappend out $object
      }
    }
    return $out
  }
  # The sides a command's -rise/-fall or -min/-max flags select (both when neither is given).
  proc sides { flags first second } {
    set out {}
    foreach side [list $first $second] {
      if { [info exists flags(-$side)] } {
        lappend out $side
      }
    }
    return [expr {$out == {} ? [list $first $second] : $out}]
  }
  proc report { args } { puts "ELKEEP_SDC [join $args]" }

  proc set_clock_uncertainty { args } {
    sta::parse_key_args set_clock_uncertainty args keys {-from -to -rise_from -rise_to -fall_from -fall_to} \
      flags {-setup -hold -rise -fall}
    if { [array size keys] > 0 } {
      report other - "set_clock_uncertainty [array get keys]"
      return
    }
    lassign $args value objects
    foreach clock [names $objects] {
      foreach side [sides flags setup hold] {
        report uncertainty $clock $side $value
      }
    }
  }
  proc port_delay { kind cmd arguments } {
    sta::parse_key_args $cmd arguments keys {-clock -reference_pin} \
      flags {-clock_fall -rise -fall -min -max -add_delay -network_latency_included -source_latency_included}
    lassign $arguments value objects
    set clock [expr {[info exists keys(-clock)] ? [names $keys(-clock)] : "none"}]
    set edge [expr {[info exists flags(-clock_fall)] ? "fall" : "rise"}]
    # any other option changes what the value means
    set options {}
    foreach option [lsort [concat [array names flags] [array names keys]]] {
      if { $option ni {-clock -clock_fall -rise -fall -min -max -add_delay} } {
        lappend options $option
      }
    }
    foreach port [names $objects] {
      foreach rf [sides flags rise fall] {
        foreach min_max [sides flags max min] {
          report $kind $port $clock $edge $rf $min_max $value {*}$options
        }
      }
    }
  }
  proc set_input_delay { args } { port_delay input_delay set_input_delay $args }
  proc set_output_delay { args } { port_delay output_delay set_output_delay $args }
  proc set_driving_cell { args } {
    sta::parse_key_args set_driving_cell args \
      keys {-lib_cell -library -pin -from_pin -input_transition_rise -input_transition_fall -multiply_by} \
      flags {-rise -fall -min -max -dont_scale -no_design_rule}
    set pin [expr {[info exists keys(-pin)] ? $keys(-pin) : "-"}]
    set from [expr {[info exists keys(-from_pin)] ? $keys(-from_pin) : "-"}]
    foreach port [names [lindex $args 0]] {
      foreach rf [sides flags rise fall] {
        foreach min_max [sides flags max min] {
          report driving_cell $port $keys(-lib_cell) $pin $from $rf $min_max $keys(-input_transition_$rf)
        }
      }
    }
  }
  proc set_load { args } {
    sta::parse_key_args set_load args keys {-corner} flags {-rise -fall -min -max -pin_load -wire_load -subtract_pin_load}
    lassign $args value objects
    set kind [expr {[info exists flags(-wire_load)] ? "wire" : "pin"}]
    foreach port [names $objects] {
      foreach min_max [sides flags max min] {
        report load $port $kind $min_max $value
      }
    }
  }
  foreach limit {max_transition max_capacitance max_fanout} {
    proc set_$limit { args } [string map [list LIMIT $limit] {
      sta::parse_key_args set_LIMIT args keys {} flags {-clock_path -data_path -rise -fall}
      lassign $args value objects
      foreach object [names $objects] {
        report LIMIT $object $value {*}[array names flags]
      }
    }]
  }
  proc set_timing_derate { args } { report derate - {*}$args }
  proc set_multicycle_path { args } { report multicycle - {*}$args }
}

# Every command of the written SDC: a stub reads it, or it is reported as other.
set handle [open $::env(ELKEEP_SDC_OUT)]
set command ""
foreach line [split [read $handle] "\n"] {
  append command $line "\n"
  if { ![info complete $command] } {
    continue
  }
  set words [string trim $command]
  set command ""
  if { $words == "" || [string index $words 0] == "#" } {
    continue
  }
  regexp {^\S+} $words name
  # the design, the clocks (read through their getters above), their propagation (the
  # sign-off propagates them itself)
  if { $name in {current_design create_clock set_propagated_clock} } {
    continue
  }
  if { [info procs ::elkeep_sdc::$name] != "" } {
    namespace eval elkeep_sdc $words
  } else {
    puts "ELKEEP_SDC other - $name"
  }
}
close $handle

if { [info exists ::env(ELKEEP_SPEF)] } {
  set pins [get_pins -hierarchical *]
  foreach port [get_ports *] {
    lappend pins [sta::get_port_pin $port]
  }
  foreach corner [sta::scenes] {
    set scene [sta::find_scene $corner]
    foreach pin $pins {
      set name [get_full_name $pin]
      foreach vertex [sta::Pin_vertices $pin] {
        puts "ELKEEP_SLEW $name $corner [$vertex slew_scenes_string rise [list $scene] max 0 9]\
              [$vertex slew_scenes_string fall [list $scene] max 0 9]"
      }
      if { [sta::Pin_is_driver $pin] } {
        set net [get_nets -quiet -of_objects $pin]
        if { $net != "" } {
          puts [format "ELKEEP_LOAD %s %s %.9f" $name $corner [expr {[sta::Net_capacitance $net $scene max] * 1e12}]]
        }
      }
    }
  }
}
puts "ELKEEP_CONSTRAINTS_DONE"
