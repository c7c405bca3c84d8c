# Repeated lines against ngspice at tt_25c

Written by `zephrc verify lines --cases tests/cases/line_study --report reports/line_study.md -j 4` on commit c51387e. The ngspice runs used 4 workers.

Each line was solved stage by stage by zephrc and simulated whole at the transistor level in ngspice, both input edges in one deck, from the same case file and the same repeater count and size. Errors are the solver's whole-line delay less ngspice's, and each ratio divides the error by 10 % of ngspice's delay. Far-end slews are printed beside them and are not gated, and neither is Sakurai's Delay_opt.

| case | repeater | profile | h_opt / k_opt | copies x repeaters | input | solver (ps) | ngspice (ps) | error (%) | ratio | worst stage arrival (ps) | far-end slew solver / ngspice (ps) | Delay_opt (ps) | solver (s) | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| m4_01mm_falling | INVx3_ASAP7_75t_R | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 3.111 / 25.873 | 3 x 26 | rise | 494.33 | 493.77 | +0.11 | 0.011 | +0.56 | 20.36 / 20.42 | 264.1 | 0.053 | 47.8 |
| m4_01mm_falling | INVx3_ASAP7_75t_R | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 3.111 / 25.873 | 3 x 26 | fall | 494.93 | 494.42 | +0.10 | 0.010 | +0.51 | 17.58 / 17.62 | 264.1 | 0.044 | 47.8 |
| m4_01mm_rising | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 3.111 / 25.873 | 3 x 26 | rise | 490.26 | 489.69 | +0.12 | 0.012 | +0.57 | 27.48 / 27.47 | 264.1 | 0.045 | 70.0 |
| m4_01mm_rising | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 3.111 / 25.873 | 3 x 26 | fall | 491.04 | 490.52 | +0.11 | 0.011 | +0.54 | 23.50 / 23.52 | 264.1 | 0.048 | 70.0 |
| m4_01mm_uniform_150c | INVx3_ASAP7_75t_R | uniform 150 C (extrapolated) | 3.111 / 25.873 | 3 x 26 | rise | 533.29 | 532.92 | +0.07 | 0.007 | +0.37 | 27.49 / 27.47 | 264.1 | 0.045 | 53.2 |
| m4_01mm_uniform_150c | INVx3_ASAP7_75t_R | uniform 150 C (extrapolated) | 3.111 / 25.873 | 3 x 26 | fall | 534.16 | 533.91 | +0.05 | 0.005 | +0.26 | 23.50 / 23.52 | 264.1 | 0.046 | 53.2 |
| m4_01mm_uniform_25c | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 25.873 | 3 x 26 | rise | 449.46 | 448.62 | +0.19 | 0.019 | +0.83 | 20.36 / 20.41 | 264.1 | 0.046 | 53.1 |
| m4_01mm_uniform_25c | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 25.873 | 3 x 26 | fall | 450.11 | 449.27 | +0.19 | 0.019 | +0.84 | 17.58 / 17.62 | 264.1 | 0.045 | 53.1 |
| m4_02mm_falling | INVx3_ASAP7_75t_R | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 3.111 / 51.746 | 3 x 52 | rise | 992.71 | 991.60 | +0.11 | 0.011 | +1.11 | 20.36 / 20.42 | 528.2 | 0.090 | 231.1 |
| m4_02mm_falling | INVx3_ASAP7_75t_R | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 3.111 / 51.746 | 3 x 52 | fall | 993.45 | 992.42 | +0.10 | 0.010 | +1.03 | 17.58 / 17.62 | 528.2 | 0.093 | 231.1 |
| m4_02mm_rising | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 3.111 / 51.746 | 3 x 52 | rise | 988.64 | 987.52 | +0.11 | 0.011 | +1.12 | 27.48 / 27.47 | 528.2 | 0.090 | 224.4 |
| m4_02mm_rising | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 3.111 / 51.746 | 3 x 52 | fall | 989.54 | 988.52 | +0.10 | 0.010 | +1.04 | 23.50 / 23.51 | 528.2 | 0.091 | 224.4 |
| m4_02mm_uniform_150c | INVx3_ASAP7_75t_R | uniform 150 C (extrapolated) | 3.111 / 51.746 | 3 x 52 | rise | 1074.15 | 1073.42 | +0.07 | 0.007 | +0.73 | 27.49 / 27.47 | 528.2 | 0.091 | 226.9 |
| m4_02mm_uniform_150c | INVx3_ASAP7_75t_R | uniform 150 C (extrapolated) | 3.111 / 51.746 | 3 x 52 | fall | 1075.02 | 1074.52 | +0.05 | 0.005 | +0.51 | 23.50 / 23.52 | 528.2 | 0.090 | 226.9 |
| m4_02mm_uniform_25c | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 51.746 | 3 x 52 | rise | 904.00 | 902.34 | +0.18 | 0.018 | +1.67 | 20.36 / 20.41 | 528.2 | 0.091 | 220.0 |
| m4_02mm_uniform_25c | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 51.746 | 3 x 52 | fall | 904.65 | 902.98 | +0.18 | 0.018 | +1.67 | 17.58 / 17.63 | 528.2 | 0.091 | 220.0 |
| m4_05mm_falling | INVx3_ASAP7_75t_R | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 3.111 / 129.366 | 3 x 129 | rise | 2484.87 | 2482.02 | +0.11 | 0.011 | +2.85 | 17.73 / 17.78 | 1320.6 | 0.224 | 2380.1 |
| m4_05mm_falling | INVx3_ASAP7_75t_R | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 3.111 / 129.366 | 3 x 129 | fall | 2486.02 | 2483.36 | +0.11 | 0.011 | +2.66 | 20.53 / 20.59 | 1320.6 | 0.252 | 2380.1 |
| m4_05mm_rising | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 3.111 / 129.366 | 3 x 129 | rise | 2481.69 | 2478.90 | +0.11 | 0.011 | +2.79 | 23.71 / 23.73 | 1320.6 | 0.233 | 2295.3 |
| m4_05mm_rising | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 3.111 / 129.366 | 3 x 129 | fall | 2482.63 | 2479.97 | +0.11 | 0.011 | +2.66 | 27.74 / 27.72 | 1320.6 | 0.224 | 2295.3 |
| m4_05mm_uniform_150c | INVx3_ASAP7_75t_R | uniform 150 C (extrapolated) | 3.111 / 129.366 | 3 x 129 | rise | 2694.14 | 2692.32 | +0.07 | 0.007 | +1.84 | 23.71 / 23.72 | 1320.6 | 0.244 | 2207.6 |
| m4_05mm_uniform_150c | INVx3_ASAP7_75t_R | uniform 150 C (extrapolated) | 3.111 / 129.366 | 3 x 129 | fall | 2695.16 | 2693.88 | +0.05 | 0.005 | +1.28 | 27.74 / 27.73 | 1320.6 | 0.241 | 2207.6 |
| m4_05mm_uniform_25c | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 129.366 | 3 x 129 | rise | 2264.33 | 2260.07 | +0.19 | 0.019 | +4.26 | 17.73 / 17.77 | 1320.6 | 0.226 | 2106.8 |
| m4_05mm_uniform_25c | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 129.366 | 3 x 129 | fall | 2265.51 | 2261.20 | +0.19 | 0.019 | +4.31 | 20.53 / 20.58 | 1320.6 | 0.242 | 2106.8 |
| m4_10mm_falling | INVx3_ASAP7_75t_R | falling, regions at 150 C (extrapolated), 87.5 C and 25 C | 3.111 / 258.731 | 3 x 259 | rise | 4977.68 | 4972.68 | +0.10 | 0.010 | +5.00 | 17.65 / 17.70 | 2641.1 | 0.471 | 3565.6 |
| m4_10mm_rising | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) | 3.111 / 258.731 | 3 x 259 | rise | 4973.78 | 4968.82 | +0.10 | 0.010 | +4.97 | 23.60 / 23.64 | 2641.1 | 0.447 | 3601.6 |
| m4_10mm_uniform_150c | INVx3_ASAP7_75t_R | uniform 150 C (extrapolated) | 3.111 / 258.731 | 3 x 259 | rise | 5398.46 | 5396.45 | +0.04 | 0.004 | +2.02 | 23.60 / 23.62 | 2641.1 | 0.478 | 3572.6 |
| m4_10mm_uniform_25c | INVx3_ASAP7_75t_R | uniform 25 C | 3.111 / 258.731 | 3 x 259 | rise | 4537.08 | 4528.25 | +0.20 | 0.020 | +8.83 | 17.65 / 17.69 | 2641.1 | 0.447 | 3055.9 |

The solver took 6.670 s over all lines and both edges, and ngspice 23912.0 s for the decks.

The worst line is m4_10mm_uniform_25c with a rising input: 4537.08 ps against 4528.25 ps, 0.020 of the bound.

## Delay by length and profile

Each entry is the whole-line delay of the case's own input edge, zephrc's first and ngspice's after the slash where ngspice ran that line. Every line of one length has the same repeaters, sized at 25 C, so the profiles differ in temperature alone.

| length (um) | copies x repeaters | h_opt / k_opt | Delay_opt (ps) | falling 150 to 25 C (ps) | rising 25 to 150 C (ps) | uniform 150 C (ps) | uniform 25 C (ps) |
|---|---|---|---|---|---|---|---|
| 1000 | 3 x 26 | 3.111 / 25.873 | 264.1 | 494.3 / 493.8 | 490.3 / 489.7 | 533.3 / 532.9 | 449.5 / 448.6 |
| 2000 | 3 x 52 | 3.111 / 51.746 | 528.2 | 992.7 / 991.6 | 988.6 / 987.5 | 1074.2 / 1073.4 | 904.0 / 902.3 |
| 5000 | 3 x 129 | 3.111 / 129.366 | 1320.6 | 2484.9 / 2482.0 | 2481.7 / 2478.9 | 2694.1 / 2692.3 | 2264.3 / 2260.1 |
| 10000 | 3 x 259 | 3.111 / 258.731 | 2641.1 | 4977.7 / 4972.7 | 4973.8 / 4968.8 | 5398.5 / 5396.4 | 4537.1 / 4528.2 |

The rising and falling lines against each other and against the uniform lines at their end temperatures. A place of 0 % is the cool uniform line's delay and 100 % the hot one's.

| length (um) | delays from | rising (ps) | falling (ps) | rising less falling (%) | uniform cool (ps) | uniform hot (ps) | rising's place (%) | falling's place (%) |
|---|---|---|---|---|---|---|---|---|
| 1000 | ngspice | 489.7 | 493.8 | -0.83 | 448.6 | 532.9 | 48.7 | 53.6 |
| 2000 | ngspice | 987.5 | 991.6 | -0.41 | 902.3 | 1073.4 | 49.8 | 52.2 |
| 5000 | ngspice | 2478.9 | 2482.0 | -0.13 | 2260.1 | 2692.3 | 50.6 | 51.3 |
| 10000 | ngspice | 4968.8 | 4972.7 | -0.08 | 4528.2 | 5396.4 | 50.7 | 51.2 |

| length (um) | profile | stages | solver time points | solver (s) | ngspice (s) | ngspice edges |
|---|---|---|---|---|---|---|
| 1000 | falling 150 to 25 C | 26 | 6765 | 0.053 | 47.8 | both |
| 1000 | rising 25 to 150 C | 26 | 6808 | 0.045 | 70.0 | both |
| 1000 | uniform 150 C | 26 | 6788 | 0.045 | 53.2 | both |
| 1000 | uniform 25 C | 26 | 6995 | 0.046 | 53.1 | both |
| 2000 | falling 150 to 25 C | 52 | 13593 | 0.090 | 231.1 | both |
| 2000 | rising 25 to 150 C | 52 | 13711 | 0.090 | 224.4 | both |
| 2000 | uniform 150 C | 52 | 13577 | 0.091 | 226.9 | both |
| 2000 | uniform 25 C | 52 | 13929 | 0.091 | 220.0 | both |
| 5000 | falling 150 to 25 C | 129 | 33518 | 0.224 | 2380.1 | both |
| 5000 | rising 25 to 150 C | 129 | 33597 | 0.233 | 2295.3 | both |
| 5000 | uniform 150 C | 129 | 33971 | 0.244 | 2207.6 | both |
| 5000 | uniform 25 C | 129 | 33602 | 0.226 | 2106.8 | both |
| 10000 | falling 150 to 25 C | 259 | 68156 | 0.471 | 3565.6 | own |
| 10000 | rising 25 to 150 C | 259 | 68141 | 0.447 | 3601.6 | own |
| 10000 | uniform 150 C | 259 | 69122 | 0.478 | 3572.6 | own |
| 10000 | uniform 25 C | 259 | 68316 | 0.447 | 3055.9 | own |

The run drew these delays against length as `/work/main/build/signoff/zephrc-line-study.sim.line_study/spec/line_study/tt_25c/lines/line_delays_tt_25c.png`.

## What the tables show

This section was added to the generated report above by hand, from its tables; zephrc does not write it.

A gradient puts a repeated bus between its two uniform ends, close to the middle. Heating the whole line from 25 C to 150 C made it 18.8 to 19.2 % slower in ngspice at every length (4528.2 to 5396.4 ps at 10 mm). A line whose three regions step from 25 C through 87.5 C to 150 C, in either direction, took 48.7 to 53.6 % of that step, close to halfway between the two uniform lines. No uniform line at the mean temperature of 87.5 C was run, so the study does not say how close the gradient line comes to one.

Its direction matters little. In ngspice the rising line was faster than the falling one by 0.83 % at 1 mm and 0.08 % at 10 mm, 3.1 to 4.1 ps at every length. A difference that does not grow with the length points to the ends of the line, where the first repeater is driven by the ideal input ramp and the last segment ends on the receiver, rather than to the segments between them; no run separated the two ends. zephrc gave the same order and the same difference within 0.1 ps at every length.

zephrc was within 0.020 of the [lines] bound of ngspice on every line and edge, 0.04 to 0.20 % slow, and its worst error was on the cool uniform lines. Sakurai's Delay_opt, 264.1 ps a millimetre from R0 = 1.80 kOhm and C0 = 1.74 fF, was 0.49 to 0.59 times the delays that ngspice gave. Its closed form leaves out the repeater's own output capacitance and its input slew, which may account for the gap, though no run measured their shares, and it does not see the profile, since every line was sized at 25 C.

The 10 mm lines ran in ngspice for one input edge each, their case's own, on one core each beside three other such runs, while a CI run and other probes used the machine's other cores: 3,055.9 s at uniform 25 C, 3,565.6 s falling, 3,572.6 s at uniform 150 C and 3,601.6 s rising, the last 1.6 s over an hour. zephrc solved the same edges in 0.447 to 0.478 s within the same run, so ngspice took 6,840 to 8,060 times as long.
