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
