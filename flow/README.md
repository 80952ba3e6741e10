# The routed block's constraints

The block (`python -m elkeep.flow.block run`, see `src/elkeep/flow/block.py`) is timed
against the values below, and only these. The block is the example a user copies: its
`config.mk`, `constraint.sdc` and `elkeep_block.v` are in `examples/orfs/`; this folder
holds the flow's hooks and the sign-off's Tcl, which the design's `config.mk` and SDC
read from here. `tests/test_61_block_spec.py` reads what the
tools apply and compares it with these tables value by value; any difference fails and
names the value. So a changed constraint is changed here as well, on purpose.

What is compared, and from where (`src/elkeep/flow/spec.py`):

- the SDC as OpenSTA holds it after reading `constraint.sdc` on the block's netlist, and
  after reading the flow's final SDC on the routed block (`report_constraints.tcl`: the
  clocks through OpenSTA's getters, the rest from the SDC OpenSTA writes back, every
  expression evaluated and every port named);
- the corners and files the flow resolves (OpenROAD-flow-scripts' own `make print-VAR`
  on `config.mk`), and what the sign-off reads and holds each corner to (`block.py`);
- the limits the Liberty files of every corner state (OpenSTA applies a pin's own limit,
  else its library's default, unless the SDC sets a lower one; it has no command that
  lists them, so they are read from those files).

Numbers are in ns and pF (the Liberty's units) and are compared exactly (to the 6 digits
OpenSTA writes).

## Constraints

| constraint | value | set by | why |
|---|---|---|---|
| clock | `clk` | `constraint.sdc` | one clock |
| clock source | `clk` | `constraint.sdc` | the block's clock port |
| clock period | `2.0 ns` | `constraint.sdc` | 500 MHz, the cells' characterization frequency |
| clock waveform | `0.0 1.0 ns` | `constraint.sdc` | rise at 0, fall at half the period: evaluate (clk high) and precharge (clk low) 1.0 ns each |
| clock uncertainty | `0.05 ns` | `constraint.sdc` | setup and hold |
| input delay | `0.4 ns after clk fall` | `constraint.sdc` | 20% of the period; the block's registers, and its neighbours in a domino pipeline, fire on clk falling |
| input delay ports | `every input but clk` | `constraint.sdc` | `d[*]`, `rst_n` |
| output delay | `0.4 ns before clk fall` | `constraint.sdc` | 20% of the period, to the same edge |
| output delay ports | `every output` | `constraint.sdc` | |
| driving cell | `sg13g2_buf_1 X` | `constraint.sdc` | a kit buffer of the smallest drive, input transition 0 |
| driving cell ports | `every input but clk` | `constraint.sdc` | the clock port is driven ideally |
| output load | `0.005 pF` | `constraint.sdc` | pin load on every output |
| output load ports | `every output` | `constraint.sdc` | |
| timing derate | `none` | nothing | neither the SDC nor the platform (it has no `derate.tcl`, which the flow would read) sets one: 1.0 early and late at every corner |
| max transition (SDC) | `none` | nothing | the Liberty's apply (below) |
| max capacitance (SDC) | `none` | nothing | the Liberty's apply |
| max fanout (SDC) | `none` | nothing | the Liberty's apply |
| multicycle paths | `none` | `constraint.sdc` | it sets them only for data pins with `non_seq_*` checks; our Liberty's checks are sequential |
| other SDC commands | `none` | | any other command in force fails the comparison |

The clock is ideal in the SDC; the sign-off (`signoff_sta.tcl`) propagates it through the
routed clock tree.

## Limits (from the Liberty, every corner)

| limit | value | from |
|---|---|---|
| max transition (Liberty) | `2.5074 ns` | every pin of the kit's cells and ours (`max_transition`, and `default_max_transition`: the last slew index of the kit's tables) |
| max capacitance (Liberty, our outputs) | `0.0234 pF` | our gates' Y: the rated load (the description's `max_load`) |
| max capacitance (Liberty, kit outputs) | `0.3 0.6 1.2 2.4 4.8 pF` | the kit's output pins, by drive |
| max fanout (Liberty, kit) | `8` | the kit library's `default_max_fanout` |
| max fanout (Liberty, our cells) | `none` | our library states none: a gate's Y drives one capture flop |

The routed block meets all three (`tests/test_60_block.py`: no max slew, capacitance or
fanout violation at any corner); a limit just under its worst slew, load or fanout fails.

## Corners

| corner | Liberty | RC in the flow | RC of the sign-off SPEF | signed off | reported only |
|---|---|---|---|---|---|
| typ | `sg13g2_stdcell_typ_1p20V_25C.lib elkeep_typ_1p20V_25C.lib` | `setRC.tcl` | `rcx_patterns.rules` | `setup hold` | `none` |
| slow | `sg13g2_stdcell_slow_1p08V_125C.lib elkeep_slow_1p08V_125C.lib` | `setRC.tcl` | `rcx_patterns.rules` | `setup hold` | `none` |
| fast | `sg13g2_stdcell_fast_1p32V_m40C.lib elkeep_fast_1p32V_m40C.lib` | `setRC.tcl` | `rcx_patterns.rules` | `hold` | `setup` |

Liberty: the kit's standard cells (the platform's `lib/`) and ours (`lib/`), read by the
flow (`config.mk`: `CORNERS`, `ADDITIONAL_<CORNER>_LIBS`) and by the sign-off alike.
Minimum pulse widths and the design-rule limits are signed off at every corner.

RC: the platform has one RC corner, so every Liberty corner pairs with the same RC. Until
routing the flow estimates parasitics from the platform's `setRC.tcl` (per-layer
`set_layer_rc`, no `-corner`: every corner alike); after routing it extracts one SPEF with
OpenRCX and the platform's `rcx_patterns.rules` (its one model, index 0), and the sign-off
reads that SPEF at every corner. A slow or fast corner is therefore a device corner at
nominal wiring.
