# Keeper of every domino cell

Made by `make reports`, which runs `python -m elkeep.characterization.keeper report --cell all --build build --run-dir build/keeper --out reports/keeper.md` on each cell's extracted netlist (Magic, parasitic C) that `make` builds, at the commit that holds this file. No commit hash is written here (it would change the file at every commit): tests/test_54_rebuild.py writes the report again from that commit's sources and fails on any byte that differs. Do not edit.

## Noise rule, search and curve

Supply 1.20 V at every corner; the topmost inputs (their NMOS at the dynamic node) at 0.24 V, the other data inputs and CLK at 1.20 V, dynamic node precharged; fail if Y > 0.12 V. Each check: an operating point with the dynamic node set high (.nodeset), and a transient that precharges with CLK low, raises CLK and holds the inputs for 1 us (Y at the end). Corners (models, temperature): typ (mos_tt, 25 C), slow (mos_ss, 125 C). Widths from Act.a = 0.150 um up on the 0.005 um grid; the first width passing at both corners is the narrowest; the drawn keeper must equal it.

Curve: the DC level of the topmost inputs (all at one level) that lifts Y to 0.12 V, supply and the others at 1.20 V as in the rule, from precharge; bisection over 0..1.20 V, 16 steps. Evaluation: CLK rise 50% to Y rise 50%, typ, CLK slew 0.1 ns (20-80%), load 10 fF. Power: average supply power at typ, 500 MHz, CLK 50% duty, the evaluating inputs 1 in even cycles and 0 in odd ones, changing 0.4 ns into the precharge half (Y evaluates every other cycle), same slew and load, averaged over 4 cycles after 1.

| cell | topmost at 0.24 V | narrowest passing (um) | drawn (um) | worst Y at narrowest (V) | verdict |
|---|---|---|---|---|---|
| ek_dand2_r4_1 | A | 0.150 | 0.150 | 1.72e-06 | pass |
| ek_dor8_r4_1 | A, B, C, D, E, F, G, H | 0.150 | 0.150 | 1.87e-06 | pass |

## ek_dand2_r4_1

Y = (CLK&(A&B)). Netlist `ek_dand2_r4_1.pex.spice`. Topmost: A at 0.24 V; B and CLK at 1.20 V.

### Search

| keeper w (um) | Y typ DC / tran (V) | Y slow DC / tran (V) | verdict |
|---|---|---|---|
| 0.150 | 1.37e-07 / 1.68e-07 | 1.69e-06 / 1.72e-06 | pass |
| none | 1.2 / 1.2 | 1.2 / 1.2 | FAIL |

Narrowest passing keeper: **0.150 um**; drawn: **0.150 um** (equal).

### Keeper curve

Evaluation and power with every data input at 1 (the evaluation state of the cell's CLK->Y arc).

| keeper w (um) | A lifting Y, typ (V) | A lifting Y, slow (V) | evaluation typ (ps) | power typ (uW) |
|---|---|---|---|---|
| 0.150 | 0.617 | 0.582 | 98.9 | 12.14 |
| 0.200 | 0.615 | 0.589 | 99.3 | 12.19 |
| 0.250 | 0.632 | 0.610 | 100.5 | 12.34 |
| 0.300 | 0.652 | 0.632 | 102.1 | 12.53 |
| 0.400 | 0.690 | 0.673 | 105.5 | 12.95 |
| 0.500 | 0.726 | 0.710 | 109.3 | 13.42 |
| 0.600 | 0.759 | 0.745 | 113.6 | 13.93 |
| 0.800 | 0.820 | 0.808 | 123.7 | 15.09 |
| 1.000 | 0.876 | 0.865 | 136.5 | 16.52 |

The 0.15 and 0.20 um keepers behave alike: the kit's PMOS model gives the same drive at both widths (narrow-width effect).

### What binds the keeper

The minimum drawable width (Act.a = 0.150 um) binds the keeper, not the noise rule: with 0.24 V on A the narrowest drawable keeper holds Y at 1.72e-06 V at worst against the 0.12 V limit. SG13G2 has one thin-oxide Vt and its NMOS leaks little at 0.24 V on the gate; without a keeper the node still leaks away and the rule fails (row 'none'). A wider keeper only buys noise margin on the input (curve above) at the cost of evaluation time and power.

## ek_dor8_r4_1

Y = (CLK&(A|B|C|D|E|F|G|H)). Netlist `ek_dor8_r4_1.pex.spice`. Topmost: A, B, C, D, E, F, G, H at 0.24 V; CLK at 1.20 V.

### Search

| keeper w (um) | Y typ DC / tran (V) | Y slow DC / tran (V) | verdict |
|---|---|---|---|
| 0.150 | 1.42e-07 / 8.36e-08 | 1.87e-06 / 1.84e-06 | pass |
| none | 1.2 / 1.2 | 1.2 / 1.2 | FAIL |

Narrowest passing keeper: **0.150 um**; drawn: **0.150 um** (equal).

### Keeper curve

Evaluation and power with A at 1 and the other data inputs at 0 (the evaluation state of the cell's CLK->Y arc).

| keeper w (um) | topmost inputs lifting Y, typ (V) | topmost inputs lifting Y, slow (V) | evaluation typ (ps) | power typ (uW) |
|---|---|---|---|---|
| 0.150 | 0.449 | 0.418 | 105.1 | 22.73 |
| 0.200 | 0.448 | 0.421 | 105.4 | 22.78 |
| 0.250 | 0.455 | 0.431 | 106.2 | 22.94 |
| 0.300 | 0.464 | 0.441 | 107.1 | 23.13 |
| 0.400 | 0.481 | 0.459 | 109.1 | 23.55 |
| 0.500 | 0.496 | 0.475 | 111.2 | 24.00 |
| 0.600 | 0.510 | 0.488 | 113.4 | 24.47 |
| 0.800 | 0.533 | 0.512 | 118.2 | 25.48 |
| 1.000 | 0.553 | 0.532 | 123.5 | 26.59 |

The 0.15 and 0.20 um keepers behave alike: the kit's PMOS model gives the same drive at both widths (narrow-width effect).

### What binds the keeper

The minimum drawable width (Act.a = 0.150 um) binds the keeper, not the noise rule: with 0.24 V on A, B, C, D, E, F, G, H the narrowest drawable keeper holds Y at 1.87e-06 V at worst against the 0.12 V limit. SG13G2 has one thin-oxide Vt and its NMOS leaks little at 0.24 V on the gate; without a keeper the node still leaks away and the rule fails (row 'none'). A wider keeper only buys noise margin on the input (curve above) at the cost of evaluation time and power.
