# Elkeep example constraints for OpenROAD-flow-scripts, and the block's: flow/README.md
# states every value, tests/test_61_block_spec.py compares what the tools apply.
# Clock: 2.0 ns (500 MHz, the issue's characterization frequency), 50% duty cycle.
# Domino constraints (the checks themselves come from the cells' Liberty):
#  - evaluate phase = clk high (1.0 ns): CLK->Y rising_edge + capture flop setup must fit
#    before clk falls, where the y flops (on clk_n) sample;
#  - the gates' data inputs are launched on clk falling (flops on clk_n), so they change
#    only in precharge. The Liberty's checks on each data pin against CLK are timed at
#    the edges around that launch: setup at CLK rising (the next evaluation, T) and at
#    CLK falling (its end, 3T/2), hold at CLK falling (the launching edge, T/2) and at
#    CLK rising (the evaluation before, 0). OpenSTA places sequential checks
#    (setup_/hold_*) there itself; non_seq_* checks need help (end of this file);
#  - precharge phase = clk low (1.0 ns): CLK->Y falling_edge races the capture flop's
#    hold at the same edge: a hold check, repaired and signed off like any other.
current_design elkeep_block
# elkeep_data_pins, elkeep_nonseq_data_pins (our cells from ELKEEP_CELLS and the Liberty).
# The flow reads a copy of this file from its results folder: flow/ comes from the
# environment (config.mk exports ELKEEP_FLOW_DIR).
source [file join $::env(ELKEEP_FLOW_DIR) elkeep_cells.tcl]

set clk_period 2.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period -waveform [list 0 [expr $clk_period / 2]] [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# The block's registers all fire on clk falling (see elkeep_block.v), and so do its
# neighbours in a domino pipeline: inputs and outputs are timed from/to that edge.
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay  [expr $clk_period * $clk_io_pct] -clock clk -clock_fall $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk -clock_fall [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.005 [all_outputs]

# OpenSTA gives non_seq checks no cycle accounting: every one is timed against the clock
# edge of time 0 (fixed upstream in parallaxsw/OpenSTA PR #462). For data pins whose
# Liberty checks are non_seq_* (data launched on clk falling, T/2):
#  - -setup 2 moves the setups to T: right for non_seq_setup_rising, half a period
#    early (pessimistic) for non_seq_setup_falling;
#  - -hold 1 keeps the holds at 0: half a period early for non_seq_hold_falling.
# The sign-off (signoff_sta.tcl) finds the edge OpenSTA used for every check and moves
# it to the right one, so no non_seq hold is signed off early.
# Pins with sequential checks get no multicycle: OpenSTA's own edges are right there.
elkeep_nonseq_multicycle
