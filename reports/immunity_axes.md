# Immunity axes and step ceiling

An immunity table is interpolated linearly in glitch width and output load, and `zephrc verify noise` holds it to 3 % of VDD (21 mV at 0.7 V) at grid points and between them. The axes were chosen from a dense characterisation of the CI sample's `tt_25c` curves (INVx3_R pin A and AOI21xp5_R pin B in its three side states, both quiet levels, eight tables), and the step ceiling and the split of a table's decks by width from two runs of the same axes.

## Decks split by width

A table's points first ran as one deck per bisection step, with every glitch from 10 to 320 ps in it and a 1 ps step ceiling over the whole run. The narrow glitches then idle through the long run that the wide ones need, and the wide ones are stepped far finer than their edges need. The table's widths are now split into groups that span at most a factor of 6 from their narrowest width, each group a deck of its own that stops 60 ps after its widest glitch, with a step ceiling of 1 ps or a tenth of its narrowest width, whichever is larger. A zero-height copy needs no width, so the ends round holds one per load and not one per point.

Both runs characterised the eight tables on 11 widths (10 to 320 ps) and 14 loads (0.5 to 64 fF) with 4 workers, beside other work on the machine.

| decks | run | ngspice time (s) | wall time (s) | largest difference |
|---|---|---|---|---|
| one per table and step, 1 ps ceiling | `zephrc noise --variant ci --corner tt_25c -j 4 --widths ... --loads ... --ceiling 1` on commit 93e2a45 | 2,590 | 794 | reference |
| split at a factor of 6 (10 to 60 ps at 1 ps, 80 to 320 ps at 8 ps) | the same on commit 87004d0 | 534 | 156 | 1.31 mV (INVx3_R A quiet high at 80 ps and 2 fF) |

The largest difference of each curve (`zephrc noise-compare`) was 0.63 to 1.31 mV, at most 0.06 of the bound, with no point immune in one run and not the other.

## Axes

The dense run characterised the same eight tables on 23 widths (10, 11.25, 12.5, 13.75, 15, 17.5, 20, 25, 30, 35, 40, 50, 60, 70, 80, 100, 120, 140, 160, 200, 240, 280 and 320 ps) and 27 loads (0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 10, 12, 14, 16, 20, 24, 28, 32, 40, 48, 56 and 64 fF), 621 points a table, in 653 s of wall time and 3,274 s of ngspice time on 6 workers (commit 87004d0). `zephrc noise-axes` then interpolated coarse axes, each made of every other dense point, and compared them with the dense tables at every dense point on and between the coarse ones.

| coarse widths (ps) | coarse loads (fF) | worst error, share of the bound | where |
|---|---|---|---|
| 10, 20, 30, 40, 60, 80, 120, 160, 240, 320 | 0.5, 1, 2, 4, 8, 16, 32, 64 | 1.741 | AOI21xp5_R B `!A1 & !A2` quiet high, 280 ps, 24 fF |
| 10, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320 | 0.5, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64 | 1.108 | AOI21xp5_R B `A1 & !A2` quiet high, 160 ps, 10 fF |
| 10, 12.5, 15, 20, 30, 40, 60, 80, 120, 160, 240, 320 | the same | 1.167 | AOI21xp5_R B `A1 & !A2` quiet low, 12.5 ps, 0.75 fF |
| 10, 12.5, 15, 20, 30, 40, 60, 80, 120, 160 | 0.5, 1, 1.5, 2, 3, 4, 6, 8, 12, 16 | 1.167 | the same point |

Every worst error lies below the dense curve, where a curve rises steeply towards the loads and widths at which a full-VDD glitch no longer flips the output, and where its neighbours are stored as VDD. The bend follows a diagonal through the table, from light loads at the narrowest widths to the heaviest loads at the widest, so no coarse axis in either direction escapes it. Every other point of the dense axes still misses by up to 1.17 of the bound.

The axes are therefore the dense run's own, up to 160 ps and 16 fF: 19 widths (10, 11.25, 12.5, 13.75, 15, 17.5, 20, 25, 30, 35, 40, 50, 60, 70, 80, 100, 120, 140 and 160 ps) and 19 loads (0.5, 0.75, 1, 1.25, 1.5, 1.75, 2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 10, 12, 14 and 16 fF). Their spacing is half of the coarse ones above, and linear interpolation error falls with the square of the spacing, so their error between points is expected near a quarter of 1.17. That estimate was not measured, because no denser run was made. The playback measures these axes at its own points between grid points. The axes stop at 160 ps and 16 fF to keep the cost of 361 points a table within reach of CI. A receiver that ends on pin loads sees a total output net capacitance of a few fanouts (the nominal load is 5.76 fF), and a look-up past either axis is an error rather than a clamp.

## Step ceiling

Between 10 and 60 ps the decks run at a 1 ps ceiling, and from 70 to 160 ps at a tenth of their narrowest width (7 ps). The split runs above put the cost of the coarser ceiling on the wide glitches at 1.31 mV at most.
