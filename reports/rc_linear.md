# RC ladders against ngspice

Written by `zephrc verify rc -j 2 --report reports/rc_linear.md` on commit 48c6081. The ngspice runs used 2 workers on 2 available cores.

Each run is solved by zephrc and by ngspice from the same case file. Both waveforms of every node are put on the merged time grid of the two runs, and the largest difference is held to 1 % of VDD.

| case | run | nodes | worst (mV) | % of VDD | of bound | node | time (ps) |
|---|---|---|---|---|---|---|---|
| sharma_pair | quiet_low | 104 | 0.104 | 0.0148 | 0.0148 | aggressor_50 | 139.65 |
| sharma_pair | quiet_high | 104 | 0.087 | 0.0124 | 0.0124 | aggressor_50 | 151.35 |
| sharma_pair | in_phase | 104 | 0.131 | 0.0188 | 0.0188 | victim_50 | 64.95 |
| sharma_pair | opposite | 104 | 0.138 | 0.0197 | 0.0197 | aggressor_50 | 87.75 |
| sharma_pair_steps | aggressor_quiet | 102 | 0.104 | 0.0148 | 0.0148 | victim_1 | 10.10 |
| sharma_pair_steps | in_phase | 102 | 0.168 | 0.0240 | 0.0240 | victim_1 | 10.10 |
| sharma_pair_steps | opposite | 102 | 0.135 | 0.0193 | 0.0193 | victim_50 | 29.29 |
| single_line | rise | 202 | 0.136 | 0.0194 | 0.0194 | wire_2 | 81.64 |
| single_line | pulse | 202 | 0.584 | 0.0834 | 0.0834 | wire_15 | 116.73 |
| uneven_pair | b_rises_a_quiet | 64 | 0.188 | 0.0268 | 0.0268 | b_4 | 39.48 |
| uneven_pair | a_falls_b_quiet | 64 | 0.086 | 0.0122 | 0.0122 | a_6 | 47.34 |
| uneven_pair | opposite_mismatched | 64 | 0.110 | 0.0157 | 0.0157 | a_30 | 1039.68 |
| uneven_pair | b_pulse | 64 | 0.257 | 0.0367 | 0.0367 | b_5 | 50.98 |

## Delays

Delays run from the 50 % crossing of a line's source to the 50 % crossing of its far end. They are reported and not gated.

| case | run | line | edge | solver (ps) | ngspice (ps) |
|---|---|---|---|---|---|
| sharma_pair | quiet_low | aggressor | rise | 66.93 | 66.92 |
| sharma_pair | quiet_high | aggressor | fall | 66.93 | 66.92 |
| sharma_pair | in_phase | aggressor | rise | 48.77 | 48.77 |
| sharma_pair | in_phase | victim | rise | 48.77 | 48.77 |
| sharma_pair | opposite | aggressor | fall | 94.39 | 94.40 |
| sharma_pair | opposite | victim | rise | 94.39 | 94.40 |
| sharma_pair_steps | aggressor_quiet | victim | rise | 14.96 | 14.96 |
| sharma_pair_steps | in_phase | aggressor | rise | 10.86 | 10.86 |
| sharma_pair_steps | in_phase | victim | rise | 10.86 | 10.86 |
| sharma_pair_steps | opposite | aggressor | fall | 20.76 | 20.75 |
| sharma_pair_steps | opposite | victim | rise | 20.76 | 20.75 |
| single_line | rise | wire | rise | 1615.75 | 1615.62 |
| uneven_pair | b_rises_a_quiet | b | rise | 141.70 | 141.70 |
| uneven_pair | a_falls_b_quiet | a | fall | 347.05 | 347.06 |
| uneven_pair | opposite_mismatched | a | rise | 666.40 | 666.32 |
| uneven_pair | opposite_mismatched | b | fall | 216.56 | 216.55 |

## Sakurai's coupled-line estimate

Interconnection from Design Perspective (the coupling slide) gives t_pd / RC as a function of eta = Cc / C and fits it by 1.63 eta + 0.37 for eta up to 2. A least-squares fit of the same expression over 0 <= eta <= 2, recomputed here, is 1.6786 eta + 0.1876. R and C are one line's resistance and ground capacitance, without the load. The estimate is printed beside the delays of every run of a pair of equal lines with no source resistance, and it is not gated.

| case | run | eta | RC (ps) | exact (ps) | slide fit (ps) | refit (ps) | line | solver (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|---|---|
| sharma_pair_steps | aggressor_quiet | 0.5079 | 25.20 | 25.33 | 30.19 | 26.21 | victim rise | 14.96 | 14.96 |
| sharma_pair_steps | in_phase | 0.5079 | 25.20 | 25.33 | 30.19 | 26.21 | aggressor rise | 10.86 | 10.86 |
| sharma_pair_steps | in_phase | 0.5079 | 25.20 | 25.33 | 30.19 | 26.21 | victim rise | 10.86 | 10.86 |
| sharma_pair_steps | opposite | 0.5079 | 25.20 | 25.33 | 30.19 | 26.21 | aggressor fall | 20.76 | 20.75 |
| sharma_pair_steps | opposite | 0.5079 | 25.20 | 25.33 | 30.19 | 26.21 | victim rise | 20.76 | 20.75 |

## Run time

The solver time is its transient alone, on one thread. The ngspice time is its own transient analysis time from `rusage`, with a largest step of 1/2000 of the stop time. The process time adds ngspice's start-up and its ASCII output. The runs of ngspice share the pool's workers.

| case | run | solver (ms) | solver points | ngspice (ms) | ngspice points | process (ms) | ngspice / solver |
|---|---|---|---|---|---|---|---|
| sharma_pair | quiet_low | 6.3 | 172 | 53.1 | 2110 | 153.2 | 8.4 |
| sharma_pair | quiet_high | 3.6 | 167 | 69.8 | 2098 | 208.8 | 19.5 |
| sharma_pair | in_phase | 4.7 | 177 | 59.7 | 2110 | 153.2 | 12.8 |
| sharma_pair | opposite | 4.1 | 163 | 72.4 | 2111 | 200.7 | 17.8 |
| sharma_pair_steps | aggressor_quiet | 10.0 | 334 | 57.5 | 2282 | 151.3 | 5.8 |
| sharma_pair_steps | in_phase | 8.0 | 339 | 70.6 | 2273 | 155.8 | 8.8 |
| sharma_pair_steps | opposite | 8.2 | 335 | 60.4 | 2271 | 157.8 | 7.4 |
| single_line | rise | 26.8 | 282 | 111.5 | 2190 | 281.4 | 4.2 |
| single_line | pulse | 45.6 | 452 | 105.3 | 2060 | 268.2 | 2.3 |
| uneven_pair | b_rises_a_quiet | 2.7 | 289 | 45.7 | 2147 | 104.3 | 16.8 |
| uneven_pair | a_falls_b_quiet | 1.8 | 244 | 46.4 | 2149 | 102.6 | 25.6 |
| uneven_pair | opposite_mismatched | 3.3 | 329 | 50.7 | 2124 | 119.6 | 15.6 |
| uneven_pair | b_pulse | 3.7 | 328 | 47.6 | 2213 | 107.5 | 12.9 |
| all | | 128.7 | | 850.6 | | 2164.5 | 6.6 |
