# ek_dand2_r4_1 next to the kit's static gates

Made by `make reports`, which runs `python -m elkeep.characterization.compare report --cell ek_dand2_r4_1 --build build --out-dir reports` (`--jobs N` only sets how many runs go at once) on the cell's GDS and extraction that `make` builds and on the committed `lib/elkeep_*.lib`, at the commit that holds this file. No commit hash is written here (it would change the file at every commit): tests/test_54_rebuild.py writes the report again from that commit's sources and fails on any byte that differs, and tests/test_32_report.py measures it again and fails on any table entry more than 1% off. Do not edit.

- Netlists: ours is extracted from the GDS (Magic, parasitic C). The kit's gates, sg13g2_and2_1, are the kit's own SPICE netlists, **pre-layout** (the kit ships no extracted netlist), wired as the description says; they lack the wiring capacitance ours carries. The bench reproduces the kit's Liberty on them (Liberty rows).
- Corners: typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C). Everything on the kit's models.
- Points of the kit Liberty's TIMING_DELAY_7x7ds1 index diagonal (input slew 20-80%, linear ramp of slew / 0.6; output load): p0 18.6 ps / 1.0 fF; p1 96.6 ps / 23.4 fF; p3 329.4 ps / 64.8 fF. The figure table is at p3, the middle of the index. Delays at 50% VDD, transitions 20%-80%, as the kit's Liberty.
- Ours, Y = (CLK&(A&B)): evaluation t_E, CLK rises with A = 1, B = 1 (the description's evaluation state); precharge, CLK falls after it, the data held. The Liberty rows are the largest over every state in which the arc occurs (the precharge is slowest with every input held at 1; the file's comments name the state of each point); data, each pin rises 0.3 ns after the CLK ramp with the others at the levels under which Y follows it (A: B = 1; B: A = 1).
- Kit gates: each input they read rises and falls with the others at their non-controlling level (sg13g2_and2_1: 1). Speed ratios divide our rising delays by the rising delay of sg13g2_and2_1 from A (its `timed` input).
- Power at 500 MHz (2 ns period) at p3, averaged over 4 cycles after 1. Output toggling every cycle: ours with the evaluation state and CLK at 50% duty (Y evaluates and precharges each cycle); the kit gates with their timed input a 500 MHz 50% square wave. Output held at 0: ours with B = 1, A = 0 and CLK running; the kit gates with the timed input at 0 (nothing switches). Supply power: VDD * I(VDD), load charging included. Input drive power: VDD times the charge the input sources push into the pins (a driver's pull-up takes it from its supply); for ours mostly the clock.
- Liberty rows: ours from `lib/elkeep_*.lib`; the kit's from its Liberty, along the path through each gate for a composite (an STA estimate, not a simulation).
- `-` stands only where a figure does not exist: the kit gates have no clock, so they have no evaluation t_E and no Liberty CLK->Y arc. Every other figure is measured or read; one that cannot be (a run without its measurement, a Liberty file or table missing or unreadable, a value that is not a number) stops the report with its cause, and no report is written.

## Figures at p3 (329.4 ps / 64.8 fF)

| figure | ek_dand2_r4_1 typ | sg13g2_and2_1 typ | ek_dand2_r4_1 slow | sg13g2_and2_1 slow |
|---|---|---|---|---|
| area (um2) | 21.77 | 9.07 | 21.77 | 9.07 |
| transistors | 13 | 6 | 13 | 6 |
| evaluation t_E: CLK->Y rise (ps) | 230.0 | - | 346.7 | - |
| rise: slowest data pin (ours), timed input (kit) (ps) | 256.0 | 338.2 | 368.0 | 498.6 |
| precharge CLK->Y fall (ours), timed input fall (kit) (ps) | 622.8 | 294.8 | 922.2 | 443.9 |
| output rise transition 20-80% (ps) | 169.3 | 270.1 | 259.4 | 416.5 |
| output fall transition 20-80% (ps) | 348.5 | 202.2 | 584.0 | 332.9 |
| supply power, output toggling every cycle (uW) | 62.35 | 53.16 | 35.41 | 41.7 |
| input drive power, same pattern (uW) | 10.67 | 2.423 | 8.081 | 1.866 |
| output swing in the last cycle, same pattern (% VDD) | 98.72 | 101.0 | 67.46 | 98.35 |
| supply power, output held at 0 (uW) | 0.0008093 | 0.0001111 | 0.003158 | 0.0005838 |
| input drive power, output held at 0 (uW) | 6.149 | 2.01e-05 | 4.727 | 3.451e-06 |
| Liberty: CLK->Y rise (ps) | 230.1 | - | 346.7 | - |
| Liberty: rise, slowest data pin (ours), timed input (kit) (ps) | 255.9 | 338.0 | 367.7 | 505.8 |
| Liberty: precharge fall (ours), timed input fall (kit) (ps) | 622.9 | 295.7 | 922.1 | 450.8 |

## Speed against the targets (ratio to sg13g2_and2_1 A rise)

Each ratio: our rising delay over the reference's at the same corner and point; the target beside it is the largest ratio allowed.

| arc, corner | p0 | p0 target | p1 | p1 target | p3 | p3 target | verdict |
|---|---|---|---|---|---|---|---|
| CLK->Y rise, typ | 0.893 | 0.90 | 0.760 | 0.80 | 0.680 | 0.75 | met |
| A->Y rise, typ | 0.736 | 0.90 | 0.743 | 0.90 | 0.741 | 0.90 | met |
| B->Y rise, typ | 0.832 | 0.90 | 0.776 | 0.90 | 0.757 | 0.90 | met |
| CLK->Y rise, slow | 0.859 | 0.90 | 0.766 | 0.80 | 0.695 | 0.75 | met |
| A->Y rise, slow | 0.710 | 0.90 | 0.717 | 0.90 | 0.715 | 0.90 | met |
| B->Y rise, slow | 0.799 | 0.90 | 0.758 | 0.90 | 0.738 | 0.90 | met |

| area | ours (um2) | at most (um2) | verdict |
|---|---|---|---|
| ek_dand2_r4_1 | 21.77 | 21.80 | met |

## Rising delays along the kit index diagonal (ps)

Every input path of each kit gate (timed: the reference's `timed` input), its Liberty value, and ours.

| arc | typ p0 | typ p1 | typ p3 | slow p0 | slow p1 | slow p3 |
|---|---|---|---|---|---|---|
| ek_dand2_r4_1 CLK->Y rise (t_E) | 56.7 | 122.6 | 230.0 | 86.13 | 181.5 | 346.7 |
| ek_dand2_r4_1 A->Y rise | 46.77 | 120.0 | 250.7 | 71.16 | 169.7 | 356.6 |
| ek_dand2_r4_1 B->Y rise | 52.85 | 125.2 | 256.0 | 80.05 | 179.4 | 368.0 |
| ek_dand2_r4_1 CLK->Y fall (precharge) | 229.1 | 360.8 | 622.8 | 357.1 | 552.4 | 922.2 |
| sg13g2_and2_1 A->Y rise (timed) | 63.52 | 161.4 | 338.2 | 100.2 | 236.8 | 498.6 |
| sg13g2_and2_1 A->Y rise (timed), Liberty | 66.3 | 168.2 | 338.0 | 102.8 | 247.4 | 505.8 |
| sg13g2_and2_1 B->Y rise | 69.29 | 166.5 | 343.0 | 108.9 | 247.9 | 509.3 |
| sg13g2_and2_1 B->Y rise, Liberty | 70.86 | 171.4 | 342.0 | 109.9 | 254.5 | 515.0 |
| sg13g2_and2_1 A->Y fall | 54.23 | 141.6 | 294.8 | 81.76 | 206.8 | 443.9 |

## What the numbers show

- typ, p3: ours takes 2.40x the area of sg13g2_and2_1. Evaluation t_E is 0.68x the reference's A rise. With the output toggling every cycle ours draws 73.0 uW (supply and inputs) against 55.6 uW; with the output held at 0 the clock costs ours 6.15 uW, where the reference draws only leakage (0.00013 uW).
- slow, p3: ours takes 2.40x the area of sg13g2_and2_1. Evaluation t_E is 0.70x the reference's A rise. With the output toggling every cycle ours draws 43.5 uW (supply and inputs) against 43.6 uW; with the output held at 0 the clock costs ours 4.73 uW, where the reference draws only leakage (0.00059 uW). Y swings only 67% of VDD in the last cycle: it does not reach both rails within a 1 ns phase here, so ours is not a full-swing 500 MHz gate at this slew and load and its power is not a full-swing figure.
- sg13g2_and2_1, rising delay of its input paths (typ): at p0 63.5 to 69.3 ps, the timed A number 2 of 2 from the slowest (B, 1.09x its delay); at p3 338.2 to 343.0 ps, the timed A number 2 of 2 from the slowest (B, 1.01x its delay).
- Speed targets: 18 of 18 ratios met (ratios 0.68 to 0.89). Every target is met.
