# zephrc

zephrc is a delay and noise calculator for driver–wire–receiver stages on the ASAP7 kit. It characterises kit cells with ngspice and the kit's BSIM-CMG models, turns each cell arc into a current-source driver model, integrates stages with its own transient solver (modified nodal analysis on nalgebra, sparse from 16 solved nodes on), and writes Liberty that OpenSTA, Yosys and `signoff` read, and the Verilog, SPEF, SDF and slews of each stage that OpenSTA reads.

This release covers the six cells INVx3, BUFx4f, NAND2xp5, AOI21xp5, XOR2xp5 and MAJIxp5 in the R, L and SL flavours, 18 cells in all, at the eight corners of the specification (TT at 25, 50, 75, 100, 125 and 150 C, SS at 100 C and FF at 0 C; 150 C is flagged as extrapolated), each input pin's receiver capacitance C(V), models that can be queried at any temperature between two characterised ones, and distributed RC ladders with coupling capacitance, which the solver integrates within 0.1 % of VDD of ngspice on the same netlists (`reports/rc_linear.md` names the run). It solves stages: one driver arc, a distributed wire whose per-layer R and C come from the platform's `setRC.tcl`, and its receivers, each part at its own temperature along a uniform, rising or falling profile of three regions, with the wire's temperature coefficient as an input of every case. `zephrc verify stages` holds them to transistor-level ngspice (`reports/stages.md` names the run) and sets OpenSTA's own delay calculators beside them (`reports/opensta_peer.md`). `zephrc verify sta` reads every stage's SDF, slews and SPEF back from OpenSTA, and `zephrc verify spef` its wire capacitance. It solves repeated lines, sized once by Sakurai's closed forms from the repeater's typical models at 25 C or placed by the case, stage by stage with each repeater and piece of wire at its own temperature, and `zephrc verify lines` holds them whole to transistor-level ngspice (`reports/lines.md`, and the thermal study in `reports/line_study.md`). The specification asks for lines of 1 to 10 mm. The thermal study runs 1, 2, 5 and 10 mm and CI runs four lines of 1 mm, while a case file may give any length up to 20 mm. `zephrc noise` characterises each receiver pin's immunity curves, the glitch height that flips its output against glitch width and output load, per side state and input quiet level, by a bisection of 20 steps in ngspice, into the noise model files of `doc/model-format.md`, and `zephrc verify noise` plays them back against transistor-level ngspice at and between grid points (`reports/immunity_axes.md` gives the choice of axes). Everything else that the specification asks for is listed in `signoff/pending`, one row per missing corner, part or planted fault.

## Quick start

You need the machine's EDA set-up: ngspice 45 on `PATH`, the ASAP7 kit under `$PDK_ROOT/asap7` (default `/opt/pdk/asap7`), the ORFS platform under `$FLOW_HOME/platforms/asap7` (default `/opt/orfs/flow`), Rust, gnuplot for the pictures, OpenSTA as `sta` on `PATH`, and the `signoff` command.

Try one cell first, in a build folder of its own. After the build, each of these commands takes a few seconds:

    cargo build --release
    target/release/zephrc --build build/first_cell characterise --cells INVx3 --flavours R
    target/release/zephrc --build build/first_cell liberty --cells INVx3 --flavours R
    target/release/zephrc --build build/first_cell verify arcs --cells INVx3 --flavours R --slews 20 --loads 2.88

The first writes the model `build/first_cell/models/tt_25c/INVx3_ASAP7_75t_R.csm`, the second the library `build/first_cell/lib/tt_25c/zephrc_R_tt_25c.lib`, and the third compares the model with an ngspice transient of the kit netlist at one input slew and load. The folder is kept apart from the main job's `build/models` and `build/lib` because `liberty` with a cell selection rewrites the corner's library with the selected cells only, and OpenSTA cannot time a stage of the main job on a library that lacks its cells. Note that Yosys's ABC refuses a library with fewer than three cell functions, so give Yosys a library of at least three kinds (INVx3, NAND2xp5 and AOI21xp5, say). Map with ABC's classic mapper, `abc -liberty LIB -script +strash;dch,-f;map,-a;topo`, because ABC's default script stops with "ABC failed with status B" on a library without BUFx4f, which is 23 of the 24 libraries that CI writes. These statements come from runs of Yosys 0.69 on the design `y = !((a & b) | c)` after `synth`. On the 24 libraries that `make stage` wrote from the tree of commit 0286d8c, the default script stopped with that message on the 23 without BUFx4f_R and mapped the design onto `zephrc_R_tt_25c.lib`, and the classic mapper mapped it onto one AOI21xp5 of the library's flavour with each of the 24. On libraries that `zephrc liberty` wrote at commit ae5585a, both scripts stopped with "Library with only 1 cell classes cannot be used" on a library of INVx3_R alone, and with "only 2 cell classes" on one of INVx3_R and NAND2xp5_R.

Run the main job on the shipped default stage case, three INVx3_R in parallel driving 1 mm of M4 whose temperature falls from 150 C at the driver to 25 C at the receiver:

    make stage

This first builds the CI sample of `variants.toml` (INVx3, NAND2xp5 and AOI21xp5 in every flavour at every corner, and BUFx4f_R at `tt_25c`) into `build/models/CORNER/` and `build/lib/CORNER/zephrc_{R,L,SL}_CORNER.lib`, as `make models` does alone, and then runs `zephrc run tests/cases/stages/reversal_falling.toml`, which writes the stage's delays, slews, temperatures and wire coefficient to `build/cases/reversal_falling/reversal_falling.tt_25c.report.md`, with OpenSTA's delays of the same stage, and beside it `reversal_falling.v`, `reversal_falling.tt_25c.spef`, `.sdf`, `.slews.tcl` and `.sta.tcl`, the last of which runs the others in OpenSTA (`sta -no_init -no_splash -exit FILE`). `make stage CASE=FILE` solves another case. The models are built again only when they are missing or when the release binary, a deck template, `variants.toml` or the limits file is newer than their last build, and the libraries are written again when the models were rebuilt or a library is newer than their last writing (after a `zephrc liberty` with a cell selection in `build`, say). A second `make stage` therefore takes seconds. On the tree of commit 0286d8c, `make stage CASE=tests/cases/stages/receiver_states.toml` took 0.5 s of wall time once the models were built. The user guide gives the cost of the models on 2 cores. The stage case format is described in `doc/case-format.md`. Where a case needs a model that the CI sample does not hold, such as BUFx4f_R away from `tt_25c`, `zephrc run` names every missing file and the commands that build it.

Solve a repeated line, 1 mm of M4 whose temperature rises from 25 to 150 C, sized by Sakurai's formulas with INVx3_L repeaters, with `target/release/zephrc run tests/cases/lines/l_rising.toml`. `make line-study` runs the thermal study of 1 to 10 mm lines outside CI, and `make bench` times the solver on a 10 mm line and on long RC ladders (the user guide's Repeated lines section gives both). The bench pins itself to core 0 with `taskset`. Under your own `taskset`, or beside other work, give it another core with `BENCH_CORES` (`make bench BENCH_CORES=3`).

Run the tests and the sign-off, as CI does:

    make check

`make check` runs `cargo test`, builds the models and libraries afresh, runs `signoff run signoff/zephrc.toml` whole, draws the error against the kit's tables at `tt_25c`, `ss_100c` and `ff_0c` from signoff's report into `build/kit_error_ci_CORNER.md` and `build/histograms/ci/`, measures the interpolation in temperature of INVx3, and prints `signoff/pending`. It fails when the tests, the sign-off or the interpolation limit fail. The sign-off runs `zephrc verify rc` as one of its benches and plants the faults under `tests/faults/` in copies of the project. Each phase prints its wall time as it ends, as a line `phase NAME: SECONDS s`, with one line per corner for the characterisation, and `make check` ends with all of them and the total, which are also kept in `build/phases.log`.

XOR2xp5 and MAJIxp5, BUFx4f in L and SL, and BUFx4f away from `tt_25c` are left out of the CI sample, because their node tables do not fit CI's budget on 2 cores. The full library, every cell at every corner, is its own run, `make library`, which signs off with `-D variant=full` and writes `reports/library_full.md`. Its characterisation took 39 minutes, its Liberty step 3 minutes and its sign-off 5 minutes on 7 workers here (the steps of `make library` on commit 7232106; the user guide gives the runs).

## Sign-off

The project's sign-off is the `signoff` command installed on the machine, which zephrc needs and does not ship. It re-reads every library with OpenSTA and Yosys, re-simulates the arcs with its own ngspice runs at and between grid points, and compares the tables with the kit's own at `tt_25c`, `ss_100c` and `ff_0c`, the corners at which the kit ships tables. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, and nothing is released while the list holds a row.

The configuration is `signoff/zephrc.toml`. The files `signoff/zephrc.limits.toml`, `signoff/gates.toml` and the rows of `signoff/pending` come from the specification and are not edited here, except that pending rows are dropped or narrowed as parts are built, and rows whose reason starts with `tool:` are added where signoff cannot judge an item.

Every corner of the limits file has a `lib` in the configuration. signoff judges each cell of `[library]` at every corner, so a cell that the CI variant leaves out of a corner stands as a row `zephrc-ci:liberty:CELL/CORNER/present` that names the full run, with `*` for the flavour where the variant builds the cell in no flavour there. The committed R sample of `tt_25c` that signoff's `rebuilt` check compares is kept per variant, in `lib/ci/` and `lib/full/`. The test `verify::corners::tests::project_files_agree` fails when those rows and `variants.toml` disagree, or when a corner has neither a `lib` nor an `unbuilt:library:CORNER` row (signoff stops judging lib-less corners once a models configuration holds a `[[spec]]` row, so that test stands in for it). The kit's `.sp` netlists carry Calibre parasitics, so the configuration holds the kit median to 10 % rather than the 25 % allowed for plain netlists.

## Commands

| command | reads | writes |
|---|---|---|
| `zephrc characterise [--corner C] [--cells K,..] [--flavours R,L,SL] [--variant V] [--temperature T] [-j N] [--single-node]` | kit netlists and models, `variants.toml` | `build/models/C/CELL.csm`, run folders in `build/runs/` |
| `zephrc liberty [--corner C] [--cells K,..] [--flavours ..] [--variant V] [-j N]` | `build/models/C/` | `build/lib/C/zephrc_FLAVOUR_C.lib`, holding the selected cells only |
| `zephrc verify temperature [--cells K,..] [--at 37.5,87.5,137.5] [--limit X] [--report FILE]` | the models of every TT corner and those characterised with `--temperature` | the worst difference of each interpolated model from the direct one, as a share of the `[stages]` bound |
| `zephrc library-report --built-by TEXT [--signoff DIR] [--report FILE]` | signoff's `report.json` and `reference.CORNER.csv` | the verdict, each check, the worst arc per corner and the kit median per flavour, with TEXT saying how the libraries were built |
| `zephrc verify arcs [--cells K,..] [--flavours ..] [--slews PS,..] [--loads FF,..] [--report FILE] [-j N]` | `build/models/C/`, kit netlists | a table of each arc's model against ngspice transients, side state by side state, at 5, 20, 80 and 240 ps and 0.72, 2.88, 11.52 and 46.08 fF unless given |
| `zephrc kit-error [--signoff DIR] [--corner C] [--pictures DIR] [--report FILE]` | signoff's `report.json` and `reference.C.csv` | histograms of the error against the kit's tables at one corner, as text and as PNG |
| `zephrc compare-libraries REFERENCE OTHER` | two Liberty files, such as the kit's own (unpacked) and one of zephrc's | the worst difference of each cell that both hold, as a share of the arc bound, and the cells that only one holds |
| `zephrc verify rc [--cases DIR] [--report FILE] [-j N]` | RC case files in `tests/cases/rc/`, `signoff/gates.toml` | figures on standard output, `report.md`, one PNG per run and the ngspice runs in `build/verify/rc/` (in `$SIGNOFF_DIR/rc` under signoff) |
| `zephrc run CASE [--corner C]` | a stage case, the models of C's process and supply at every corner, `setRC.tcl`, the Liberty of C, `variants.toml` where a model is missing | `build/cases/NAME/NAME.C.report.md` and the same text on standard output, with the stage's Verilog, SPEF, SDF, slews and OpenSTA script beside it; C is `tt_25c` unless given, and only a case whose profile is `corner` takes another |
| `zephrc run LINE [--corner C]` | a line case (one with a `[repeater]` table), the models and `setRC.tcl` as above, the repeater's `tt_25c` model, from which every line is sized, and the Liberty of C for its slew limits | `build/cases/NAME/NAME.C.report.md` and the same text on standard output: the bus and Sakurai's `tt_25c` sizing, each stage's delay and slew, the whole line's delay for both input edges, and the inputs past their slew limit |
| `zephrc verify lines [--cases DIR] [--report FILE] [-j N]` | line cases in `tests/cases/lines/`, signoff's header and netlist, the models | figures on standard output, `report.md`, a PNG of each line's error (and of delay against length where the cases hold several lengths) and the ngspice runs in `$SIGNOFF_DIR/lines`; run it through signoff, as `signoff sim signoff/zephrc.toml lines --corner tt_25c` |
| `zephrc verify sta [--cases DIR] [--corners C,..] [--report FILE] [-j N]` | stage cases, the models and the Liberty of each corner | figures on standard output, `report.md` and each case's files in `build/verify/sta/` (in `$SIGNOFF_DIR/sta` under signoff); the corners are `tt_25c`, `ss_100c` and `ff_0c` unless given |
| `zephrc verify spef [--cases DIR] [--corners C,..] [--report FILE] [-j N]` | the same | the same, in `build/verify/spef/` |
| `zephrc noise [--variant V] [--corner C] [--cells K,..] [--flavours ..] [--pins P,..] [-j N]` | kit netlists and models, the variant's noise sample in `variants.toml` | `build/models/C/CELL.noise` for every sampled pin, side state and quiet level, run folders in `build/runs/`; `--widths`, `--loads` and `--ceiling` replace the axes and step ceiling for studies |
| `zephrc verify noise [--variant V] [--report FILE] [-j N]` | the variant's noise models at signoff's corner, signoff's header and netlist, `signoff/gates.toml` | figures on standard output, `report.md`, a PNG of the errors and the ngspice runs in `$SIGNOFF_DIR/noise`; run it through signoff, as `signoff sim signoff/zephrc.toml noise --corner tt_25c` |
| `zephrc noise-axes --widths W,.. --loads C,.. DENSE..` | dense noise models | the worst linear-interpolation error of the coarse axes against the dense tables, as a share of the `[noise]` bound |
| `zephrc noise-compare MODEL REFERENCE` | two noise models on the same axes | the largest difference of each curve |
| `zephrc verify stages [--cases DIR] [--report FILE] [-j N]` | stage cases in `tests/cases/stages/`, signoff's header and netlist, the models | figures on standard output, `report.md`, a PNG of every point's error and the ngspice runs in `$SIGNOFF_DIR/stages`; run it through signoff, as `signoff sim signoff/zephrc.toml stages --corner tt_25c` |
| `zephrc draw-stages [--seed N] [--folder DIR]` | nothing | the stage cases drawn with a fixed seed, as committed in `tests/cases/stages/` |

The deck templates in `templates/` are compiled into the binary, so an edited template takes effect only after `cargo build --release`. `-j N` sets the number of ngspice workers or solver threads, at least 1 and by default one per core. `compare-libraries` compares the reference's grid points that lie within the other table's slew and load range, says how many entries of each cell it compared, and refuses tables whose template is not indexed by input slew and then load. Like OpenSTA, it accepts a simple attribute whose semicolon is left out at the end of its line, as the kit's libraries write `area`.

Corners are taken from `signoff/zephrc.limits.toml`, and `--variant` takes the cells of each corner from `variants.toml`, narrowed to one corner by `--corner` and to the flavours that `--flavours` names. An entry of `variants.toml` is a cell kind, built in R, L and SL, or a kind with one flavour such as `BUFx4f_R`. Every ngspice run has its own folder with its deck, a `.spiceinit` that loads `bsimcmg.osdi` with `set num_threads=1`, and its log. The job list of each batch is written to `build/runs/BATCH.jobs`, one shell command per line, so the same runs can be handed to GNU parallel or a Slurm array. A transient with a twin deck that starts from rest carries it as `from_rest.sp` in its folder, and its line makes the run again from it when ngspice finds no operating point, as the pool does.

## Method

The user guide in `doc/guide.md` describes the characterisation, the solver, the wires, stages, repeated lines and the Liberty tables, with the measured accuracy of each. The model file format is described in `doc/model-format.md`, the RC, stage and line case formats in `doc/case-format.md`, and the results of the design review are kept in `doc/design_review.rst`.

## Layout

| path | contents |
|---|---|
| `src/catalogue/` | the specification's cells and their logic functions, the corners, the build variants, the Liberty grid and the arc comparison's points |
| `src/kit/` | kit paths, runtime netlist copies, LEF areas, the `setRC.tcl` reader |
| `src/spice/` | deck templates, the worker pool, ngspice output parsing, the stage and line reference decks |
| `src/characterise/` | DC and AC characterisation, input capacitance, immunity curves by bisection |
| `src/model/` | tables and interpolation, Liberty syntax, the cell model files and their paths, one arc's timing on the solver |
| `src/solver/` | the transient solver |
| `src/case/` | case files |
| `src/wire/` | thermal profiles |
| `src/analysis/` | RC ladders and coupling, stages and repeated lines on the solver, Sakurai's closed forms and sizing |
| `src/verify/` | comparisons with fresh ngspice runs and with OpenSTA's readings, the benches' shared setup, and the corner rows of the pending list |
| `src/write/` | the Liberty, Verilog, SPEF and SDF writers, stage reports, the kit-error report, gnuplot pictures |
| `src/opensta.rs` | running OpenSTA on a stage's files and reading its report |
| `sta/` | the OpenSTA script of a stage |
| `templates/` | SPICE deck templates |
| `tests/first_cell.rs` | the quick start's commands as this file gives them, run in a folder of their own, and a comparison with the kit's own library |
| `tests/case_folders.rs` | stage and line cases of one file name run one after the other into one build folder |
| `tests/stage_reversal.rs` | ngspice's own separation of the two profile directions of the reversal case |
| `tests/glitch_definition.rs` | one triangle glitch through an RC, measured alike on the solver's and ngspice's waveforms |
| `tests/cases/` | case files that the project writes |
| `tests/fixtures/` | files from elsewhere: signoff's netlist of INVx3_R and NAND2xp5_R at `tt_25c` |
| `tests/faults/` | planted-fault patches |
| `benches/ladder.rs` | dense and sparse solves of 10 mm M4 ladders, timed by `cargo bench --bench ladder` |
| `signoff/` | sign-off configuration, locked limits and gates, the pending list |
| `variants.toml` | the cells of each build variant at each corner |
| `lib/ci/`, `lib/full/` | the committed R sample of `tt_25c` of each variant, compared with the rebuilt one by `signoff` |
| `reports/` | short reports of runs, each naming its command and commit |

## Packages

zephrc uses nalgebra and nalgebra-sparse for its matrices, clap for its command line, serde and toml for the corner and case files, serde_json for signoff's report, and anyhow and thiserror for errors, all from crates.io. The pictures are drawn by gnuplot, from Debian's `gnuplot-nox` package, which `.ci/run` installs when it is missing.
