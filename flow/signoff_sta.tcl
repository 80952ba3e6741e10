# Sign-off STA of the routed block at every corner, run by src/elkeep/flow/block.py:
#   openroad -no_init -exit signoff_sta.tcl   with the environment
#   ELKEEP_ODB, ELKEEP_SPEF, ELKEEP_SDC, ELKEEP_CORNERS ("typ slow"),
#   ELKEEP_LIBS_<corner> (Liberty files of that corner).
# Prints one line per corner:
#   ELKEEP_STA corner setup hold n_nonseq_setup n_nonseq_hold nonseq_setup nonseq_hold
# (ns: worst slack over all endpoints, then the count and worst slack of the non_seq
# checks at our gates' data pins).
#
# Non-sequential checks: OpenSTA 3.1 times them against clock time 0 (no cycle accounting,
# see constraint.sdc). The SDC moves the setup to the next rising edge; here we find the
# edge OpenSTA used for each non_seq hold and move it to the falling edge that launched
# the data (T/2), which is where the fixed OpenSTA puts it. Anything else is an error.
read_db $::env(ELKEEP_ODB)
set corners $::env(ELKEEP_CORNERS)
define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env(ELKEEP_LIBS_$corner) {
    read_liberty -corner $corner $lib
  }
}
read_sdc $::env(ELKEEP_SDC)
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner $::env(ELKEEP_SPEF)
}

set clk [get_clocks clk]
set period [get_property $clk period]
set half [expr {$period / 2.0}]
# OpenSTA reports seconds through the path-end methods.
proc ns { seconds } { return [expr {$seconds * 1e9}] }

# The clock edge (ns) a check was timed against, rounded to the half period.
proc applied_edge { path_end kind } {
  global half
  set required [ns [$path_end data_required_time]]
  set latency [ns [$path_end target_clk_delay]]
  set margin [ns [$path_end margin]]
  if { $kind == "setup" } {
    set edge [expr {$required - $latency + $margin}]
  } else {
    set edge [expr {$required - $latency - $margin}]
  }
  return [expr {round($edge / $half) * $half}]
}

foreach corner $corners {
  set worst(setup) 1e30
  set worst(hold) 1e30
  set nonseq(setup) 0
  set nonseq(hold) 0
  set worst_nonseq(setup) 1e30
  set worst_nonseq(hold) 1e30
  foreach {kind min_max} {setup max hold min} {
    set ends [find_timing_paths -path_delay $min_max -corner $corner \
                -group_path_count 100000 -endpoint_path_count 1]
    foreach path_end $ends {
      set slack [ns [$path_end slack]]
      set role [$path_end check_role]
      if { [string match "non-sequential*" $role] } {
        incr nonseq($kind)
        set edge [applied_edge $path_end $kind]
        if { $kind == "setup" } {
          # Next rising edge after the data launch at T/2.
          if { abs($edge - $period) > 1e-6 } {
            error "elkeep: non_seq setup timed against $edge ns, expected $period ns\
                   (did OpenSTA gain cycle accounting? then drop the multicycle in constraint.sdc)"
          }
        } else {
          if { abs($edge) < 1e-6 } {
            set slack [expr {$slack - $half}]
          } elseif { abs($edge - $half) > 1e-6 } {
            error "elkeep: non_seq hold timed against $edge ns, expected 0 or $half ns"
          }
        }
        if { $slack < $worst_nonseq($kind) } {
          set worst_nonseq($kind) $slack
        }
      }
      if { $slack < $worst($kind) } {
        set worst($kind) $slack
      }
    }
  }
  puts [format "ELKEEP_STA %s %.4f %.4f %d %d %.4f %.4f" $corner $worst(setup) $worst(hold) \
          $nonseq(setup) $nonseq(hold) $worst_nonseq(setup) $worst_nonseq(hold)]
}
