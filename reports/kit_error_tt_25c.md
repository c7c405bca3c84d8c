# Error against the kit's tables

Written by `zephrc kit-error --report reports/kit_error_tt_25c.md` on commit f5536dd-dirty. It reads `models/reference.tt_25c.csv` and `report.json` of the signoff run in `build/signoff/zephrc-ci`, whose verdict was PASS. The pictures are in `build/histograms`.

signoff's own figure for the corner is a median error of 2.21 %.

## Per flavour

The error of an entry is (zephrc - kit) / |kit|, over every delay and slew entry that signoff compared. A delay can be negative at a slow input and a light load, which is why the magnitude is taken.

| flavour | entries | median of the absolute error (%) | below -10 | -10 to -5 | -5 to -3 | -3 to -2 | -2 to -1 | -1 to 0 | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 5 | 5 to 10 | 10 and up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| L | 7208 | 2.09 | 0 | 99 | 392 | 428 | 479 | 799 | 878 | 1269 | 1194 | 1106 | 342 | 222 |
| R | 6968 | 2.67 | 4 | 306 | 406 | 306 | 429 | 538 | 568 | 745 | 1405 | 1532 | 585 | 144 |
| SL | 6864 | 1.88 | 1 | 191 | 569 | 532 | 617 | 755 | 950 | 1296 | 957 | 523 | 251 | 222 |

## Per cell

The worst arc is the delay or slew item of signoff's `arcs` check that lies furthest from ngspice, as a share of the arc bound (5 % or 2 ps), against the largest ngspice value over the side states.

| cell | entries | median of the absolute error (%) | worst arc item | table (ps) | ngspice (ps) | share of bound |
|---|---|---|---|---|---|---|
| AOI21xp5_ASAP7_75t_L | 1560 | 1.74 | delay/A2-Y/fall/between | 31.65 | 31.96 | 0.16 |
| AOI21xp5_ASAP7_75t_R | 1560 | 2.30 | delay/A1-Y/rise | 46.91 | 47.41 | 0.21 |
| AOI21xp5_ASAP7_75t_SL | 1560 | 1.67 | delay/A2-Y/rise | 253.04 | 254.52 | 0.12 |
| BUFx4f_ASAP7_75t_L | 572 | 2.02 | delay/A-Y/rise/between | 54.95 | 55.11 | 0.06 |
| BUFx4f_ASAP7_75t_R | 572 | 2.62 | delay/A-Y/fall | 27.93 | 27.78 | 0.07 |
| BUFx4f_ASAP7_75t_SL | 572 | 1.55 | slew/A-Y/rise/between | 72.15 | 71.86 | 0.08 |
| INVx3_ASAP7_75t_L | 676 | 2.03 | slew/A-Y/rise/between | 17.10 | 17.31 | 0.10 |
| INVx3_ASAP7_75t_R | 676 | 2.94 | slew/A-Y/rise/between | 9.57 | 9.82 | 0.12 |
| INVx3_ASAP7_75t_SL | 676 | 2.01 | slew/A-Y/rise/between | 74.38 | 75.06 | 0.18 |
| MAJIxp5_ASAP7_75t_L | 1560 | 2.16 | slew/C-Y/rise/between | 30.75 | 30.32 | 0.21 |
| MAJIxp5_ASAP7_75t_R | 1560 | 2.76 | slew/C-Y/rise | 55.99 | 54.76 | 0.45 |
| MAJIxp5_ASAP7_75t_SL | 1560 | 1.99 | slew/C-Y/fall/between | 93.01 | 91.59 | 0.31 |
| NAND2xp5_ASAP7_75t_L | 1040 | 2.25 | delay/B-Y/rise/between | 150.14 | 151.56 | 0.19 |
| NAND2xp5_ASAP7_75t_R | 1040 | 2.57 | delay/A-Y/fall | 43.37 | 43.94 | 0.26 |
| NAND2xp5_ASAP7_75t_SL | 1040 | 2.12 | slew/B-Y/fall/between | 57.01 | 57.50 | 0.17 |
| XOR2xp5_ASAP7_75t_L | 1800 | 2.19 | delay/A-Y/fall/between | 102.02 | 102.74 | 0.14 |
| XOR2xp5_ASAP7_75t_R | 1560 | 2.82 | slew/A-Y/rise | 43.91 | 43.12 | 0.37 |
| XOR2xp5_ASAP7_75t_SL | 1456 | 1.96 | slew/B-Y/rise/between | 39.72 | 39.35 | 0.18 |
