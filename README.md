# Elkeep

Layout kit for domino datapaths on the IHP SG13G2 130 nm open PDK: our own PCells
(straight-gate MOS stacks of `sg13_lv_nmos` / `sg13_lv_pmos`, precharge and keeper
devices, a high-skew output inverter), cells drawn from them with `klayout.db`, and
every view a block needs: GDS, LEF, Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C),
Verilog with delays from the Liberty, hand-written SPICE schematics and short reports.

## Two commands

On a fresh machine with the kit under `$PDK_ROOT` (default `/opt/pdk`) and the tools on PATH
(KLayout, Magic, ngspice, OpenROAD-flow-scripts at `$FLOW_HOME`, OpenSTA, Icarus):

    make          # set-up, then every cell's GDS (build/gds/<cell>.gds), extraction, LEF,
                  # Liberty, Verilog and reports
    make test     # set-up, then all tests, stage by stage (what .ci/run calls)

Set-up makes `build/venv` on `$PYTHON_EXE` (which carries klayout) and installs pytest.
`make gds` builds only the GDS. Everything generated goes under `build/`; GDS and
extraction output are never committed. `bash .ci/run` prints `UNMET.md`, runs `make test`
and prints the time of each stage.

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

`Y = 0` while `CLK = 0` (precharge); names are function, P:N ratio and drive. Sizes,
speed against the kit's static gates and the figures not yet met: `reports/<cell>.md`,
`reports/keeper.md`, `UNMET.md`.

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
Liberty's `max_capacitance`) is the largest kit load index at which the cell evaluates to
and precharges from full swing within a 500 MHz half period at the slow corner.

CLK carries `min_pulse_width`: high long enough for the evaluation to reach full swing,
low long enough for the precharge. Every domino cell is `dont_use` with its own
`cell_footprint`: synthesis never maps static logic onto it; instantiate it. A flop
that captures Y samples before CLK falls (the end of the evaluation) and holds past the
precharge delay (`falling_edge` arc). `flow/` shows the constraints in a routed block.

## Speed against the kit's static gates

Each cell's description names the kit cells it replaces (`reference`) and its targets:
our rising delays over the reference's rising delay from its input A, at the kit's index
points p0 (18.6 ps, 1.0 fF), p1 (96.6 ps, 23.4 fF) and p3 (329.4 ps, 64.8 fF), typ and
slow, on the extracted netlist; the kit's gates on the kit's own (pre-layout) netlists.
The evaluation is CLK->Y with the data at the description's `evaluation_state` (the
slowest: for the OR8 one input at 1), the data arcs each pin rising during the
evaluation. `reports/<cell>.md` prints every ratio with its target and every input path
of the reference; a target not met is a row of `UNMET.md` (a test keeps the two equal).

The OR8 misses its light-load targets (p0 about 1.07 for the evaluation, 0.93 for the
data arcs) and, by a few percent, the evaluation at p1 and p3; a sizing study on the
extracted layout found no sizing inside the cell's 55.9 um2 bound that meets them. The
eight input drains load the dynamic node whichever input switches, so wider inputs buy
little (1.5x: 0.95 at p0 on the pre-layout schematic), and the NMOS row already is as
tall as the NWell allows (NW.d). The foot is the strongest knob, but even 3x today's (24
fingers, about 1.5x the area) gives only 0.895 at p0 pre-layout. The inverter is at its
best at today's size (N of 0.36 or 0.60 um: 1.06 at p0, against 1.04, all with a
one-finger precharge). The two-finger precharge the 500 MHz precharge at slow needs costs
2.6% at p0 against one finger of 0.90 um.

## Where things live

| folder | what |
|---|---|
| `src/elkeep/tech.py` | rules read from the kit, layer map, library grid, corners |
| `src/elkeep/pcells/` | device generators (`devices.py`, `geometry.py`) and the KLayout PCell library "Elkeep" (`library.py`) |
| `src/elkeep/cells/` | the cell descriptions (`description.py`), one module per gate (`dand2.py`, `dor8.py`: its descriptions and its network's layout class), the shared domino layout (`domino.py`), the frame (rails, ties, wells) |
| `schematics/` | hand-written CDL schematics (the LVS references) |
| `src/elkeep/signoff/` | DRC, LVS, extraction (Magic), abutment arrays, damaged copies, not-a-kit-cell check |
| `src/elkeep/characterization/` | ngspice runner, keeper noise rule, Liberty characterizer and its independent re-check, functional check, the report bench (`bench.py`), the kit's gates as references (`references.py`), cell reports (`compare.py`) |
| `src/elkeep/views/` | LEF, Liberty and Verilog writers |
| `src/elkeep/flow/`, `flow/` | the routed block (OpenROAD-flow-scripts): its Verilog is written from the descriptions (`python -m elkeep.flow.block verilog`) |
| `lef/`, `lib/`, `verilog/`, `reports/` | the committed views and reports |
| `tests/` | tests numbered by level, parametrized over every described cell; `tests/cases/` our own inputs, `tests/fixtures/` inputs from elsewhere |

## PCells

    KLAYOUT_PYTHONPATH=src klayout -rm src/elkeep/pcells/library.py

then place `MosStack`, `Precharge`, `Keeper` or `SkewedInverter` from the library "Elkeep".
Every parameter set inside the kit's rules draws a DRC-clean device (widths at least
`Act.a`, lengths at least `Gat.a`, both on the 0.005 um grid; a stack of one or more
devices; a positive P:N ratio whose PMOS, `nmos_width x ratio` put on the grid, is at
least `Act.a`); any other set is refused with a message that names the parameter and the
rule, type or choice it breaks, with both values (`width = 0.1 um is under Act.a = 0.15 um
(minimum Activ width)`, `count = 2.0 is not a whole number (an int)`, `mos = 'P' is not one
of 'n' (NMOS), 'p' (PMOS)`), and the refused cell stays empty. Each device carries a
label on every terminal it contacts (a stack's `S`, `G` or `G1`.., `D`; a precharge's `VDD`,
`CLK`, `DYN`; a keeper's `DYN`, `Y`, `VDD`; the inverter's `A`, `Y`, `VDD`, `VSS`), so a
device placed by hand goes through LVS; its body is the substrate or its NWell, which the
user ties.

KLayout keeps a PCell's error to itself (`layout.create_cell` prints it and returns the
empty cell), so a script places PCells through `place`, which checks the parameters the
same way and raises:

    from elkeep.pcells.library import place
    cell = place(layout, "MosStack", mos="n", count=2, width=0.5)   # LayoutRuleError if refused

`tests/test_11_pcell_fuzz.py` holds the PCells to this: 200 seeded random parameter sets
(seed printed) and the fixed cases of `tests/cases/pcell_cases.json`, each judged legal or
not from the kit's rule values (not from the PCells' checks), each legal one drawn alone and
in a frame with substrate and well ties through the kit's DRC.
