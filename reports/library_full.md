# Library sign-off

Written by `zephrc library-report --signoff build/signoff/zephrc-full --report reports/library_full.md --built-by `make library` steps with 7 workers under `taskset -c 1-7` on commit 7232106 on an otherwise quiet machine: `make models VARIANT=full`, then the new committed sample `lib/full/zephrc_R_tt_25c.lib` copied from the build, then `make signoff-run histograms VARIANT=full` (characterise 2,364 s, liberty 162 s, signoff 298 s of wall time)` on commit 7232106-dirty. It reads `report.json` and the `models/reference.CORNER.csv` files of the signoff run in `build/signoff/zephrc-full`. The libraries were built by `make library` steps with 7 workers under `taskset -c 1-7` on commit 7232106 on an otherwise quiet machine: `make models VARIANT=full`, then the new committed sample `lib/full/zephrc_R_tt_25c.lib` copied from the build, then `make signoff-run histograms VARIANT=full` (characterise 2,364 s, liberty 162 s, signoff 298 s of wall time).

signoff's verdict: **PASS**.

## Checks

| check | status | items passed |
|---|---|---|
| arcs | pass | 2592 of 2592 |
| faults | pass | 4 of 4 |
| goals | n/a | 0 of 0 |
| liberty | pass | 464 of 464 |
| lock | pass | 3 of 3 |
| logic | pass | 144 of 144 |
| rebuilt | pass | 1 of 1 |
| reference | pass | 3 of 3 |
| spec | pass | 5 of 5 |

## Worst arc per corner

The delay or slew item of signoff's `arcs` check furthest from ngspice at each corner, over every cell, as a share of the arc bound (5 % or 2 ps), against the largest ngspice value over the side states.

| corner | cell | item | table (ps) | ngspice (ps) | share of bound | note |
|---|---|---|---|---|---|---|
| tt_25c | MAJIxp5_ASAP7_75t_R | slew/B-Y/rise/between | 51.90 | 52.58 | 0.26 |  |
| tt_50c | MAJIxp5_ASAP7_75t_R | slew/A-Y/fall/between | 87.85 | 89.71 | 0.42 |  |
| tt_75c | XOR2xp5_ASAP7_75t_R | slew/A-Y/rise | 31.89 | 31.25 | 0.32 |  |
| tt_100c | XOR2xp5_ASAP7_75t_R | delay/A-Y/fall/between | 32.60 | 33.22 | 0.31 |  |
| tt_125c | INVx3_ASAP7_75t_L | slew/A-Y/fall/between | 105.66 | 107.25 | 0.30 |  |
| tt_150c | XOR2xp5_ASAP7_75t_R | delay/A-Y/fall/between | 30.93 | 31.47 | 0.27 | extrapolated above 125 C |
| ss_100c | AOI21xp5_ASAP7_75t_R | delay/A1-Y/rise/between | 36.89 | 37.83 | 0.47 |  |
| ff_0c | AOI21xp5_ASAP7_75t_R | slew/B-Y/fall | 63.29 | 64.12 | 0.26 |  |

## Kit median per flavour

The median of |zephrc - kit| / |kit| over the delay and slew entries that signoff's `reference` check compared, at the corners where the kit ships tables, beside signoff's own figure.

| corner | signoff's median (%) | R (%) | L (%) | SL (%) | entries |
|---|---|---|---|---|---|
| tt_25c | 2.18 | 2.57 | 2.02 | 1.85 | 20832 |
| ss_100c | 3.13 | 3.82 | 2.97 | 2.48 | 20584 |
| ff_0c | 1.64 | 1.88 | 1.57 | 1.50 | 20816 |
