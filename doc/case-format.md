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
