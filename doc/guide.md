# zephrc user guide

zephrc replaces each cell arc by a current-source model made from ngspice runs of the kit's own netlist, and replaces the wire and receivers by linear elements. Its transient solver then integrates an arc into a lumped load in about 1 ms on one core, where a transistor-level ngspice run of the same arc takes 0.1 to 0.4 s, so that long repeated lines, thermal profiles and crosstalk cases can be swept. For INVx3_R at `tt_25c`, `zephrc liberty --cells INVx3 --flavours R -j 1` made 1,038 such solves in 0.99 to 1.02 s over three runs, and the 32 runs of `zephrc verify arcs --cells INVx3 --flavours R -j 1` took 0.1 to 0.4 s each with ngspice's start-up, all under `taskset -c 0` on commit 213d472. `zephrc liberty` prints the count and time of each cell's solves. Every number that leaves zephrc goes out in a standard format (Liberty today, and SDF, SPEF and a glitch report later) so that OpenSTA, Yosys, ngspice and `signoff` can check it.

## Characterisation

`zephrc characterise` copies the subcircuits of each cell from the kit's `asap7sc7p5t_28_{R,L,SL}.sp` into `build/kit/`. Each transistor is renamed from M to N, because ngspice instantiates OSDI devices only under N, and loses its `W=` parameter, which BSIM-CMG does not know. A `dtemp` parameter is added so that later stages can run each instance at its own temperature. The kit's Calibre parasitics are kept.

The cells and their arcs are those of the table below. Every arc is characterised in each of its sensitising side states, and the characteriser derives its input and output edges from the cell's logic function.

| cell | function | arcs (pin with side state) |
|---|---|---|
| INVx3 | Y = !A | A |
| BUFx4f | Y = A | A |
| NAND2xp5 | Y = !(A & B) | A with B, B with A |
| AOI21xp5 | Y = !((A1 & A2) \| B) | A1 with A2 & !B, A2 with A1 & !B, B with !A1 & !A2, !A1 & A2 and A1 & !A2 |
| XOR2xp5 | Y = A ^ B | A with !B and B, B with !A and A |
| MAJIxp5 | Y = !(A&B \| B&C \| A&C) | each pin with the other two at 01 and 10 |

Four kinds of run are made for a cell whose arcs have single-node models. The DC and AC runs are made for each arc and side state, and the two transients for each input pin.

| run | template | result |
|---|---|---|
| nested DC sweep of input and output sources | `templates/dc_current.sp` | I(Vin, Vout) on a 10 mV grid, in mA |
| small-signal AC at 1 GHz at every DC point | `templates/ac_capacitance.sp` | Miller capacitance Cm and output capacitance Co on a 175 mV grid, in fF |
| transient with a 20 ps input edge and a 5.76 fF load | `templates/input_capacitance.sp` | rise and fall input capacitance as charge over swing |
| transient with the input ramping past both rails at the same rate, the same load | `templates/receiver_cv.sp` | the pin's C(V) for a rising and a falling input, per input pin |

All tables run from -VDD/2 to 1.5 VDD in both axes, because coupled glitches drive nodes past the rails. The AC points of one arc are split over the workers.

The capacitance tables are on a 175 mV grid, the step of the coupling tables of stages with an internal node. The step was 100 mV until CI's characterisation had to fit 9 minutes on 2 cores, and the AC runs were a quarter of its ngspice time. With 175 mV, `zephrc verify arcs` at 5, 20, 80 and 240 ps and 0.72, 2.88, 11.52 and 46.08 fF finds a worst share of the bound of 0.56 over the 48 arcs of INVx3, NAND2xp5 and AOI21xp5 in R, L and SL at `tt_25c`, against 0.59 with 100 mV. The arc that moved most is AOI21xp5_R pin A2 rising, from 0.43 to 0.54. The libraries of the two steps differ by at most 0.126 of the bound (AOI21xp5_R `cell_fall` B at 240 ps and 0.72 fF), and the AC runs of `tt_75c` took 17 s of ngspice time on 2 workers against 42 s (`zephrc characterise --capacitance-step 0.175`, `zephrc liberty`, `zephrc verify arcs` and `zephrc compare-libraries` on commit 4879855). An earlier comparison found libraries from 100 mV and 25 mV tables within 0.024 of the bound over the three INVx3 libraries at `tt_25c` (commit 9c596f4).

Every transient deck starts from its DC operating point. At `ff_0c`, ngspice finds none for BUFx4f_R with its input low ("Timestep too small; initial timepoint: trouble with node out" on the input-capacitance run), and `.nodeset`, gmin stepping and source stepping do not help. `.options rshunt` found it there at 1e10 and 1e12 Ohm, but lost it at 1e12 Ohm for the same cell at `tt_25c`, so it was dropped. Each transient deck therefore has a twin that starts from rest, with the supply ramped up over 10 ps and `uic`, and a run whose log says that no operating point was found is made again, once, from its twin. The progress line says "from rest", and the first log stays in the run folder as `first_attempt.log`. A start from rest is kept for that failure only, because a stack node settles slowly from rest: NAND2xp5_R pin A at `tt_25c` draws 0.342 fC on its rising edge from the operating point, and 0.328, 0.337, 0.339 and 0.341 fC after 0.1, 1, 5 and 20 ns from rest. A test runs BUFx4f_R at `ff_0c`, where its input-capacitance run starts from rest, and shows that the batch fails without the twin. Each transient also runs past its last measure, to a stop time off its step grid, because the input-capacitance runs of BUFx4f_SL at `ff_0c` and BUFx4f_L at `tt_75c` aborted exactly at stop times of 900 and 1000 ps with `.tran 0.1p STOP 0 0.2p`. The input-capacitance run's largest step is 0.2 ps. Its first deck forced 0.1 ps steps over the whole run, which cost 40 to 85 s for BUFx4f and moved the charge by less than 0.02 %. A 0.3 ps ceiling was tried to save CI time. It kept the charges of INVx3_R, NAND2xp5_L and AOI21xp5_SL at `tt_75c` within 0.02 % of a run with a 0.05 ps ceiling in half the time, but BUFx4f_R at `ss_100c` then took 203 s, with 44,959 accepted and 14,301 rejected time points, against 8.3 s with 6,002 and 413 at 0.2 ps, so the ceiling stayed at 0.2 ps (ngspice on the decks of commit fa8c4de with the ceiling changed). A 0.4 ps ceiling also read an ideal 1.5 fF capacitor's half-swing charge as 1.4976 fF, past the test's 0.002 fF.

## Corners

The corners are those of `signoff/zephrc.limits.toml`, and every number of a corner (model file, VDD, temperature) is read from it. A missing model file is an error that names it.

| corner | models | VDD (V) | temperature (C) | kit tables |
|---|---|---|---|---|
| `tt_25c` | 7nm_TT | 0.70 | 25 | yes |
| `tt_50c`, `tt_75c`, `tt_100c`, `tt_125c` | 7nm_TT | 0.70 | 50 to 125 | no |
| `tt_150c` | 7nm_TT | 0.70 | 150 | no; extrapolated |
| `ss_100c` | 7nm_SS | 0.63 | 100 | yes |
| `ff_0c` | 7nm_FF | 0.77 | 0 | yes |

150 C lies above the 125 C to which the kit's models and tables reach. The `tt_150c` libraries say so in their header comment, the model files carry `extrapolated : true`, and every report line of `zephrc characterise`, `zephrc verify arcs`, `zephrc verify temperature` and `zephrc library-report` that uses a temperature above 125 C adds "extrapolated above 125 C".

`variants.toml` says which cells each build variant characterises at each corner. An entry is a cell kind, built in R, L and SL, or a kind with one flavour (`BUFx4f_R`). The `full` variant, which `make library` builds and signs off with `-D variant=full`, holds every cell at every corner. The `ci` variant, which `make models` and CI build, holds what CI must prove on 2 cores and no more:

| cells | corners | why |
|---|---|---|
| INVx3, NAND2xp5, AOI21xp5 in R, L and SL | every corner | INVx3 for temperature interpolation and receivers, and three cell functions in every library, because Yosys's ABC refuses a library with fewer |
| BUFx4f_R | `tt_25c` | a cell with an internal node, so that the node method runs in CI |

XOR2xp5 and MAJIxp5 are left out of CI, because in three flavours at `tt_25c` alone they took 1,702 s of ngspice time in 318 runs with the thinned node axes (`make library` on commit 53dd03c), against 1,150 s for the whole CI sample at all eight corners. The full run covers them, and BUFx4f in L and SL and away from `tt_25c`. signoff judges each of the 18 cells at every corner, so each cell and corner that the CI variant leaves out stands in `signoff/pending` as `zephrc-ci:liberty:KIND_ASAP7_75t_FLAVOUR/CORNER/present`, with `*` for the flavour where no flavour of the kind is built there, naming the full run. The test `verify::corners::tests::project_files_agree` holds those rows to `variants.toml`, and `catalogue::variant::tests::every_ci_library_holds_three_functions` holds the sample to three functions a library. signoff's `rebuilt` check compares the R library of `tt_25c` with a committed sample of the same variant, `lib/ci/zephrc_R_tt_25c.lib` or `lib/full/zephrc_R_tt_25c.lib`.

Two more changes came with the corners. The solver's Newton iteration halves an update that leaves a model's tables, up to 40 times in one solve, because the DC operating point of BUFx4f_SL at `ff_0c` stepped its output to -0.4 V, past the table's -0.385 V, while the libraries were written. And `zephrc kit-error` draws one picture per corner and flavour.

## Receiver C(V)

Each input pin also gets its capacitance over the input voltage, for a rising and a falling input. `templates/receiver_cv.sp` drives the pin of its own cell, with the other inputs at the side state of the pin's first arc and the output on the nominal 5.76 fF load, by a ramp at the rate of a 20 ps slew (0.8 VDD per 20 ps) from two grid steps below -VDD/2 to two above 1.5 VDD, and back. Each table entry, on the 10 mV grid, is the charge that the pin draws while the input crosses a window one grid step wide around it, divided by that step. The rising table therefore holds the Miller charge of the falling output where the input is high (for INVx3_R at `tt_25c` it lies near 1.3 fF below VDD/2 and peaks at 2.1 fF near 0.83 V), and the falling table holds it where the input is low.

The charge that C(V) gives is compared with the transient input-capacitance run of the same pin in two ways.

- Over 0 to VDD, C(V) holds less charge than the rise and fall capacitance of Liberty, because in the transient run the input stops at the rail and the output's Miller charge still flows after it, while in the C(V) run that charge falls past the rail. For INVx3 the difference is -17.8 % rising and -19.8 % falling in R, -13.1 and -16.1 % in L, and -9.5 and -12.8 % in SL. Over all 36 pins of the 18 cells at `tt_25c` it lies between -33.2 % (NAND2xp5_R pin B, rising) and +22.1 % (XOR2xp5_SL pin B, rising).
- Over the first half of each edge's swing (0 to VDD/2 rising, VDD to VDD/2 falling), before the output moves, the two agree: INVx3 is within +1.6 to +1.9 % in all three flavours, and every pin at `tt_25c` within +0.5 to +6.8 % rising (the largest NAND2xp5_SL pin A) and +0.4 to +2.8 % falling. Swapping the rising and falling tables of INVx3_R moves the Miller charge into the first halves and the difference to +16.9 % and +22.2 %, and doubling a table moves it to about +100 %.

`zephrc characterise` prints both differences for every pin and stops when a first-half difference passes 10 %. Over the 36 pins of the full library at all eight corners, the first-half difference lies between +0.5 and +7.0 % rising (the largest NAND2xp5_SL pin A) and between -0.6 and +4.7 % falling (`zephrc characterise --variant full` on commit c9c3ce1, which printed the figures without stopping on them). The test `invx3_receiver_cv_against_its_transient_run` holds INVx3_R at `tt_25c` within 10 % of the first-half charge on both edges and shows that the swapped and the doubled tables fail, and `receiver_check_limits` tries values just inside and just past 10 % on either edge.

## Temperature

A cell's models at several temperatures of one process and supply form a set that can be queried at any temperature between the lowest and the highest: each table entry, each capacitance and each C(V) entry is interpolated linearly between the two characterised temperatures around the query, so that the tables stay on their grids and the solver interpolates them as before. A characterised temperature returns its own model, and a query outside the set is an error that names the range. At TT the set holds the six corners from 25 to 150 C, and at SS and FF one temperature each.

`make temperature` measures what the interpolation costs. It characterises INVx3 in the three flavours directly at 37.5, 87.5 and 137.5 C (`zephrc characterise --corner tt_25c --temperature T`), interpolates the TT set at the same temperatures, solves both models over the Liberty grid (13 slews and 14 loads, both edges), and divides the worst delay or slew difference by the `[stages]` bound of `signoff/gates.toml` (5 % or 2 ps). `zephrc verify temperature --limit 0.25` fails past a quarter of the bound, and `make check` runs it.

| cell | 37.5 C (25 to 50) | 87.5 C (75 to 100) | 137.5 C (125 to 150, extrapolated) |
|---|---|---|---|
| INVx3_R | 0.026 | 0.024 | 0.017 |
| INVx3_L | 0.013 | 0.019 | 0.017 |
| INVx3_SL | 0.012 | 0.013 | 0.012 |

The table gives the worst share of the bound over both edges, delays and slews, from `reports/temperature_interpolation.md` (`zephrc verify temperature` on the models of `zephrc characterise --variant full` and `zephrc characterise --temperature`, commit c9c3ce1). The worst, 0.026, is a rising slew of INVx3_R at a 320 ps input into 0.72 fF (37.931 ps interpolated against 37.879 ps), well inside the quarter of the bound, so no temperature was added to the six TT corners. The CI run measures the same figure on its own models.

## Internal nodes

A stage model may carry one internal node of the cell as a second port. The runtime netlist then gets that kit net as an extra port, a source forces it during the runs, and the model holds the node's and the output's currents over (Vin, Vnode, Vout), with the coupling of the node and the output to all three voltages (`templates/dc_node_current.sp` and `templates/ac_node_capacitance.sp`). The solver integrates the node as a port of its own. The file format is in `doc/model-format.md`.

| cell | arcs with an internal node | kit net | why |
|---|---|---|---|
| BUFx4f | A | `N_M0_d`, the first stage's output | two stages |
| XOR2xp5 | every arc | `N_M0_d`, the output of the NOR2 stage | two stages, the last one switched by the pin and the node |
| MAJIxp5 | B with A & !C, C with A & !B | `N_M0_d`, the NMOS stack node below A's transistor | single-node model misses |
| MAJIxp5 | B with !A & C, C with !A & B | `N_M5_d`, the PMOS stack node above A's transistor | single-node model misses |

Every other arc has a single-node model. The choice was made by measurement with `zephrc verify arcs`, which solves each arc's model in each side state at input slews of 5, 20, 80 and 240 ps and loads of 0.72, 2.88, 11.52 and 46.08 fF (the defaults of its `--slews` and `--loads`), and compares delay and slew with an ngspice transient of the cell's runtime copy of the kit netlist (`templates/arc_transient.sp`) at the same point. An arc gets an internal node when its single-node model misses the arc bound (5 % or 2 ps, whichever is larger) at any of these points in any flavour.

| arc | output | single-node model, worst share of the bound (R, L, SL) | with the internal node (R, L, SL) |
|---|---|---|---|
| NAND2xp5 A with B | fall | 0.59, 0.24, 0.07 | not used |
| AOI21xp5 A2 with A1 & !B | rise | 0.43, 0.15, 0.06 | not used |
| MAJIxp5 B with !A & C | fall | 0.37, 0.24, 0.19 | 0.25, 0.36, 0.22 |
| MAJIxp5 B with !A & C | rise | 1.26, 0.64, 0.23 | 0.36, 0.30, 0.24 |
| MAJIxp5 B with A & !C | fall | 1.80, 0.73, 0.37 | 0.24, 0.28, 0.18 |
| MAJIxp5 B with A & !C | rise | 0.31, 0.29, 0.26 | 0.19, 0.40, 0.28 |
| MAJIxp5 C with !A & B | fall | 0.52, 0.36, 0.21 | 0.68, 0.29, 0.24 |
| MAJIxp5 C with !A & B | rise | 1.20, 0.70, 0.26 | 0.27, 0.27, 0.19 |
| MAJIxp5 C with A & !B | fall | 1.80, 0.79, 0.39 | 0.26, 0.23, 0.21 |
| MAJIxp5 C with A & !B | rise | 0.54, 0.42, 0.19 | 0.57, 0.31, 0.24 |

The single-node figures are from `reports/arcs_single_node_tt_25c.md` (`zephrc characterise --single-node`, which ignores the cell table's nodes, then `zephrc verify arcs`), and those with the node from `reports/arcs_tt_25c.md`, which holds every arc of the 18 cells. Each report names its command and commit. The single-node model of NAND2xp5_R pin A is 0.17 to 0.68 ps fast over the 16 points, not the 1.45 to 2.03 ps of the design review's probe, and stays within the bound, so NAND2xp5 keeps it. MAJIxp5's misses are in R only, all at the lightest load of 0.72 fF. The cell table is shared by the flavours, so L and SL carry the node too. One node serves both edges of an arc. On the edge that it was not chosen for, the node model lies between 0.19 and 0.68 of the bound, against 0.19 to 0.54 for a single node. The closest any arc comes to the bound is MAJIxp5_R pin C with !A & B, output falling, at 0.68 (a slew 1.55 ps too slow at a 240 ps input into 0.72 fF).

Single-node models of the two-stage cells could not be built. The nested DC sweep of BUFx4f_R with only its input and output forced fell back to ngspice's transient operating point and had written no row after 23 minutes, when it was stopped. The single-node model of XOR2xp5_R pin A with !B drove the solver's output to 1.098 V, past the 1.05 V top of its table, at a 5 ps slew into 0.72 fF. Both were seen while this method was being built, before commit 06694e8.

The current tables of a stage with an internal node are on a 35 mV grid and its coupling tables on a 175 mV grid, against 10 mV and 175 mV for single-node tables, because a three-axis table costs the cube of its points. The steps were chosen on MAJIxp5_R, whose arcs with a node come closest to the bound. The table gives the worst share of the bound over its arcs with a node, from `zephrc characterise --cells MAJIxp5 --flavours R` with the two steps and then `zephrc verify arcs`, and the ngspice time of the characterisation. The runs shared the machine with other work, so the times are rough.

| current step (mV) | coupling step (mV) | worst share of the bound | ngspice time (s) |
|---|---|---|---|
| 50 | 175 | 0.98 | 273 |
| 50 | 100 | 1.01 | 665 |
| 35 | 175 | 0.68 | 441 |
| 25 | 175 | 0.53 | 850 |
| 25 | 100 | 0.55 | 1234 |

The coupling step hardly matters there, and the current step does. The first row is from `make models` on commit 06694e8 and the others from the code of commit 7956c44, which characterises in the same way. On XOR2xp5_R the worst arc is 0.72 of the bound with the 50 mV grid, 0.61 with the 35 mV grid of `reports/arcs_tt_25c.md`, and 0.44 with 25 mV and 100 mV grids, and on BUFx4f_R the libraries of the two grids differ by at most 0.23 of the bound (`zephrc characterise --cells BUFx4f,XOR2xp5 --flavours R --node-current-step 0.025 --node-capacitance-step 0.1`, then `zephrc verify arcs`, `zephrc liberty` and `zephrc compare-libraries` against the libraries of `make models` on commit 06694e8). On MAJIxp5_R the 35 mV grid took 1.6 times the ngspice time of the 50 mV grid, and the 25 mV grid 3.1 times.

A three-axis table costs the product of its axis lengths, so each axis of a node table holds only the points that a stage can need. The output axis runs from -VDD/2 to 1.5 VDD, like every single-node table, because a wire and its neighbour drive the output past the rails. The input axis spans the same range, but beyond the rails it keeps only every third point of the 35 mV grid and every second point of the 175 mV grid, with both ends. Inside the rails, where a stage's input spends its switching time, it keeps every point. The node axis stops at the first grid point a quarter of VDD or more beyond each rail, because an internal node is driven only by the cell's own devices and no wire couples into it. Newton iterates of an internal node are held on its axis, because a step that crossed it would halve every port back towards the last readable point and stall the others with it. The DC operating point of a BUFx4f_R receiver on a falling wire stalled that way at the axis end before the clamp was added. A solution that lies past the axis still fails, as a Newton iteration that does not converge.

| VDD (V) | current points (input x node x output) | on the whole grid | coupling points | on the whole grid | node axis of the current table (V) |
|---|---|---|---|---|---|
| 0.70 | 29 x 31 x 41 = 36,859 | 68,921 | 7 x 7 x 9 = 441 | 729 | -0.175 to 0.875 |
| 0.63 | 25 x 29 x 37 = 26,825 | 50,653 | 8 x 8 x 9 = 576 | 729 | -0.175 to 0.805 |
| 0.77 | 31 x 35 x 45 = 48,825 | 91,125 | 8 x 8 x 10 = 640 | 1,000 | -0.21 to 0.98 |

The node's reach was measured on the Liberty solves of BUFx4f, XOR2xp5 and MAJIxp5, every arc over the refined grid with inputs ramping between the rails, by printing each node's lowest and highest voltage from a build of the Liberty writer with that print added (the print is not kept). At `tt_25c` (R only) the node stayed between -0.105 and 0.814 V (MAJIxp5 pin B with A & !C, and pin B with !A & C), and at `ff_0c` (all three flavours) between -0.103 and 0.882 V, which leaves at least 60 mV to the axis ends. The thinned input points lie outside the rails, where no Liberty solve reaches, and every kept point is a point of the full grid. The libraries of the two methods therefore agree. Over all 18 cells at `tt_25c` and `ff_0c`, the largest change of a table entry is 0.002 of the arc bound (a fall transition of XOR2xp5_R at `ff_0c`, 31.310 ps on the whole grid and 31.314 ps on the thinned axes), from `zephrc compare-libraries` in `reports/node_axes.md`, which names both builds.

A run that exits with an error, leaves a measure undefined, prints an ngspice error or leaves a missing or garbled output file stops the batch with the name of its deck. No value is defaulted.

## Solver

The solver builds a modified nodal analysis system, factors its linear part once per step size, and solves the driver models by Newton iteration on their port nodes through the reduced linear network. Integration is trapezoidal, with backward-Euler steps at the start and after every source breakpoint. The step is controlled by the local truncation error (10 uV absolute, 1e-5 relative), with limits that are counts: at least 100 steps per run, at most 200,000 attempted steps, 30 halvings of the largest step, and 30 Newton iterations per point. A run that exceeds a limit fails with a message that names it.

A network of fewer than 16 solved nodes is stored and factored as dense matrices. From 16 solved nodes on, G and C are stored as sparse matrices on one pattern, whose rows are ordered by minimum degree so that a ladder, an RC tree or a coupled pair factors with little fill, and G + kC, with k the integration coefficient of the step, is factored by the sparse Cholesky decomposition of nalgebra-sparse. The threshold lies where the two storages ran even when their runs were alternated (about 10 solved nodes on an inverter stage and 13 to 17 on the ladders below), and the `sparse_nodes` field of the solver's `Settings` moves it. Both storages give the same waveforms to rounding. On the ladders below they took the same time points, and no node differed by more than 1e-12 V.

`cargo bench --bench ladder` solves the square-law inverter of the solver tests into 10 mm of M4 (0.0203083 kOhm/um and 0.189434 fF/um) in 200 to 2,000 pi sections on both storages, and prints one row per ladder. Section counts given after `--` replace the default ones. The figures below come from commit a0de649 under `taskset -c 4,5`, on a machine that other runs shared. The 200-section times are medians of 15 alternated runs, and the others are single runs.

| sections | solved nodes | accepted steps | rejected steps | factorisations | dense (s) | sparse (s) |
|---|---|---|---|---|---|---|
| 200 | 201 | 420 | 14 | 24 | 0.111 | 0.019 |
| 500 | 501 | 426 | 14 | 25 | 1.01 | 0.045 |
| 1,000 | 1,001 | 430 | 15 | 25 | 5.27 | 0.081 |
| 2,000 | 2,001 | 435 | 16 | 26 | 34.5 | 0.150 |

Before the triangular solves were written out in `src/solver/mna.rs`, faer 0.24 was tried in place of nalgebra-sparse. Its sparse Cholesky, which orders the rows itself, ran the 1,000 and 2,000-section ladders in 0.10 to 0.11 s and 0.18 to 0.23 s over three runs, against 0.07 to 0.11 s and 0.20 to 0.22 s, so nalgebra-sparse, which shares nalgebra's matrices, was kept.

## Wires and the RC check

A wire is a ladder of equal sections between its source and its far-end load. A gamma section places its whole capacitance at its far node, and a pi section places half at each end. Two coupled lines must have the same length, section count and section shape, and each coupling capacitor joins matching nodes of the two lines in the way the section shape places ground capacitance. The RC case format is described in `doc/case-format.md`.

`zephrc verify rc` checks the solver against ngspice on identical linear netlists, which is the specification's first gate. For every run of every case in `tests/cases/rc/`, the solver's netlist is built by `src/analysis/ladder.rs`, and an ngspice deck is written from the same case file through `templates/rc_ladder.sp`, with one subcircuit instance per section. The two paths share only the case parser, so a fault in the solver's ladder cannot move its reference. ngspice runs with `reltol=1e-5` and a largest step of 1/2000 of the stop time, and writes every node to an ASCII raw file. Both waveforms of every node are then put on the merged time grid of the two runs by linear interpolation, and the largest difference, divided by the `[rc_linear]` bound of `signoff/gates.toml` (1 % of VDD), is printed as `rc_linear`. The signoff spec row of that name holds it to at most 1. Each run also leaves a PNG in `build/verify/rc/` with the far-end waveforms of both simulators and the difference at the worst node.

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

## Stages

A stage is one driver arc, the distributed wire that it drives, and the receivers along that wire, each part at its own temperature. `zephrc run CASE` solves one stage case and writes its report and its files for OpenSTA (see Files for OpenSTA below), and `zephrc verify stages` holds every case of `tests/cases/stages/` to transistor-level ngspice, which is the specification's second gate. The stage case format is described in `doc/case-format.md`.

### Wires and temperature

Each layer's resistance and capacitance per um come from the platform's `setRC.tcl`, taken as their values at 25 C, so 1 mm of M4 is 20.31 kOhm and 189.4 fF. A missing file, a missing layer and a line that does not parse stop the run with the file and line. The file gives M1 a capacitance of 1e-10 fF/um, which its own comment calls a value fixed up from a negative extraction, so a layer below 0.01 fF/um is refused and the message quotes that comment.

The wire temperature coefficient (TCR) is an input of every case and has no default, and every report prints it. A wire piece at temperature T has the resistance R25 (1 + TCR (T - 25)), and its capacitance does not change with temperature. A profile splits the wire into three regions of equal length, at one temperature or stepping by an equal gradient, rising or falling from the driver, as in the current-sensed interconnects thesis (section 4.3). The wire's equal pi sections are also cut at both region boundaries and at every receiver, so each piece lies in one region. The driver takes the temperature of the first region and each receiver that of the region at its position. Temperatures above 125 C are flagged as extrapolated in every report.

The driver and receiver models at a temperature are interpolated linearly between the two characterised corners of the same process and supply around it, so a case whose devices lie between 25 and 150 C needs its cells at every TT corner. The CI sample holds INVx3, NAND2xp5 and AOI21xp5 in every flavour at every corner for that reason.

### Receivers

Each receiver is solved as its own stage model: the arc of its pin in the side state of the case, which may be any state that the cell's arcs characterise, with its output on the nominal 5.76 fF load and its input on the wire. The input's own row of capacitances, Im(i) / w of the input source with a 1 V AC drive on the input and then on the output, comes from the same AC runs as the Miller and output tables, so it costs no extra run. The receiver then draws its gate charge and the Miller charge of its own switching output as its output actually moves.

Two simpler receivers were tried first and missed on the same drawn cases.

- C(V) tables over the input voltage alone (see Receiver C(V) above) put the Miller charge that flows after the input has stopped at a rail beyond that rail, where a real input never goes. Far-end slews came out short by up to 6 %, 1.19 of the bound at worst (`sl_rise_rising`, 135.7 ps against 144.2 ps, `signoff sim signoff/zephrc.toml stages` on commit 986d64c with the stage code not yet committed). Replacing the receiver of `corner_sl` in that run's ngspice deck by linear capacitors showed the real pin behaving like about 1.3 fF at mid-swing and 2.2 fF in the tail.
- The receiver's stage model with the Miller capacitance measured from the output (AC on the input, current in the output source) stamped as a two-terminal capacitor made the slews long instead, by up to 4.3 % (0.86 of the bound on `r_fall_rising`, the same command on the uncommitted tree between commits 986d64c and 7987021). A transistor's capacitances are not reciprocal. For INVx3_R at `tt_25c` with input and output at 0.35 V (the model that `zephrc characterise --variant ci` wrote with the code of commit 7987021), the output sees 0.555 fF from the input while the input sees 0.420 fF from the output. The input's own row removed the error.

### The ngspice reference

For each case, `zephrc verify stages` writes a deck through `templates/stage_transient.sp` from the case file, never from the solver's netlist. The deck includes signoff's header (`$SIGNOFF_HEADER`) and the bench's own copy of each cell, made from the text of `$SIGNOFF_NETLIST` with a `dtemp` parameter on the subcircuit and on each device, because signoff's netlist has none. It never includes zephrc's `build/kit/` copies, since ngspice would keep the first definition of each subcircuit. Each instance's `dtemp` is its temperature less the corner's (`SIGNOFF_TEMP`), and the bench refuses a header whose `.temp` is another. Each wire resistor carries its own `temp` through the model card `.model zwire r tnom=25 tc1=TCR`. An instance `tc1` alone would use ngspice's default nominal temperature of 27 C; the model card's `tnom=25` gives exactly R25 (1 + TCR (T - 25)). In a small ngspice 45 deck at `.temp 25`, a 1 kOhm resistor with `temp=150` drew the current of 1479.7 Ohm with an instance `tc1=0.0039` (TNOM 27 C) and of 1487.5 Ohm through the model card, as R25 (1 + TCR (T - 25)) gives. The receivers' other inputs sit on DC sources at their side state, and their outputs on 5.76 fF.

The reference writes its own cuts and region temperatures from the case, so a fault in the solver's mapping of sections to regions cannot move it. The two paths share only the case parser. Delays are measured from the input's 50 % crossing to each receiver's, and slews from 10 to 90 % of VDD, by ngspice's own `.meas` with `cross=last`. Each error is divided by the `[stages]` bound of `signoff/gates.toml`, 5 % of ngspice's value or 2 ps, whichever is larger, and the worst is printed as `stages`. The spec row of that name holds it to at most 1 at `tt_25c`, `ss_100c` and `ff_0c`. Cases that set their own temperatures run at `tt_25c` only, because only the typical process is characterised at more than one temperature. The three cases of profile `corner` run at all three corners, at the corner's own temperature.

### Cases

The cases were drawn once by `zephrc draw-stages` with the fixed seed 20261220 and committed, and a test fails if a committed case differs from its draw. For each flavour and input edge there is one uniform, one rising and one falling case, and each flavour has one case at the corner's temperature. The drawn cases use only the single-node cells, which the CI sample holds at every corner. The driver is INVx3, NAND2xp5 or AOI21xp5 with a random pin and side state, the input slew lies between 6 and 300 ps off the Liberty grid, the wire is 50 um to 2 mm of M2 to M7 in 5 to 30 sections, the TCR lies between 0.0025 and 0.0045 per K, and one to three receivers of random cell and flavour sit along the wire, the last at its far end. Profile temperatures lie between 25 and 150 C and never on a characterised corner. The reversal pair is written by hand, and so is `node_buffer`, a BUFx4f_R driver on 700 um of M3 with a BUFx4f_R receiver halfway and an INVx3_L at the far end, at 25 C, so that a stage model with an internal node is checked as a driver and as a receiver. The CI sample holds BUFx4f_R at `tt_25c` only, so that case runs at 25 C. `receiver_states`, also written by hand, has a NAND2xp5_R driver on 300 um of M3 rising from 25 to 100 C, with AOI21xp5 receivers on pin B in the side states `A1 & !A2` (R, halfway) and `!A1 & A2` (SL, far end), so that receivers are checked in states other than their pin's first.

### Results

The figures below come from the reports of `zephrc verify stages` that `signoff run signoff/zephrc.toml` wrote in `.ci/run` on a clean clone of commit 170b61e, under `taskset -c 0,1` with 2 ngspice workers. `reports/stages.md` holds a later run of the same bench on commit dfb50c0, which gave the same errors. The worst error over every receiver is 0.035 of the bound: the delay at the first receiver of `r_fall_rising` at `tt_25c`, 131.33 ps against 131.56 ps. The worst slew error is 0.019 of the bound (the BUFx4f_R receiver of `node_buffer`, 2497.40 ps against 2495.03 ps). At `ss_100c` and `ff_0c` the three cases at the corner's temperature stay within 0.010 of the bound. The case `receiver_states` came later. In `signoff sim signoff/zephrc.toml stages --corner tt_25c` on commit ae5585a it was within 0.003 of the bound in delay and 0.002 in slew at both receivers (far end 456.16 ps against 456.23 ps), and the worst figures of the other cases were unchanged.

| flavour | input edge | worst delay error | worst slew error |
|---|---|---|---|
| R | rise | -0.05 ps (-0.10 %, 0.020 of the bound) | +0.25 ps (+0.02 %, 0.004) |
| R | fall | -0.23 ps (-0.17 %, 0.035) | +2.37 ps (+0.09 %, 0.019) |
| L | rise | -0.11 ps (-0.09 %, 0.017) | -0.18 ps (-0.03 %, 0.007) |
| L | fall | -0.08 ps (-0.05 %, 0.010) | -0.22 ps (-0.02 %, 0.004) |
| SL | rise | -0.05 ps (-0.07 %, 0.015) | -0.06 ps (-0.04 %, 0.009) |
| SL | fall | -0.34 ps (-0.07 %, 0.015) | -0.21 ps (-0.03 %, 0.005) |

On the reversal pair, three INVx3_R in parallel driving 1 mm of M4 at 150, 87.5 and 25 C with a TCR of 0.0039 per K, ngspice gives a far-end delay of 2033.1 ps with the hot region at the driver and 1749.6 ps with it at the receiver, 13.9 % of the first value apart. The spec row `reversal_separation` holds that figure to at least 10 %, twice the bound, and the test `profile_reversal_separates_in_ngspice` measures it again on signoff's netlist of INVx3_R in the fixture folder. The planted fault `tests/faults/profile_reversed.patch` mirrors the region of each wire piece in the solver, so that a rising profile is solved as a falling one. signoff plants it in a copy of the project, and `stages` then reads 4.54 of the bound (the `faults` check of the same CI run).

### Run time

The solver's integration time and the wall time of each ngspice run were taken in the same run, `signoff sim signoff/zephrc.toml stages --corner tt_25c` on commit dfb50c0 under `taskset -c 0,1` with 2 ngspice workers (`reports/stages.md`). Over the 24 cases the solver integrated for 0.163 s and ngspice took 76.1 s, 468 times as long, and a second run of the same command gave 442. Per case the ratio lies between 52 (`corner_sl`, 6.5 ms against 0.34 s) and 1,598 (`l_rise_rising`, 8.5 ms against 13.6 s), with a median of 195. At `ss_100c` and `ff_0c` the three cases took 10 ms and 14 ms on the solver against 5.6 s and 4.6 s in ngspice. The solver's time leaves out reading the models and building the netlist, and ngspice's includes its start-up and the parsing of the kit's parasitics. Each ngspice run used one thread with a 1 ps step ceiling. Before commit dfb50c0 the solver's time also counted the reading of the models, so the CI run of 170b61e printed 2.20 s against 193.7 s, 88 times; its ngspice time was also longer than in the two later runs, for reasons that were not measured.

## Files for OpenSTA

`zephrc run` solves each stage for both input edges and writes, beside its report, the stage's structural Verilog, the SPEF of its wire, an SDF of its delays and a Tcl file of its slews, so that you can drop the stage into an OpenSTA script with the Liberty of its corner. `doc/case-format.md` lists the files and their names. The SPEF holds the wire exactly as the solver built it: each piece's resistance at its own temperature and half of its capacitance at either end, in kOhm and fF as its header declares. The SDF is SDF 3.0 in ps, with an IOPATH for the driver's arc and an INTERCONNECT from the driver to each receiver pin, each with the delays of the rising and the falling output kept apart. SDF has no slew, so `set_assigned_transition` sets the 10 to 90 % slew of both edges on the driver's pins and on every receiver pin. The receivers' own arcs are left to the Liberty.

The file `CASE.CORNER.sta.tcl` holds the stage's settings followed by the script `sta/stage.tcl`, which reads the Liberty files of the case's flavours, the Verilog and the SPEF, sets the input slew and the 5.76 fF output loads, and reports the net's capacitance, `sta::find_elmore` to every receiver, and every path with OpenSTA's delay calculators `dmp_ceff_elmore`, `dmp_ceff_two_pole` and `arnoldi`. It then reads the SDF and the slews and reports every path again. Run it from the project's root with `sta -no_init -no_splash -exit FILE`. `zephrc run` runs it, fails on any line of OpenSTA that starts with `Warning` or `Error`, and adds OpenSTA's delays to the report beside its own.

### Slew limits

When the wire stretches a receiver's input slew past the Liberty's tables, OpenSTA times the receiver's own arcs outside those tables and flags the pin only under `report_check_types -max_slew`, so check this design rule before you trust that timing. The Design rules section of every stage report therefore holds each input slew, the driver's and every receiver's for both input edges, to the `max_transition` of that pin in the corner's Liberty, or to the library's `default_max_transition` where the pin has none. zephrc's libraries give the largest slew of their tables, 320 ps, as the default. Each pin past its limit is listed with its slew, the limit and the excess, and when none is past, one line names the closest. A library that gives neither limit fails the run. In `zephrc run` on each case of `tests/cases/stages/` at `tt_25c` with the CI sample's models on commit 40d8c4e, 18 of the 25 cases had at least one receiver past 320 ps, up to 20,942 ps at `r2` of `l_rise_rising` for a falling input.

### Reading the values back

`zephrc verify sta` solves every stage case at `tt_25c`, `ss_100c` and `ff_0c` (those that set their own temperatures at `tt_25c` only), writes its files and runs OpenSTA on them. Any warning or error while OpenSTA reads a SPEF or SDF file fails the command and is printed with the step it came in. With the SDF and slews read, every delay and slew that OpenSTA reports at the driver output and at each receiver, for both input edges, is held to the solver's figure within the `[stages]` bound. The stage `corner_r` must have rise and fall delays more than twice that bound apart at every point, so that swapped edges cannot pass. OpenSTA's `sta::find_elmore` to each receiver is held within 1 % of a hand calculation over the case's distributed wire, which integrates r (c (L - s) + P) over the wire from the driver to the receiver, where P is the pin capacitance (from the Liberty, rise or fall) of every receiver beyond s. A SPEF resistance unit off by 1000 therefore fails, as does a wrong SDF timescale. `dmp_ceff_elmore` is not held to Elmore, because it passes the driver waveform through one pole (review finding 14). The command prints the larger of its worst readback ratio and its worst Elmore difference over 1 % as `sta`, which a spec row holds to at most 1.

`zephrc verify spef` holds the wire capacitance that OpenSTA reports after `read_spef` (`report_net`) to the wire model's total, the layer's capacitance per um times the length, within the `[spef]` bound of 1 %, for every case, and prints the worst as `spef`. The planted fault `tests/faults/spef_scale.patch` writes every capacitance 1000 times too large under a header that still declares fF, and must fail `spec:spef`.

Both commands are signoff benches with `no_corners`, because signoff expects a bench that runs at its corners to read signoff's netlist, and OpenSTA reads zephrc's own files instead. Each command runs the three corners itself. In `signoff sim signoff/zephrc.toml sta` on commit 028fcff, OpenSTA read 62 SPEF and SDF files of 31 stage runs with no warning, every readback delay and slew was within 0.000031 of the bound, and `sta::find_elmore` was within 0.000034 of 1 % of the hand calculation (11,374.7251 ps against 11,374.7269 ps on the far receiver of `l_rise_rising`). `signoff sim signoff/zephrc.toml spef` on the same commit gave 0.000031 of the bound.

### OpenSTA beside ngspice

`zephrc verify stages` also writes each case's files and runs OpenSTA on them, and its report sets each calculator's delay to every receiver beside zephrc's and ngspice's. These are reported and gate nothing. `reports/opensta_peer.md` holds the sections of the three corners from commit 028fcff. On the six points of cases at the corner's own temperature at `tt_25c`, `dmp_ceff_elmore` lies from -7.64 % to +12.25 % off ngspice with a median of -0.26 %, `arnoldi` from +1.48 % to +14.28 % with a median of +6.20 %, and zephrc within 0.07 %. `dmp_ceff_two_pole` puts no delay on the wire at all in OpenSTA 3.1.0, so its receivers arrive with the driver output. On cases that set their own temperatures, OpenSTA takes every cell at the corner's temperature, and its differences reach +108 % (`dmp_ceff_elmore` at the near receiver of `r_rise_uniform`).

## Repeated lines

A repeated line is a bus of one repeater cell along one layer, with a far-end receiver, each repeater and each piece of wire at the temperature of its region. `zephrc run CASE` solves a line case for both input edges and writes its report, and `zephrc verify lines` holds every case of `tests/cases/lines/` to transistor-level ngspice, which is the specification's third gate. The line case format is described in `doc/case-format.md`.

### Sizing

The line is sized by Sakurai's closed forms (Interconnection from Design Perspective, the repeater slide): h_opt = sqrt(R0 C_int / (R_int C0)), k_opt = sqrt(p1 / p2) sqrt(R_int C_int / (R0 C0)) and Delay_opt = 2 (sqrt(p1 p2) + p2) sqrt(R_int C_int R0 C0), with p1 = 0.377 and p2 = 0.693. R_int and C_int are the whole wire's resistance and capacitance at 25 C. The line holds round(k_opt) repeaters, each of round(h_opt) copies of the cell in parallel, at least one of each, unless the case fixes either figure with `repeaters` or `copies`.

A bus is placed once, so R0 and C0 come from the repeater's typical models at 25 C (`tt_25c`) whatever corner or profile the line is timed at, and every corner report of one case describes the same bus. Sakurai's figures are therefore `tt_25c` figures, and the delay over Delay_opt is given at `tt_25c` only. R0 is the resistance whose step response into a lumped capacitor reaches VDD/2 in the time that the cell's current table takes, (1 / ln 2) times the integral of dV / |I(Vin, V)| from the rail to VDD/2 with the input held at the level that drives that edge, averaged over the rising and the falling output because a line of inverters drives both. For a cell with an internal node (BUFx4f), the node is settled where its own current vanishes at each output voltage. The integral runs over 400 Simpson intervals of the interpolated table, and a test holds it to the closed form on a table that is linear between three points. C0 is the mean of the input pin's rise and fall capacitance. For INVx3_R at `tt_25c` this gives R0 = 1.80 kOhm and C0 = 1.74 fF, so 1 mm of M4 takes 26 repeaters of 3 INVx3 (h_opt 3.11, k_opt 25.87) and Delay_opt is 264.1 ps (the thermal study's run on commit c51387e, `reports/line_study.md`). The line is sized once for all profiles, so a uniform, a rising and a falling line of one length are the same bus.

Sakurai's Delay_opt leaves out the repeater's own output capacitance and its input slew, and the solved delays of INVx3 lines were 1.64 to 1.81 times Delay_opt on the four CI lines at `tt_25c` (`reports/lines.md`, from the CI run of 6ddb4b2) and 1.70 to 2.04 times on the thermal study's lines (`reports/line_study.md`). It is printed beside the solver's and ngspice's delays and gates nothing.

### Solving a line

The line is a chain of stages. Stage k is repeater k driving its segment, loaded at the segment's end by the next repeater's own stage model, whose output in turn drives the next segment's ladder and the input capacitance after it. The last stage ends on the far-end receiver with its output on 5.76 fF. The first stage is driven by the case's ramp, and each later one by the waveform that the stage before it solved at its input, from 10 ps before it leaves its rail by 0.5 % of VDD. A stage is integrated until its next input has settled within 0.2 % of VDD of its rail, because the waveform that is handed on holds its last sample, and the run's stop time is doubled up to eight times until it has. A handed-on waveform is a source whose only breakpoints are its ends, so that its samples do not each restart the integration with backward-Euler steps.

The report gives every stage's repeater temperature, delay and slew, the whole-line delay from the input's 50 % crossing to the far-end receiver's, the TCR, the extrapolated temperatures and Sakurai's figures beside the solver's delays. Its Design rules section holds every repeater input and the far-end receiver's input, for both edges, to the Liberty's `max_transition` as the stage report does (see Slew limits), so `zephrc run` on a line needs the corner's Liberty of the repeater's and the receiver's flavours (`zephrc liberty`).

### The ngspice reference

`zephrc verify lines` writes one deck per case through `templates/line_transient.sp`, which holds the whole line at the transistor level twice, once driven by a rising input and once by a falling one, with every copy of every repeater as its own instance of the bench's copy of signoff's netlist with `dtemp`, as the stage bench does. The deck places the repeaters and cuts the sections at the region boundaries with its own code, and takes from the solver only the repeater count and copies. Its `.nodeset` gives every repeater input and wire node the logic level that it holds at rest. Without it the L lines needed dynamic gmin stepping and 480 Newton iterations for the operating point, 60 of their 140 s, and with it 18 (the `l_rising` deck run by hand before and after the `.nodeset` was added; those logs were not kept). The stop time is the ramp and 100 ps past it plus, for each segment, 2.5 kOhm per repeater copy times the segment's and the next input's capacitance and the hottest wire resistance times half the segment's capacitance and that input. The step ceiling is 1 ps, as for every reference deck, and at this ceiling the run's cost grows with its stop time.

Lines of BUFx4f repeaters are solved like any other, but their ngspice reference is not in hand, and no line case of the fixed list uses them. Two probes outside the list were run with the release build of commit 6f6345c at `tt_25c`, with signoff's netlist copies. A 100 um line of M4 (4 repeaters of 4 BUFx4f_R into an INVx3_R, uniform 25 C) agreed within 0.055 and 0.066 of the bound for the rising and the falling input (84.47 against 84.01 ps and 89.14 against 88.55 ps), but its deck took 1,005 s of ngspice time for a 211 ps run: its transient averaged about 25 Newton iterations a time point, where one BUFx4f_R into 2 fF took 2.4. Neither Gear integration nor a 1 TOhm shunt on every node (`rshunt`) shortened it. The 1 mm line (39 repeaters of 4 BUFx4f_R) was still in dynamic gmin stepping for its operating point after 35 minutes and was stopped, and its stop time of 844 ps, which counts one driving stage per repeater, lies before the solver's 863 ps delay for the falling input, so its far-end measures would have failed. Two BUFx4f_R in series into 2 fF with a low input have no operating point in ngspice at all (dynamic and true gmin stepping and source stepping fail). A BUFx4f line deck therefore needs its own start, such as the ramped supply of the arc decks, and a stop time that counts both stages of the cell, before it can be checked.

### Cases

The fixed list in `tests/cases/lines/` holds four 1 mm lines of M4 at a TCR of 0.0039 per K. Three of them meet each flavour and each profile once: `r_uniform` (INVx3_R at 62.5 C into an INVx3_R), `l_rising` (INVx3_L from 25 to 150 C into AOI21xp5_L pin B with A1 and A2 low) and `sl_falling` (INVx3_SL from 150 to 25 C into NAND2xp5_SL pin A with B high), with input slews of 23.7, 17.9 and 41.5 ps. The CI sample holds their cells at every TT corner. Each deck ran for 62 to 96 s on one core when the bench ran alone on 2 cores (the lines bench run with the release build of commit b1b7f8b), and for 47 to 132 s in the timed CI run below, beside the other benches, where the bench took 174 s of its 3 minutes. A fourth line, `r_falling`, was dropped from the list for that reason after it had passed at 0.011 of the bound. The fourth line of the list is now `corner_r`, 1 mm of M4 with INVx3_R repeaters at the corner's own temperature into an INVx3_R, with a 23.7 ps input, because a line timed away from `tt_25c` needs a check of its own. It is the same bus of 26 repeaters of 3 INVx3_R at every corner. Run alone through `signoff sim` with 8 workers on the tree that added it (the lines bench of `tt_25c`, `ss_100c` and `ff_0c` in turn), its deck took 37.3, 29.9 and 21.6 s, and it agreed within 0.019, 0.013 and 0.006 of the bound. In the timed `.ci/run` on a clean clone of commit 6ddb4b2 under `taskset -c 0,1` (`reports/lines.md`), the four decks of `tt_25c` took 34.8 to 65.6 s, 207.5 s in all, and the `corner_r` decks of `ss_100c` and `ff_0c` 34.2 and 36.2 s, with the same errors.

Each whole-line delay error is divided by the `[lines]` bound of `signoff/gates.toml`, 10 % of ngspice's delay, and the worst is printed as `lines`. The spec row of that name holds it to at most 1 at `tt_25c`, `ss_100c` and `ff_0c`. The cases whose profile sets every temperature run at `tt_25c` only, and `corner_r` runs at all three. The report also gives, for each line, the largest difference between the solver's and ngspice's arrival at any repeater input, and draws each line's error as `lines_CORNER.png` in the run folder.

### Run time

Each stage of a line is a network of 15 to 25 solved nodes, which the solver stores sparse (see Solver above), and a line costs about 260 time points a stage (260 to 269 on every line of the thermal study's run, `reports/line_study.md`). `make bench` solves the 10 mm line `m4_10mm_uniform_25c` (259 repeaters of 3 INVx3_R) on one core: `zephrc run` under `taskset -c 0` on the merge commit cb874c7 took 0.565 and 0.599 s for the rising input and 0.623 and 0.825 s for the falling one over two runs, with 68,316 and 68,545 time points. The same line solved in 0.76 s per edge before the sparse storage, and in 0.92 to 0.97 s before each repeater's scaled stage was built once for the whole line. In the thermal study below, within one run and on a machine that other runs shared, the solver took 0.447 s for the rising input of that line and ngspice 3,055.9 s for the same edge, 6,840 times as long.

### Thermal study

`make line-study` runs `zephrc verify lines` through `signoff sim` on the 16 cases of `tests/cases/line_study/`: 1, 2, 5 and 10 mm of M4 with INVx3_R repeaters at a TCR of 0.0039 per K, uniform at 25 C, uniform at 150 C, and rising and falling between 25 and 150 C, each into an INVx3_R. Every line of one length has the same repeaters, sized at `tt_25c`. The lines up to 5 mm run both input edges in ngspice, and the 10 mm lines their case's own edge only, so that each runs within about an hour on one core. The run on commit c51387e with 4 workers took 6,049 s, and its report is `reports/line_study.md`, which draws the delays against length as `line_delays_tt_25c.png` in the run folder under `build/signoff/`.

| length | copies x repeaters | Delay_opt (ps) | uniform 25 C (ps) | rising (ps) | falling (ps) | uniform 150 C (ps) |
|---|---|---|---|---|---|---|
| 1 mm | 3 x 26 | 264.1 | 449.5 / 448.6 | 490.3 / 489.7 | 494.3 / 493.8 | 533.3 / 532.9 |
| 2 mm | 3 x 52 | 528.2 | 904.0 / 902.3 | 988.6 / 987.5 | 992.7 / 991.6 | 1074.2 / 1073.4 |
| 5 mm | 3 x 129 | 1320.6 | 2264.3 / 2260.1 | 2481.7 / 2478.9 | 2484.9 / 2482.0 | 2694.1 / 2692.3 |
| 10 mm | 3 x 259 | 2641.1 | 4537.1 / 4528.2 | 4973.8 / 4968.8 | 4977.7 / 4972.7 | 5398.5 / 5396.4 |

Each entry is zephrc's delay and ngspice's for the rising input. Heating the whole line from 25 C to 150 C made it 18.8 to 19.2 % slower in ngspice. A rising or falling line lay at 48.7 to 53.6 % of the way from the cool uniform line to the hot one, and the rising line was the faster by 3.1 to 4.1 ps at every length, 0.83 % at 1 mm and 0.08 % at 10 mm. So a gradient along a repeated bus costs about half of what heating the whole bus to its hot end costs, and its direction matters by a few picoseconds that do not grow with the length. zephrc gave the same order and the same difference within 0.1 ps, and its worst error on the study's lines was 0.020 of the bound (+0.20 %, the 10 mm line at uniform 25 C). Sakurai's Delay_opt was 0.49 to 0.59 times ngspice's delays.

## Noise immunity

A receiver pin's immunity curve gives, for each glitch width and output load, the glitch height at which the output's peak crosses VDD/2. `zephrc noise` characterises it for every pin, side state and input quiet level of the cells it is given, at each corner, and writes one noise model file per cell and corner (`build/models/CORNER/CELL.noise`, described in `doc/model-format.md`). A build variant's noise sample in `variants.toml` names the pins, and `make models` builds it after the Liberty step.

### Glitches

A glitch is a symmetric triangle on the input's quiet rail, with its height taken as the peak excursion from that rail towards the other rail and its width at half height. The other inputs sit at the side state's levels and the output carries a plain capacitor. The same definitions (`solver::glitch`) measure glitches on the solver's and on ngspice's waveforms, and the test `glitch_definition` passes one triangle through 2 kOhm into 10 fF in both, where the two output glitches agree within 0.5 mV in height and 0.2 ps in width. The curves hold only for an output that ends on a plain capacitor. A receiver whose output drives gate inputs is less immune than its curve read at the sum of their pin capacitances, and zephrc offers no reading for such a load yet.

### Bisection

Each point is bracketed between zero height and the corner's VDD. An ends round first runs every point at VDD, and one copy per load with no glitch at all. A load whose output flips with no glitch is an error. A point that a full-VDD glitch does not flip is stored as immune up to VDD, the documented value equal to the file's `voltage`, which is common at narrow widths and heavy loads. Every other point then takes exactly 20 bisection steps, which resolve 0.7 V to under 1 uV, and stores the middle of its last bracket.

All points of one table at one step run as receiver copies in the same deck, and all tables of a run share their rounds, so a table costs 21 rounds of ngspice whatever its size. A table's widths are split into groups that span at most a factor of 6, each a deck of its own, because a narrow glitch needs a fine step and a short run and a wide glitch the reverse. A group's deck stops 60 ps after its widest glitch and runs at a step ceiling of 1 ps or a tenth of its narrowest width, whichever is larger. ngspice's KLU solver is used, because its default sparse solver spent most of a deck of 128 AOI21xp5_R copies reordering the matrix. KLU has a hazard of its own. The first bisection step of NAND2xp5_SL pin A, quiet high, with its 97 copies of 10 to 60 ps, ran for 14 minutes under KLU before it was stopped, and took 5.8 s with the default solver, while NAND2xp5_L's deck of the same kind took about 50 s a step against 1 to 4 s for the other decks of its round. The playback decks need KLU the other way round, because with the default solver a deck of 47 AOI21xp5_R copies found no operating point. No limit by count stops a stalled deck, so such a run must be stopped by hand. `reports/immunity_axes.md` gives the runs behind these settings. Against one deck per table at a 1 ps ceiling the split cut the ngspice time of the eight CI tables at `tt_25c` from 2,590 s to 534 s, and moved no entry by more than 1.31 mV.

### Axes

Every table has 19 widths from 10 to 160 ps and 19 loads from 0.5 to 16 fF, densest at narrow widths and light loads. The immunity rises steeply towards the loads and widths at which a full-VDD glitch no longer flips the output, and that bend runs diagonally through the table, so a coarse axis in either direction misses it. In a dense run, axes of every other point missed by up to 1.17 of the `[noise]` bound between their points, and the chosen axes have half that spacing. A look-up past either axis is an error.

### Side states

A side state can change both the output's quiet level (XOR2xp5) and the strength that holds it (the parallel PMOS of AOI21xp5 pin B), so every state has its own curves. Where a caller names no side state, the least immune state at the queried width and load answers.

### The ngspice playback

`zephrc verify noise` plays the curves of the variant's noise sample back in ngspice at signoff's corner, on signoff's own netlist of each cell, for every side state and both quiet levels. Its search shares no code with the bisection, so that a fault in the bisection cannot move its own reference. At each point it runs glitches at the model's height less and plus one and two bounds (3 % of VDD), clamped to zero and VDD, and then 4 bisection steps inside the interval that brackets the flip. A flip outside that window is followed outward in steps of two bounds. A point stored as immune first takes one full-VDD glitch, which must not flip the output. The played-back points of a table are the grid points at both ends and near a third and two thirds of each axis, and the middles of the first, the middle and the last interval of each axis taken together. Its decks step at 1 ps or a twentieth of their narrowest width, whichever is smaller, one deck for each step size. The bench prints its worst error as a share of the bound, which the spec row `noise` holds to at most 1 at `tt_25c`, `ss_100c` and `ff_0c`.

### Results

The CI sample's curves at `tt_25c`, as the clean-clone CI run of commit 9c1cae0 wrote them, show what the tables hold. INVx3_R pin A at 6 fF, the load nearest the nominal 5.76 fF, is immune up to VDD for every glitch up to 15 ps wide at both quiet levels, and a quiet-high input holds out longer than a quiet-low one at every width.

| width (ps) | quiet low (V) | quiet high (V) |
|---|---|---|
| 15 | immune | immune |
| 17.5 | 0.682 | immune |
| 20 | 0.655 | 0.692 |
| 25 | 0.615 | 0.648 |
| 30 | 0.586 | 0.616 |
| 40 | 0.548 | 0.574 |
| 60 | 0.505 | 0.525 |
| 80 | 0.480 | 0.497 |
| 120 | 0.452 | 0.466 |
| 160 | 0.435 | 0.447 |

The side state moves AOI21xp5_R pin B's curves little where its input is quiet low and much where it is quiet high. Quiet low, the three states differ by at most 12 mV over the table (0.685, 0.688 and 0.697 V at 10 ps and 0.5 fF for A1 A2 = 00, 01 and 10), and at 40 ps and 2 fF they give 0.612, 0.613 and 0.618 V, as the design review's bisection found. Of the 163 points where any state flips, 00 is the least immune at 112 and 01 at the other 51. Quiet high, the output is pulled up through the parallel PMOS of A1 and A2, and with both on (00) the pin is least immune at each of the 152 points where any state flips: at 15 ps and 0.5 fF the states give 0.617 V, 0.663 V and immune, a spread of 83 mV. A case that names no side state therefore takes the 00 curve there.

The clean-clone CI run of commit 9c1cae0 played the CI sample back with these results (the `noise` row's values at its three corners, with the bench's own report of each).

| corner | tables | points | worst error, share of the bound | worst point |
|---|---|---|---|---|
| `tt_25c` | 8 | 200 | 0.655 | AOI21xp5_R B `!A1 & !A2` quiet low, 10.625 ps and 0.625 fF, between grid points |
| `ss_100c` | 2 | 50 | 0.063 | INVx3_R A quiet low, 10 ps and 0.5 fF |
| `ff_0c` | 2 | 50 | 0.063 | INVx3_R A quiet low, 10 ps and 2 fF |

A value of 0.063 is the resolution of the playback's four steps inside a one-bound window, so a model that the playback finds exact reads 0.0625. In the same run, the `bisection_bracket` fault characterised INVx3_R pin A at `tt_25c` again with a bisection that keeps the wrong end of its bracket. Every entry that flipped at VDD then closed in on VDD, and the playback found the worst point 15.3 bounds off (INVx3_R A quiet low at 160 ps and 0.5 fF), so `spec:noise` failed on the patched copy as it must.

The full library's curves were run in part at `tt_25c` (`reports/noise_full.md`): INVx3 and AOI21xp5 in R, L and SL and NAND2xp5 in R and L, 44 tables, played back with the worst error per flavour at 0.655 of the bound (R), 0.876 (L) and 0.443 (SL), each at AOI21xp5 pin B. BUFx4f, XOR2xp5, MAJIxp5 and NAND2xp5_SL were not run, so `make library` was not run whole for this part and `unbuilt:full_library` stands.

## Liberty tables

`zephrc liberty` solves each arc with a straight-ramp input (10 to 90 % in the index slew) and a lumped load, and measures delay between 50 % crossings and slew between 10 % and 90 %, as the kit's libraries do. The base grid has 13 slews from 5 to 320 ps and 14 loads from 0.72 to 92.16 fF, which covers the kit's INVx3 range. Cells are solved on as many threads as `-j` gives. The solver then checks the interpolated tables at the midpoint of every interval of each axis. An interval whose midpoint misses by more than a quarter of the arc bound (5 % or 2 ps, whichever is larger) is split, for up to three rounds, and the worst midpoint error is printed. Every point that a cell's rounds solve is kept, so a midpoint that becomes a grid point is not solved again. For INVx3 at `tt_25c` no interval needed a split, and the worst midpoint error was 0.11 of the bound (`zephrc liberty` on commit 9c596f4). Of the six cells at `tt_25c`, only XOR2xp5 gains points, in one round for R and two for L and SL, after which its worst midpoint error is 0.21 to 0.25 of the bound (`make models` on commit ba65c17).

Timing senses and edges are derived from the cell's logic function, never declared. Where an arc has several side states, each table entry holds the slowest state, and no `when` is written. XOR2xp5's pins are `non_unate`, so each of their tables takes, entry by entry, the slower of the two side states that give its output edge. OpenSTA's min-delay analysis reads the same tables, so a hold check through AOI21xp5 pin B or any pin of XOR2xp5 or MAJIxp5 takes the slowest state as the earliest arrival and is optimistic. Do not use these libraries for hold checks through those pins.

## Measured accuracy

The full library, every cell in every flavour at all eight corners (144 cells), was signed off with `signoff run signoff/zephrc.toml -D variant=full`, and `zephrc library-report` read the run into `reports/library_full.md`, which names the commits. signoff re-simulates each table at one grid point and one point between grid points, with the kit's netlist and a straight ramp, and it compares each delay with the slowest side state. The verdict was SIGNOFF PASS: `liberty` 464 of 464 items, `logic` 144 of 144, `arcs` 2,592 of 2,592 and `reference` 3 of 3, with every planted fault caught. No cell, arc or corner was left out. The latest run, with the capacitance tables on the 175 mV grid, the STA and SPEF benches and the `spef_scale` fault, gave the same verdict with every one of the four faults caught, and the figures below (the steps of `make library` on commit 7232106, as `reports/library_full.md` records). Against the run before it on the 100 mV grid, the worst arc item moved by at most 0.01 of the bound at any corner and the medians by at most 0.01 %.

| corner | kit median (%) | R (%) | L (%) | SL (%) | worst arc item, share of the bound |
|---|---|---|---|---|---|
| `tt_25c` | 2.18 | 2.57 | 2.02 | 1.85 | 0.26, MAJIxp5_R slew B to Y rising, between grid points |
| `tt_50c` | | | | | 0.42, MAJIxp5_R slew A to Y falling, between grid points |
| `tt_75c` | | | | | 0.32, XOR2xp5_R slew A to Y rising |
| `tt_100c` | | | | | 0.31, XOR2xp5_R delay A to Y falling, between grid points |
| `tt_125c` | | | | | 0.30, INVx3_L slew A to Y falling, between grid points |
| `tt_150c` (extrapolated) | | | | | 0.27, XOR2xp5_R delay A to Y falling, between grid points |
| `ss_100c` | 3.13 | 3.82 | 2.97 | 2.48 | 0.47, AOI21xp5_R delay A1 to Y rising, between grid points |
| `ff_0c` | 1.64 | 1.88 | 1.57 | 1.50 | 0.26, AOI21xp5_R slew B to Y falling |

The kit ships tables at `tt_25c`, `ss_100c` and `ff_0c` only, so the medians stand at those three. `make library` draws the histograms of each corner and flavour into `build/histograms/full/`, and `make check` those of the CI sample into `build/histograms/ci/`. The earlier sign-off of the 18 cells at `tt_25c` alone (commit ba65c17, `reports/kit_error_tt_25c.md`) gave a median of 2.18 % over 20,832 entries. The delay and slew tables of that corner are the same today; only the input capacitances moved with the new start of the transient runs. The CI sample holds fewer cells, so its medians are taken over fewer entries, and `zephrc kit-error` prints the count beside each: 2.19 % over 10,400 entries at `tt_25c`, 2.91 % over 9,828 at `ss_100c` and 1.71 % over 9,828 at `ff_0c` (the timed CI run on commit f4e98b4 below, with the 175 mV capacitance grid).

## Cost

The characterisation cost of a corner is its runs times their measured ngspice time. Most of it lies in the node tables of BUFx4f, XOR2xp5 and MAJIxp5. The table compares the ngspice time of the whole grid (`zephrc characterise --corner C -j 6` under `taskset -c 2-7` on commit 9e36462) with that of the thinned node axes (`make library` with 7 workers on commit 53dd03c), split by kind of run. Both ran on this machine with some other work beside them, so read the times as rough.

| corner | kind of run | whole grid (s) | thinned node axes (s) | ratio |
|---|---|---|---|---|
| `tt_25c` | node currents (DC) | 1,982 in 162 runs | 1,138 in 189 runs | 0.57 |
| `tt_25c` | node coupling (AC) | 812 in 108 runs | 509 in 81 runs | 0.63 |
| `tt_25c` | every other run | 326 | 348 | |
| `tt_25c` | all | 3,121 | 1,995 | 0.64 |
| `ff_0c` | node currents (DC) | 3,380 in 162 runs | 1,541 in 189 runs | 0.46 |
| `ff_0c` | node coupling (AC) | 1,213 in 135 runs | 684 in 108 runs | 0.56 |
| `ff_0c` | every other run | 885 | 748 | |
| `ff_0c` | all | 5,477 | 2,974 | 0.54 |

The node sweeps are split once per worker, so the run count follows the workers. `ff_0c` still costs most, because its 0.77 V supply gives its axes more points and its DC sweeps converge more slowly.

The full library run, `make library` with 7 workers on commit 53dd03c on an otherwise quiet machine, took 2,524 s in all: 2,198 s to characterise (14,339 s of ngspice time), 182 s to write the 144 cells' tables and 142 s for signoff with its two planted faults. The table splits the characterisation of that run of 53dd03c by corner, and its ngspice times add up to those 14,339 s.

| corner | runs | ngspice time (s) | wall time (s) |
|---|---|---|---|
| `tt_25c` | 582 | 1,995 | 293 |
| `tt_50c` | 582 | 1,818 | 267 |
| `tt_75c` | 582 | 1,768 | 261 |
| `tt_100c` | 582 | 1,604 | 236 |
| `tt_125c` | 582 | 1,444 | 213 |
| `tt_150c` | 582 | 1,276 | 188 |
| `ss_100c` | 609 | 1,460 | 217 |
| `ff_0c` | 609 | 2,974 | 522 |

The earlier full run on commit c9c3ce1, on 6 to 8 workers, took 3,980 s to characterise and 1,406 s to write. The Liberty step is faster for two reasons, whose shares were not measured apart, and it ran on 7 threads against 6. Table look-ups no longer allocate, which halved the time of AOI21xp5_R's tables on one thread (11.75 s against 5.88 s, with the same library byte for byte), and a cell's refinement rounds keep every point they solve. A run with 6 workers under `taskset -c 2-7` beside a CI run on the other two cores took 2,979 s: 2,533 s to characterise, 232 s for the tables and 212 s for signoff with the stage bench and three planted faults. The latest, with 7 workers on commit 7232106 and the 175 mV capacitance grid, took 2,364 s to characterise (13,869 s of ngspice time), 162 s for the tables and 298 s for signoff with the STA and SPEF benches and four planted faults. Its input-capacitance run of BUFx4f_L at `ff_0c` took 359 s alone at the end of that corner's batch, so the transients now start first.

The CI sample was timed by `.ci/run` on a clean clone of commit 6f6345c with an empty HOME, under `taskset -c 0,1`, while the thermal study of repeated lines ran on four other cores of the machine. Each line below is a phase time that `make check` printed, beside its line of the architecture's 2-core budget. signoff runs its library checks and the `spec` check side by side and then the planted faults two at a time, so the lines inside the signoff phase are quoted from the check times that signoff printed and from the times of the files in each bench's and each fault's folder.

| phase | wall time (s) | budget (min) |
|---|---|---|
| install, release build and tests | 18, 127 and 106 | 5 |
| characterise `tt_25c` | 71 | |
| characterise each other corner | 42 to 61 | |
| characterise, all eight corners (787 s of ngspice time) | 402 | 9 |
| liberty | 69 | 3 with the temperature check |
| temperature (INVx3 at three temperatures and the comparison) | 21 | |
| signoff, in all | 489 | |
| of which the library checks (`liberty`, `logic`, `arcs`, `reference`, `rebuilt`) beside the `spec` check | 174 | 4 with the next line |
| of which the faults `aoi21_sense` and `coupling_to_ground`, side by side | 104 | |
| of which the `spec` check, running the RC, stage, line, STA and SPEF benches | 200, beside the library checks | 16 for the benches |
| of which the `lines` bench (three 1 mm lines, 302 s of ngspice time on 2 workers) | 174, beside the stage bench and the library checks | 3, from the issue that added it |
| of which the faults `profile_reversed` and `spef_scale`, side by side | 167 | 9 for the bench faults |
| histograms | 1 | |
| total | 1,215 | 60 |

The `lines` bench ran its decks in 47 to 132 s each beside the other checks, against 62 to 96 s when it ran alone on 2 cores, so it held its 3 minutes with 6 s to spare when it shared the cores. It does not hold them in every run. In the clean-clone run of commit 04eb004, with the same bench code and nothing else of this project's running on the machine, the bench took 218 s (decks of 61 to 156 s), 38 s over its line, and the characterisation 576 s, 36 s over its 9 minutes, on 1,129 s of ngspice time against 787 s for the same runs in the table above; that run took 1,498 s in all and passed.

A fourth line, `corner_r`, joined the bench later, with runs of its own at `ss_100c` and `ff_0c`. In the clean-clone run of commit 2a79e52 under `taskset -c 0,1` (1,017 s in all: release build 97 s, tests 87 s, characterisation 353 s, Liberty 60 s, temperature 19 s, signoff 400 s), the bench at `tt_25c` ran its four decks in 50.2 to 93.9 s each, 282.2 s of ngspice time on 2 workers, and took about 152 s from its first file to its log, within its 3 minutes. Its runs at `ss_100c` and `ff_0c` took about 54 and 45 s, and the whole `spec` check, which runs them with the other benches, 180 s. These times come from the run folder's file times, not from a phase line.

The characterisation held its 9-minute line in this run. In the run of commit 32e5445 before it, with the same characterisation code, it missed the line by 6 s (546 s, 1,069 s of ngspice time), and in the run of commit f4e98b4 by 75 s, with the same ngspice work but for the input-capacitance ceiling (615 s, 1,203 s of ngspice time). The library checks with their two faults took 278 s of wall time against 4 minutes, 38 s over their line, because the `spec` check ran the line bench's ngspice decks on the same two cores beside them; in the run of 32e5445, before the line bench, they took 242 s. signoff as a whole took 489 s against the 29 minutes of its three lines. Of the characterisation's 1,069 s of ngspice time in the run of 32e5445, 737 s were the DC sweeps of the current tables, whose 10 mV grid over -VDD/2 to 1.5 VDD in both axes the design fixes, and AOI21xp5's five arcs in three flavours at eight corners hold most of them. An AOI21xp5_SL sweep of 19,881 points took 82,725 Newton iterations, 4.2 a point, and 5.0 of its 5.9 s went to loading the BSIM-CMG devices (`rusage` in ngspice). KLU in place of ngspice's sparse solver, `.save` of the one current and `bypass=1` did not change its time. The 175 mV capacitance grid cut the AC runs of a corner from about 42 s to 17 s of ngspice time. The same work takes different times from corner to corner and from run to run on this machine (in the run of f4e98b4, 112 s of ngspice time at `tt_100c` against 141 s at `tt_75c`, and two earlier CI runs with the same characterisation code, on commits e56135e and 3cd6a2d, characterised in 785 and 652 s), so the machine's own speed moves these lines by as much as they are missed. Each fault's copy is built afresh with `cargo build --release`, which takes most of the first pair's time.

The noise work was timed in the clean-clone run of commit 9c1cae0 under `taskset -c 0,1` with an empty HOME, while a 6-worker `zephrc noise` of the full library ran on the machine's other six cores. That run took 1,924 s in all and passed (SIGNOFF OPEN on the `zephrc-ci:liberty:*` rows alone, `spec` 7 of 7, faults 5 of 5). The lines below are quoted from its phase times and, inside the signoff phase, from the times of the files in each bench's and fault's folder.

| part | wall time (s) | budget (min) |
|---|---|---|
| noise characterisation of the 12 tables (1,674 s of ngspice time on 2 workers) | 894 | 5 in the issue that added it, 10 in the architecture for curves and propagation tables |
| playback at `tt_25c`, `ss_100c` and `ff_0c` (8, 2 and 2 tables), inside the `spec` check | 42, 15 and 16 | about 3 |
| the `bisection_bracket` fault: release build 52 s, the two tables of INVx3_R A characterised again 229 s, `spec:noise` at three corners 70 s | 350, beside another fault | about 4 |

The noise characterisation missed its 5-minute line by 594 s, and the architecture's 10-minute line for curves and propagation tables by 294 s, before any propagation table exists. A round of 24 decks took 37 to 42 s on 2 workers, and the 21 rounds are fixed. The narrow-glitch decks of INVx3_R dominate, at 4 to 8 s a round each, because INVx3_R flips at more points than AOI21xp5_R and its group of 13 widths from 10 to 60 ps runs at the 1 ps ceiling. Coarser axes would be cheaper, but the dense run of `reports/immunity_axes.md` measured 1.11 to 1.74 bounds of interpolation error between their points, so the cost stands and is reported here. The fault missed its 4 minutes by about 110 s, most of it the characterisation again. signoff as a whole took 643 s, with the playback's 73 s and the fault inside it.

## Parts not built yet

Every part of the specification that is not built stands in `signoff/pending`. The rules below were settled for parts that are not built yet, after a second review of the plan.

- The propagation tables are stored per pin, side state and quiet level, as the immunity curves are, and `verify noise` will play them back beside the curves.
- A propagated glitch is computed by the solver through the next driver model, its distributed wire and its receivers. The propagation tables remain an exported model, and near-end and far-end heights are gated on one two-stage case.
