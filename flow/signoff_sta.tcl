# Sign-off STA of the routed block at every corner, run by src/elkeep/flow/block.py:
#   openroad -no_init -exit signoff_sta.tcl   with the environment
#   elkeep_read_design reads (elkeep_cells.tcl): ELKEEP_ODB, ELKEEP_SPEF, ELKEEP_SDC,
#   ELKEEP_CORNERS ("typ slow fast"), ELKEEP_LIBS_<corner>; and ELKEEP_CELLS.
# It prints what OpenSTA found and judges nothing: the runner (block.read_signoff) takes
# every worst value, and fails on a line it cannot parse, a corner with no path or no
# pulse-width check, and a missing count. Per corner (ns):
#   ELKEEP_END corner kind pin slack        kind setup/hold: the worst path to every
#                                           endpoint that is not a domino data pin
#   ELKEEP_CHECK corner pin kind edge non_seq slack
#                                           one line per timed check at a domino data pin:
#                                           kind setup/hold, edge rise/fall of CLK,
#                                           non_seq 1 for a non_seq_* check
#   ELKEEP_MPW_REPORT corner |line          every line of OpenSTA's min_pulse_width report
#                                           (every clock pin, high and low)
# then, over every corner, the design-rule checks (max slew, max capacitance, max fanout:
# one register bit feeds several gates): OpenSTA's violation count and worst slack
#   ELKEEP_DRV slew|capacitance|fanout count slack
# and ELKEEP_STA_DONE at the end. The runner compares the checks with the Liberty's and
# decides what each corner signs off (block.SIGNOFF: setup at typ and slow, hold at fast
# and at typ and slow); this script times setup and hold at every corner alike.
#
# Edges. The block launches every domino input on clk falling (T/2, elkeep_block.v), so
# each check belongs to one edge: setup at CLK rise -> T (the evaluation it feeds), setup
# at CLK fall -> 3T/2 (that evaluation's end), hold at CLK fall -> T/2 (the launching
# edge), hold at CLK rise -> 0 (the evaluation before). For every check we find the edge
# OpenSTA used. A sequential check on another edge is an error. A non_seq check (OpenSTA
# gives those no cycle accounting, see constraint.sdc) is moved to its edge, which is
# where a fixed OpenSTA puts it; so no non_seq hold is signed off early.
source [file join [file dirname [info script]] elkeep_cells.tcl]
set corners [elkeep_read_design]

set clk [get_clocks clk]
set period [get_property $clk period]
set half [expr {$period / 2.0}]
set launch $half
# OpenSTA reports seconds through the path-end methods.
proc ns { seconds } { return [expr {$seconds * 1e9}] }
# the period of the SDC, which the runner reports
puts [format "ELKEEP_PERIOD %.6f" $period]

# The edge (ns) a check belongs to, for data launched at $launch.
proc expected_edge { kind clock_edge } {
  global period launch
  if { $kind == "setup" } {
    # the first edge of that sense after the launch
    set edge [expr {$clock_edge == "rise" ? $period : $period / 2.0}]
    while { $edge <= $launch + 1e-6 } { set edge [expr {$edge + $period}] }
  } else {
    # the last edge of that sense at or before the launch
    set edge [expr {$clock_edge == "rise" ? 0.0 : $period / 2.0}]
    while { $edge > $launch + 1e-6 } { set edge [expr {$edge - $period}] }
    while { $edge + $period <= $launch + 1e-6 } { set edge [expr {$edge + $period}] }
  }
  return $edge
}

# The clock edge (ns) a check was timed against, from the required time less the clock
# latency and the check's margin; the clock uncertainty (no path-end method gives it)
# moves that time. A sequential check: its target edge's time in the waveform plus the
# whole periods nearest (right for any uncertainty under half a period). A non_seq check
# (timed without cycle accounting, elkeep_cells.tcl), whose edge need not fall at its
# target edge's time: that time rounded to the half period (right for an uncertainty
# under a quarter period).
proc applied_edge { path_end kind non_seq } {
  global period half
  set required [ns [$path_end data_required_time]]
  set latency [ns [$path_end target_clk_delay]]
  set margin [ns [$path_end margin]]
  if { $kind == "setup" } {
    set edge [expr {$required - $latency + $margin}]
  } else {
    set edge [expr {$required - $latency - $margin}]
  }
  if { $non_seq } {
    return [expr {round($edge / $half) * $half}]
  }
  set base [ns [[$path_end target_clk_edge] time]]
  return [expr {$base + round(($edge - $base) / $period) * $period}]
}

set data_pins [elkeep_data_pins]
if { [llength $data_pins] == 0 } {
  error "elkeep: no domino data pins in the block (ELKEEP_CELLS: $::env(ELKEEP_CELLS))"
}
foreach pin $data_pins {
  set is_data([get_full_name $pin]) 1
}

foreach corner $corners {
  # Every endpoint but the domino data pins.
  foreach {kind min_max} {setup max hold min} {
    foreach path_end [find_timing_paths -path_delay $min_max -corner $corner \
                        -group_path_count 1000000 -endpoint_path_count 1] {
      set pin [get_full_name [$path_end pin]]
      if { [info exists is_data($pin)] } {
        continue
      }
      puts [format "ELKEEP_END %s %s %s %.4f" $corner $kind $pin [ns [$path_end slack]]]
    }
  }

  # Every check at every domino data pin: both data edges, every check arc.
  foreach min_max {max min} {
    foreach path_end [find_timing_paths -to $data_pins -path_delay $min_max -corner $corner \
                        -group_path_count 1000000 -endpoint_path_count 1000] {
      set role [$path_end check_role]
      if { ![regexp {^(non-sequential )?(setup|hold)$} $role -> non_seq kind] } {
        error "elkeep: unexpected check role '$role' at [get_full_name [$path_end pin]]"
      }
      set non_seq [expr {$non_seq != ""}]
      set clock_edge [expr {[[$path_end target_clk_edge] transition] == "^" ? "rise" : "fall"}]
      set slack [ns [$path_end slack]]
      set edge [applied_edge $path_end $kind $non_seq]
      set expected [expected_edge $kind $clock_edge]
      if { abs($edge - $expected) > 1e-6 } {
        if { !$non_seq } {
          error "elkeep: $kind check at [get_full_name [$path_end pin]] (CLK $clock_edge) timed\
                 against $edge ns, expected $expected ns"
        }
        # later setup edge: more time; later hold edge: less
        set shift [expr {$expected - $edge}]
        set slack [expr {$kind == "setup" ? $slack + $shift : $slack - $shift}]
      }
      puts [format "ELKEEP_CHECK %s %s %s %s %d %.4f" $corner [get_full_name [$path_end pin]] \
              $kind $clock_edge $non_seq $slack]
    }
  }

  # Minimum pulse widths (every clock pin; the runner parses the report and counts ours).
  sta::redirect_string_begin
  report_check_types -min_pulse_width -corner $corner -max_count 1000000 -digits 4
  set text [sta::redirect_string_end]
  foreach line [split $text "\n"] {
    if { [string trim $line] != "" } {
      puts "ELKEEP_MPW_REPORT $corner |$line"
    }
  }
}
# Design rules from OpenSTA's counts, not its violators report, whose rows 26Q2 garbles
# at times (a row's end written twice, a fanout slack of -1 left blank). Each count is
# asked after its worst slack (the fanout count asked first crashes). The violators report
# once left out a pin whose load was just over its limit (26Q2: a clock buffer 1 fF over
# its max_capacitance); the runner counts a negative worst slack as one violation at least.
foreach kind {slew capacitance fanout} {
  set slack [sta::max_${kind}_check_slack]
  puts [format "ELKEEP_DRV %s %d %.6f" $kind [sta::max_${kind}_violation_count] $slack]
}
puts "ELKEEP_STA_DONE"
