# Immunity curves of the full library at tt_25c, in part

This run characterised and played back the immunity curves of INVx3, NAND2xp5 and AOI21xp5 at `tt_25c`: every input pin, side state and quiet level of INVx3 and AOI21xp5 in R, L and SL, and of NAND2xp5 in R and L, 44 tables of 361 points. BUFx4f, XOR2xp5 and MAJIxp5 were not run, nor NAND2xp5_SL, for the reasons below, so `make library` as a whole was not run either, and `unbuilt:full_library` stands.

## Runs

| step | command | wall time (s) | ngspice time (s) |
|---|---|---|---|
| R and L curves, 32 tables | `taskset -c 2-7 zephrc noise --variant full --corner tt_25c --cells INVx3,NAND2xp5,AOI21xp5 --flavours R,L -j 6` on commit 6d2382f | 1,989 | 6,455 |
| SL curves, 12 tables | `taskset -c 2-7 zephrc noise --variant full --corner tt_25c --cells INVx3,AOI21xp5 --flavours SL -j 6`, the same code on commit 9c1cae0 | 581 | 2,679 |
| playback of the 44 tables | `taskset -c 2-7 signoff sim signoff/zephrc.toml noise --corner tt_25c` on commit 9c1cae0, with the configuration's `variant` set to `full` and the full variant's noise sample at `tt_25c` narrowed to `["INVx3", "NAND2xp5_R", "NAND2xp5_L", "AOI21xp5"]` in the working tree | 247 | 605 |

The characterisation ran beside a CI run on the machine's other two cores. The first attempt at the three cells in every flavour stalled in its first bisection step: the deck of NAND2xp5_SL pin A, quiet high, with its 97 copies of 10 to 60 ps, ran under ngspice's KLU solver for 14 minutes before it was stopped. The same deck took 5.8 s with ngspice's default solver, and 120 s under KLU did not finish it. NAND2xp5_L's deck of the same kind took 50 to 55 s a step, against 1 to 4 s for the other decks of its rounds. An earlier attempt at every cell was stopped after about 6 minutes, when its ends round had run 64 of its 228 decks, the BUFx4f ones at up to 67 s each.

## Playback

The worst distance between a flip height that ngspice found and the curve, over the 25 played-back points of each table, as a share of the `[noise]` bound (3 % of VDD, 21 mV). Every table held the bound.

| flavour | tables | worst error, share of the bound | worst point |
|---|---|---|---|
| R | 16 | 0.655 | AOI21xp5_R B `!A1 & !A2` quiet low, 10.625 ps and 0.625 fF: model 686.2 mV, no flip up to 700 mV |
| L | 16 | 0.876 | AOI21xp5_L B `!A1 & A2` quiet high, 10.625 ps and 0.625 fF: model 681.6 mV, no flip up to 700 mV |
| SL | 12 | 0.443 | AOI21xp5_SL B `A1 & !A2` quiet high, 32.5 ps and 3.25 fF |

Every worst point but SL's lies between grid points at the light-load, narrow-glitch corner of the table, where entries stored as immune meet entries that flip. The bench's own table follows.

| table | points | worst error (bounds) | width (ps) | load (fF) | model (mV) | flip (mV) | decks | glitches | ngspice (s) |
|---|---|---|---|---|---|---|---|---|---|
| AOI21xp5_ASAP7_75t_L A1 when A2 & !B, quiet low | 25 | 0.307 | 32.5 | 3.25 | 679.2 | 685.6 | 10 | 129 | 12.3 |
| AOI21xp5_ASAP7_75t_L A1 when A2 & !B, quiet high | 25 | 0.687 | 10.625 | 0.625 | 675.3 | 689.8 | 10 | 123 | 7.5 |
| AOI21xp5_ASAP7_75t_L A2 when A1 & !B, quiet low | 25 | 0.063 | 10 | 0.5 | 607.2 | 605.9 | 10 | 137 | 13.5 |
| AOI21xp5_ASAP7_75t_L A2 when A1 & !B, quiet high | 25 | 0.297 | 10.625 | 0.625 | 693.8 | 700.0 | 6 | 104 | 9.2 |
| AOI21xp5_ASAP7_75t_L B when !A1 & !A2, quiet low | 25 | 0.063 | 10 | 0.5 | 602.0 | 603.3 | 10 | 137 | 15.9 |
| AOI21xp5_ASAP7_75t_L B when !A1 & !A2, quiet high | 25 | 0.187 | 32.5 | 3.25 | 677.5 | 681.4 | 10 | 136 | 10.7 |
| AOI21xp5_ASAP7_75t_L B when !A1 & A2, quiet low | 25 | 0.063 | 20 | 2 | 672.0 | 670.7 | 10 | 137 | 12.5 |
| AOI21xp5_ASAP7_75t_L B when !A1 & A2, quiet high | 25 | 0.876 | 10.625 | 0.625 | 681.6 | 700.0 | 10 | 99 | 6.0 |
| AOI21xp5_ASAP7_75t_L B when A1 & !A2, quiet low | 25 | 0.063 | 60 | 2 | 492.7 | 491.3 | 10 | 136 | 12.8 |
| AOI21xp5_ASAP7_75t_L B when A1 & !A2, quiet high | 25 | 0.063 | 20 | 0.5 | 571.5 | 572.8 | 6 | 90 | 7.7 |
| AOI21xp5_ASAP7_75t_R A1 when A2 & !B, quiet low | 25 | 0.063 | 20 | 0.5 | 601.0 | 599.7 | 6 | 88 | 9.8 |
| AOI21xp5_ASAP7_75t_R A1 when A2 & !B, quiet high | 25 | 0.063 | 20 | 0.5 | 589.4 | 588.1 | 6 | 88 | 6.9 |
| AOI21xp5_ASAP7_75t_R A2 when A1 & !B, quiet low | 25 | 0.436 | 150 | 15 | 689.9 | 699.0 | 6 | 104 | 9.5 |
| AOI21xp5_ASAP7_75t_R A2 when A1 & !B, quiet high | 25 | 0.063 | 20 | 0.5 | 616.6 | 617.9 | 6 | 88 | 9.5 |
| AOI21xp5_ASAP7_75t_R B when !A1 & !A2, quiet low | 25 | 0.655 | 10.625 | 0.625 | 686.2 | 700.0 | 10 | 98 | 8.8 |
| AOI21xp5_ASAP7_75t_R B when !A1 & !A2, quiet high | 25 | 0.314 | 10.625 | 0.625 | 693.4 | 700.0 | 6 | 90 | 7.6 |
| AOI21xp5_ASAP7_75t_R B when !A1 & A2, quiet low | 25 | 0.595 | 10.625 | 0.625 | 687.5 | 700.0 | 10 | 98 | 10.0 |
| AOI21xp5_ASAP7_75t_R B when !A1 & A2, quiet high | 25 | 0.062 | 60 | 0.5 | 469.3 | 470.6 | 6 | 88 | 6.6 |
| AOI21xp5_ASAP7_75t_R B when A1 & !A2, quiet low | 25 | 0.371 | 10.625 | 0.625 | 692.2 | 700.0 | 10 | 98 | 7.3 |
| AOI21xp5_ASAP7_75t_R B when A1 & !A2, quiet high | 25 | 0.063 | 60 | 2 | 605.5 | 604.2 | 6 | 88 | 9.0 |
| AOI21xp5_ASAP7_75t_SL A1 when A2 & !B, quiet low | 25 | 0.063 | 10 | 0.5 | 591.1 | 589.8 | 10 | 137 | 9.8 |
| AOI21xp5_ASAP7_75t_SL A1 when A2 & !B, quiet high | 25 | 0.063 | 10 | 0.5 | 594.2 | 592.9 | 10 | 137 | 9.2 |
| AOI21xp5_ASAP7_75t_SL A2 when A1 & !B, quiet low | 25 | 0.063 | 20 | 2 | 572.7 | 571.4 | 10 | 137 | 13.3 |
| AOI21xp5_ASAP7_75t_SL A2 when A1 & !B, quiet high | 25 | 0.063 | 160 | 6 | 480.7 | 479.4 | 10 | 136 | 13.9 |
| AOI21xp5_ASAP7_75t_SL B when !A1 & !A2, quiet low | 25 | 0.063 | 10 | 0.5 | 548.0 | 549.3 | 10 | 137 | 11.7 |
| AOI21xp5_ASAP7_75t_SL B when !A1 & !A2, quiet high | 25 | 0.063 | 10 | 0.5 | 563.3 | 562.0 | 10 | 137 | 10.1 |
| AOI21xp5_ASAP7_75t_SL B when !A1 & A2, quiet low | 25 | 0.063 | 10 | 0.5 | 547.9 | 546.6 | 10 | 137 | 9.4 |
| AOI21xp5_ASAP7_75t_SL B when !A1 & A2, quiet high | 25 | 0.313 | 32.5 | 3.25 | 676.4 | 683.0 | 10 | 130 | 10.4 |
| AOI21xp5_ASAP7_75t_SL B when A1 & !A2, quiet low | 25 | 0.063 | 20 | 2 | 617.6 | 618.9 | 10 | 137 | 11.8 |
| AOI21xp5_ASAP7_75t_SL B when A1 & !A2, quiet high | 25 | 0.443 | 32.5 | 3.25 | 687.6 | 696.9 | 10 | 129 | 8.1 |
| INVx3_ASAP7_75t_L A, quiet low | 25 | 0.063 | 10 | 2 | 541.4 | 542.7 | 10 | 172 | 11.2 |
| INVx3_ASAP7_75t_L A, quiet high | 25 | 0.428 | 32.5 | 15 | 690.0 | 699.0 | 10 | 171 | 12.1 |
| INVx3_ASAP7_75t_R A, quiet low | 25 | 0.063 | 10 | 0.5 | 509.8 | 511.1 | 10 | 167 | 13.8 |
| INVx3_ASAP7_75t_R A, quiet high | 25 | 0.134 | 10.625 | 3.25 | 697.2 | 700.0 | 10 | 159 | 13.3 |
| INVx3_ASAP7_75t_SL A, quiet low | 25 | 0.063 | 10 | 6 | 667.5 | 668.8 | 10 | 179 | 12.3 |
| INVx3_ASAP7_75t_SL A, quiet high | 25 | 0.063 | 20 | 6 | 567.5 | 566.2 | 10 | 172 | 15.0 |
| NAND2xp5_ASAP7_75t_L A when B, quiet low | 25 | 0.063 | 10 | 0.5 | 565.1 | 566.4 | 10 | 137 | 7.2 |
| NAND2xp5_ASAP7_75t_L A when B, quiet high | 25 | 0.668 | 10.625 | 0.625 | 684.8 | 698.9 | 10 | 114 | 9.5 |
| NAND2xp5_ASAP7_75t_L B when A, quiet low | 25 | 0.063 | 20 | 0.5 | 489.4 | 488.1 | 10 | 136 | 7.3 |
| NAND2xp5_ASAP7_75t_L B when A, quiet high | 25 | 0.355 | 32.5 | 3.25 | 692.5 | 700.0 | 10 | 122 | 182.5 |
| NAND2xp5_ASAP7_75t_R A when B, quiet low | 25 | 0.437 | 10.625 | 0.625 | 676.4 | 685.6 | 10 | 116 | 6.7 |
| NAND2xp5_ASAP7_75t_R A when B, quiet high | 25 | 0.063 | 60 | 2 | 589.3 | 588.0 | 6 | 88 | 4.5 |
| NAND2xp5_ASAP7_75t_R B when A, quiet low | 25 | 0.465 | 10.625 | 0.625 | 690.2 | 700.0 | 10 | 96 | 4.4 |
| NAND2xp5_ASAP7_75t_R B when A, quiet high | 25 | 0.151 | 10.625 | 0.625 | 696.8 | 700.0 | 6 | 90 | 4.2 |

