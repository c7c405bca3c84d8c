# Node table axes against the whole grid

Written by `zephrc compare-libraries REFERENCE OTHER` for each flavour at `tt_25c` and `ff_0c`. The reference libraries were characterised on the whole grid by the code of commit 9e36462 (`zephrc characterise --corner C -j 6`) and written by `zephrc liberty` of that commit at `tt_25c`. At `ff_0c` they were written by a build of the work that became commit ba86e1e, taken before the node axes and the kept refinement points were added. Its Liberty writer and solver differed from commit 9e36462 only by the allocation-free table look-ups and a print of each node's range, and its library of AOI21xp5_R at `tt_25c` was byte for byte that of commit 9e36462. The other libraries were built by `make library` on commit 53dd03c, with the thinned input axis and the shortened node axis. Each row is a cell's worst table entry, as a share of the arc bound (5 % or 2 ps, whichever is larger).

## tt_25c

| cell | worst table | slew (ps) | load (fF) | reference (ps) | other (ps) | share of bound |
|---|---|---|---|---|---|---|
| INVx3_ASAP7_75t_R | cell_rise A | 5 | 0.72 | 4.381 | 4.381 | 0.000 |
| BUFx4f_ASAP7_75t_R | cell_rise A | 5 | 0.72 | 13.821 | 13.821 | 0.000 |
| NAND2xp5_ASAP7_75t_R | cell_rise A | 5 | 0.72 | 10.095 | 10.095 | 0.000 |
| AOI21xp5_ASAP7_75t_R | cell_rise A1 | 5 | 0.72 | 12.464 | 12.464 | 0.000 |
| XOR2xp5_ASAP7_75t_R | rise_transition A | 320 | 4.32 | 128.816 | 128.816 | 0.000 |
| MAJIxp5_ASAP7_75t_R | fall_transition B | 120 | 8.64 | 123.170 | 123.170 | 0.000 |
| INVx3_ASAP7_75t_L | cell_rise A | 5 | 0.72 | 3.654 | 3.654 | 0.000 |
| BUFx4f_ASAP7_75t_L | cell_rise A | 5 | 0.72 | 11.213 | 11.213 | 0.000 |
| NAND2xp5_ASAP7_75t_L | cell_rise A | 5 | 0.72 | 8.400 | 8.400 | 0.000 |
| AOI21xp5_ASAP7_75t_L | cell_rise A1 | 5 | 0.72 | 9.882 | 9.882 | 0.000 |
| XOR2xp5_ASAP7_75t_L | fall_transition B | 240 | 8.64 | 138.137 | 138.138 | 0.000 |
| MAJIxp5_ASAP7_75t_L | cell_fall C | 80 | 17.28 | 102.606 | 102.606 | 0.000 |
| INVx3_ASAP7_75t_SL | cell_rise A | 5 | 0.72 | 3.178 | 3.178 | 0.000 |
| BUFx4f_ASAP7_75t_SL | cell_rise A | 5 | 0.72 | 9.787 | 9.787 | 0.000 |
| NAND2xp5_ASAP7_75t_SL | cell_rise A | 5 | 0.72 | 7.278 | 7.278 | 0.000 |
| AOI21xp5_ASAP7_75t_SL | cell_rise A1 | 5 | 0.72 | 8.217 | 8.217 | 0.000 |
| XOR2xp5_ASAP7_75t_SL | cell_fall B | 7.5 | 34.56 | 148.351 | 148.351 | 0.000 |
| MAJIxp5_ASAP7_75t_SL | rise_transition C | 160 | 17.28 | 236.645 | 236.646 | 0.000 |

## ff_0c

| cell | worst table | slew (ps) | load (fF) | reference (ps) | other (ps) | share of bound |
|---|---|---|---|---|---|---|
| INVx3_ASAP7_75t_R | cell_rise A | 5 | 0.72 | 3.400 | 3.400 | 0.000 |
| BUFx4f_ASAP7_75t_R | cell_fall A | 160 | 69.12 | 81.339 | 81.338 | 0.000 |
| NAND2xp5_ASAP7_75t_R | cell_rise A | 5 | 0.72 | 7.355 | 7.355 | 0.000 |
| AOI21xp5_ASAP7_75t_R | cell_rise A1 | 5 | 0.72 | 8.597 | 8.597 | 0.000 |
| XOR2xp5_ASAP7_75t_R | fall_transition B | 10 | 2.88 | 31.310 | 31.314 | 0.002 |
| MAJIxp5_ASAP7_75t_R | fall_transition B | 80 | 11.52 | 113.394 | 113.393 | 0.000 |
| INVx3_ASAP7_75t_L | cell_rise A | 5 | 0.72 | 2.893 | 2.893 | 0.000 |
| BUFx4f_ASAP7_75t_L | cell_rise A | 5 | 0.72 | 8.936 | 8.936 | 0.000 |
| NAND2xp5_ASAP7_75t_L | cell_rise A | 5 | 0.72 | 6.362 | 6.362 | 0.000 |
| AOI21xp5_ASAP7_75t_L | cell_rise A1 | 5 | 0.72 | 7.127 | 7.127 | 0.000 |
| XOR2xp5_ASAP7_75t_L | rise_transition A | 5 | 11.52 | 120.950 | 120.950 | 0.000 |
| MAJIxp5_ASAP7_75t_L | fall_transition B | 7.5 | 23.04 | 191.415 | 191.415 | 0.000 |
| INVx3_ASAP7_75t_SL | cell_rise A | 5 | 0.72 | 2.487 | 2.487 | 0.000 |
| BUFx4f_ASAP7_75t_SL | fall_transition A | 160 | 0.72 | 11.453 | 11.453 | 0.000 |
| NAND2xp5_ASAP7_75t_SL | cell_rise A | 5 | 0.72 | 5.662 | 5.662 | 0.000 |
| AOI21xp5_ASAP7_75t_SL | cell_rise A1 | 5 | 0.72 | 6.118 | 6.118 | 0.000 |
| XOR2xp5_ASAP7_75t_SL | cell_fall B | 5 | 1.44 | 11.351 | 11.351 | 0.000 |
| MAJIxp5_ASAP7_75t_SL | rise_transition B | 60 | 11.52 | 115.275 | 115.275 | 0.000 |
