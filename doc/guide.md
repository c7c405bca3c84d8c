# zephrc user guide

zephrc replaces each cell arc by a current-source model made from ngspice runs of the kit's own netlist, and replaces the wire and receivers by linear elements. Its transient solver then integrates a stage in microseconds of CPU where a transistor-level run takes a fraction of a second, so that long repeated lines, thermal profiles and crosstalk cases can be swept. Every number that leaves zephrc goes out in a standard format (Liberty today, and SDF, SPEF and a glitch report later) so that OpenSTA, Yosys, ngspice and `signoff` can check it.

## Characterisation

`zephrc characterise` copies the subcircuits of each cell from the kit's `asap7sc7p5t_28_{R,L,SL}.sp` into `build/kit/`. Each transistor is renamed from M to N, because ngspice instantiates OSDI devices only under N, and loses its `W=` parameter, which BSIM-CMG does not know. A `dtemp` parameter is added so that later stages can run each instance at its own temperature. The kit's Calibre parasitics are kept.

For each arc and side state, three runs are made.

| run | template | result |
|---|---|---|
| nested DC sweep of input and output sources | `templates/dc_current.sp` | I(Vin, Vout) on a 10 mV grid, in mA |
| small-signal AC at 1 GHz at every DC point | `templates/ac_capacitance.sp` | Miller capacitance Cm and output capacitance Co on a 100 mV grid, in fF |
| transient with a 20 ps input edge and a 5.76 fF load | `templates/input_capacitance.sp` | rise and fall input capacitance as charge over swing |

All tables run from -VDD/2 to 1.5 VDD in both axes, because coupled glitches drive nodes past the rails. The AC points of one arc are split over the workers.

The 100 mV step of the capacitance tables is the coarsest that was tried. Libraries written from 100 mV tables differ from those written from 25 mV tables by at most 0.024 of the arc bound (0.06 ps on a 50.3 ps fall transition of INVx3_ASAP7_75t_R), over every table entry of the three INVx3 libraries at `tt_25c` (measured with `zephrc characterise --capacitance-step 0.1` and `0.025`, each followed by `zephrc liberty`, on commit 9c596f4).

A run that exits with an error, leaves a measure undefined, prints an ngspice error or leaves a missing or garbled output file stops the batch with the name of its deck. No value is defaulted.

## Solver

The solver builds a modified nodal analysis system, factors its linear part once per step size, and solves the driver models by Newton iteration on their port nodes through the reduced linear network. Integration is trapezoidal, with backward-Euler steps at the start and after every source breakpoint. The step is controlled by the local truncation error (10 uV absolute, 1e-5 relative), with limits that are counts: at least 100 steps per run, at most 200,000 attempted steps, 30 halvings of the largest step, and 30 Newton iterations per point. A run that exceeds a limit fails with a message that names it.

## Wires and the RC check

A wire is a ladder of equal sections between its source and its far-end load. A gamma section places its whole capacitance at its far node, and a pi section places half at each end. Two coupled lines must have the same length, section count and section shape, and each coupling capacitor joins matching nodes of the two lines in the way the section shape places ground capacitance. The RC case format is described in `doc/case-format.md`.

`zephrc verify rc` checks the solver against ngspice on identical linear netlists, which is the specification's first gate. For every run of every case in `tests/cases/rc/`, the solver's netlist is built by `src/wire/ladder.rs`, and an ngspice deck is written from the same case file through `templates/rc_ladder.sp`, with one subcircuit instance per section. The two paths share only the case parser, so a fault in the solver's ladder cannot move its reference. ngspice runs with `reltol=1e-5` and a largest step of 1/2000 of the stop time, and writes every node to an ASCII raw file. Both waveforms of every node are then put on the merged time grid of the two runs by linear interpolation, and the largest difference, divided by the `[rc_linear]` bound of `signoff/gates.toml` (1 % of VDD), is printed as `rc_linear`. The signoff spec row of that name holds it to at most 1. Each run also leaves a PNG in `build/verify/rc/` with the far-end waveforms of both simulators and the difference at the worst node.

| case | lines | runs | worst difference |
|---|---|---|---|
| `sharma_pair` | the 4 mm pair of Effect of Equal and Mismatched Signal Transition Time on Power Dissipation in Global VLSI Interconnects (section 2), 50 gamma sections, 30 fF loads, 100 Ohm sources | victim quiet low and high, in phase, opposite phase | 0.138 mV (0.020 % of VDD) |
| `sharma_pair_steps` | the same pair driven by 0.1 ps steps with no source resistance | aggressor quiet, in phase, opposite phase | 0.168 mV (0.024 %) |
| `single_line` | 1 mm with the platform's M4 values per um, 200 pi sections, 1 kOhm source | a ramp, a PWL pulse | 0.584 mV (0.083 %) |
| `uneven_pair` | two unequal 300 um lines, 30 pi sections, coupling two thirds of the weaker line's capacitance | each line switching alone, opposite edges with 10 and 80 ps ramps, a triangular pulse | 0.257 mV (0.037 %) |

The figures come from `reports/rc_linear.md`, written by `zephrc verify rc -j 2` on commit 48c6081. The solver keeps 163 to 452 time points per run, and ngspice 2,060 to 2,282. The 50 % delays of the two simulators agree within 0.13 ps on every switching line.

The planted fault `tests/faults/coupling_to_ground.patch` stamps every coupling capacitor from the first line's node to ground. signoff plants it in a copy of the project, and `rc_linear` then reads 42.1 (the `faults` item of `signoff run signoff/zephrc.toml` on commit 48c6081).

### Sakurai's coupled-line estimate

Interconnection from Design Perspective (the coupling slide, after Kawaguchi and Sakurai) gives the delay of a capacitively coupled distributed RC line as t_pd / RC = 1/2 + 2 eta - ln((e/2) sqrt(1 + 8 eta + 6 eta^2)) / sqrt(6), with eta = Cc / C, and approximates it by 1.63 eta + 0.37 for eta up to 2. zephrc recomputes that line by least squares over 0 <= eta <= 2 and gets 1.6786 eta + 0.1876. The slide's line is therefore not the least-squares line. It follows the expression at both ends instead (0.37 against 0.3747 at eta = 0, and 3.63 against 3.617 at eta = 2).

The report prints the estimate beside the 50 % delays of `sharma_pair_steps`, whose lines are equal, driven by steps and free of source resistance. R is one line's resistance (50 Ohm) and C its ground capacitance (504 fF), so RC is 25.20 ps and eta is 0.508. The slide's text does not say which switching pattern the estimate describes, so it is printed beside every pattern. None of these figures is gated. The table below is taken from `reports/rc_linear.md` (commit 48c6081).

| figure | ps |
|---|---|
| exact expression | 25.33 |
| slide's fit | 30.19 |
| recomputed fit | 26.21 |
| solver and ngspice, in phase | 10.86 and 10.86 |
| solver and ngspice, aggressor quiet | 14.96 and 14.96 |
| solver and ngspice, opposite phase | 20.76 and 20.75 |

### Run time

The report times the solver's transient and ngspice's own transient analysis (from `rusage`) on the same netlists. Over the 13 runs the solver takes 129 ms and ngspice 851 ms, a ratio of 6.6 (`zephrc verify rc -j 2` under `taskset -c 0,1`, commit 48c6081). Per run the ratio lies between 2.3 and 25.6, and it is lowest on the 202-node line. The same command on commit 41fc89e gave 6.7 overall, but single runs moved by up to a factor of 2 between the two, so read these times as rough. Note that ngspice takes over 2,000 points per run because of the deck's largest step, and that its start-up and ASCII output add another 50 to 170 ms per run.

## Liberty tables

`zephrc liberty` solves each arc with a straight-ramp input (10 to 90 % in the index slew) and a lumped load, and measures delay between 50 % crossings and slew between 10 % and 90 %, as the kit's libraries do. The base grid has 13 slews from 5 to 320 ps and 14 loads from 0.72 to 92.16 fF, which covers the kit's INVx3 range. The solver then checks the interpolated tables at the midpoint of every interval of each axis. An interval whose midpoint misses by more than a quarter of the arc bound (5 % or 2 ps, whichever is larger) is split, for up to three rounds, and the worst midpoint error is printed. For INVx3 at `tt_25c` no interval needed a split, and the worst midpoint error was 0.11 of the bound (`zephrc liberty` on commit 9c596f4).

Timing senses and edges are derived from the cell's logic function, never declared. Where an arc has several side states, each table entry holds the slowest state.

## Measured accuracy

The figures below are from `signoff run signoff/zephrc.toml` on the libraries built from commit 9c596f4 (the arcs items of its `report.json`). signoff re-simulates each table at one grid point and one point between grid points, with the kit's netlist and a straight ramp.

| cell | worst arc error | kit median at `tt_25c` |
|---|---|---|
| INVx3_ASAP7_75t_R | 0.25 ps (2.5 %, rise transition between grid points) | |
| INVx3_ASAP7_75t_L | 0.21 ps (1.2 %, rise transition between grid points) | |
| INVx3_ASAP7_75t_SL | 0.81 ps (0.4 %, rise transition at 92.16 fF) | |
| all three | | 2.26 % over 2028 entries (bound 10 %) |

Characterising the three cells takes 12 ngspice runs, 5.2 s on 2 cores (8.0 s of CPU), and writing the three libraries 4.2 s on one core (`taskset -c 0,1 zephrc characterise -j 2` and `taskset -c 0 zephrc liberty` on commit 9c596f4).

## Parts not built yet

Every part of the specification that is not built stands in `signoff/pending`. The rules below were settled for parts that are not built yet, after a second review of the plan.

- Noise models are stored per pin, side state and output quiet level. A case that names no side state uses the least immune one, and `verify noise` plays back every state.
- A propagated glitch is computed by the solver through the next driver model, its distributed wire and its receivers. The propagation tables remain an exported model, and near-end and far-end heights are gated on one two-stage case.
- The SDF, slew and SPEF values are checked after OpenSTA has read them. On one stage with clearly unequal edges, the annotated delays and slews and the SPEF-based wire delay are read back from OpenSTA and held to the solver's figures and to a hand-calculated Elmore delay, which also catches a SPEF resistance unit off by 1000.
