# Not yet met: figures, checks and parts of a release

Each row is a figure or check of an open issue that is not yet met, or a part of a release
not yet built. `.ci/run` prints this file. No release is cut while a row remains.

## Figures and checks

| issue | figure or check | state |
|---|---|---|
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p0, at most 0.90 | 1.071 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p1, at most 0.75 | 0.830 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p3, at most 0.70 | 0.708 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p0, at most 0.90 | 1.085 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p1, at most 0.75 | 0.862 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p3, at most 0.70 | 0.733 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 5 | ek_dor8_r4_1 A/B/C/D/E/F/G/H->Y rise (worst) / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p0, at most 0.90 | 0.929 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 5 | ek_dor8_r4_1 A/B/C/D/E/F/G/H->Y rise (worst) / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p0, at most 0.90 | 0.943 (reports/ek_dor8_r4_1.md, `make reports`; measured again by the CI run `CI=true HOME=$(mktemp -d) taskset -c 4-7 bash .ci/run` on a clean clone of commit c022b8c, which wrote the same report) |
| 6 | characterization speed (`make bench`): ek_dor8_r4_1 seconds per 7x7 delay table per core, at most 5 s | 6.74 s (typ CLK->Y; 4.89 s at slow, 6.18 s at fast; data arcs 5.56 s at typ, 4.85 s at slow, 6.71 s at fast: measured by `build/venv/bin/python -m elkeep.characterization.charbench --cell ek_dor8_r4_1 --jobs 3` under `taskset -c 1-3`, what `make bench` runs for the OR8 alone, each timed job alone on core 1 while the machine's other cores ran other work, on a clean clone of commit c022b8c; `make bench` on the sources of commit d31f2d5 gave 7.3 s) |
| 15 | ek_dor8_r4_1 max_capacitance 0.0234 pF is the largest kit load index with full swing within a 500 MHz half period at slow (tests/test_42_max_capacitance.py) | 0.039 pF also passes: data 11111111, slew 0.3294 ns, load 0.039 pF: Y 1.000 VDD at the CLK fall, 0.086 VDD at the next rise (printed by `NPROC=1 taskset -c 0 build/venv/bin/python -m pytest -q -s tests/test_42_max_capacitance.py` at commit c022b8c) |
| 15 | every committed Liberty figure within 1% or 0.5 ps of a full regeneration, checked in CI | CI reruns one seeded job of each kind per cell, at one seeded corner (tests/test_41_liberty_regen.py with the independent re-check) and trusts the rest by provenance (the sums of every deck, made again without simulating, and of the table code) and seal. A full regeneration under the rule of states from the gate's structure (issue 31: 381 jobs, the OR8 109 per corner) took 7974 ngspice seconds and 999 s wall with 8 processes on 8 cores (`python -m elkeep.characterization.liberty_char --jobs 8 --run-dir /tmp/fullregen --verify` on the decks of commit 7b0c0bf, every figure byte for byte as committed; a test run of 4 processes shared the machine for part of it): about 67 min on 2 cores, more than the CI budget allows beside the rest. Before issue 31, with every table the largest over every state (issue 16: 2883 jobs, the OR8 916 per corner): 25,987 ngspice seconds, 3719 s with 7 processes, on the characterizer of commit 1327a14. Before issue 16: 591 jobs, 12,215 core-seconds at bd8febf |
| 17 | CI seconds of a domino gate at three corners, every check included, on 2 cores, at most 120 s | ek_dand2_r4_1 126 s (Liberty 60, reports 42, function 15, sign-off 9), ek_dor8_r4_1 377 s (Liberty 202, reports 123, function 43, sign-off 9) (the CI run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 3c76c96 (cells 699 s, block 185 s, set-up 19 s: 15.0 min) and the projection it printed) |
| 17 | CI seconds of a flop (projected: a domino gate's sign-off, function and reports, its Liberty x 61/47), at most 180 s | 290 s (the CI run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 3c76c96 (cells 699 s, block 185 s, set-up 19 s: 15.0 min) and the projection it printed) |
| 17 | CI seconds of a one-bit slice (projected: a domino gate's sign-off, function and reports), at most 120 s | 121 s (the CI run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 3c76c96 (cells 699 s, block 185 s, set-up 19 s: 15.0 min) and the projection it printed); the same command on commit 7630f5d gave 114 s |
| 17 | CI seconds of an 8-bit column (projected: a domino gate's sign-off, 8 x its function, its reports and Liberty), at most 240 s | 456 s (the CI run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 3c76c96 (cells 699 s, block 185 s, set-up 19 s: 15.0 min) and the projection it printed) |
| 17 | CI of the first release on 2 cores (projected: the fixed cost, two domino gates, four flops, two slices, two columns), at most 45 min | 53.6 min (fixed cost 398 s, within its 15 min; the CI run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 3c76c96 (cells 699 s, block 185 s, set-up 19 s: 15.0 min) and the projection it printed); 53.3 min on commit 7630f5d |
| 17 | a PCell set the PCells refuse (`MosStack` with `count` 2.0, not an integer) draws nothing whatever else is open | KLayout's variant cache compares 2.0 equal to 2: `layout.create_cell("MosStack", "Elkeep", {"count": 2.0, ...})` draws nothing while no count-2 variant of the same other values is alive, and is that variant's drawing while one is (found when the sign-off batch kept the fuzz's layouts alive: tests/test_11_pcell_fuzz.py's refusal test then failed; the layouts the tests keep are now flattened, `pcell_frame.static`, so the test runs as before, in a library with no such variant) |
| 18 | ek_dfrbp_1 area at most 0.9 x sg13g2_dfrbp_1's (47.36 um2), the issue's aim | 48.99 um2, 27 sites, 0.931 x; within the bound of 52.62 um2 (reports/ek_dfrbp_1.md, `make reports` at commit 3ca06da) |
| 18 | Metal2 inside a flop only where no plan in Metal1 and poly exists | ek_dfrbp_1's router uses Metal2: 5 shapes, 5.07 um2, 13 Via1 (reports/ek_dfrbp_1.md, `make reports` at commit 3ca06da). With Metal2 and Via1 priced at 1000 times Metal1 its plan found no routing: 3 to 27 cells still shared after 600 rounds at each seed 1 to 8 (reports/route_ek_dfrbp_1.md: `python -m elkeep.cells.route --cell ek_dfrbp_1 --metal2-cost 1000 --seeds 8 --rounds 600 --out reports/route_ek_dfrbp_1.md`, with the sums of the plan, grid and settings it ran on; tests/test_14_route_record.py recomputes them and routes seed 1 again). The kit's sg13g2_dfrbp_1 shows that a plan in Metal1 and poly exists |
| 18 | a Q-only variant of the flop with async reset if it wins area in the block | not evaluated: no Q-only flop is described |
| 20 | a flop's pins reached by the block's router | not run: the flop is in no block yet. Its pins hold a Via1 on Metal2 tracks at x = k * 0.48 um (the kit tech LEF's Metal2 pitch, as the issue asks), while OpenROAD-flow-scripts' ihp-sg13g2 `make_tracks.tcl` lays Metal2 tracks at a 0.42 um x pitch (read by a helper of issue 18, not run) |
| 31 | ek_dor8_r4_1 characterizer jobs per corner, at most 100 | 109 (from 916): 32 check tables (4 per data pin, each in its one sensitizing state), 25 CLK->Y states (held and falling in one job), 25 high pulse widths, 8 low pulse evaluations, 8 data arcs, 9 pin capacitances, CLK power and leakage (`liberty_char.all_jobs`; printed by `tests/test_44_reduced_states.py`). The rule's states: each count at the group's first and last positions (15), each input alone (6 more), 4 drawn; without the inputs alone (97 jobs) the OR8's run on the sources of commit 6e0b7f7 missed the exhaustive typ rise_transition [4][4] by 0.11% (B alone is largest there) |
| 31 | ek_dor8_r4_1 ngspice seconds of a full characterization at most 1/8 of those over every state (the library's 25,987 s before issue 31: at most 3248 s) | 7359 s for three corners, of which 3943 s its 32 check tables per corner (16 searches each; a data pin's checks occur in one state, so the rule does not reduce them: alone they are over the eighth); the run of the README's section "Characterization cost" (`python -m elkeep.characterization.liberty_char --jobs 8 --run-dir /tmp/fullregen --verify`, decks of commit 7b0c0bf) |
| 31 | ek_dor8_r4_1 CI seconds on 2 cores, at most 250 | 377 s (from 556; Liberty 202, reports 123, function 43, sign-off 9: the CI run `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 3c76c96 (cells 699 s, block 185 s, set-up 19 s: 15.0 min) and the projection it printed); 366 s on commit 7630f5d |

## Parts of a release not yet built

The README's release table (section "Releases") lists every part; each one not yet built
is a row here (`tests/test_01_release.py` holds the two equal).

| release | part | kind | state |
|---|---|---|---|
| first | D flop with async set and reset | cell | not built |
| first | D flop with enable | cell | not built |
| first | scan flop with async reset | cell | not built |
| first | one-bit slice: AND2 and the scan flop | cell | not built |
| first | one-bit slice: OR8 and the scan flop | cell | not built |
| first | 8-bit column of AND2 slices | cell | not built |
| first | 8-bit column of OR8 slices | cell | not built |
| first | routed block with every cell of the library | check | not built (the block has the domino gates and the kit's flops) |
| first | flops' sequential Liberty arcs at every corner | check | not built |
| first | damage: the scan flop's D and SI swapped | check | not built |
| next | domino gates with an 8:1 inverter | cell | not built |
| next | domino OR wider than 8 inputs | cell | not built |
| next | 16-bit columns | cell | not built |
