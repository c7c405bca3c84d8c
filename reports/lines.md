# Repeated lines against ngspice

The three sections below were written by `zephrc verify lines` as the `lines` bench of `signoff run` in the `.ci/run` of a clean clone of commit 6ddb4b2 under `taskset -c 0,1`, beside the other benches and the library checks, and were copied here from the run folder. The cases that set their own temperatures run at `tt_25c` only, and `corner_r` runs at all three corners on the bus sized at `tt_25c`.

### Repeated lines against ngspice at tt_25c

Written by `zephrc verify lines` on commit 6ddb4b2. The ngspice runs used 2 workers.

Each line was solved stage by stage by zephrc and simulated whole at the transistor level in ngspice, both input edges in one deck, from the same case file and the same repeater count and size. Errors are the solver's whole-line delay less ngspice's, and each ratio divides the error by 10 % of ngspice's delay. Far-end slews are printed beside them and are not gated, and neither is Sakurai's Delay_opt.

| case | repeater | profile | h_opt / k_opt | copies x repeaters | input | solver (ps) | ngspice (ps) | error (%) | ratio | worst stage arrival (ps) | far-end slew solver / ngspice (ps) | Delay_opt at tt_25c (ps) | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| corner_r | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 25.873 | 3 x 26 | rise | 450.42 | 449.59 | +0.18 | 0.018 | +0.83 | 20.36 / 20.42 | 264.1 | 0.075 | 34.8 |
| corner_r | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 25.873 | 3 x 26 | fall | 451.17 | 450.33 | +0.19 | 0.019 | +0.84 | 17.58 / 17.63 | 264.1 | 0.059 | 34.8 |
| l_rising | INVx3_ASAP7_75t_L | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 2.781 / 27.832 | 3 x 28 | rise | 417.78 | 418.07 | -0.07 | 0.007 | -0.30 | 19.42 / 19.43 | 245.5 | 0.114 | 65.6 |
| l_rising | INVx3_ASAP7_75t_L | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 2.781 / 27.832 | 3 x 28 | fall | 418.34 | 418.62 | -0.07 | 0.007 | -0.28 | 17.35 / 17.38 | 245.5 | 0.068 | 65.6 |
| r_uniform | INVx3_ASAP7_75t_R | uniform 62.5 C | 3.111 / 25.873 | 3 x 26 | rise | 477.64 | 477.12 | +0.11 | 0.011 | +0.52 | 22.49 / 22.54 | 264.1 | 0.074 | 44.4 |
| r_uniform | INVx3_ASAP7_75t_R | uniform 62.5 C | 3.111 / 25.873 | 3 x 26 | fall | 478.41 | 477.90 | +0.11 | 0.011 | +0.51 | 19.30 / 19.34 | 264.1 | 0.066 | 44.4 |
| sl_falling | INVx3_ASAP7_75t_SL | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 2.565 / 29.065 | 3 x 29 | rise | 384.98 | 385.70 | -0.19 | 0.019 | -0.73 | 11.95 / 11.98 | 235.1 | 0.106 | 62.7 |
| sl_falling | INVx3_ASAP7_75t_SL | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 2.565 / 29.065 | 3 x 29 | fall | 387.66 | 388.39 | -0.19 | 0.019 | -0.73 | 13.25 / 13.34 | 235.1 | 0.074 | 62.7 |

The solver took 0.635 s over all lines and both edges, and ngspice 207.5 s for the decks.

The worst line is sl_falling with a rising input: 384.98 ps against 385.70 ps, 0.019 of the bound.

### Repeated lines against ngspice at ss_100c

Written by `zephrc verify lines` on commit 6ddb4b2. The ngspice runs used 2 workers.

Each line was solved stage by stage by zephrc and simulated whole at the transistor level in ngspice, both input edges in one deck, from the same case file and the same repeater count and size. Errors are the solver's whole-line delay less ngspice's, and each ratio divides the error by 10 % of ngspice's delay. Far-end slews are printed beside them and are not gated, and neither is Sakurai's Delay_opt.

Cases that set their own temperatures run at tt_25c only, so these were not run here: l_rising, r_uniform, sl_falling.

| case | repeater | profile | h_opt / k_opt | copies x repeaters | input | solver (ps) | ngspice (ps) | error (%) | ratio | worst stage arrival (ps) | far-end slew solver / ngspice (ps) | Delay_opt at tt_25c (ps) | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| corner_r | INVx3_ASAP7_75t_R | uniform 100 C | 3.111 / 25.873 | 3 x 26 | rise | 654.19 | 654.94 | -0.11 | 0.011 | -0.75 | 29.89 / 29.87 | 264.1 | 0.061 | 34.2 |
| corner_r | INVx3_ASAP7_75t_R | uniform 100 C | 3.111 / 25.873 | 3 x 26 | fall | 656.10 | 656.95 | -0.13 | 0.013 | -0.85 | 25.10 / 25.08 | 264.1 | 0.058 | 34.2 |

The solver took 0.119 s over all lines and both edges, and ngspice 34.2 s for the decks.

The worst line is corner_r with a falling input: 656.10 ps against 656.95 ps, 0.013 of the bound.

### Repeated lines against ngspice at ff_0c

Written by `zephrc verify lines` on commit 6ddb4b2. The ngspice runs used 2 workers.

Each line was solved stage by stage by zephrc and simulated whole at the transistor level in ngspice, both input edges in one deck, from the same case file and the same repeater count and size. Errors are the solver's whole-line delay less ngspice's, and each ratio divides the error by 10 % of ngspice's delay. Far-end slews are printed beside them and are not gated, and neither is Sakurai's Delay_opt.

Cases that set their own temperatures run at tt_25c only, so these were not run here: l_rising, r_uniform, sl_falling.

| case | repeater | profile | h_opt / k_opt | copies x repeaters | input | solver (ps) | ngspice (ps) | error (%) | ratio | worst stage arrival (ps) | far-end slew solver / ngspice (ps) | Delay_opt at tt_25c (ps) | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| corner_r | INVx3_ASAP7_75t_R | uniform 0 C | 3.111 / 25.873 | 3 x 26 | rise | 344.07 | 344.24 | -0.05 | 0.005 | -0.21 | 16.46 / 16.47 | 264.1 | 0.072 | 36.2 |
| corner_r | INVx3_ASAP7_75t_R | uniform 0 C | 3.111 / 25.873 | 3 x 26 | fall | 344.59 | 344.80 | -0.06 | 0.006 | -0.21 | 14.58 / 14.61 | 264.1 | 0.073 | 36.2 |

The solver took 0.145 s over all lines and both edges, and ngspice 36.2 s for the decks.

The worst line is corner_r with a falling input: 344.59 ps against 344.80 ps, 0.006 of the bound.
