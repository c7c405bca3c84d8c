# Repeated lines against ngspice at tt_25c

Written by `zephrc verify lines` on commit 6f6345c, as the `lines` bench of `signoff run` in the timed `.ci/run` on a clean clone of that commit under `taskset -c 0,1`, beside the other benches and the library checks; copied here from the run folder. The ngspice runs used 2 workers.

Each line was solved stage by stage by zephrc and simulated whole at the transistor level in ngspice, both input edges in one deck, from the same case file and the same repeater count and size. Errors are the solver's whole-line delay less ngspice's, and each ratio divides the error by 10 % of ngspice's delay. Far-end slews are printed beside them and are not gated, and neither is Sakurai's Delay_opt.

| case | repeater | profile | h_opt / k_opt | copies x repeaters | input | solver (ps) | ngspice (ps) | error (%) | ratio | worst stage arrival (ps) | far-end slew solver / ngspice (ps) | Delay_opt (ps) | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| l_rising | INVx3_ASAP7_75t_L | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 2.781 / 27.832 | 3 x 28 | rise | 417.78 | 418.07 | -0.07 | 0.007 | -0.30 | 19.42 / 19.43 | 245.5 | 0.208 | 131.7 |
| l_rising | INVx3_ASAP7_75t_L | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 2.781 / 27.832 | 3 x 28 | fall | 418.34 | 418.62 | -0.07 | 0.007 | -0.28 | 17.35 / 17.38 | 245.5 | 0.120 | 131.7 |
| r_uniform | INVx3_ASAP7_75t_R | uniform 62.5 C | 3.111 / 25.873 | 3 x 26 | rise | 477.64 | 477.12 | +0.11 | 0.011 | +0.52 | 22.49 / 22.54 | 264.1 | 0.111 | 47.2 |
| r_uniform | INVx3_ASAP7_75t_R | uniform 62.5 C | 3.111 / 25.873 | 3 x 26 | fall | 478.41 | 477.90 | +0.11 | 0.011 | +0.51 | 19.30 / 19.34 | 264.1 | 0.110 | 47.2 |
| sl_falling | INVx3_ASAP7_75t_SL | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 2.565 / 29.065 | 3 x 29 | rise | 384.98 | 385.70 | -0.19 | 0.019 | -0.73 | 11.95 / 11.98 | 235.1 | 0.168 | 123.0 |
| sl_falling | INVx3_ASAP7_75t_SL | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 2.565 / 29.065 | 3 x 29 | fall | 387.66 | 388.39 | -0.19 | 0.019 | -0.73 | 13.25 / 13.34 | 235.1 | 0.134 | 123.0 |

The solver took 0.852 s over all lines and both edges, and ngspice 302.0 s for the decks.

The worst line is sl_falling with a rising input: 384.98 ps against 385.70 ps, 0.019 of the bound.
