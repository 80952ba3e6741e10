# Elkeep

Layout kit for domino datapaths on the IHP SG13G2 130 nm open PDK: our own PCells
(straight-gate MOS stacks of `sg13_lv_nmos` / `sg13_lv_pmos`, precharge and keeper
devices, a high-skew output inverter), cells drawn from them with `klayout.db`, and
every view a block needs: GDS, LEF, Liberty (the kit's three corners: typ 1.20 V 25 C,
slow 1.08 V 125 C, fast 1.32 V -40 C), Verilog with delays from the Liberty,
hand-written SPICE schematics and short reports.

## Two commands

On a fresh machine with the kit under `$PDK_ROOT` (default `/opt/pdk`) and the tools on PATH
(KLayout, Magic, ngspice, OpenROAD-flow-scripts at `$FLOW_HOME`, OpenSTA, Icarus):

    make          # set-up, then every cell's GDS (build/gds/<cell>.gds), extraction
                  # (build/pex/<cell>.pex.spice), LEF, the Liberty of every corner,
                  # Verilog, reports and the block's Verilog
    make test     # set-up, then all tests, stage by stage (what .ci/run calls)

Every step is a file target with its real prerequisites: `build/rules.mk`, which
`python -m elkeep.makerules` writes from the cell descriptions, `tech.CORNERS` and the
import statements of each module, gives the cells, the Liberty files and the sources each
file is made from. A second `make` does nothing (`make -q` exits 0). A change to one cell's
module (`src/elkeep/cells/dand2.py`) rebuilds that cell's GDS, extraction and report, and
rewrites the files that hold every cell (LEF, Verilog, `reports/keeper.md`, the block's
Verilog) and checks the Liberty; a change to a module every cell imports (`domino.py`,
`pcells/`, `tech.py`) rebuilds every cell. The Liberty step
(`python -m elkeep.characterization.liberty_update`) keeps each cell whose recorded
provenance (canonical netlist, every deck, the table code, kit, simulator) and area equal what was
just built, and characterizes only the others, resuming jobs already run, into the file;
the reports record no provenance and are simulated again whenever an input changes. Long
steps print progress: `== gds|pex|report <cell> (i/n)`, the characterizer's
`<cell> <corner>: done/total jobs`, the report's `<cell> <corner>: done/total runs` and
the keeper's search and curve widths done of the total. On a fresh clone of commit
7c76a49 `make` took 3.5 minutes on one shared core (9.5 under heavy load): the reports'
simulations, nothing characterized; it leaves `git status` clean.

Set-up makes `build/venv` on `$PYTHON_EXE` (which carries klayout) and installs pytest.
Magic's extraction of a cell is kept in `build/pex_cache` (or `$ELKEEP_PEX_CACHE`), keyed
by what goes into Magic (the layout with the GDS dates zeroed, the cell, its schematic,
the script, every file of the kit's Magic folder and Magic's version): the same inputs are
extracted once, a changed one again.
`make gds` builds only the GDS. Everything generated goes under `build/`; GDS and
extraction output are never committed. `bash .ci/run` prints `UNMET.md`, runs `make test`
and prints the time of each stage, the seconds of each cell and corner, the fixed cost and
the projection of the first release ("CI and what it costs" below).

## CI and what it costs

`make test` runs two stages, each one pytest session writing `build/test-results/<stage>.xml`:

1. `cells`, the central cells: levels 0 and 3 to 5 first (`tests/test_0*`, `test_3*` to
   `test_5*`: extraction, keeper, reports, Liberty, views, function, rebuild), then the
   sign-off levels 1 and 2 (`tests/test_1*`, `test_2*`: PCells, fuzzes, GUI, DRC, LVS,
   the sign-off commands);
2. `block`, the routed block and the examples (`tests/test_6*`).

**One DRC and one LVS run per stage.** Every layout the cells stage checks in the kit's
DRC is an item of one layout and one run (`elkeep.signoff.batch`): each cell alone, the
abutment array, each cell's spacing damage, the precharge at its limit, the PCells in
their frames, every drawn PCell fuzz case alone and framed with the fuzz's two sentinels,
and every drawn sizing. Items lie twice `LU.a`/`LU.b` (40 um) apart, farther than any rule
on the layers they draw reaches, and each marker of the kit's report is charged to the
item whose place holds it; a marker in no item's place leaves the run without a verdict.
Every layout-netlist pair the stage checks in the kit's LVS is a circuit of its own in one
library layout and one library netlist, run once hierarchically (`--run_mode=deep`): each
cell against its hand schematic, each layout damage, the pin names swapped, the `.SUBCKT`
ports swapped and each device role's W and L one grid step over and under, each labelled
PCell device and its swapped netlist, and every drawn sizing against its resized
schematic. Each item's verdict is its own circuit pair of the cross-reference and its
`.SUBCKT` port order. Both runs start as soon as pytest has collected the stage's tests
(`tests/conftest.py`) and run beside levels 0 and 3 to 5; the sign-off files read their
verdicts last. `tests/test_29_signoff_batch.py` holds the two runs against the checks the
tests made one kit run each before (`tests/cases/unbatched_signoff_checks.json`, written
from the tests of commit 60c9c7c: 346 DRC and 100 LVS checks) and against the items the
tests ask for now, and plants its cases: in each run the damaged items fail while every
clean neighbour passes, an item missing from a run, a marker in no item's place, a report
entry with no place (a string, a number, no value; a text is placed at its point and
fails the item there alone), markers charged and set aside that do not add up to the
report's, a circuit pair missing from the cross-reference, an `.lvsdb` without its
cross-reference section or with one the reader does not parse each leave no verdict; the
`.lvsdb` written again in KLayout's long form gives every item the same verdict. The kit's own run of one cell (what `make drc|lvs CELL=` runs)
stays where the product's command is under test: `tests/test_23_signoff_cli.py`, and one
LVS run of the first cell whose output `tests/test_21_lvs.py` reads again damaged.

The block stage routes one design once (`tests/block_stage.py`): `examples/orfs/`, the
routed block a user copies, read by the block's tests and the ORFS example's. Its sign-off
is one run of the kit's DRC over the routed block and `tests/test_60_block.py`'s two
Metal1 strips beside it (one a grid step under `M1.a`, caught; one at `M1.a`, passing), and
one hierarchical run of the kit's LVS over six cases: the block against its CDL, a data
pin's net swapped with the clock's on one instance of each cell, the first cell's
damaged and equivalent schematic, and the block's CDL with the first two ports of its
`.SUBCKT` line swapped, the body unchanged (each case a copy of the block's top cell under
its own name over the shared library cells; a library cell a case changes is a renamed
copy in both the layout and the netlist). Each case's verdict is its own circuits of the
cross-reference and its `.SUBCKT` port order against the block's Verilog module
(`examples/orfs/elkeep_block.v`) bit by bit, then `VDD VSS`: the kit pairs pins by name
only, and a user who instantiates the block as a macro binds them by position. `write_cdl`
writes the module's ports sorted by name (`clk d[0] d[10] .. d[14] d[1] ..`), then
`VDD VSS`; the block's CDL (`block.write_block_cdl`) puts them in that order. `make block`
(`elkeep.flow.block.run`) signs off the block alone through the same functions
(`block.route`, `block.start_signoff`).
`tests/cases/unbatched_block_checks.json` lists the kit runs the block stage made before
and the items that stand for each. LibreLane's own DRC and LVS (Magic, KLayout, Netgen)
stay LibreLane's steps.

**Work done once.** A cell is extracted once per CI for the same inputs (the extraction
cache above, shared by both stages and `tests/test_54_rebuild.py`'s copy of the tree). A
transient ends once its last figure is read: the report bench's delay runs and
`tests/test_32_report.py`'s independent runs stop (ngspice `stop when`) once the output is
past its last threshold, the Liberty re-check's check and pulse runs end at their judging
time and its pass/fail runs once Y crosses the level that decides them, and
`tests/test_42_max_capacitance.py`'s runs ten steps after their last measurement. Each
keeps the maximum time step it had, so the steps up to there are the same and so is every
figure: the committed reports regenerate byte for byte. The characterizer's own decks are
unchanged (the committed Liberty's provenance). A cell's runs go through one pool of
`NPROC` processes when its first test needs them: `tests/test_41_liberty_regen.py` (its
reproduced jobs, the re-check at every corner, the damaged copies' and the searches'
runs, so a test of that cell reads them back; its seconds are the cell's, not a corner's),
`tests/test_52_functional.py` (the clean checks, the damaged netlists), and the keeper
measurement (`tests/test_31_keeper.py`, read again by `reports/keeper.md`'s
regeneration). The OR8's four damaged netlists in one ngspice deck took about as long on one
core as the four runs one after another (the steps are the same and each costs more in a
larger circuit), so one deck would only give up running two at a time: they stay
separate runs.

**Seconds per cell and the projection.** After `make test`, `.ci/run` runs
`python -m elkeep.characterization.charbench project`: it gives each test's JUnit seconds
to the cells and corners its id names, each sign-off run's seconds to the owners of its
items by their count, and what no cell is charged with to the fixed cost (the stages'
seconds less the cells', with the set-up outside the stages). It prints the seconds of
each cell, of each cell and corner and of each kind of check (sign-off: layout, LVS,
extraction, LEF and the other views, the batches' share; function: `tests/test_52`;
reports: `tests/test_31`, `32`, `33`; Liberty: `tests/test_34`, `40` to `43`, `51`), and
projects the first release: its two domino gates as measured, and the parts not built yet
on these assumptions, each from the mean domino gate:

| part | projected as | target on 2 cores |
|---|---|---|
| fixed cost (PCells, fuzzes, GUI, sign-off batches' share of no cell, block, examples, set-up) | measured | 15 min |
| a domino gate, three corners, every check | measured | 120 s |
| a flop | sign-off + function + reports + Liberty x 61/47 (the kit's `sg13g2_dfrbp_1` has 61 tables, our domino gates 47 on average) | 180 s |
| a one-bit slice | sign-off + function + reports (its timing is its cells') | 120 s |
| an 8-bit column | sign-off + 8 x function (eight bits in one netlist) + reports + Liberty (its timing model, one arc of each kind re-simulated) | 240 s |
| the first release: 2 domino gates, 4 flops, 2 slices, 2 columns and the fixed cost | the sum | 45 min |

Corner-parametrized seconds scale by three over the corners measured. A fixture's seconds
land in the first test that uses it, and the sign-off runs overlap the tests beside them,
so the split between cells can be off; the parts add up to the stages. A target missed is
printed as `MISS` and is a row of `UNMET.md`; the command fails only when it cannot run.

**Measured.** `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of
commit 60c9c7c, before this CI's batches (the machine's other cores busy): cells stage
1807 s, block stage 563 s, set-up 29 s, 40.0 min in all. The same command on a clean clone
of commit 97ef2f5: cells 828 s, block 287 s, set-up 26 s, 19.0 min. By test file, cells
stage, before -> after (JUnit s): Liberty regeneration and re-check (`test_41`) 708 -> 440,
LVS (`test_21`) 197 -> 4, functional 158 -> 87, reports 151 -> 115, PCell fuzz 148 -> 0
(its DRC in the batch), DRC 95 -> 0, PCells 76 -> 1, sizing fuzz 75 -> 0, rebuild
60 -> 8, keeper 21 -> 70 (it now runs the keeper measurement that the rebuild test ran),
the sign-off commands 55 -> 50; the DRC batch ran 306 s and the LVS batch 17 s beside the
other tests. Its `charbench project`: fixed cost 392 s (target 15 min: met);
`ek_dand2_r4_1` 193 s and `ek_dor8_r4_1` 556 s (target 120 s each: missed); a flop 443 s,
a slice 146 s, a column 680 s (missed); the first release 76.1 min (target 45 min:
missed). The same command on a clean clone of commit 7630f5d, with the characterizer's
states from the gate's structure (issue 31; a run on the other six cores shared the machine
for its first 6 to 7 minutes): 905 tests green, cells 694 s, block 184 s, set-up 19 s, 15.0 min; the
Liberty regeneration and re-check (`test_41`) 262 s (from 440: the OR8's capacitance job
loops 46 states, not 256), reports 97 s, sequential check 69 s, functional 59 s, keeper 55
s, the rule's test against every state (`test_44`) 20 s. Its `charbench project`: fixed
cost 397 s (met); `ek_dand2_r4_1` 134 s and `ek_dor8_r4_1` 366 s (Liberty 202, reports 111,
function 43, sign-off 10; missed, as is issue 31's 250 s for the OR8); a flop 290 s, a
column 456 s (missed), a slice 114 s (met here; 121 s, missed, in the same command's run
of commit 3c76c96, 15.0 min); the first release 53.3 min (53.6 min in that run: the 45 min
target missed, the 60 min budget met). The rows of `UNMET.md` hold each one missed.

## Library grid (fixed numbers, `src/elkeep/tech.py`)

| what | value |
|---|---|
| cell height (also the bit pitch of datapath slices) | 3.78 um |
| width | a multiple of the 0.48 um `CoreSite` |
| VDD / VSS | Metal1, 0.44 um wide, centred on the top / bottom edge |
| outline | prBoundary 189/4 |
| NWell | from y = 1.75 um, 0.24 um past the left and right edges |
| ties | p+ under VSS and n+ under VDD along the whole width, one contact per site |

Rule values are read from the kit's `sg13g2_tech_mod.json` by DRM name
(`tech.rule("Act.a")`); none is retyped.

## Cells

| cell | function | sites | notes |
|---|---|---|---|
| `ek_dand2_r4_1` | footed domino AND2, `Y = CLK & A & B` | 12 | A topmost (at the dynamic node), B below, 4 CLK foot fingers; inverter P:N = 4:1; keeper gated by Y |
| `ek_dor8_r4_1` | footed domino OR8, `Y = CLK & (A\|B\|...\|H)` | 30 | all eight inputs topmost over one CLK foot (8 fingers); precharge in two fingers; inverter P:N = 4:1; keeper gated by Y |
| `ek_dfrbp_1` | D flop, rising edge, active-low asynchronous reset: `CLK D RESET_B Q Q_N` | 27 | 32 transistors; transmission-gate master and slave with clocked keepers; `Q_N = !s`, `Q = !Q_N`; Metal2 inside (see "Flops and column plans"); no Liberty yet |

`Y = 0` while `CLK = 0` (precharge); names are function, P:N ratio and drive. Sizes,
speed against the kit's static gates and the figures not yet met: `reports/<cell>.md`,
`reports/keeper.md`, `UNMET.md`.

### Releases

What the first release and the next hold, by cell function and by check. A part is built
when the code holds it (`tests/test_01_release.py` decides each row from the cell
descriptions, the damage list, the Liberty and the block's Verilog); every part not yet
built is a row of `UNMET.md`, and the test fails when a built part keeps its row there, an
unbuilt part has none, or this table and `UNMET.md` disagree. No release is cut while a
row of `UNMET.md` remains.

| part | release | kind | state |
|---|---|---|---|
| domino AND2, 4:1 inverter | first | cell | built |
| domino OR8, 4:1 inverter | first | cell | built |
| D flop with async reset | first | cell | built |
| D flop with async set and reset | first | cell | not built |
| D flop with enable | first | cell | not built |
| scan flop with async reset | first | cell | not built |
| one-bit slice: AND2 and the scan flop | first | cell | not built |
| one-bit slice: OR8 and the scan flop | first | cell | not built |
| 8-bit column of AND2 slices | first | cell | not built |
| 8-bit column of OR8 slices | first | cell | not built |
| routed block with every cell of the library | first | check | not built |
| flops' sequential Liberty arcs at every corner | first | check | not built |
| damage: the scan flop's D and SI swapped | first | check | not built |
| domino gates with an 8:1 inverter | next | cell | not built |
| domino OR wider than 8 inputs | next | cell | not built |
| 16-bit columns | next | cell | not built |

### Flops and column plans

A flop is one `Flop` (`src/elkeep/cells/description.py`) in its module's `FLOPS`
(`src/elkeep/cells/dfrbp.py`): clock and its edge, inputs, outputs (each `IQ` or `IQN`),
next state, clear and preset (Liberty expressions), the storage nodes and keeper gates
the damage tests break, the kit flops it is set beside, its area bound and its column
plan. `elkeep.cells.flops()` lists them (`descriptions()` holds the domino cells).

A column plan (`src/elkeep/cells/columns.py`) writes the cell as its PMOS and NMOS rows
left to right, `net [gate] net ... || ...` with widths (`[CLK:0.64]`), the poly jogs that
join a split column's P stub to its neighbour's N stub, the regions drawn wide, and the
router's fixed seed. Before drawing, the plan's devices are compared with the hand
schematic (KLayout's netlist comparer, W and L included); then every net is routed on a
grid of the band between the rows (`src/elkeep/cells/route.py`: Metal1, the gates' own
poly, poly links in wide regions, and Metal2 at ten times Metal1's cost, negotiated
round by round from a fixed seed), and drawn with every coordinate from the kit's rules
by name; each pin is a Via1 landing centred on a Metal2 track (x = k * 0.48 um). A plan
that cannot be routed is refused naming the net and the rules it could not keep.

`ek_dfrbp_1` is 27 sites, 48.99 um2, 32 transistors (sg13g2_dfrbp_1: 29 sites, 52.62 um2,
34 transistors; the aim of 0.9x, 47.36 um2, is not met: `UNMET.md`). Its router uses
Metal2 inside the cell: 5 shapes, 5.07 um2, with 13 Via1; the LEF carries them as OBS. No
plan in Metal1 and poly alone was found for it (`UNMET.md`). Figures: `reports/ek_dfrbp_1.md`
(`make reports` at commit 3ca06da). Its Verilog model has no delays yet and no Liberty
exists for it: no block instantiates it.

A flop's function is checked by `python -m elkeep.characterization.sequential --cell NAME
--netlist N --verilog V --run-dir D`: ngspice on the hand schematic or the extracted
netlist, at typ, slow and fast, against its Verilog model in Icarus, on one fixed event
sequence built from the description (8 ns cycles; inputs change a quarter period from
every clock edge): captures of 0 and 1, the data changing in each clock phase without an
edge (the output must not follow), and each asynchronous action asserted and released in
both phases, once released while the clock is active with the data at the other value
(the value must hold until the next edge). Every output (load 0.0234 pF, input slew
0.0966 ns) is sampled late in each half and 1 ns after each change; a level is 1 above
90% of VDD and 0 under 10%, anything between fails, and each must equal the model's. A
sample not measured, a tool missing or an output line not parsed is an error.
`tests/test_56_sequential.py` runs it on both netlists, with planted faults (data and
reset pins swapped, the master or slave storage node cut, the clock phases swapped on the
transmission gates, a model without its clear) that must fail.

### One description per cell

A cell is one `Domino` (`src/elkeep/cells/description.py`) in its module's `CELLS`
(`src/elkeep/cells/dand2.py`, `dor8.py`): pins and directions, logic function, clock pin,
topmost data pins, device sizes, floor plan and its drawing class, the kit cells it is
measured against, its speed targets, area bound and Liberty footprint. Layout, LVS,
extraction, the keeper rule, the functional check, Liberty, Verilog, LEF, the reports,
the damage tests and the block read it; no shared code names a cell. A new drive of a
gate is a description (new sizes) plus its hand schematic `schematics/<name>.cdl`.

### Layout

Both gates share their upper half (`DominoLayout` in `src/elkeep/cells/domino.py`): the
inverter's NMOS at the left edge, the PMOS row `VDD [inv] Y [inv] VDD [keeper] DYN
[precharge] VDD` over it; Metal1 level T2 carries the dynamic node to the inverter and the
precharge and keeper drain, G3 carries Y (left) and the clock (right). The AND2 folds its
stack around one dynamic node (`n2 [CLK] VSS [CLK] n2 [B] n1 [A] DYN [A] n1 [B] n2 [CLK]
VSS [CLK] n2`), joining A's and B's fingers in nested poly bridges; the OR8 runs its inputs
(`X [A] DYN [A] X [B] ...`) and its foot in one strip, DYN and X on the row's two contact
levels, and adds a second precharge finger (`... [precharge] VDD [precharge] DYN`, its DYN
joined along the fingers' bottom): after an all-one evaluation it recharges X as well as
DYN within a 500 MHz precharge at slow. Metal1 and poly only; every pin holds a Via1.

A gate drawn with other sizes (`dataclasses.replace(description, sizes=...)`) is checked
before anything is drawn; sizes the floor plan cannot draw clean raise a `SizingError`
that names the one `DominoSizes` field and the kit rule it breaks, with both values
(`ek_dand2_r4_1: foot_width = 3.86: its 0.965 um fingers set the NMOS row, whose top then
reaches NW.d (0.31 um) of the NWell ...`). The limits: every width and finger on the grid
and at least `Act.a`; the NMOS row (its widest finger) from 0.69 um (`M1.b`: two Metal1
lines along its contacts) to 0.96 um (`NW.d` under the NWell), the fingers the network
contacts beside (the AND2's foot, the OR8's inputs and foot) as wide as the row; the
inverter's NMOS `Cnt.e` under its gate contact; the widest PMOS finger up to 1.875 um less
the row (`Cnt.e` over the band's contacts); two precharge fingers at least 0.69 um each
(`M1.b`), and on the AND2 at most 0.82 um over a 0.96 um row (`Gat.b` to B's bridge);
finger counts the floor plan draws (a floor-plan limit, no kit rule).
`elkeep.cells.schematic.resized` gives the hand schematic with the same sizes, and
`tests/test_22_sizing_fuzz.py` draws the fixed corners of `tests/cases/domino_sizings.json`
(one grid step inside and outside each limit) and seeded random sizings: every accepted
one is DRC-clean and matches its resized schematic in LVS.

## Using a domino cell: the input discipline

A domino gate precharges while `CLK = 0` (`Y = 0`) and evaluates while `CLK = 1`: during
the evaluation its data inputs may rise but must not fall. The Liberty constrains every
data pin against CLK with four checks, tables by pin slew and clock slew. They are
sequential checks (`setup_*` / `hold_*`), not `non_seq_*`: OpenSTA times a sequential
check against the right CLK edge (setup: the next edge after the launch; hold: the edge
at or before it), while it gives a non-sequential one no cycle accounting.

| check | what it asks | what goes wrong otherwise |
|---|---|---|
| `setup_rising` | an input falls (to 0) before CLK rises | the stack discharges DYN: Y rises wrongly |
| `hold_rising` | an input at 1 stays until Y has reached 90 % VDD (at Y's rated load) | Y stops short of full swing |
| `setup_falling` | an input rising during the evaluation (a cascaded domino input) does so early enough for Y to reach 90 % VDD before CLK falls (at Y's rated load) | a runt pulse on Y |
| `hold_falling` | an input rising after CLK falls does so late enough to leave Y under 10 % VDD | a glitch on Y |

Between them no time of a data edge is left unconstrained: a fall is forbidden from
`-setup_rising` to `+hold_rising` around the CLK rise, a rise from `-setup_falling` to
`+hold_falling` around the CLK fall. Y's rated load (the description's `max_load`, the
Liberty's `max_capacitance`) is meant as the largest kit load index at which the cell
evaluates to and precharges from full swing within a 500 MHz half period at the slow
corner. `tests/test_42_max_capacitance.py` simulates that on the extracted cell, with the
data at the evaluation state and with every input at 1 (the slowest precharge): the
AND2's 23.4 fF is the largest index that passes; the OR8's is not (39 fF passes too, 0.086
VDD left at the next rise with every input at 1 and a 0.3294 ns clock slew, as printed by
`NPROC=1 taskset -c 0 build/venv/bin/python -m pytest -q -s tests/test_42_max_capacitance.py`
at commit c022b8c), a row of `UNMET.md`.

CLK carries `min_pulse_width`: high long enough for the evaluation to reach full swing,
low long enough for the precharge. Every domino cell is `dont_use` with its own
`cell_footprint`: synthesis never maps static logic onto it; instantiate it. A flop
that captures Y samples before CLK falls (the end of the evaluation) and holds past the
precharge delay (`falling_edge` arc). `flow/` shows the constraints in a routed block.

Every table of the Liberty is the largest, point by point, over the states of the other
pins in which its arc or check occurs that the characterizer simulates, each state on its
own. The states come from the gate's structure: a description names its groups of
interchangeable data pins (the OR8's eight parallel inputs, the AND2's two series ones),
and for each group the characterizer simulates each count of inputs at 1 at the group's
first and at its last positions, each input alone, and four more states drawn with a fixed
seed; a pin in no group takes both levels, and a gate with no group keeps every state.
The sets: the evaluation (`rising_edge`) over those states with f = 1; the precharge
(`falling_edge`) over each of them with its inputs held through the precharge, and with
its inputs at 1 falling with CLK's falling edge; a data pin's arc and its four checks over
the states of the other inputs under which Y follows it; the high pulse width over the
f = 1 states; pin capacitance over the states of the other inputs, leakage over the states
of every input (`cell_leakage_power` is the mean over every state, each state not
simulated taking the mean of the simulated states with its counts: the figure OpenSTA uses
for the states no `when` names).

Why the rule holds: f depends on a group only through its count of 1s (the description is
refused otherwise), and the pins of a group drive the same device in the same place of the
pull-down network, so the count decides a table and the position moves it only through the
wiring of each input's own device. That wiring matters most with one input on (its device
alone conducts: every input alone is simulated), and the group's two ends bound where the
others sit. It is proven on the OR8: every table at every corner, its capacitances, the
leakage of each simulated state and `cell_leakage_power` lie within one printed digit or
0.1% of the run over every state of the same netlist (kept in
`tests/cases/exhaustive_states/`; `tests/test_44_reduced_states.py`, which also shows that
the set without the state named largest fails). In that run the OR8's evaluation is largest
with one input (A, B or H) or all eight, its precharge delay (`cell_fall`) with all eight held: the count
decides, the position barely.

The low pulse width is judged after an evaluation at each count of inputs at 1 (the
group's first positions), its 1s either falling with CLK's falling edge or held through the
pulse and reaching 0 as CLK's rising edge begins (a 0 that arrives with setup 0 at the
edge's start), into each f = 0 state: the pulse passes when Y is under 10 % VDD 1 ns plus
25 ns/pF of Y's rated load after CLK's rising edge ends (1.585 ns at 23.4 fF). Held is the
slow case: the inputs still on through the precharge fall at its end, coupling the
dynamic node down as the precharge device turns off. The slowest precharge is the one with
inputs still high: an input that stays on connects the stack's inner nodes to the dynamic
node, which the precharge then charges as well, so the OR8's precharge is slowest with all
eight inputs at 1 while its evaluation is slowest with one. Each timing and
`internal_power` group's comment names, for every point of each table, the state at its
largest and at its smallest value (one character per data pin: `0`/`1` held, `f` a 1
falling with CLK, `x` the arc's own pin; a low pulse's state is the evaluation before it,
`>`, the state after).

The routed block (`python -m elkeep.flow.block run`) is repaired by the flow and timed
at all three corners, and signs off (`SIGNOFF` in `src/elkeep/flow/block.py`) setup at
typ and slow and hold at fast, where the flops and a gate's precharge are quickest and
so race their capture flops and the gates' hold checks hardest (the block's tightest
hold is at fast); hold stays signed off at typ and slow as well, and setup at fast is
reported only. The Liberty, its independent re-check and the functional check on the
extracted netlist cover all three corners; the keeper rule and the cell reports stay at
typ and slow.

## Using the cells in a block

Copy `examples/orfs/` (OpenROAD-flow-scripts) or `examples/librelane/` (LibreLane
3.0.12). `examples/orfs/` is the routed block itself (`elkeep_block.v`, every domino cell
eight times between kit flops, written by `python -m elkeep.flow.block verilog`; its
`constraint.sdc` holds the values `flow/README.md` states); `examples/librelane/` is three
domino gates between kit flops (`elkeep_example.v` and its `constraint.sdc`). Build the
views first (`make`: `build/gds/`; `lef/`, `lib/`, `verilog/`, `spice/` are committed).
CI runs the ORFS design once (`tests/block_stage.py`: the block's tests, `tests/test_60`
and `test_61`, and the example's, `tests/test_62_examples.py`, read that one run) and the
LibreLane example once, each with its flow's sign-off.

| view | file | OpenROAD-flow-scripts | LibreLane |
|---|---|---|---|
| abstracts | `lef/elkeep.lef` | `ADDITIONAL_LEFS` | `EXTRA_LEFS` |
| layouts | `build/gds/<cell>.gds` | `ADDITIONAL_GDS` | `EXTRA_GDS` |
| timing | `lib/elkeep_<corner>.lib` | `ADDITIONAL_TYP_LIBS`, `_SLOW_LIBS`, `_FAST_LIBS`, `CORNERS = typ slow fast` (`ADDITIONAL_LIBS` alone is never read) | `LIB`: the kit's corner map again, ours added per corner (`EXTRA_LIBS` reads one file at every corner) |
| models | `verilog/elkeep.v` | - | `EXTRA_VERILOG_MODELS`, for the linter; its `/// sta-blackbox` line keeps STA on the Liberty |
| LVS netlists | `schematics/<cell>.cdl` | `write_cdl -masters` with the kit's CDL, the kit's `run_lvs.py` (`python -m elkeep.flow.block run`) | `EXTRA_SPICE_MODELS: spice/elkeep.spice` (the schematics with `X` device lines, as Magic extracts them; `make schematic-spice`) and `MAGIC_EXT_USE_GDS: true`, so Netgen compares our cells' transistors, not black boxes |

The LEF gives every signal pin the kit LEF's antenna data, counted as the kit counts it
(the same count on the kit's GDS gives the kit LEF's figures): `ANTENNAGATEAREA`, the gate
poly over Activ on the pin's net, `ANTENNADIFFAREA`, the diffusion on it. Pin shapes are
overlapping maximal rectangles, none narrower than `M1.a`; OBS is the rest of the GDS's
Metal1 and all its Via1 and Metal2 (`check_lef` compares both with the GDS). It holds the
flops' macros too (`elkeep.cells.flops()`: their router's Metal2 and Via1 in OBS, each
signal pin holding a Via1 on a Metal2 track of the kit tech LEF); the flops have no
Liberty yet, so no block instantiates them. It defines no site: `CoreSite`
is the kit's, so read the kit's `sg13g2_stdcell.lef` first (every flow does; a second
definition makes OpenROAD say `Duplicate site CoreSite`).

**Don't use, don't touch.** Instantiate the domino cells: they are `dont_use` in their
Liberty with footprints of their own, and the examples exclude them by name as well
(`DONT_USE_CELLS = $(ELKEEP_CELLS)`; LibreLane `EXTRA_EXCLUDED_CELLS: ["ek_*"]`). In
OpenROAD-flow-scripts, `flow/dont_touch.tcl` (`PRE_FLOORPLAN_TCL`) ties our instances'
VDD/VSS (`global_connect` skips dont_touch instances) and makes them and their input nets
`dont_touch`: the resizer would otherwise buffer a register bit by rewiring a gate's pin.
`flow/cts_clock_pins.tcl` (`PRE_CTS_TCL`) lifts the flag for `clock_tree_synthesis` alone,
which must reconnect the CLK pins, and sets it again before any repair. The hooks and the
SDC find our cells through `ELKEEP_CELLS`, which the example's `config.mk` reads from the
LEF's macros. Its `CTS_ARGS` adds `-dont_use_dummy_load`: a dummy load's output floats,
and the kit's LVS then finds that pin in the schematic only.

**Clocking.** The gates evaluate while `clk = 1`; the flops that feed them and capture Y
fire on the falling edge (kit flops on `clk_n`), and inputs and outputs are timed from
that edge. The Liberty's data-pin checks are sequential (`setup_*`, `hold_*`): OpenSTA
times each at its own CLK edge and no multicycle is needed. A Liberty with `non_seq_*`
checks instead needs two fixes, because OpenSTA times a non_seq check against the clock
edge at time 0 with no cycle accounting. `elkeep_nonseq_multicycle` (`flow/elkeep_cells.tcl`,
called by both SDCs where the flow gives Elkeep's Tcl) sets `-setup 2`, moving the
setups to the next rise T (half a period pessimistic for `setup_falling`), and `-hold 1`,
keeping the holds at 0. The hold at the launching fall belongs at T/2, so at 0 it would
pass half a period early: the block's sign-off (`flow/signoff_sta.tcl`) finds the edge
OpenSTA used for every check and moves it to its own, T/2 for that hold. LibreLane has
neither fix, so there use a Liberty with sequential checks (the test checks that ours is).

**Fill and corners.** Fill cells only (`FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2`;
LibreLane also `DECAP_CELLS: []`): the kit's decap cells next to ours break `M1.b`. Both
flows repair and time typ (1.20 V, 25 C), slow (1.08 V, 125 C) and fast (1.32 V, -40 C);
the ORFS runner signs off setup at typ and slow and hold at all three, LibreLane checks
setup and hold at all three. The platform's power grid wants a core of about 55 um or
more and about 18 um around it (a figure the README has carried since commit 7c76a49;
the runs that found it are not recorded, and it is not re-measured).

**Running.** `python -m elkeep.flow.block run` (`make block`: the flow, then OpenSTA at every
corner, the kit's DRC and LVS) and `python -m elkeep.flow.librelane` (LibreLane's Classic
flow with its Magic and KLayout DRC and Netgen LVS, from `build/librelane/venv`, which
`make setup` installs) run the examples from a folder laid out like a checkout under
`build/flow/`. By hand: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk` in a
copy of `examples/orfs/` (set `ELKEEP_ROOT` to the checkout), and
`librelane --manual-pdk --pdk-root $PDK_ROOT --pdk ihp-sg13g2 config.yaml` in
`examples/librelane/`. LibreLane's config skips Magic's stream-out and block LEF, which
check nothing a block needs. The seconds of both in CI: "CI and what it costs" above.

## Characterization speed (`make bench`)

`make bench` (`python -m elkeep.characterization.charbench`) is a benchmark, not a test. On
every described cell at every corner it runs the characterizer's own jobs of one state
each, one ngspice at a time on one core: the CLK->Y 7x7 tables in the description's
evaluation state held (one transient a point gives cell_rise and cell_fall, their
transitions and energies: two delay tables), a seeded data pin's 7x7 tables and one seeded
4x4 check table in the pin's first sensitizing state (the characterizer runs every state
and writes the largest; the bench compares per state with the reference). Against the
committed Liberty (printed, not judged) it compares only the points whose state comment
names the bench's state as the largest, and counts the others. It runs the same jobs again at a fixed time step
10x finer than the characterizer's former `tmax = min(slew/50, 2 ps)` (kept in
`build/bench/reference` and reused: the first run takes two to three hours on two cores) and
prints seconds per 7x7 delay table per core, seconds per 4x4 constraint table per core,
the largest differences from that reference (table, point, relative and absolute) and
PASS or MISS against the target: at most 5 s per 7x7 delay table per core, every delay and
transition within 1% or 0.5 ps of the reference (whichever is larger), every constraint
within the same plus one bisection bracket (1 ps). After `make test` it also prints the CI
projection (`python -m elkeep.characterization.charbench project [build/test-results/*.xml]`;
"CI and what it costs" above). A target missed prints a MISS (a row of `UNMET.md`) and
exits 0; it fails (exit 2, the cause named) when the projection cannot run: a stage's
JUnit file missing, empty or garbled, a file of no stage, a time missing or negative, a
sign-off batch's record that does not parse.

The characterizer runs its arc, check and pulse-width transients under ngspice's
truncation-error control (`.option chgtol=1e-18 trtol=0.1`, tmax 100 ps; at the default
chgtol the fF nodes never limit the step), one ngspice per arc table with its sources
altered in place (no `reset` per point), and data arcs from the DC operating point with CLK
high. Measured by `make bench` (one core per timed job) in issue 6's session, on the
sources of commit d31f2d5 (the runs' output is not committed; the figures are those of that
issue's closing note; before -> after, typ): a CLK->Y 7x7 job of the AND2 57 s
-> 8.6 s (4.3 s per delay table; 2.3-4.1 s at slow and fast), its data arc 30 s -> 2.4 s,
a 4x4 check table 61 s -> 21 s; the OR8's CLK->Y 116 s -> 14.6 s (7.3 s per delay table;
5.1-6.0 s at slow and fast), data arcs 53 s -> 5.1-5.9 s, check table 167 s -> 40 s (a
second run, whose figures this README carried from commit ce9b26c, gave 5.3-6.0 s at slow
and fast and 5.6 s for a data arc at typ: the seconds move with the machine's load). Every
delay and transition stays within 0.71% (0.65 ps) of the reference, every constraint
within 0.93 ps (one bracket is 1 ps), energies within 0.41%. The AND2 meets the 5 s, the
OR8 (30 devices to the AND2's 13, about 0.8 ms a time step) misses it: UNMET.md. Measured
again for the OR8 alone on a clean clone of commit c022b8c (the characterizer of the
committed Liberty) by `build/venv/bin/python -m elkeep.characterization.charbench --cell
ek_dor8_r4_1 --jobs 3` under `taskset -c 1-3`, each timed job alone on core 1 while the
other cores ran other work: 6.74 s per 7x7 delay table at typ (CLK->Y), 4.89 s at slow,
6.18 s at fast, data arcs 4.85-6.71 s, 4x4 constraint tables 35-48 s; every delay and
transition within 0.71% (0.654 ps) of the reference, every constraint within 0.968 ps: the
5 s is still missed at typ and fast.

The bench's CLK->Y job now also holds the precharge with the 1s falling (three delay tables
per job, one per characterizer state since issue 31); its decks changed, so the next `make
bench` runs its reference again. The figures above are of the former jobs.

**Characterization cost.** A full characterization of the library (every job of both
domino cells at the three corners, nothing reused) under the rule of states from the
gate's structure: `python -m elkeep.characterization.liberty_char --jobs 8 --run-dir
/tmp/fullregen --verify`, on 8 cores (`taskset -c 0-7`; a test run of 4 processes shared the
machine for part of it), on the decks of commit 7b0c0bf: 7974 ngspice seconds in 999 s
wall, every figure byte for byte as committed. Per corner, the OR8 109 jobs (from 916 over
every state) and 2391 to 2500 ngspice seconds (7359 s for three corners, 3943 s of it its
32 check tables of 16 searches each, which the rule does not reduce: a data pin's checks
occur in one state), the AND2 18 jobs and 196 to 212 s. Before the rule (issue 16's
exhaustive states, 2883 jobs) the library took 25,987 ngspice seconds and 3719 s wall with
7 processes. The 16-input OR of the next release, described (not drawn), has 213 jobs per
corner, under twice the OR8's 109 (`tests/test_44_reduced_states.py` counts them). The
issue's targets for the OR8, at most 100 jobs per corner and at most an eighth of the
former ngspice seconds, are missed: rows of `UNMET.md`.

## Speed against the kit's static gates

Each cell's description names the kit cells it replaces (`reference`) and its targets:
our rising delays over the reference's rising delay from its input A, at the kit's index
points p0 (18.6 ps, 1.0 fF), p1 (96.6 ps, 23.4 fF) and p3 (329.4 ps, 64.8 fF), typ and
slow, on the extracted netlist; the kit's gates on the kit's own (pre-layout) netlists.
The evaluation is CLK->Y with the data at the description's `evaluation_state` (for the
OR8 A alone at 1; the Liberty, the largest over every state, names B alone the slowest at
some of these points, where the reports' bench puts B alone 0.0001 to 0.0002 ps under A alone:
`reports/states.md`, `make states`, and the filters below), the data arcs each pin
rising during the evaluation. `reports/<cell>.md` prints every ratio with its target and every input path
of the reference; a target not met is a row of `UNMET.md` (a test keeps the two equal).

The OR8 misses its targets at p0 (the evaluation and the data arcs) and the evaluation's
at p1 and p3, at typ and at slow: its ratios are in `reports/ek_dor8_r4_1.md` (`make
reports`) and each miss is a row of `UNMET.md` naming the run that measured it. No sizing
study of the cell is in the repository (no command of ours sweeps its sizes); issue 26
reports a newer pre-layout one.

## What the checks leave out: filters and exemptions

Every check that is filtered, skipped, printed without a verdict or narrower than the
specification, with its reason. Rows of `UNMET.md` are the figures and parts not met.

| what | where | why |
|---|---|---|
| DRC density rules off (`run_drc.py --no_density`) | every run of the kit's DRC by the project: `make drc`, the tests, the routed block | the density rules (`AFil.g`.., `GFil.g`, `Mn.j`/`Mn.k`, `TM1.c`/`d`, `TM2.c`/`d`, `LBE.i`) are coverages over a chip or 800 um windows, met on a chip by fill; a cell, an abutment array or the test block has no fill and is no chip, so they would fail whatever the layout. Density is the chip's fill and sign-off, not checked here |
| `LU.a`, `LU.b` left out for a PCell device drawn alone | `tests/test_11_pcell_fuzz.py` (the fuzz's lone devices and its two sentinels) | a lone device has no tie; the latch-up rules ask for one within 20 um. The markers are still charged to the device and counted: every lone device must have them (no neighbour's tie reaches it across the batch's gap). The same device in a frame with its ties (`tests/pcell_frame.py`) is checked with nothing left out, and the library cells (their own ties) filter nothing |
| a labelled PCell device's `.SUBCKT` port order compared with its own netlist's | `tests/test_10_pcells.py` (the devices' LVS items) | a device drawn alone for the PCells' LVS is no cell: no description or view gives its pins an order, so its test netlist's sorted nets are the order; its pins and nets are compared by name, and its swapped netlist (drain and gate of the first device) must mismatch |
| the sign-off batch's own top circuit and its log's verdict line not judged | `elkeep.signoff.batch` (the cells stage's one LVS run) | the substrate is one region under every item, so it joins the items' substrate nets in the top circuit and the log says the netlists do not match even when every item does; each item is judged on its own circuit pair (status, pins by name, nets, devices, its comparer messages) and its `.SUBCKT` port order |
| OR8 not in the synthesis damage test (a cell without `dont_use` is mapped) | `tests/test_40_liberty.py` | abc's mapper matches cuts of at most 6 inputs; the OR8 with its clock has 9, so abc never picks it, `dont_use` or not. Its `dont_use` and footprint are checked in its Liberty text |
| power and energy in the reports printed, not judged | `reports/<cell>.md` | no description sets a power target; the figures are held to an independent simulation (2%, `tests/test_32_report.py`) and to the committed report (byte for byte, `tests/test_54_rebuild.py`) |
| "Y swings only N% of VDD" in a report, and the summary comparisons (area and power against the kit, the kit gates' input ranking) | `reports/<cell>.md` | printed, not judged; held only byte for byte by `tests/test_54_rebuild.py`. Full swing at the rated load is the `max_capacitance` check (`tests/test_42_max_capacitance.py`) |
| speed ratios divide by the reference's `timed` input, not its slowest | `reports/<cell>.md`, `UNMET.md` | the targets were set against input A; the report prints each input's delay and rank (on `sg13g2_and2_1` B is 1.01-1.09x slower than A) |
| reports and the keeper rule at typ and slow only | `reports/`, `reports/keeper.md` | the speed targets and the keeper rule name typ and slow; the Liberty, its re-check and the functional check cover fast too |
| the independent simulation of a report at p3 and the timed input only | `tests/test_32_report.py` | p0 and p1 and the other inputs rest on the bench, and the kit gates' figures on the 3% / 7% check against the kit's Liberty |
| 7% (not 3%) between the bench and the kit's Liberty at p0 and p1 | `compare.LIBERTY_TOLERANCE` | the kit's characterization input is not a linear ramp and lands 4-6% above one at the light points |
| each committed Liberty figure within 1% or 0.5 ps of a regeneration: only one seeded job of each kind per cell, at one seeded corner, is rerun in CI; the rest is trusted by provenance and seal | `tests/test_41_liberty_regen.py` | a full regeneration (`make lib` after any change to the characterizer) costs about 217 minutes on 2 cores: a row of `UNMET.md`, with its measured cost |
| the regeneration comparator (`liberty_char`'s) has a 1% limit and no 0.5 ps floor, stricter than the specification for figures under 50 ps; the reproduction asks byte equality | `tests/test_41_liberty_regen.py` | the characterizer is deterministic to the 4 digits it writes |
| a precharge whose inputs fall: simulated only with the inputs falling together with CLK's falling edge (same start and ramp) | `elkeep.characterization.liberty_char` | the held inputs and the fall with CLK are the two ends the characterizer simulates for every f = 1 state; an input falling at another time, or some inputs held and others falling, is not simulated |
| a table's states: the characterizer's rule (each count of a group's inputs at 1 at the group's first and last positions, each input alone, four drawn states), not every state; the low pulse after one evaluation per count (the group's first positions) | `liberty_char.structure_states`, `low_pulse_states` | cost: the OR8 took 916 jobs per corner over every state, 109 under the rule; the rule is held against the run over every state of the OR8 (`tests/test_44_reduced_states.py`), and the independent re-check draws states outside it |
| the speed targets and the reports' own figures take the evaluation in the description's `evaluation_state` (the OR8: A alone), not the slowest state | `reports/<cell>.md`, `UNMET.md` | the committed Liberty names B alone the slowest CLK->Y rise at typ p0 and p1 and slow p1 and p3 (A alone at typ p3 and slow p0). `make states` (`python -m elkeep.characterization.compare states`) measures the evaluation on the reports' bench and extracted netlist in both and keeps the figures with the sums of what made them in `reports/states.md` (`tests/test_36_states_record.py` recomputes the sums in CI and reruns one seeded corner and point). As written at commit bc79c32: at those four points B alone came out 0.0001 to 0.0002 ps under A alone, its largest relative excess -0.00003% (-0.0001 ps: 01000000 358.1337 against 10000000 358.1338 ps, slow p3), the two the same in the reports' 4 digits at every point. The Liberty (its characterizer's decks, not this bench) names B alone; it holds the largest over the rule's states, B alone among them |
| a table that is the largest over several states (CLK->Y and the high pulse width of the OR8, the low pulse width of both cells): CI reruns one state's job, not the maximum | `tests/test_41_liberty_regen.py` | cost; the rerun state is one the file names the largest somewhere, and its figures must be at most the table everywhere and equal to it where named; the maximum over the rule's states is rerun only by `make lib` |
| the independent Liberty re-check at one seeded point per kind of entry, cell and corner (CLK->Y also at the fastest slew and smallest load), in a few states of each table, not all: the state the file names largest there (it must agree), the one named smallest, every data pin at 1, the f = 1 state with the fewest 1s and one seeded draw among the states the characterizer's rule leaves out (each at most the table plus its limit; where the rule leaves none out, as for the AND2, the draw is one of the simulated states); one capacitance and one leakage state drawn outside the simulated ones (inside the pin's range, the leakage inside its count class's range, plus the limit) | `tests/test_41_liberty_regen.py` | cost; its limits are `liberty_recheck.within` and `margin` (1% for delays, transitions, capacitance and leakage, 2% and a floor for power, 2 ps + 0.2% for constraints and pulse widths) |
| a pulse width at its floor (one ramp) re-checked on its passing side only | `elkeep.characterization.liberty_recheck` | a pulse shorter than its own ramp cannot be simulated; the table value must then be at least one ramp |
| energies of `make bench` printed, not judged | `elkeep.characterization.charbench` (`JUDGED`) | the benchmark's target is delays, transitions and constraints; the Liberty re-check judges energies |
| the CI projection over its targets (a domino gate, a flop, a slice, a column, the fixed cost, the first release) prints MISS and exits 0 | `.ci/run`, `charbench project` | each is a figure of `UNMET.md`; it fails when it cannot run |
| keeper: one grid step narrower than the narrowest passing keeper is shown at slow with raised inputs, and at typ alone on planted values | `tests/test_31_keeper.py` | every drawn keeper is at `Act.a` (0.150 um) and holds Y at about 2 uV at the rule's 0.24 V: the rule's width limit lies under the narrowest drawable keeper. The test raises the topmost inputs to a level between the lifting levels of 0.300 and 0.295 um keepers at slow (one level for both corners, so slow binds first and a real typ-alone case cannot be drawn) |
| setup at fast reported, not signed off; hold signed off at every corner | `elkeep.flow.block.SIGNOFF` | the corners' roles in the specification (`flow/README.md`) |
| a flop's abutment array: each flop beside the domino cells and the kit's `sg13g2_inv_1` and `sg13g2_dfrbp_1` only | `tests/test_24_flop_signoff.py` | as the domino cells' array (`elkeep.signoff.abutment`); other neighbours and orders are not run |
| a flop's LVS schematic changes: W and L of four devices (the first PMOS and NMOS lines and each keeper gate's first device), not all 32 | `tests/test_24_flop_signoff.py` (`damage.flop_device_lines`) | cost of the stage's LVS run; the exact match (`test_flop_lvs_matches_hand_schematic`) holds every device's W and L, since the kit's deck sets no MOS tolerance |

## Where things live

| folder | what |
|---|---|
| `src/elkeep/tech.py` | rules read from the kit, layer map, library grid, corners |
| `src/elkeep/makerules.py` | what `make` builds from what (`build/rules.mk`): cells, corners, each file's sources |
| `src/elkeep/pcells/` | device generators (`devices.py`, `geometry.py`) and the KLayout PCell library "Elkeep" (`library.py`) |
| `klayout/` | KLayout's macro folder for `KLAYOUT_PATH`: `pymacros/elkeep.lym` registers the library "Elkeep" in the GUI |
| `src/elkeep/cells/` | the cell descriptions (`description.py`), one module per gate (`dand2.py`, `dor8.py`: its descriptions and its network's layout class), the shared domino layout (`domino.py`), the frame (rails, ties, wells) |
| `schematics/` | hand-written CDL schematics (the LVS references) |
| `src/elkeep/signoff/` | DRC, LVS (with the `.SUBCKT` port order), extraction (Magic), abutment arrays, not-a-kit-cell check |
| `src/elkeep/characterization/` | ngspice runner, keeper noise rule, Liberty characterizer and its independent re-check, functional check, the report bench (`bench.py`), the kit's gates as references (`references.py`), cell reports (`compare.py`), `make`'s Liberty update (`liberty_update.py`: keeps cells by their provenance, characterizes the rest) |
| `src/elkeep/views/` | LEF, Liberty and Verilog writers |
| `src/elkeep/flow/`, `flow/` | the routed block (OpenROAD-flow-scripts; its design, `config.mk`, `constraint.sdc` and `elkeep_block.v`, is `examples/orfs/`, `flow/` holds the hooks and the sign-off's Tcl): its Verilog is written from the descriptions (`python -m elkeep.flow.block verilog`); its constraints, limits and corners are one table, `flow/README.md`, which `python -m elkeep.flow.spec` compares with what the tools apply |
| `lef/`, `lib/`, `verilog/`, `reports/` | the committed views and reports |
| `spice/` | the schematics as SPICE for Netgen (LibreLane's LVS), written by `python -m elkeep.views.schematic_spice` |
| `examples/` | the examples a user copies: `orfs/` (the routed block for OpenROAD-flow-scripts, run by `python -m elkeep.flow.block run`), `librelane/` (three gates for LibreLane, run by `python -m elkeep.flow.librelane`); "Using the cells in a block" above |
| `tests/` | tests numbered by level, parametrized over every described cell; the damaged copies they check (`tests/damage.py`: nothing in `src/` exists to make a fault); `tests/cases/` our own inputs (among them stand-in kit decks that fail or say nothing, for the no-verdict cases), `tests/fixtures/` inputs from elsewhere |

Sign-off of one cell: `make drc CELL=<cell>` and `make lvs CELL=<cell>` (the same as
`python -m elkeep.signoff.drc|lvs CELL_OR_GDS [--topcell X] [--netlist CDL] [--run-dir D]`,
and for LVS `[--ports A,B,...]`: the `.SUBCKT` port order to check, which a top cell that is
no Elkeep cell needs, since the kit's LVS matches pins by name only; an Elkeep cell's is
its description's)
build the cell from its description into `build/drc|lvs/<cell>`, or check a GDS file as
given, and print the verdict: `CLEAN` or the count with each rule and its box (um, top
cell), `MATCH` or `MISMATCH` with each pin, net, device and port that does not match.
The Python commands exit 0 only when clean, 1 on a violation or mismatch, 2 on bad input
(the cause named), 3 when the kit's deck left no verdict; make fails on any of these.
`make spice` builds the extracted-netlist view: `build/spice/<cell>.spice`, Magic's
extraction with every internal net under its hand-schematic name (`DYN`, `N1A`, `X`, ...
found by comparing the netlist with the schematic in KLayout's LVS comparer, not by hand;
the header lists Magic's names), and `build/spice/<cell>.cdl`, the hand schematic, beside
it. It is extraction output, so it is built, never committed.

## PCells

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e

opens the editor with the kit's technology (File > New Layout: `sg13g2`) and the library
"Elkeep": the macro `klayout/pymacros/elkeep.lym` imports the package
`elkeep.pcells.library` from `src/` and registers it, so the library keeps its own names
(a macro's top-level `tech = ""` in KLayout's shared namespace changes nothing). Place
`MosStack`, `Precharge`, `Keeper` or `SkewedInverter`, or any built cell of the table above
(static cells of the same library), from it; `tests/test_12_gui.py` does so under Xvfb and
checks the screenshot's pixels in the kit's layer colours.

Every parameter set inside the kit's rules draws a DRC-clean device (widths at least
`Act.a`, lengths at least `Gat.a`, both on the 0.005 um grid; a stack of one or more
devices; a positive P:N ratio whose PMOS, `nmos_width x ratio` put on the grid, is at
least `Act.a`); any other set is refused with a message that names the parameter and the
rule, type or choice it breaks, with both values (`width = 0.1 um is under Act.a = 0.15 um
(minimum Activ width)`, `count = 2.0 is not a whole number (an int)`, `mos = 'P' is not one
of 'n' (NMOS), 'p' (PMOS)`): the PCell page marks that parameter (error icon, the message as
its tooltip), and the refused cell stays empty with the message alone (no traceback) as its
error, which KLayout draws on the canvas. Each device carries a
label on every terminal it contacts (a stack's `S`, `G` or `G1`.., `D`; a precharge's `VDD`,
`CLK`, `DYN`; a keeper's `DYN`, `Y`, `VDD`; the inverter's `A`, `Y`, `VDD`, `VSS`), so a
device placed by hand goes through LVS; its body is the substrate or its NWell, which the
user ties.

KLayout keeps a PCell's error to itself (`layout.create_cell` returns the empty cell), so
a script places PCells through `place`, which checks the parameters the same way and
raises:

    from elkeep.pcells.library import place
    cell = place(layout, "MosStack", mos="n", count=2, width=0.5)   # LayoutRuleError if refused

`tests/test_11_pcell_fuzz.py` holds the PCells to this: 200 seeded random parameter sets
(seed printed) and the fixed cases of `tests/cases/pcell_cases.json`, each judged legal or
not from the kit's rule values (not from the PCells' checks), each legal one drawn alone and
in a frame with substrate and well ties through the kit's DRC.
