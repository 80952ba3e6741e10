# Elkeep example constraints for LibreLane (config.yaml reads this file).
# Clock: 2.0 ns (500 MHz), 50% duty cycle. The domino gates evaluate while clk = 1 and
# precharge while clk = 0; their registers fire on clk falling (elkeep_example.v), so
# inputs and outputs are timed from that edge. The checks on the gates' data pins come
# from their Liberty: its setup_/hold_* checks are sequential, and OpenSTA times each
# against its own CLK edge.
set clk_period 2.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock clk -clock_fall $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk -clock_fall [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.005 [all_outputs]

# A Liberty whose data-pin checks are non_seq_* needs the multicycle below (OpenSTA gives
# non_seq checks no cycle accounting) and a sign-off that moves each non_seq hold to its
# own edge, half a period on (elkeep.flow.block's does). Where the flow gives Elkeep's
# Tcl (ELKEEP_FLOW_DIR, as examples/orfs/config.mk exports it), the multicycle is set as in
# examples/orfs/constraint.sdc; with today's Liberty it finds no such pin and sets nothing.
if { [info exists ::env(ELKEEP_FLOW_DIR)] } {
  source [file join $::env(ELKEEP_FLOW_DIR) elkeep_cells.tcl]
  elkeep_nonseq_multicycle
}
