# OpenSTA's delay calculators against ngspice on the stage cases

These are the OpenSTA sections of the reports of `zephrc verify stages` at its three corners, run by `signoff sim signoff/zephrc.toml stages --corner CORNER` on commit 028fcff with 8 workers, copied here as written. OpenSTA 3.1.0 read the corner's Liberty and each case's Verilog and SPEF as `zephrc verify stages` wrote them, before any SDF, and timed the case's input edge. The differences are reported and gate nothing.

OpenSTA sees every cell at the temperature of the corner's Liberty, so on the cases that set their own temperatures its differences hold that error as well as the delay calculator's. The rows of cases at the corner's own temperature compare the calculators alone.

`dmp_ceff_two_pole` puts no delay on the wire in these runs: the arrival at every receiver equals the driver output's. An OpenSTA pull request titled "Fix zero wire delays with dmp_ceff_two_pole and read_spef -reduce" describes the same symptom, a calculator that reduces the net to a pi model and then reads pole and residue data that the reduction never made. `dmp_ceff_elmore` passes the driver waveform through one pole, as review finding 14 says. On the cases at the corner's own temperature it lies from -8.04 to +12.25 % off ngspice at the three corners, and `arnoldi` from +0.90 to +16.27 %.

## OpenSTA's delay calculators at tt_25c

OpenSTA read the corner's Liberty, each case's Verilog and SPEF, and timed the case's input edge with each of its delay calculators. Each difference is that delay less ngspice's. OpenSTA takes every cell at the corner's temperature, so on cases that set their own temperatures it differs from ngspice for that reason too.

| case | point | ngspice (ps) | zephrc (ps) | difference | dmp_ceff_elmore (ps) | difference | dmp_ceff_two_pole (ps) | difference | arnoldi (ps) | difference |
|---|---|---|---|---|---|---|---|---|---|---|
| corner_l | r1 | 1711.18 | 1711.15 | -0.03 ps (-0.00 %) | 1580.43 | -130.75 ps (-7.64 %) | 31.78 | -1679.41 ps (-98.14 %) | 1736.57 | +25.39 ps (+1.48 %) |
| corner_r | r1 | 437.11 | 436.86 | -0.25 ps (-0.06 %) | 440.73 | +3.62 ps (+0.83 %) | 317.09 | -120.02 ps (-27.46 %) | 499.55 | +62.44 ps (+14.28 %) |
| corner_r | r2 | 484.45 | 484.17 | -0.28 ps (-0.06 %) | 482.96 | -1.49 ps (-0.31 %) | 317.09 | -167.36 ps (-34.55 %) | 547.84 | +63.39 ps (+13.09 %) |
| corner_sl | r1 | 44.58 | 44.55 | -0.02 ps (-0.05 %) | 44.48 | -0.09 ps (-0.21 %) | 22.15 | -22.43 ps (-50.32 %) | 46.50 | +1.93 ps (+4.32 %) |
| l_fall_falling | r1 | 232.15 | 232.13 | -0.03 ps (-0.01 %) | 314.63 | +82.48 ps (+35.53 %) | 88.56 | -143.59 ps (-61.85 %) | 243.88 | +11.73 ps (+5.05 %) |
| l_fall_falling | r2 | 474.35 | 474.22 | -0.13 ps (-0.03 %) | 470.52 | -3.83 ps (-0.81 %) | 88.56 | -385.79 ps (-81.33 %) | 491.12 | +16.77 ps (+3.53 %) |
| l_fall_falling | r3 | 571.48 | 571.32 | -0.16 ps (-0.03 %) | 538.70 | -32.78 ps (-5.74 %) | 88.56 | -482.92 ps (-84.50 %) | 588.08 | +16.60 ps (+2.91 %) |
| l_fall_rising | r1 | 128.75 | 128.73 | -0.03 ps (-0.02 %) | 155.33 | +26.58 ps (+20.64 %) | 145.81 | +17.06 ps (+13.25 %) | 152.74 | +23.98 ps (+18.63 %) |
| l_fall_rising | r2 | 134.00 | 133.97 | -0.03 ps (-0.02 %) | 160.14 | +26.14 ps (+19.51 %) | 145.81 | +11.81 ps (+8.82 %) | 157.70 | +23.70 ps (+17.69 %) |
| l_fall_uniform | r1 | 170.06 | 169.98 | -0.08 ps (-0.05 %) | 170.81 | +0.75 ps (+0.44 %) | 167.27 | -2.79 ps (-1.64 %) | 167.61 | -2.46 ps (-1.44 %) |
| l_fall_uniform | r2 | 181.72 | 181.64 | -0.08 ps (-0.04 %) | 182.11 | +0.39 ps (+0.22 %) | 167.27 | -14.45 ps (-7.95 %) | 179.38 | -2.34 ps (-1.29 %) |
| l_fall_uniform | r3 | 181.82 | 181.74 | -0.08 ps (-0.04 %) | 182.21 | +0.39 ps (+0.21 %) | 167.27 | -14.55 ps (-8.00 %) | 179.48 | -2.34 ps (-1.29 %) |
| l_rise_falling | r1 | 147.77 | 147.73 | -0.04 ps (-0.02 %) | 139.17 | -8.60 ps (-5.82 %) | 18.99 | -128.78 ps (-87.15 %) | 166.60 | +18.83 ps (+12.74 %) |
| l_rise_rising | r1 | 8671.12 | 8670.93 | -0.19 ps (-0.00 %) | 7985.34 | -685.77 ps (-7.91 %) | 52.18 | -8618.93 ps (-99.40 %) | 8797.02 | +125.91 ps (+1.45 %) |
| l_rise_rising | r2 | 8775.47 | 8775.39 | -0.08 ps (-0.00 %) | 8056.13 | -719.34 ps (-8.20 %) | 52.18 | -8723.28 ps (-99.41 %) | 8898.64 | +123.18 ps (+1.40 %) |
| l_rise_uniform | r1 | 128.34 | 128.23 | -0.11 ps (-0.08 %) | 143.17 | +14.84 ps (+11.56 %) | 136.87 | +8.53 ps (+6.65 %) | 117.02 | -11.32 ps (-8.82 %) |
| l_rise_uniform | r2 | 189.61 | 189.49 | -0.13 ps (-0.07 %) | 197.25 | +7.64 ps (+4.03 %) | 136.87 | -52.74 ps (-27.82 %) | 187.69 | -1.93 ps (-1.02 %) |
| l_rise_uniform | r3 | 273.64 | 273.49 | -0.15 ps (-0.05 %) | 265.07 | -8.57 ps (-3.13 %) | 136.87 | -136.77 ps (-49.98 %) | 274.53 | +0.90 ps (+0.33 %) |
| node_buffer | middle | 708.16 | 708.65 | +0.49 ps (+0.07 %) | 794.94 | +86.78 ps (+12.25 %) | 46.80 | -661.36 ps (-93.39 %) | 763.95 | +55.80 ps (+7.88 %) |
| node_buffer | far | 1159.72 | 1160.20 | +0.48 ps (+0.04 %) | 1080.38 | -79.35 ps (-6.84 %) | 46.80 | -1112.92 ps (-95.96 %) | 1212.04 | +52.32 ps (+4.51 %) |
| r_fall_falling | r1 | 540.82 | 540.35 | -0.47 ps (-0.09 %) | 501.45 | -39.36 ps (-7.28 %) | 220.86 | -319.96 ps (-59.16 %) | 603.27 | +62.45 ps (+11.55 %) |
| r_fall_rising | r1 | 131.56 | 131.33 | -0.23 ps (-0.17 %) | 136.82 | +5.26 ps (+4.00 %) | 133.06 | +1.50 ps (+1.14 %) | 130.23 | -1.33 ps (-1.01 %) |
| r_fall_rising | r2 | 143.86 | 143.63 | -0.23 ps (-0.16 %) | 147.06 | +3.20 ps (+2.22 %) | 133.06 | -10.80 ps (-7.50 %) | 141.11 | -2.74 ps (-1.91 %) |
| r_fall_rising | r3 | 146.96 | 146.76 | -0.20 ps (-0.14 %) | 149.37 | +2.40 ps (+1.64 %) | 133.06 | -13.90 ps (-9.46 %) | 143.51 | -3.46 ps (-2.35 %) |
| r_fall_uniform | r1 | 205.20 | 205.15 | -0.05 ps (-0.02 %) | 206.96 | +1.77 ps (+0.86 %) | 128.05 | -77.15 ps (-37.60 %) | 232.85 | +27.66 ps (+13.48 %) |
| r_rise_falling | r1 | 635.46 | 635.44 | -0.01 ps (-0.00 %) | 598.31 | -37.15 ps (-5.85 %) | 35.21 | -600.25 ps (-94.46 %) | 702.46 | +67.00 ps (+10.54 %) |
| r_rise_rising | r1 | 4456.67 | 4455.51 | -1.16 ps (-0.03 %) | 4209.13 | -247.54 ps (-5.55 %) | 568.44 | -3888.23 ps (-87.25 %) | 5187.29 | +730.62 ps (+16.39 %) |
| r_rise_uniform | r1 | 48.88 | 48.83 | -0.05 ps (-0.10 %) | 101.58 | +52.70 ps (+107.81 %) | 47.37 | -1.52 ps (-3.10 %) | 78.77 | +29.89 ps (+61.15 %) |
| r_rise_uniform | r2 | 372.93 | 372.92 | -0.01 ps (-0.00 %) | 410.04 | +37.11 ps (+9.95 %) | 47.37 | -325.56 ps (-87.30 %) | 423.40 | +50.47 ps (+13.53 %) |
| r_rise_uniform | r3 | 563.77 | 563.64 | -0.13 ps (-0.02 %) | 535.37 | -28.40 ps (-5.04 %) | 47.37 | -516.40 ps (-91.60 %) | 613.32 | +49.55 ps (+8.79 %) |
| receiver_states | middle | 371.51 | 371.44 | -0.06 ps (-0.02 %) | 361.53 | -9.98 ps (-2.69 %) | 174.17 | -197.33 ps (-53.12 %) | 364.98 | -6.53 ps (-1.76 %) |
| receiver_states | far | 456.23 | 456.16 | -0.07 ps (-0.02 %) | 432.55 | -23.68 ps (-5.19 %) | 174.17 | -282.06 ps (-61.82 %) | 449.89 | -6.34 ps (-1.39 %) |
| reversal_falling | far | 2033.12 | 2033.07 | -0.06 ps (-0.00 %) | 1953.26 | -79.86 ps (-3.93 %) | 19.42 | -2013.70 ps (-99.04 %) | 2163.37 | +130.25 ps (+6.41 %) |
| reversal_rising | far | 1749.61 | 1749.62 | +0.02 ps (+0.00 %) | 1665.61 | -84.00 ps (-4.80 %) | 22.28 | -1727.32 ps (-98.73 %) | 1880.53 | +130.93 ps (+7.48 %) |
| sl_fall_falling | r1 | 289.21 | 289.04 | -0.17 ps (-0.06 %) | 259.73 | -29.49 ps (-10.20 %) | 25.34 | -263.87 ps (-91.24 %) | 286.90 | -2.31 ps (-0.80 %) |
| sl_fall_rising | r1 | 463.30 | 462.96 | -0.34 ps (-0.07 %) | 559.22 | +95.92 ps (+20.70 %) | 108.34 | -354.96 ps (-76.61 %) | 445.46 | -17.84 ps (-3.85 %) |
| sl_fall_rising | r2 | 1202.70 | 1202.45 | -0.25 ps (-0.02 %) | 1077.06 | -125.64 ps (-10.45 %) | 108.34 | -1094.35 ps (-90.99 %) | 1194.88 | -7.82 ps (-0.65 %) |
| sl_fall_uniform | r1 | 196.17 | 196.03 | -0.14 ps (-0.07 %) | 192.76 | -3.41 ps (-1.74 %) | 92.96 | -103.21 ps (-52.61 %) | 168.02 | -28.15 ps (-14.35 %) |
| sl_fall_uniform | r2 | 384.62 | 384.46 | -0.16 ps (-0.04 %) | 340.87 | -43.75 ps (-11.38 %) | 92.96 | -291.66 ps (-75.83 %) | 367.39 | -17.24 ps (-4.48 %) |
| sl_fall_uniform | r3 | 426.34 | 426.22 | -0.12 ps (-0.03 %) | 371.39 | -54.95 ps (-12.89 %) | 92.96 | -333.38 ps (-78.20 %) | 404.85 | -21.49 ps (-5.04 %) |
| sl_rise_falling | r1 | 67.63 | 67.58 | -0.05 ps (-0.08 %) | 67.76 | +0.13 ps (+0.19 %) | 62.84 | -4.79 ps (-7.08 %) | 64.69 | -2.94 ps (-4.34 %) |
| sl_rise_falling | r2 | 70.67 | 70.62 | -0.05 ps (-0.08 %) | 70.70 | +0.02 ps (+0.03 %) | 62.84 | -7.84 ps (-11.09 %) | 67.86 | -2.81 ps (-3.98 %) |
| sl_rise_falling | r3 | 75.21 | 75.16 | -0.05 ps (-0.07 %) | 75.08 | -0.14 ps (-0.18 %) | 62.84 | -12.37 ps (-16.45 %) | 72.48 | -2.73 ps (-3.63 %) |
| sl_rise_rising | r1 | 58.76 | 58.73 | -0.03 ps (-0.05 %) | 59.24 | +0.48 ps (+0.82 %) | 55.37 | -3.39 ps (-5.78 %) | 57.09 | -1.67 ps (-2.84 %) |
| sl_rise_rising | r2 | 64.09 | 64.06 | -0.03 ps (-0.05 %) | 64.46 | +0.37 ps (+0.57 %) | 55.37 | -8.73 ps (-13.61 %) | 62.59 | -1.50 ps (-2.35 %) |
| sl_rise_uniform | r1 | 2751.83 | 2751.51 | -0.31 ps (-0.01 %) | 2494.98 | -256.85 ps (-9.33 %) | 124.75 | -2627.07 ps (-95.47 %) | 2759.29 | +7.46 ps (+0.27 %) |

| source | cases | points | median difference (%) | worst difference (%) |
|---|---|---|---|---|
| zephrc | at the corner's temperature | 6 | -0.03 | +0.07 |
| zephrc | setting their own temperatures | 40 | -0.03 | -0.17 |
| dmp_ceff_elmore | at the corner's temperature | 6 | -0.26 | +12.25 |
| dmp_ceff_elmore | setting their own temperatures | 40 | -0.49 | +107.81 |
| dmp_ceff_two_pole | at the corner's temperature | 6 | -71.85 | -98.14 |
| dmp_ceff_two_pole | setting their own temperatures | 40 | -56.14 | -99.41 |
| arnoldi | at the corner's temperature | 6 | +6.20 | +14.28 |
| arnoldi | setting their own temperatures | 40 | -0.73 | +61.15 |

## OpenSTA's delay calculators at ss_100c

OpenSTA read the corner's Liberty, each case's Verilog and SPEF, and timed the case's input edge with each of its delay calculators. Each difference is that delay less ngspice's. OpenSTA takes every cell at the corner's temperature, so on cases that set their own temperatures it differs from ngspice for that reason too.

| case | point | ngspice (ps) | zephrc (ps) | difference | dmp_ceff_elmore (ps) | difference | dmp_ceff_two_pole (ps) | difference | arnoldi (ps) | difference |
|---|---|---|---|---|---|---|---|---|---|---|
| corner_l | r1 | 2089.31 | 2089.28 | -0.03 ps (-0.00 %) | 1933.18 | -156.12 ps (-7.47 %) | 48.82 | -2040.49 ps (-97.66 %) | 2127.42 | +38.11 ps (+1.82 %) |
| corner_r | r1 | 642.97 | 642.66 | -0.31 ps (-0.05 %) | 651.30 | +8.33 ps (+1.30 %) | 498.24 | -144.72 ps (-22.51 %) | 722.61 | +79.64 ps (+12.39 %) |
| corner_r | r2 | 700.87 | 700.58 | -0.29 ps (-0.04 %) | 702.18 | +1.31 ps (+0.19 %) | 498.24 | -202.63 ps (-28.91 %) | 781.07 | +80.20 ps (+11.44 %) |
| corner_sl | r1 | 57.65 | 57.63 | -0.02 ps (-0.03 %) | 57.26 | -0.39 ps (-0.67 %) | 28.55 | -29.10 ps (-50.48 %) | 59.87 | +2.23 ps (+3.86 %) |

| source | cases | points | median difference (%) | worst difference (%) |
|---|---|---|---|---|
| zephrc | at the corner's temperature | 4 | -0.04 | -0.05 |
| dmp_ceff_elmore | at the corner's temperature | 4 | -0.24 | -7.47 |
| dmp_ceff_two_pole | at the corner's temperature | 4 | -39.70 | -97.66 |
| arnoldi | at the corner's temperature | 4 | +7.65 | +12.39 |

## OpenSTA's delay calculators at ff_0c

OpenSTA read the corner's Liberty, each case's Verilog and SPEF, and timed the case's input edge with each of its delay calculators. Each difference is that delay less ngspice's. OpenSTA takes every cell at the corner's temperature, so on cases that set their own temperatures it differs from ngspice for that reason too.

| case | point | ngspice (ps) | zephrc (ps) | difference | dmp_ceff_elmore (ps) | difference | dmp_ceff_two_pole (ps) | difference | arnoldi (ps) | difference |
|---|---|---|---|---|---|---|---|---|---|---|
| corner_l | r1 | 1579.09 | 1579.03 | -0.06 ps (-0.00 %) | 1452.17 | -126.92 ps (-8.04 %) | 22.46 | -1556.62 ps (-98.58 %) | 1593.29 | +14.21 ps (+0.90 %) |
| corner_r | r1 | 324.57 | 324.42 | -0.15 ps (-0.05 %) | 324.90 | +0.33 ps (+0.10 %) | 211.10 | -113.47 ps (-34.96 %) | 377.37 | +52.79 ps (+16.27 %) |
| corner_r | r2 | 369.26 | 369.10 | -0.16 ps (-0.04 %) | 364.45 | -4.82 ps (-1.30 %) | 211.10 | -158.16 ps (-42.83 %) | 422.79 | +53.53 ps (+14.50 %) |
| corner_sl | r1 | 37.41 | 37.39 | -0.02 ps (-0.05 %) | 37.19 | -0.22 ps (-0.59 %) | 17.09 | -20.32 ps (-54.32 %) | 39.15 | +1.74 ps (+4.66 %) |

| source | cases | points | median difference (%) | worst difference (%) |
|---|---|---|---|---|
| zephrc | at the corner's temperature | 4 | -0.05 | -0.05 |
| dmp_ceff_elmore | at the corner's temperature | 4 | -0.95 | -8.04 |
| dmp_ceff_two_pole | at the corner's temperature | 4 | -48.58 | -98.58 |
| arnoldi | at the corner's temperature | 4 | +9.58 | +16.27 |
