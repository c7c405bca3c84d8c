# RC case files

An RC case file describes one or more linear RC ladders, the coupling between them, and the sources that drive them in each run. `zephrc verify rc` reads every `.toml` file in `tests/cases/rc/`, solves each run with the zephrc solver, writes an ngspice deck of the same run from the same file, and compares the two. The case's name is the file name without `.toml`.

Units are those of the rest of zephrc: um, kOhm, fF, ps and V.

## Example

    title = "4 mm coupled pair, 50 gamma sections, 30 fF loads, 100 Ohm sources"
    vdd = 0.7
    stop_ps = 600

    [[line]]
    name = "aggressor"
    length_um = 4000
    sections = 50
    section = "gamma"
    r_kohm_per_um = 1.25e-5
    c_ff_per_um = 0.126
    source_kohm = 0.1
    load_ff = 30

    [[line]]
    name = "victim"
    # same fields as the aggressor

    [[coupling]]
    between = ["victim", "aggressor"]
    c_ff_per_um = 0.064

    [[run]]
    name = "quiet_low"
    drive.aggressor = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 20, duration_ps = 25 }
    drive.victim = { kind = "dc", level = 0.0 }

## Keys

| key | meaning |
|---|---|
| `title` | one line that describes the case |
| `vdd` | supply (V), which sets the waveform bound |
| `stop_ps` | end of every run of the case |
| `[[line]] name` | lowercase letters, digits and `_`, starting with a letter |
| `length_um`, `sections` | the line is cut into this many equal sections |
| `section` | `gamma` (series R, then the section's C at its far node) or `pi` (half the section's C at each end) |
| `r_kohm_per_um` | series resistance per um |
| `c_ff_per_um` | capacitance to ground per um, coupling excluded |
| `source_kohm` | source resistance between the source and the near end; 0 places the source on the near end |
| `load_ff` | lumped load at the far end; 0 for none |
| `[[coupling]] between` | two lines of equal length, section count and section shape |
| `c_ff_per_um` | coupling capacitance per um, placed between matching section nodes as the section shape places ground capacitance |
| `[[run]] name` | as for lines |
| `drive.LINE` | the source of every line, one of the forms below |

| drive | fields |
|---|---|
| `dc` | `level` |
| `ramp` | `from`, `to`, `start_ps` and `duration_ps` (0 to 100 % of the swing) |
| `pwl` | `points`, a list of `[time_ps, volts]` in strictly increasing time, held flat outside them |

A missing or unknown key, a line that a run does not drive, a coupling between unequal lines, a negative or zero value where a positive one is needed, and PWL times that do not increase are all errors. Each names the file and the line, coupling or run at fault.

Every source level must lie between 0 and `vdd`, and every run must hold at least one source that reaches both 0 and `vdd`. The waveform bound is a share of `vdd`, so a case cannot widen it by stating a larger supply than its sources use.

## Nodes

Section nodes of a line are named `LINE_0` (near end) to `LINE_N` (far end), and the source node behind a source resistance is `LINE_in`. The solver and the ngspice deck use the same names, and the comparison fails if the two runs do not hold exactly the same nodes.

# Stage case files

A stage case describes one driver arc, the wire that it drives and the receivers along that wire, with the temperature of every part. `zephrc run CASE` solves it at one corner for both input edges, writes `build/cases/NAME/NAME.CORNER.report.md` with the Verilog, SPEF, SDF and slews of the stage beside it (see Files for OpenSTA below), and `zephrc verify stages` runs every case of `tests/cases/stages/` through the solver and through a transistor-level ngspice deck written from the same file. Units are um, fF, ps and degrees C.

The case's name is its file name without `.toml`. It must start with a lowercase letter and hold only lowercase letters, digits and `_`, because it becomes part of the report's path and of the ngspice run folders. Run zephrc from the project's root folder, because the limits file, `variants.toml` and the models are found by paths relative to it (`--limits` and `--build` move the first and the last).

## Example

    title = "INVx3_R, three in parallel, into 1 mm of M4 falling from 150 to 25 C"
    tcr_per_k = 0.0039

    [driver]
    cell = "INVx3"
    flavour = "R"
    pin = "A"
    side = ""
    copies = 3
    input_edge = "rise"
    input_slew_ps = 20

    [wire]
    layer = "M4"
    length_um = 1000
    sections = 20

    [profile]
    kind = "falling"
    low_c = 25
    high_c = 150

    [[receiver]]
    name = "far"
    cell = "INVx3"
    flavour = "R"
    pin = "A"
    side = ""
    position_um = 1000

## Keys

| key | meaning |
|---|---|
| `title` | one line that describes the case |
| `tcr_per_k` | temperature coefficient of the wire's resistance (1/K), from 0 to 0.01; it has no default |
| `[driver] cell`, `flavour` | one of zephrc's cells (INVx3, BUFx4f, NAND2xp5, AOI21xp5, XOR2xp5, MAJIxp5) and R, L or SL |
| `pin`, `side` | the switching input and the other inputs as a Liberty `when` expression (`"A2 & !B"`, empty for none) that names each pin at most once and never the switching pin; the state must be one that the cell's arcs characterise |
| `copies` | copies of the cell in parallel, inputs and outputs joined, 1 to 16 (default 1) |
| `input_edge`, `input_slew_ps` | `rise` or `fall`, and the 10 to 90 % slew of a straight input ramp that starts at 10 ps |
| `[wire] layer` | a layer of the platform's `setRC.tcl`, M2 to M7; M1 is refused, because the file gives it a placeholder capacitance of 1e-10 fF/um |
| `length_um`, `sections` | the wire's length, above 0 and at most 20 mm, cut into this many equal pi sections, at least 5 |
| `[profile] kind` | `uniform` with `temperature_c`, `rising` or `falling` with `low_c` and `high_c`, or `corner` |
| `[[receiver]] name` | lowercase letters, digits and `_`, starting with a letter; it names the receiver's instance in the Verilog, so a Verilog keyword, `driver`, `driver_N` where the driver has copies, `in`, `line` or another receiver's name with `_out` is refused |
| `cell`, `flavour`, `pin`, `side` | as for the driver, in any side state that the cell's arcs characterise |
| `position_um` | distance from the driver along the wire, from 0 to the length |

A stage wire is held to the 20 mm of a line case, because a longer wire is what a repeated line is for. The section count is not tied to the length. On 20 mm of M2 driven through 1 kOhm into 1 fF, 10 sections put the far end's 50 % delay within 0.012 % and its 10 to 90 % slew within 0.26 % of those of 100 sections, which were 1.296 us and 3.08 us (`cargo test --release --lib ten_sections_of_m2 -- --nocapture` on commit 0c16d14).

## Temperatures

A profile splits the wire into three regions of equal length. A `uniform` profile holds one temperature, a `rising` one runs from `low_c` at the driver through the mean to `high_c` at the far end, and a `falling` one runs the other way. Profile temperatures lie from 25 to 150 C, and every temperature above 125 C is printed as extrapolated. A `corner` profile puts every part at the temperature of the corner that the case runs at (`zephrc run --corner`, `tt_25c` when none is given), which is how a case is run at `ss_100c` or `ff_0c`. A profile that sets its own temperatures runs on the TT models with the process and supply of `tt_25c`, and `zephrc run` refuses any other `--corner` for it, because the report would carry that corner's name over figures that do not depend on it.

The driver takes the temperature of the first region, and each receiver that of the region at its position. A position exactly on a region boundary belongs to the region beyond it. The wire is cut at every section end, at both region boundaries and at every receiver, and each piece takes its region's temperature, so no piece straddles a boundary. The setRC.tcl values are taken as those at 25 C, and a piece's resistance at temperature T is R25 (1 + TCR (T - 25)). Capacitance does not change with temperature.

The driver and receiver models at a temperature are interpolated linearly between the two characterised corners of the same process and supply around it (`build/models/CORNER/`). A temperature beyond the coolest or hottest characterised corner is an error. Before it solves, `zephrc run` lists every model file that the case needs and that is not built, with the corners at which the CI variant holds each cell and the commands that build the missing ones. `zephrc verify stages` does the same for every case of its folder before it solves any. The CI variant holds BUFx4f_R at `tt_25c` only, and XOR2xp5 and MAJIxp5 at no corner.

## Receivers

The solver places each receiver as its own stage model: the arc of its pin in the side state of the case, with the pin's own input coupling at the wire and its output on 5.76 fF, the nominal load of the characterisation. In the ngspice deck each receiver is its kit cell with its other inputs at the same side state and its output on the same load.

## Files for OpenSTA

`zephrc run` writes these files beside the report, so that the stage can be read into OpenSTA with the Liberty of its corner. Every delay and slew is in ps, and every slew is taken from 10 to 90 % of VDD, as in zephrc's Liberty.

| file | contents |
|---|---|
| `NAME.v` | the module `NAME`: the input port `in`, the driver (instance `driver`, or `driver_1` to `driver_N` for N copies) with its side inputs tied to `1'b0` and `1'b1`, the net `line`, and each receiver as an instance named after it, with its side inputs tied and its output on the port `RECEIVER_out` |
| `NAME.CORNER.spef` | the net `line` as the solver builds it, each piece's resistance at its temperature (kOhm) and half of its capacitance at each end (fF); the driver pins sit at the near end, joined by 0 kOhm where there are copies, and each receiver pin at its node |
| `NAME.CORNER.sdf` | SDF 3.0 in ps with the corner's process, voltage and temperature: an IOPATH of each driver copy and an INTERCONNECT from each copy to each receiver pin, with rising and falling outputs as the solver found them for the two input edges; the receivers' own arcs are left to the Liberty |
| `NAME.CORNER.slews.tcl` | `set_assigned_transition` of both edges on the driver's input and output pins and on every receiver pin, after `set_units -time ps` |
| `NAME.CORNER.sta.tcl` | the stage's settings followed by `sta/stage.tcl`, to run from the project's root with `sta -no_init -no_splash -exit FILE` |

An INTERCONNECT delay is the receiver pin's delay less the driver output's, both measured from the input's 50 % crossing. The Verilog does not depend on the corner, and each of the other files does.

## Output folder

The folder `build/cases/NAME/` belongs to one case file. Beside the files above it holds `owner.toml`, which records the case file's canonical path and whether it was read as a stage or a line case. A run of the same file at a corner rewrites that corner's files and `NAME.v`, and leaves the files of its other corners in place, so the reports of one case at several corners can be compared. A run of any other case file with the same name, or of the same file read as the other kind, empties the folder before it writes and prints `emptied FOLDER, which held ...`. A folder whose `owner.toml` is missing or cannot be read is emptied in the same way. A case file that lies inside its own output folder is refused, because emptying the folder would delete it.


# Line case files

A line case describes a bus of one repeater cell along one layer, repeated at Sakurai's optimal count and size or at a count and size that the case fixes, with a far-end receiver and a thermal profile. `zephrc run CASE` recognises it by its `[repeater]` table, solves it at one corner for both input edges, and writes `build/cases/NAME/NAME.CORNER.report.md` into a folder that is kept as described under Output folder above. `zephrc verify lines` runs every case of `tests/cases/lines/` through the solver and through one transistor-level ngspice deck that holds the line twice, once for each input edge. Names and units follow the stage cases above.

## Example

    title = "1 mm of M4 repeated with INVx3_R, falling from 150 to 25 C"
    tcr_per_k = 0.0039

    [repeater]
    cell = "INVx3"
    flavour = "R"

    [wire]
    layer = "M4"
    length_um = 1000

    [input]
    edge = "fall"
    slew_ps = 31.2

    [profile]
    kind = "falling"
    low_c = 25
    high_c = 150

    [receiver]
    cell = "INVx3"
    flavour = "R"
    pin = "A"
    side = ""

## Keys

| key | meaning |
|---|---|
| `title`, `tcr_per_k` | as for a stage case |
| `reference_edges` | the input edges that `zephrc verify lines` runs in ngspice: `both` (the default), each on its own copy of the line in one deck, or `case`, the case's own `[input] edge` alone, for lines too long to run twice |
| `[repeater] cell`, `flavour` | a one-input cell (INVx3 or BUFx4f) and R, L or SL |
| `[repeater] repeaters`, `copies` | optional: the repeater count (1 to one a micrometre of wire) and the cells in parallel in each repeater (1 to 64) of a bus already placed, each in place of Sakurai's figure |
| `[wire] layer`, `length_um` | a layer of the platform's `setRC.tcl` and the line's length, above 0 and at most 20 mm (the specification asks for 1 to 10 mm, which the thermal study runs) |
| `sections_per_segment` | equal pi sections of each repeater segment, at least 5 (default 5) |
| `[input] edge`, `slew_ps` | `rise` or `fall`, and the 10 to 90 % slew of the straight ramp into the first repeater, which starts at 10 ps |
| `[profile]` | as for a stage case |
| `[receiver] cell`, `flavour`, `pin`, `side` | the far-end receiver, in any side state that the cell's arcs characterise; its output sits on 5.76 fF |

## Repeaters and temperatures

A bus is placed once, so every line is sized from the repeater's typical models at 25 C (`tt_25c`) and the whole wire's resistance at 25 C, whatever corner or profile it is timed at (the user guide's Repeated lines section gives R0 and C0). It holds round(k_opt) repeaters, at least one, each of round(h_opt) copies of the cell in parallel, at least one. A case that gives `repeaters` or `copies` takes that figure instead, and the report says which of the two placed the bus. The first repeater sits at the near end and the others every length / k along the line, so the last segment ends at the far-end receiver. The uniform, rising and falling lines of one length, and the corner reports of one case, are therefore the same bus at different temperatures and supplies. A line timed away from `tt_25c` still needs the repeater's `tt_25c` model for its sizing, and a run that lacks it names that file. The report labels h_opt, k_opt and Delay_opt as `tt_25c` figures and gives the delay over Delay_opt in the `tt_25c` report only.

The profile's regions are those of a stage case, over the whole line. Each repeater takes the temperature of the region at its position, a position on a boundary belonging to the region beyond it, and the far-end receiver that of the last region. A segment that straddles a region boundary is cut exactly at it, so that it holds one more piece, and each piece takes its region's temperature. The 10 mm M4 lines of the thermal study hold 259 repeaters (`reports/line_study.md`), so segments 87 and 173 (counted from 1) straddle the two boundaries.
