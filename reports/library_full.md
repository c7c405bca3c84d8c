# Library sign-off

Written by `zephrc library-report --signoff build/signoff/zephrc-full --report reports/library_full.md --built-by `make library` with 6 workers under `taskset -c 2-7`, started on commit 83aad16 while CI ran on the other two cores, whose sign-off ran on the tree of commit d91d5ae with the binary built at the start (characterise 2,533 s, liberty 232 s, signoff 212 s of wall time)` on commit d91d5ae-dirty. It reads `report.json` and the `models/reference.CORNER.csv` files of the signoff run in `build/signoff/zephrc-full`. The libraries were built by `make library` with 6 workers under `taskset -c 2-7`, started on commit 83aad16 while CI ran on the other two cores, whose sign-off ran on the tree of commit d91d5ae with the binary built at the start (characterise 2,533 s, liberty 232 s, signoff 212 s of wall time).

signoff's verdict: **PASS**.

## Checks

| check | status | items passed |
|---|---|---|
| arcs | pass | 2592 of 2592 |
| faults | pass | 3 of 3 |
| goals | n/a | 0 of 0 |
| liberty | pass | 464 of 464 |
| lock | pass | 3 of 3 |
| logic | pass | 144 of 144 |
| rebuilt | pass | 1 of 1 |
| reference | pass | 3 of 3 |
| spec | pass | 3 of 3 |

## Worst arc per corner

The delay or slew item of signoff's `arcs` check furthest from ngspice at each corner, over every cell, as a share of the arc bound (5 % or 2 ps), against the largest ngspice value over the side states.

| corner | cell | item | table (ps) | ngspice (ps) | share of bound | note |
|---|---|---|---|---|---|---|
| tt_25c | MAJIxp5_ASAP7_75t_R | slew/B-Y/rise/between | 51.90 | 52.58 | 0.26 |  |
| tt_50c | MAJIxp5_ASAP7_75t_R | slew/A-Y/fall/between | 87.86 | 89.71 | 0.41 |  |
| tt_75c | XOR2xp5_ASAP7_75t_R | slew/A-Y/rise | 31.89 | 31.25 | 0.32 |  |
| tt_100c | XOR2xp5_ASAP7_75t_R | delay/A-Y/fall/between | 32.60 | 33.22 | 0.31 |  |
| tt_125c | INVx3_ASAP7_75t_L | slew/A-Y/fall/between | 105.65 | 107.25 | 0.30 |  |
| tt_150c | XOR2xp5_ASAP7_75t_R | delay/A-Y/fall/between | 30.93 | 31.47 | 0.27 | extrapolated above 125 C |
| ss_100c | AOI21xp5_ASAP7_75t_R | delay/A1-Y/rise/between | 36.90 | 37.83 | 0.46 |  |
| ff_0c | AOI21xp5_ASAP7_75t_R | slew/B-Y/fall | 63.31 | 64.12 | 0.25 |  |

## Kit median per flavour

The median of |zephrc - kit| / |kit| over the delay and slew entries that signoff's `reference` check compared, at the corners where the kit ships tables, beside signoff's own figure.

| corner | signoff's median (%) | R (%) | L (%) | SL (%) | entries |
|---|---|---|---|---|---|
| tt_25c | 2.18 | 2.57 | 2.02 | 1.85 | 20832 |
| ss_100c | 3.13 | 3.83 | 2.97 | 2.49 | 20584 |
| ff_0c | 1.64 | 1.88 | 1.56 | 1.49 | 20816 |
