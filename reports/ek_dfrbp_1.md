# ek_dfrbp_1 next to the kit's flops

Made by `make reports`, which runs `python -m elkeep.characterization.compare flop-report --cell ek_dfrbp_1 --build build --out-dir reports`, at commit 3ca06da. Nothing is simulated. tests/test_37_flop_report.py draws the cell, runs the kit's LVS and reads the kit again and fails on any table entry that differs. Do not edit.

- Ours: the GDS `make` builds (build/gds/ek_dfrbp_1.gds, drawn by the column-plan generator and its router): area and sites from its prBoundary (the LEF SIZE), Metal2 and Via1 as the GDS holds them (the router's; Metal2 merged, each shape counted once). Transistors: the hand schematic's MOS devices (schematics/ek_dfrbp_1.cdl), and the MOS devices the kit's LVS (run_lvs.py) extracts from the GDS, with its verdict against that schematic; the two counts must be equal or no report is written.
- Kit flops (sg13g2_dfrbp_1, sg13g2_dfrbpq_1): area and sites from the kit LEF's SIZE, transistors from the kit CDL's MOS devices, Metal2 and Via1 from the kit GDS.
- `-` stands where a row is ours alone: the kit's LVS is not run on the kit's flops.

## Figures

| figure | ek_dfrbp_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|
| area (um2) | 48.99 | 52.62 | 48.99 |
| sites (CoreSite, 0.48 um wide) | 27 | 29 | 27 |
| transistors (ours: hand schematic; kit: CDL) | 32 | 34 | 32 |
| transistors the kit's LVS extracts from the GDS | 32 | - | - |
| the kit's LVS of the GDS against the hand schematic | MATCH | - | - |
| Metal2 shapes in the cell | 5 | 0 | 0 |
| Metal2 area in the cell (um2) | 5.07175 | 0 | 0 |
| Via1 cuts in the cell | 13 | 0 | 0 |

## Area targets

| area target | limit (um2) | ek_dfrbp_1 (um2) | verdict |
|---|---|---|---|
| at most (the description's max_area) | 52.62 | 48.99 | met |
| aim: 0.9 x sg13g2_dfrbp_1 | 47.36 | 48.99 | MISSED |

## What the numbers show

- Ours takes 0.931x the area of sg13g2_dfrbp_1 (27 sites against 29) with 32 transistors against 34.
- Ours takes 1.000x the area of sg13g2_dfrbpq_1 (27 sites against 27) with 32 transistors against 32.
- Area target at most (the description's max_area): ours 48.99 um2, the limit 52.62 um2: met.
- Area target aim: 0.9 x sg13g2_dfrbp_1: ours 48.99 um2, the limit 47.36 um2: not met, 1.63 um2 over.
- Metal2 inside the cell: 5 shapes, 5.07175 um2, through 13 Via1 cuts; the kit flops: sg13g2_dfrbp_1 0 shapes, sg13g2_dfrbpq_1 0 shapes.
