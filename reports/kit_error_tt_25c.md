# Error against the kit's tables

Written by `zephrc kit-error --report reports/kit_error_tt_25c.md` on commit f20275c. It reads `models/reference.tt_25c.csv` and `report.json` of the signoff run in `build/signoff/zephrc-ci`, whose verdict was PASS. The pictures are in `build/histograms`.

signoff's own figure for the corner is a median error of 2.18 %.

## Per flavour

The error of an entry is (zephrc - kit) / |kit|, over every delay and slew entry that signoff compared. A delay can be negative at a slow input and a light load, which is why the magnitude is taken.

| flavour | entries | median of the absolute error (%) | below -10 | -10 to -5 | -5 to -3 | -3 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 5 | 5 to 10 | 10 and up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L | 7208 | 2.02 | 0 | 103 | 409 | 477 | 523 | 768 | 885 | 1386 | 1070 | 1027 | 336 | 224 |
| R | 6760 | 2.57 | 4 | 315 | 416 | 309 | 441 | 506 | 580 | 701 | 1355 | 1505 | 488 | 140 |
| SL | 6864 | 1.85 | 1 | 224 | 586 | 527 | 624 | 783 | 947 | 1310 | 883 | 508 | 249 | 222 |

## Per cell

The worst arc is the delay or slew item of signoff's `arcs` check that lies furthest from ngspice, as a share of the arc bound (5 % or 2 ps), against the largest ngspice value over the side states.

| cell | entries | median of the absolute error (%) | worst arc item | table (ps) | ngspice (ps) | share of bound |
|---|---|---|---|---|---|---|
| AOI21xp5_ASAP7_75t_L | 1560 | 1.74 | delay/A2-Y/fall/between | 31.65 | 31.96 | 0.16 |
| AOI21xp5_ASAP7_75t_R | 1560 | 2.30 | delay/A1-Y/rise | 46.91 | 47.41 | 0.21 |
| AOI21xp5_ASAP7_75t_SL | 1560 | 1.67 | delay/A2-Y/rise | 253.04 | 254.52 | 0.12 |
| BUFx4f_ASAP7_75t_L | 572 | 1.94 | slew/A-Y/rise/between | 80.80 | 81.09 | 0.07 |
| BUFx4f_ASAP7_75t_R | 572 | 2.48 | delay/A-Y/fall | 27.96 | 27.78 | 0.09 |
| BUFx4f_ASAP7_75t_SL | 572 | 1.58 | slew/A-Y/fall | 53.02 | 53.17 | 0.06 |
| INVx3_ASAP7_75t_L | 676 | 2.03 | slew/A-Y/rise/between | 17.10 | 17.31 | 0.10 |
| INVx3_ASAP7_75t_R | 676 | 2.94 | slew/A-Y/rise/between | 9.57 | 9.82 | 0.12 |
| INVx3_ASAP7_75t_SL | 676 | 2.01 | slew/A-Y/rise/between | 74.38 | 75.06 | 0.18 |
| MAJIxp5_ASAP7_75t_L | 1560 | 2.02 | slew/C-Y/rise/between | 30.59 | 30.32 | 0.13 |
| MAJIxp5_ASAP7_75t_R | 1560 | 2.59 | slew/B-Y/rise/between | 51.90 | 52.58 | 0.26 |
| MAJIxp5_ASAP7_75t_SL | 1560 | 1.92 | slew/A-Y/fall | 18.71 | 19.05 | 0.17 |
| NAND2xp5_ASAP7_75t_L | 1040 | 2.25 | delay/B-Y/rise/between | 150.14 | 151.56 | 0.19 |
| NAND2xp5_ASAP7_75t_R | 1040 | 2.57 | delay/A-Y/fall | 43.37 | 43.94 | 0.26 |
| NAND2xp5_ASAP7_75t_SL | 1040 | 2.12 | slew/B-Y/fall/between | 57.01 | 57.50 | 0.17 |
| XOR2xp5_ASAP7_75t_L | 1800 | 2.18 | delay/A-Y/fall/between | 102.02 | 102.74 | 0.14 |
| XOR2xp5_ASAP7_75t_R | 1352 | 2.72 | slew/A-Y/rise | 49.09 | 48.49 | 0.25 |
| XOR2xp5_ASAP7_75t_SL | 1456 | 1.93 | slew/B-Y/rise/between | 39.65 | 39.35 | 0.15 |
