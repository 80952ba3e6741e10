# Figures not yet met

Each row is a figure or check of an open issue that is not yet met. `.ci/run` prints this file.
No release is cut while a row remains.

| issue | figure or check | state |
|---|---|---|
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p0, at most 0.90 | 1.071 |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p1, at most 0.75 | 0.830 |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p3, at most 0.70 | 0.708 |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p0, at most 0.90 | 1.085 |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p1, at most 0.75 | 0.862 |
| 5 | ek_dor8_r4_1 CLK->Y rise / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p3, at most 0.70 | 0.733 |
| 5 | ek_dor8_r4_1 A/B/C/D/E/F/G/H->Y rise (worst) / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, typ p0, at most 0.90 | 0.929 |
| 5 | ek_dor8_r4_1 A/B/C/D/E/F/G/H->Y rise (worst) / sg13g2_nor2_1 x4 + sg13g2_nand4_1 A rise, slow p0, at most 0.90 | 0.943 |
| 6 | characterization speed (`make bench`): ek_dor8_r4_1 seconds per 7x7 delay table per core, at most 5 s | 7.3 s (typ CLK->Y; 5.1-6.0 s at slow and fast, data arcs 5.1-5.9 s) |
| 6 | CI on 2 cores with three corners plus four flops and an 8-bit column, at most 60 min (the projection `.ci/run` prints) | 134 min projected (33 min today; a flop counted as 61/47 of a domino cell's CI seconds, the column as eight domino cells) |
