# Stages against transistor-level ngspice

These are the reports of `zephrc verify stages` at its three corners, run by `signoff sim signoff/zephrc.toml stages --corner CORNER` on commit dfb50c0 under `taskset -c 0,1`, copied here as written. The errors are the same as in the `.ci/run` of commit 170b61e. The command draws each point's error as `stages_CORNER.png` in its run folder.

## Stages against ngspice at tt_25c

Written by `zephrc verify stages` on commit dfb50c0. The ngspice runs used 2 workers.

Each case was solved by zephrc and simulated at the transistor level in ngspice from the same case file. Errors are the solver's value less ngspice's, and each ratio divides the error by 5 % of ngspice's value or 2 ps, whichever is larger.

| case | profile | TCR (1/K) | point | temperature (C) | delay solver / ngspice (ps) | ratio | slew solver / ngspice (ps) | ratio | solver (ms) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| corner_l | uniform 25 C | 0.0027 | r1 | 25 | 1711.15 / 1711.18 | 0.000 | 4064.73 / 4065.28 | 0.003 | 6.6 | 2.37 |
| corner_r | uniform 25 C | 0.003 | r1 | 25 | 436.86 / 437.11 | 0.011 | 929.45 / 929.60 | 0.003 | 8.2 | 1.48 |
| corner_r | uniform 25 C | 0.003 | r2 | 25 | 484.17 / 484.45 | 0.011 | 933.72 / 933.85 | 0.003 | 8.2 | 1.48 |
| corner_sl | uniform 25 C | 0.0037 | r1 | 25 | 44.55 / 44.58 | 0.010 | 88.17 / 88.18 | 0.004 | 6.5 | 0.34 |
| l_fall_falling | falling, regions at 135 C (extrapolated), 116.5 C and 98 C | 0.003 | r1 | 135 | 232.13 / 232.15 | 0.002 | 1026.85 / 1026.87 | 0.000 | 14.8 | 2.74 |
| l_fall_falling | falling, regions at 135 C (extrapolated), 116.5 C and 98 C | 0.003 | r2 | 116.5 | 474.22 / 474.35 | 0.006 | 1221.02 / 1221.14 | 0.002 | 14.8 | 2.74 |
| l_fall_falling | falling, regions at 135 C (extrapolated), 116.5 C and 98 C | 0.003 | r3 | 98 | 571.32 / 571.48 | 0.005 | 1242.83 / 1243.05 | 0.004 | 14.8 | 2.74 |
| l_fall_rising | rising, regions at 96 C, 122.25 C and 148.5 C (extrapolated) | 0.0039 | r1 | 122.25 | 128.73 / 128.75 | 0.005 | 232.64 / 232.68 | 0.004 | 5.0 | 0.47 |
| l_fall_rising | rising, regions at 96 C, 122.25 C and 148.5 C (extrapolated) | 0.0039 | r2 | 148.5 | 133.97 / 134.00 | 0.005 | 232.87 / 232.92 | 0.004 | 5.0 | 0.47 |
| l_fall_uniform | uniform 140.5 C (extrapolated) | 0.0031 | r1 | 140.5 | 169.98 / 170.06 | 0.010 | 361.78 / 361.74 | 0.002 | 10.4 | 0.76 |
| l_fall_uniform | uniform 140.5 C (extrapolated) | 0.0031 | r2 | 140.5 | 181.64 / 181.72 | 0.009 | 362.66 / 362.62 | 0.002 | 10.4 | 0.76 |
| l_fall_uniform | uniform 140.5 C (extrapolated) | 0.0031 | r3 | 140.5 | 181.74 / 181.82 | 0.009 | 362.65 / 362.62 | 0.002 | 10.4 | 0.76 |
| l_rise_falling | falling, regions at 125.5 C (extrapolated), 107.25 C and 89 C | 0.0042 | r1 | 89 | 147.73 / 147.77 | 0.005 | 337.01 / 336.97 | 0.003 | 4.3 | 0.55 |
| l_rise_rising | rising, regions at 104 C, 112.75 C and 121.5 C | 0.0033 | r1 | 121.5 | 8670.93 / 8671.12 | 0.000 | 20825.21 / 20822.80 | 0.002 | 8.5 | 13.58 |
| l_rise_rising | rising, regions at 104 C, 112.75 C and 121.5 C | 0.0033 | r2 | 121.5 | 8775.39 / 8775.47 | 0.000 | 20824.79 / 20823.43 | 0.001 | 8.5 | 13.58 |
| l_rise_uniform | uniform 72 C | 0.0031 | r1 | 72 | 128.23 / 128.34 | 0.017 | 466.84 / 466.91 | 0.003 | 5.5 | 1.07 |
| l_rise_uniform | uniform 72 C | 0.0031 | r2 | 72 | 189.49 / 189.61 | 0.013 | 525.88 / 526.06 | 0.007 | 5.5 | 1.07 |
| l_rise_uniform | uniform 72 C | 0.0031 | r3 | 72 | 273.49 / 273.64 | 0.011 | 555.62 / 555.75 | 0.005 | 5.5 | 1.07 |
| node_buffer | uniform 25 C | 0.0038 | middle | 25 | 708.65 / 708.16 | 0.014 | 2497.40 / 2495.03 | 0.019 | 20.4 | 24.25 |
| node_buffer | uniform 25 C | 0.0038 | far | 25 | 1160.20 / 1159.72 | 0.008 | 2688.16 / 2686.00 | 0.016 | 20.4 | 24.25 |
| r_fall_falling | falling, regions at 87 C, 73.75 C and 60.5 C | 0.0041 | r1 | 60.5 | 540.35 / 540.82 | 0.017 | 1200.38 / 1200.75 | 0.006 | 3.7 | 0.65 |
| r_fall_rising | rising, regions at 72.5 C, 79 C and 85.5 C | 0.0036 | r1 | 72.5 | 131.33 / 131.56 | 0.035 | 273.49 / 273.50 | 0.001 | 5.7 | 0.62 |
| r_fall_rising | rising, regions at 72.5 C, 79 C and 85.5 C | 0.0036 | r2 | 85.5 | 143.63 / 143.86 | 0.031 | 274.77 / 274.79 | 0.002 | 5.7 | 0.62 |
| r_fall_rising | rising, regions at 72.5 C, 79 C and 85.5 C | 0.0036 | r3 | 85.5 | 146.76 / 146.96 | 0.028 | 274.86 / 274.86 | 0.001 | 5.7 | 0.62 |
| r_fall_uniform | uniform 62 C | 0.0037 | r1 | 62 | 205.15 / 205.20 | 0.005 | 306.62 / 306.63 | 0.000 | 3.7 | 0.57 |
| r_rise_falling | falling, regions at 102 C, 88.25 C and 74.5 C | 0.0042 | r1 | 74.5 | 635.44 / 635.46 | 0.000 | 1492.21 / 1492.09 | 0.002 | 3.8 | 1.41 |
| r_rise_rising | rising, regions at 61.5 C, 75.5 C and 89.5 C | 0.0042 | r1 | 89.5 | 4455.51 / 4456.67 | 0.005 | 10181.07 / 10181.43 | 0.001 | 4.8 | 5.16 |
| r_rise_uniform | uniform 44.5 C | 0.0042 | r1 | 44.5 | 48.83 / 48.88 | 0.020 | 353.79 / 353.76 | 0.002 | 8.0 | 2.79 |
| r_rise_uniform | uniform 44.5 C | 0.0042 | r2 | 44.5 | 372.92 / 372.93 | 0.001 | 1196.28 / 1196.22 | 0.001 | 8.0 | 2.79 |
| r_rise_uniform | uniform 44.5 C | 0.0042 | r3 | 44.5 | 563.64 / 563.77 | 0.004 | 1271.98 / 1272.20 | 0.003 | 8.0 | 2.79 |
| reversal_falling | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 0.0039 | far | 25 | 2033.07 / 2033.12 | 0.001 | 4950.46 / 4950.56 | 0.000 | 4.9 | 4.81 |
| reversal_rising | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 0.0039 | far | 150 | 1749.62 / 1749.61 | 0.000 | 4023.48 / 4023.09 | 0.002 | 5.0 | 4.47 |
| sl_fall_falling | falling, regions at 139.5 C (extrapolated), 127.75 C (extrapolated) and 116 C | 0.0035 | r1 | 116 | 289.04 / 289.21 | 0.012 | 671.18 / 671.29 | 0.003 | 3.4 | 0.76 |
| sl_fall_rising | rising, regions at 115 C, 122 C and 129 C (extrapolated) | 0.0026 | r1 | 115 | 462.96 / 463.30 | 0.015 | 2336.04 / 2336.17 | 0.001 | 4.8 | 2.32 |
| sl_fall_rising | rising, regions at 115 C, 122 C and 129 C (extrapolated) | 0.0026 | r2 | 129 | 1202.45 / 1202.70 | 0.004 | 2796.72 / 2797.04 | 0.002 | 4.8 | 2.32 |
| sl_fall_uniform | uniform 119.5 C | 0.0036 | r1 | 119.5 | 196.03 / 196.17 | 0.014 | 822.03 / 822.24 | 0.005 | 9.4 | 1.44 |
| sl_fall_uniform | uniform 119.5 C | 0.0036 | r2 | 119.5 | 384.46 / 384.62 | 0.008 | 948.37 / 948.32 | 0.001 | 9.4 | 1.44 |
| sl_fall_uniform | uniform 119.5 C | 0.0036 | r3 | 119.5 | 426.22 / 426.34 | 0.006 | 951.32 / 951.33 | 0.000 | 9.4 | 1.44 |
| sl_rise_falling | falling, regions at 97.5 C, 75.5 C and 53.5 C | 0.0039 | r1 | 97.5 | 67.58 / 67.63 | 0.015 | 172.16 / 172.22 | 0.007 | 7.3 | 0.50 |
| sl_rise_falling | falling, regions at 97.5 C, 75.5 C and 53.5 C | 0.0039 | r2 | 75.5 | 70.62 / 70.67 | 0.015 | 172.96 / 173.01 | 0.005 | 7.3 | 0.50 |
| sl_rise_falling | falling, regions at 97.5 C, 75.5 C and 53.5 C | 0.0039 | r3 | 53.5 | 75.16 / 75.21 | 0.014 | 173.48 / 173.51 | 0.003 | 7.3 | 0.50 |
| sl_rise_rising | rising, regions at 90 C, 111.25 C and 132.5 C (extrapolated) | 0.0035 | r1 | 90 | 58.73 / 58.76 | 0.010 | 142.98 / 143.04 | 0.009 | 3.4 | 0.30 |
| sl_rise_rising | rising, regions at 90 C, 111.25 C and 132.5 C (extrapolated) | 0.0035 | r2 | 132.5 | 64.06 / 64.09 | 0.010 | 144.19 / 144.24 | 0.007 | 3.4 | 0.30 |
| sl_rise_uniform | uniform 122 C | 0.0032 | r1 | 122 | 2751.51 / 2751.83 | 0.002 | 6526.74 / 6526.43 | 0.001 | 4.4 | 2.73 |

The solver took 0.163 s over all cases and ngspice 76.1 s, 468 times as long.

On the reversal pair ngspice gives a far-end delay of 1749.6 ps with the profile rising from the driver and 2033.1 ps with it falling, 13.9 % of the falling value apart.

The worst delay is at r_fall_rising r1: 131.33 ps against 131.56 ps, 0.035 of the bound.

The worst slew is at node_buffer middle: 2497.40 ps against 2495.03 ps, 0.019 of the bound.

## Stages against ngspice at ss_100c

Written by `zephrc verify stages` on commit dfb50c0. The ngspice runs used 2 workers.

Each case was solved by zephrc and simulated at the transistor level in ngspice from the same case file. Errors are the solver's value less ngspice's, and each ratio divides the error by 5 % of ngspice's value or 2 ps, whichever is larger.

Cases that set their own temperatures run only at typical corners, so these were not run here: l_fall_falling, l_fall_rising, l_fall_uniform, l_rise_falling, l_rise_rising, l_rise_uniform, node_buffer, r_fall_falling, r_fall_rising, r_fall_uniform, r_rise_falling, r_rise_rising, r_rise_uniform, reversal_falling, reversal_rising, sl_fall_falling, sl_fall_rising, sl_fall_uniform, sl_rise_falling, sl_rise_rising, sl_rise_uniform.

| case | profile | TCR (1/K) | point | temperature (C) | delay solver / ngspice (ps) | ratio | slew solver / ngspice (ps) | ratio | solver (ms) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| corner_l | uniform 100 C | 0.0027 | r1 | 100 | 2089.28 / 2089.31 | 0.000 | 4958.42 / 4958.40 | 0.000 | 2.5 | 3.62 |
| corner_r | uniform 100 C | 0.003 | r1 | 100 | 642.66 / 642.97 | 0.010 | 1348.82 / 1348.57 | 0.004 | 5.4 | 1.53 |
| corner_r | uniform 100 C | 0.003 | r2 | 100 | 700.58 / 700.87 | 0.008 | 1352.10 / 1352.17 | 0.001 | 5.4 | 1.53 |
| corner_sl | uniform 100 C | 0.0037 | r1 | 100 | 57.63 / 57.65 | 0.006 | 114.87 / 114.84 | 0.004 | 2.5 | 0.43 |

The solver took 0.010 s over all cases and ngspice 5.6 s, 535 times as long.

The worst delay is at corner_r r1: 642.66 ps against 642.97 ps, 0.010 of the bound.

The worst slew is at corner_sl r1: 114.87 ps against 114.84 ps, 0.004 of the bound.

## Stages against ngspice at ff_0c

Written by `zephrc verify stages` on commit dfb50c0. The ngspice runs used 2 workers.

Each case was solved by zephrc and simulated at the transistor level in ngspice from the same case file. Errors are the solver's value less ngspice's, and each ratio divides the error by 5 % of ngspice's value or 2 ps, whichever is larger.

Cases that set their own temperatures run only at typical corners, so these were not run here: l_fall_falling, l_fall_rising, l_fall_uniform, l_rise_falling, l_rise_rising, l_rise_uniform, node_buffer, r_fall_falling, r_fall_rising, r_fall_uniform, r_rise_falling, r_rise_rising, r_rise_uniform, reversal_falling, reversal_rising, sl_fall_falling, sl_fall_rising, sl_fall_uniform, sl_rise_falling, sl_rise_rising, sl_rise_uniform.

| case | profile | TCR (1/K) | point | temperature (C) | delay solver / ngspice (ps) | ratio | slew solver / ngspice (ps) | ratio | solver (ms) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| corner_l | uniform 0 C | 0.0027 | r1 | 0 | 1579.03 / 1579.09 | 0.001 | 3754.98 / 3755.31 | 0.002 | 3.2 | 2.64 |
| corner_r | uniform 0 C | 0.003 | r1 | 0 | 324.42 / 324.57 | 0.010 | 722.50 / 722.56 | 0.002 | 6.8 | 1.60 |
| corner_r | uniform 0 C | 0.003 | r2 | 0 | 369.10 / 369.26 | 0.009 | 728.29 / 728.42 | 0.003 | 6.8 | 1.60 |
| corner_sl | uniform 0 C | 0.0037 | r1 | 0 | 37.39 / 37.41 | 0.009 | 75.86 / 75.89 | 0.009 | 3.7 | 0.33 |

The solver took 0.014 s over all cases and ngspice 4.6 s, 335 times as long.

The worst delay is at corner_r r1: 324.42 ps against 324.57 ps, 0.010 of the bound.

The worst slew is at corner_sl r1: 75.86 ps against 75.89 ps, 0.009 of the bound.
