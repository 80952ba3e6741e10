# Clock: 2.0 ns (500 MHz, the issue's characterization frequency), 50% duty cycle.
# Domino constraints (the checks themselves come from the cells' Liberty):
#  - evaluate phase = clk high (1.0 ns): CLK->Y rising_edge + capture flop setup must fit
#    before clk falls, where the y flops (on clk_n) sample;
#  - a/b are launched on clk falling (flops on clk_n), so they change only in precharge:
#    non_seq_setup_rising (stable before clk rises) and non_seq_hold_falling (held past
#    clk falling) on the gate's A/B pins are both timed (OpenSTA needs help placing
#    their clock edges: see the end of this file);
#  - precharge phase = clk low (1.0 ns): CLK->Y falling_edge races the capture flop's
#    hold at the same edge: a hold check, repaired and signed off like any other.
current_design elkeep_block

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

# OpenSTA 3.1 gives non_seq checks no cycle accounting (required edge = time 0; fixed
# upstream in parallaxsw/OpenSTA PR #462). The a/b data launch on clk falling (T/2), so:
#  - non_seq_setup_rising belongs to the next rising edge (T): -setup 2 puts it there;
#  - non_seq_hold_falling belongs to the launching falling edge (T/2); -hold 1 keeps
#    OpenSTA's edge at 0 and the runner's sign-off adds the missing T/2
#    (src/elkeep/flow/block.py, signoff_sta.tcl), so hold is never signed off early.
set domino_data_pins [get_pins -of_objects [get_cells -filter "ref_name == ek_dand2_r4" *] -filter "direction == input && name != CLK"]
set_multicycle_path -setup 2 -to $domino_data_pins
set_multicycle_path -hold 1 -to $domino_data_pins
