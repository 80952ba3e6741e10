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

| cell | function | notes |
|---|---|---|
| `ek_dand2_r4` | footed domino AND2, `Y = CLK & A & B`, `Y = 0` while `CLK = 0` | A is the topmost input; output inverter P:N = 4:1; keeper gated by Y |

## Where things live

| folder | what |
|---|---|
| `src/elkeep/tech.py` | rules read from the kit, layer map, library grid, corners |
| `src/elkeep/pcells/` | device generators (`devices.py`, `geometry.py`) and the KLayout PCell library "Elkeep" (`library.py`) |
| `src/elkeep/cells/` | one class per cell, the shared frame (rails, ties, wells) |
| `schematics/` | hand-written CDL schematics (the LVS references) |
| `src/elkeep/signoff/` | DRC, LVS, extraction (Magic), abutment arrays, damaged copies, not-a-kit-cell check |
| `src/elkeep/characterization/` | ngspice runner, keeper noise rule, Liberty characterizer, functional check, cell report |
| `src/elkeep/views/` | LEF, Liberty and Verilog writers |
| `src/elkeep/flow/`, `flow/` | the routed block (OpenROAD-flow-scripts) |
| `lef/`, `lib/`, `verilog/`, `reports/` | the committed views and reports |
| `tests/` | tests numbered by level; `tests/cases/` our own inputs, `tests/fixtures/` inputs from elsewhere |

## PCells in the KLayout GUI

    KLAYOUT_PYTHONPATH=src klayout -rm src/elkeep/pcells/library.py

then place `MosStack`, `Precharge`, `Keeper` or `SkewedInverter` from the library "Elkeep".
A parameter that breaks a kit rule raises an error that names it
(`keeper width 0.1 um < Act.a 0.15 um`).
