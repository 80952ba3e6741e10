# ek_dor8_r4_1 next to the kit's static gates

Made by `make reports`, which runs `python -m elkeep.characterization.compare report --cell ek_dor8_r4_1 --build build --out-dir reports` (`--jobs N` only sets how many runs go at once) on the cell's GDS and extraction that `make` builds and on the committed `lib/elkeep_*.lib`, at the commit that holds this file. No commit hash is written here (it would change the file at every commit): tests/test_54_rebuild.py writes the report again from that commit's sources and fails on any byte that differs, and tests/test_32_report.py measures it again and fails on any table entry more than 1% off. Do not edit.

- Netlists: ours is extracted from the GDS (Magic, parasitic C). The kit's gates, sg13g2_nor2_1 x4 + sg13g2_nand4_1 (sg13g2_nand4_1, sg13g2_nor2_1), sg13g2_or4_1, are the kit's own SPICE netlists, **pre-layout** (the kit ships no extracted netlist), wired as the description says; they lack the wiring capacitance ours carries. The bench reproduces the kit's Liberty on them (Liberty rows).
- Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C). Everything on the kit's models.
- Points of the kit Liberty's TIMING_DELAY_7x7ds1 index diagonal (input slew 20-80%, linear ramp of slew / 0.6; output load): p0 18.6 ps / 1.0 fF; p1 96.6 ps / 23.4 fF; p3 329.4 ps / 64.8 fF. The figure table is at p3, the middle of the index. Delays at 50% VDD, transitions 20%-80%, as the kit's Liberty.
- Ours, Y = (CLK&(A|B|C|D|E|F|G|H)): evaluation t_E, CLK rises with A = 1, the rest 0 (the description's evaluation state); precharge, CLK falls after it, the data held. The Liberty rows are the largest over every state in which the arc occurs (the precharge is slowest with every input held at 1; the file's comments name the state of each point); data, each pin rises 0.3 ns after the CLK ramp with the others at the levels under which Y follows it (A: all at 0; B: all at 0; C: all at 0; D: all at 0; E: all at 0; F: all at 0; G: all at 0; H: all at 0).
- Kit gates: each input they read rises and falls with the others at their non-controlling level (sg13g2_nor2_1 x4 + sg13g2_nand4_1: 0; sg13g2_or4_1: 0). Speed ratios divide our rising delays by the rising delay of sg13g2_nor2_1 x4 + sg13g2_nand4_1 from A (its `timed` input).
- Power at 500 MHz (2 ns period) at p3, averaged over 4 cycles after 1. Output toggling every cycle: ours with the evaluation state and CLK at 50% duty (Y evaluates and precharges each cycle); the kit gates with their timed input a 500 MHz 50% square wave. Output held at 0: ours with all at 0 and CLK running; the kit gates with the timed input at 0 (nothing switches). Supply power: VDD * I(VDD), load charging included. Input drive power: VDD times the charge the input sources push into the pins (a driver's pull-up takes it from its supply); for ours mostly the clock.
- Liberty rows: ours from `lib/elkeep_*.lib`; the kit's from its Liberty, along the path through each gate for a composite (an STA estimate, not a simulation).
- `-` stands only where a figure does not exist: the kit gates have no clock, so they have no evaluation t_E and no Liberty CLK->Y arc. Every other figure is measured or read; one that cannot be (a run without its measurement, a Liberty file or table missing or unreadable, a value that is not a number) stops the report with its cause, and no report is written.

## Figures at p3 (329.4 ps / 64.8 fF)

| figure | ek_dor8_r4_1 typ | sg13g2_nor2_1 x4 + sg13g2_nand4_1 typ | sg13g2_or4_1 typ | ek_dor8_r4_1 slow | sg13g2_nor2_1 x4 + sg13g2_nand4_1 slow | sg13g2_or4_1 slow |
|---|---|---|---|---|---|---|
| area (um2) | 54.43 | 39.92 | 14.52 | 54.43 | 39.92 | 14.52 |
| transistors | 30 | 24 | 10 | 30 | 24 | 10 |
| evaluation t_E: CLK->Y rise (ps) | 234.7 | - | - | 358.1 | - | - |
| rise: slowest data pin (ours), timed input (kit) (ps) | 276.9 | 331.7 | 371.5 | 391.9 | 488.4 | 535.1 |
| precharge CLK->Y fall (ours), timed input fall (kit) (ps) | 546.9 | 707.4 | 443.6 | 811.6 | 1135.0 | 682.8 |
| output rise transition 20-80% (ps) | 166.8 | 277.9 | 269.7 | 256.1 | 430.2 | 417.6 |
| output fall transition 20-80% (ps) | 341.3 | 721.9 | 221.3 | 571.8 | 1189.6 | 361.3 |
| supply power, output toggling every cycle (uW) | 77.82 | 45.84 | 56.54 | 52.06 | 25.79 | 44.32 |
| input drive power, same pattern (uW) | 26.53 | 3.937 | 4.959 | 20.43 | 3.019 | 3.688 |
| output swing in the last cycle, same pattern (% VDD) | 100.4 | 79.87 | 101.0 | 79.46 | 49.22 | 97.82 |
| supply power, output held at 0 (uW) | 0.00516 | 0.0006434 | 0.0002076 | 0.01828 | 0.002965 | 0.000835 |
| input drive power, output held at 0 (uW) | 13.22 | 0 | 0 | 10.2 | 0 | 0 |
| Liberty: CLK->Y rise (ps) | 234.8 | - | - | 358.1 | - | - |
| Liberty: rise, slowest data pin (ours), timed input (kit) (ps) | 276.9 | 332.2 | 374.2 | 391.8 | 492.1 | 548.1 |
| Liberty: precharge fall (ours), timed input fall (kit) (ps) | 582.4 | 697.4 | 454.2 | 859.2 | 1123.2 | 695.8 |

## Speed against the targets (ratio to sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise)

Each ratio: our rising delay over the reference's at the same corner and point; the target beside it is the largest ratio allowed.

| arc, corner | p0 | p0 target | p1 | p1 target | p3 | p3 target | verdict |
|---|---|---|---|---|---|---|---|
| CLK->Y rise, typ | 1.071 | 0.90 | 0.830 | 0.75 | 0.708 | 0.70 | MISSED |
| A->Y rise, typ | 0.929 | 0.90 | 0.847 | 0.90 | 0.835 | 0.90 | MISSED |
| B->Y rise, typ | 0.927 | 0.90 | 0.846 | 0.90 | 0.834 | 0.90 | MISSED |
| C->Y rise, typ | 0.927 | 0.90 | 0.846 | 0.90 | 0.834 | 0.90 | MISSED |
| D->Y rise, typ | 0.927 | 0.90 | 0.846 | 0.90 | 0.834 | 0.90 | MISSED |
| E->Y rise, typ | 0.927 | 0.90 | 0.846 | 0.90 | 0.834 | 0.90 | MISSED |
| F->Y rise, typ | 0.927 | 0.90 | 0.846 | 0.90 | 0.834 | 0.90 | MISSED |
| G->Y rise, typ | 0.927 | 0.90 | 0.846 | 0.90 | 0.834 | 0.90 | MISSED |
| H->Y rise, typ | 0.927 | 0.90 | 0.846 | 0.90 | 0.834 | 0.90 | MISSED |
| CLK->Y rise, slow | 1.085 | 0.90 | 0.862 | 0.75 | 0.733 | 0.70 | MISSED |
| A->Y rise, slow | 0.943 | 0.90 | 0.831 | 0.90 | 0.802 | 0.90 | MISSED |
| B->Y rise, slow | 0.940 | 0.90 | 0.829 | 0.90 | 0.802 | 0.90 | MISSED |
| C->Y rise, slow | 0.940 | 0.90 | 0.829 | 0.90 | 0.802 | 0.90 | MISSED |
| D->Y rise, slow | 0.940 | 0.90 | 0.829 | 0.90 | 0.802 | 0.90 | MISSED |
| E->Y rise, slow | 0.940 | 0.90 | 0.829 | 0.90 | 0.802 | 0.90 | MISSED |
| F->Y rise, slow | 0.940 | 0.90 | 0.829 | 0.90 | 0.802 | 0.90 | MISSED |
| G->Y rise, slow | 0.940 | 0.90 | 0.829 | 0.90 | 0.802 | 0.90 | MISSED |
| H->Y rise, slow | 0.940 | 0.90 | 0.829 | 0.90 | 0.802 | 0.90 | MISSED |

| area | ours (um2) | at most (um2) | verdict |
|---|---|---|---|
| ek_dor8_r4_1 | 54.43 | 55.90 | met |

## Rising delays along the kit index diagonal (ps)

Every input path of each kit gate (timed: the reference's `timed` input), its Liberty value, and ours.

| arc | typ p0 | typ p1 | typ p3 | slow p0 | slow p1 | slow p3 |
|---|---|---|---|---|---|---|
| ek_dor8_r4_1 CLK->Y rise (t_E) | 61.07 | 128.2 | 234.7 | 95.5 | 192.8 | 358.1 |
| ek_dor8_r4_1 A->Y rise | 53.02 | 130.9 | 276.9 | 83.02 | 185.7 | 391.9 |
| ek_dor8_r4_1 B->Y rise | 52.86 | 130.8 | 276.7 | 82.76 | 185.5 | 391.6 |
| ek_dor8_r4_1 C->Y rise | 52.86 | 130.8 | 276.7 | 82.76 | 185.5 | 391.6 |
| ek_dor8_r4_1 D->Y rise | 52.86 | 130.8 | 276.7 | 82.76 | 185.5 | 391.6 |
| ek_dor8_r4_1 E->Y rise | 52.86 | 130.8 | 276.7 | 82.76 | 185.5 | 391.6 |
| ek_dor8_r4_1 F->Y rise | 52.86 | 130.8 | 276.7 | 82.76 | 185.5 | 391.6 |
| ek_dor8_r4_1 G->Y rise | 52.86 | 130.8 | 276.7 | 82.76 | 185.5 | 391.6 |
| ek_dor8_r4_1 H->Y rise | 52.85 | 130.8 | 276.7 | 82.74 | 185.4 | 391.6 |
| ek_dor8_r4_1 CLK->Y fall (precharge) | 159.8 | 289.0 | 546.9 | 251.1 | 444.0 | 811.6 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 A->Y rise (timed) | 57.05 | 154.5 | 331.7 | 88.01 | 223.6 | 488.4 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 A->Y rise (timed), Liberty | 57.18 | 157.4 | 332.2 | 84.87 | 229.1 | 492.1 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 B->Y rise | 52.19 | 147.3 | 315.6 | 80 | 214.2 | 469.3 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 B->Y rise, Liberty | 53.52 | 147.6 | 312.2 | 78.05 | 217.3 | 469.3 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 C->Y rise | 61.18 | 158.9 | 336.3 | 94.41 | 230.3 | 495.5 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 C->Y rise, Liberty | 61.7 | 162.1 | 337.2 | 91.82 | 235.9 | 499.4 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 D->Y rise | 56.26 | 151.6 | 320.2 | 86.27 | 220.9 | 476.4 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 D->Y rise, Liberty | 57.83 | 152.3 | 317.4 | 84.82 | 224.1 | 476.8 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 E->Y rise | 63.62 | 162.3 | 340.2 | 98.12 | 235.7 | 501.6 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 E->Y rise, Liberty | 64 | 165.4 | 341.0 | 95.44 | 240.8 | 505.0 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 F->Y rise | 58.66 | 155.1 | 324.1 | 89.92 | 226.2 | 482.5 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 F->Y rise, Liberty | 60.05 | 155.6 | 321.2 | 88.31 | 229.0 | 482.3 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 G->Y rise | 64.64 | 164.9 | 343.6 | 99.63 | 239.6 | 506.8 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 G->Y rise, Liberty | 64.73 | 167.5 | 343.5 | 96.53 | 244.0 | 508.8 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 H->Y rise | 59.59 | 157.7 | 327.5 | 91.32 | 230.1 | 487.6 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 H->Y rise, Liberty | 60.76 | 157.8 | 323.6 | 89.28 | 232.2 | 486.1 |
| sg13g2_nor2_1 x4 + sg13g2_nand4_1 A->Y fall | 123.7 | 330.5 | 707.4 | 195.3 | 524.6 | 1135.0 |
| sg13g2_or4_1 A->Y rise (timed) | 65 | 170.1 | 371.5 | 103.2 | 248.3 | 535.1 |
| sg13g2_or4_1 A->Y rise (timed), Liberty | 67.55 | 180.1 | 374.2 | 104.2 | 261.1 | 548.1 |
| sg13g2_or4_1 B->Y rise | 64.18 | 167.1 | 363.8 | 101.2 | 243.5 | 526.1 |
| sg13g2_or4_1 B->Y rise, Liberty | 66.77 | 176.7 | 365.6 | 102.6 | 256.5 | 538.1 |
| sg13g2_or4_1 C->Y rise | 60.7 | 162.0 | 352.7 | 95.03 | 235.3 | 513.3 |
| sg13g2_or4_1 C->Y rise, Liberty | 63.21 | 170.5 | 353.1 | 96.33 | 247.6 | 522.9 |
| sg13g2_or4_1 D->Y rise | 54.26 | 154.3 | 336.9 | 84.43 | 223.3 | 494.5 |
| sg13g2_or4_1 D->Y rise, Liberty | 57.48 | 161.9 | 337.6 | 87.28 | 235.7 | 503.3 |
| sg13g2_or4_1 A->Y fall | 174.5 | 288.6 | 443.6 | 268.1 | 444.8 | 682.8 |

## What the numbers show

- typ, p3: ours takes 1.36x the area of sg13g2_nor2_1 x4 + sg13g2_nand4_1. Evaluation t_E is 0.71x the reference's A rise. With the output toggling every cycle ours draws 104.4 uW (supply and inputs) against 49.8 uW; with the output held at 0 the clock costs ours 13.22 uW, where the reference draws only leakage (0.00064 uW).
- slow, p3: ours takes 1.36x the area of sg13g2_nor2_1 x4 + sg13g2_nand4_1. Evaluation t_E is 0.73x the reference's A rise. With the output toggling every cycle ours draws 72.5 uW (supply and inputs) against 28.8 uW; with the output held at 0 the clock costs ours 10.22 uW, where the reference draws only leakage (0.003 uW). Y swings only 79% of VDD in the last cycle: it does not reach both rails within a 1 ns phase here, so ours is not a full-swing 500 MHz gate at this slew and load and its power is not a full-swing figure.
- sg13g2_nor2_1 x4 + sg13g2_nand4_1, rising delay of its input paths (typ): at p0 52.2 to 64.6 ps, the timed A number 6 of 8 from the slowest (G, 1.13x its delay); at p3 315.6 to 343.6 ps, the timed A number 4 of 8 from the slowest (G, 1.04x its delay).
- sg13g2_or4_1, rising delay of its input paths (typ): at p0 54.3 to 65.0 ps, the timed A the slowest; at p3 336.9 to 371.5 ps, the timed A the slowest.
- Speed targets: 32 of 54 ratios met (ratios 0.71 to 1.09). 22 entries miss; each is a row of UNMET.md.
