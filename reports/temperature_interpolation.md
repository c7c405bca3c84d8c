# Interpolation in temperature

Written by `zephrc verify temperature --cells INVx3 --at 37.5,87.5,137.5 --limit 0.25 --report reports/temperature_interpolation.md -j 2` on commit c9c3ce1. Each model was interpolated linearly in temperature between the characterised corners tt_25c, tt_50c, tt_75c, tt_100c, tt_125c, tt_150c and compared with the model characterised directly at that temperature, over the Liberty grid of 13 input slews and 14 loads, every arc and edge, delays and slews, as a share of the [stages] bound (5 % or 2 ps).

| cell | temperature (C) | between (C) | worst | input slew (ps) | load (fF) | direct (ps) | interpolated (ps) | share of bound | note |
|---|---|---|---|---|---|---|---|---|---|
| INVx3_ASAP7_75t_R | 37.5 | 25 and 50 | A slew rise | 320 | 0.72 | 37.879 | 37.931 | 0.026 |  |
| INVx3_ASAP7_75t_R | 87.5 | 75 and 100 | A slew rise | 320 | 0.72 | 40.756 | 40.804 | 0.024 |  |
| INVx3_ASAP7_75t_R | 137.5 | 125 and 150 | A slew rise | 80 | 1.44 | 22.606 | 22.641 | 0.017 | extrapolated above 125 C |
| INVx3_ASAP7_75t_L | 37.5 | 25 and 50 | A delay rise | 7.5 | 92.16 | 109.150 | 109.080 | 0.013 |  |
| INVx3_ASAP7_75t_L | 87.5 | 75 and 100 | A slew rise | 120 | 92.16 | 261.643 | 261.389 | 0.019 |  |
| INVx3_ASAP7_75t_L | 137.5 | 125 and 150 | A slew fall | 120 | 34.56 | 96.573 | 96.655 | 0.017 | extrapolated above 125 C |
| INVx3_ASAP7_75t_SL | 37.5 | 25 and 50 | A delay rise | 7.5 | 92.16 | 95.557 | 95.498 | 0.012 |  |
| INVx3_ASAP7_75t_SL | 87.5 | 75 and 100 | A delay fall | 240 | 2.16 | 6.236 | 6.211 | 0.013 |  |
| INVx3_ASAP7_75t_SL | 137.5 | 125 and 150 | A slew rise | 80 | 5.76 | 37.888 | 37.864 | 0.012 | extrapolated above 125 C |

The worst is INVx3_ASAP7_75t_R at 37.5 C, 0.026 of the bound.
