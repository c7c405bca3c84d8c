# Cell model files

A cell model file (`build/models/CORNER/CELL.csm`) holds everything that zephrc knows of one cell at one corner: its receiver capacitances and, for each timing arc, the driver model of the stage that the arc switches. `zephrc characterise` writes the file and `zephrc liberty` reads it. The file uses Liberty's lexical syntax (groups, simple and complex attributes, `/* */` comments, backslash continuation), so a Liberty reader can parse it, but its top group is `zephrc_cell` rather than `library`.

Units are those of the kit's Liberty: V, mA, fF, ps, um2 and degrees C.

## Example

    zephrc_cell (INVx3_ASAP7_75t_R) {
      comment : "written by zephrc characterise from its own ngspice runs";
      corner : tt_25c;
      process : tt;
      voltage : 0.7;
      temperature : 25;
      area : 0.0729;

      pin (A) {
        direction : input;
        rise_capacitance : 1.735929;
        fall_capacitance : 1.735471;
        receiver_cv_rise () {
          index_1 ("-0.35, -0.34, ..., 1.05");
          values ("1.34, 1.35, ...");
        }
        receiver_cv_fall () { ... }
      }

      pin (Y) {
        direction : output;
        function : "!A";

        stage (A) {
          related_pin : "A";
          when : "";
          dc_current () {
            index_1 ("-0.35, -0.34, ..., 1.05");
            index_2 ("-0.35, -0.34, ..., 1.05");
            values ( \
              "0.5461714, 0.5445885, ...", \
              ...
            );
          }
          miller_capacitance () { ... }
          output_capacitance () { ... }
          input_input_capacitance () { ... }
          input_output_capacitance () { ... }
        }
      }
    }

## Attributes

| group | attribute | meaning |
|---|---|---|
| `zephrc_cell` | `corner`, `process` | corner name and process of the locked corner file |
| | `voltage`, `temperature` | VDD (V) and device temperature (C) of the runs |
| | `extrapolated` | `true` above 125 C, where the kit's models stop |
| | `area` | cell area from the platform LEF (um2) |
| `pin`, input | `rise_capacitance`, `fall_capacitance` | charge over swing (fF) drawn by the pin on a rising and a falling input, from 0 to VDD and until the cell settles |
| | `receiver_cv_rise`, `receiver_cv_fall` | the pin's capacitance C(V) (fF) over the input voltage (`index_1`, V) on a rising and a falling input, on the 10 mV grid from -VDD/2 to 1.5 VDD |
| `pin`, output | `function` | Liberty logic function |
| `stage` | `related_pin` | the switching input of the arc |
| | `when` | side state of the other inputs, empty when there are none |
| | `dc_current` | current out of the cell into its output (mA); `index_1` is the input voltage and `index_2` the output voltage |
| | `miller_capacitance` | capacitance between input and output (fF), same indices |
| | `output_capacitance` | capacitance from output to ground (fF), same indices |
| | `input_input_capacitance`, `input_output_capacitance` | the input's own row (fF), same indices: its coupling to itself, which is negative, and to the output |

Every table carries its own indices. Values run row by row over `index_1`, each row over `index_2` (for three indices, one row per pair of `index_1` and `index_2`, each over `index_3`). The tables reach VDD/2 beyond each rail. The current table is on a 10 mV grid. The capacitance tables are on a 175 mV grid (see the user guide for the measurement behind that step).

The output current into the load is I(Vin, Vout) + Cm dVin/dt - (Cm + Co) dVout/dt, where I is `dc_current`, Cm is `miller_capacitance` and Co is `output_capacitance`. The capacitive current into the input is Cii dVin/dt + Cio dVout/dt, where Cii is `input_input_capacitance` and Cio is `input_output_capacitance`, each Im(i) / w of the input source with a 1 V AC drive on the input and then on the output. A transistor's capacitances are not reciprocal, so Cio differs from the Miller capacitance seen from the output. The solver uses the input row only where the input is a node of the network, as in a receiver on a wire, and never where an ideal source drives the input.

## Receiver C(V)

A receiver on a stage's wire is solved as its own stage model, the arc of its pin in the side state of the case, with its input row at the wire and the nominal 5.76 fF on its output, so the Miller charge flows when its output moves. The C(V) tables are kept as a record of the pin's charge against its input voltage and for the receiver check of the user guide. An earlier solver loaded the wire with C(V) alone, and its far-end slews came out up to 6 % short of ngspice's on short wires (the stage case `sl_rise_rising` at `tt_25c`: 135.7 ps against 144.2 ps, in a run on commit 986d64c with the stage code not yet committed), for the reason given two paragraphs below. Both tables come from one ngspice run of the kit netlist in which the pin's own cell drives its nominal load (5.76 fF) and the input ramps at the rate of the nominal 20 ps slew (0.8 VDD per 20 ps) from two grid steps below -VDD/2 to two above 1.5 VDD and back. Each entry is the charge that the pin draws while its voltage crosses a window one grid step wide around the entry, divided by that step. The rising table thus carries the Miller charge of the falling output where the input is high, and the falling table where it is low.

Over 0 to VDD, C(V) holds less charge than `rise_capacitance` and `fall_capacitance`, because the Miller charge that flows after the input has stopped at a rail lies past that rail in the C(V) run. Over the first half of each edge's swing, before the output moves, the two agree. The user guide gives both differences.

Models of one cell at two temperatures of one process and supply can be blended: every table entry, capacitance and C(V) entry is interpolated linearly in temperature. A temperature outside the characterised ones is an error.

## Stages with an internal node

A stage whose arc needs a second port carries `internal_node`, the kit net that was forced by a source during its runs, and its tables have three indices: `index_1` is the input voltage, `index_2` the internal node's voltage and `index_3` the output voltage.

| group | meaning |
|---|---|
| `internal_node` | kit net forced as the node, such as `N_M0_d` |
| `dc_current` | current out of the cell into its output (mA) |
| `node_current` | current out of the cell into the internal node (mA) |
| `node_input_capacitance`, `node_node_capacitance`, `node_output_capacitance` | coupling of the node to the input, the node and the output (fF) |
| `output_input_capacitance`, `output_node_capacitance`, `output_output_capacitance` | coupling of the output to the input, the node and the output (fF) |
| `input_input_capacitance`, `input_node_capacitance`, `input_output_capacitance` | the input's own row: its coupling to the input, the node and the output (fF) |

The capacitive current into the node is the sum of its three coupling entries, each times the time derivative of its voltage, and likewise for the output, so the `node_node` and `output_output` entries are negative. Each entry is Im(i) / w of the node's or the output's source with a 1 V AC drive on one source at a time. The input's row is Im(i) / w of the input source with the same three drives. The current tables are on a 35 mV grid and the coupling tables on a 175 mV grid. The output axis runs from -VDD/2 to 1.5 VDD. The input axis spans the same range, but beyond the rails it keeps only every third point of the current grid and every second of the coupling grid, with both ends. The node axis stops at the first grid point a quarter of VDD or more beyond each rail. A query past the node axis is an error, like any query outside a table, and the solver holds its Newton iterates of the node on the axis.

## Errors

A file that does not parse, a missing attribute or table, a table whose rows do not match its indices, and an unreadable number all stop every command that reads the model (`zephrc liberty`, `zephrc run`, `zephrc verify arcs`, `zephrc verify temperature`, `zephrc verify stages`) with the file name and line number. So do values that no run can give: a `voltage`, `area`, `rise_capacitance` or `fall_capacitance` that is not positive, a `temperature` outside -40 to 150 C, a negative C(V) entry, and an index that does not rise from point to point. Every error takes the form `FILE:LINE: message`, as in

    build/models/tt_25c/INVx3_ASAP7_75t_R.csm:11: attribute rise_capacitance of pin (A) is -0.61, and a pin capacitance must be positive

The Miller, output and coupling tables hold small-signal values of the AC runs and are not checked for sign. Each of them can hold negative entries.

# Noise model files

A noise model file (`build/models/CORNER/CELL.noise`) holds the immunity curves of one cell's receiver pins at one corner. `zephrc noise` writes it and `zephrc verify noise` plays it back in ngspice. It uses the same Liberty lexical syntax as a cell model file, with the top group `zephrc_noise` and Liberty's own names for the tables and their indices.

## Example

    zephrc_noise (AOI21xp5_ASAP7_75t_R) {
      comment : "written by zephrc noise from its own ngspice runs";
      corner : tt_25c;
      process : tt;
      voltage : 0.7;
      temperature : 25;
      noise_lut_template (noise_immunity) {
        variable_1 : input_noise_width;
        variable_2 : total_output_net_capacitance;
      }
      pin (B) {
        direction : input;
        timing () {
          when : "!A1 & !A2";
          noise_immunity_low (noise_immunity) {
            index_1 ("10, 11.25, 12.5, ...");
            index_2 ("0.5, 0.75, 1, ...");
            values ( \
              "0.6850961, 0.7, 0.7, ...", \
              "0.6598759, 0.7, 0.7, ...", \
              "0.639533, 0.6918706, 0.7, ...", \
              ...
            );
          }
          noise_immunity_high (noise_immunity) { ... }
        }
        timing () {
          when : "!A1 & A2";
          ...
        }
      }
    }

The entries shown are those that the clean-clone CI run of commit 9c1cae0 wrote for AOI21xp5_R at `tt_25c`.

## The immunity curve

A glitch is a symmetric triangle on the quiet rail of one input. Its height is the peak excursion from that rail towards the other rail, and its width is taken at half height, so the triangle rises for one width and falls for another. The other inputs sit at the side state's levels, and the cell's output carries a plain capacitor as its total output net capacitance. A glitch flips the receiver when the output's peak crosses VDD/2. The curves hold only for an output that ends on a plain capacitor. A receiver whose output drives gate inputs is less immune than its curve read at the sum of their pin capacitances, so no reading for such a load is offered yet.

Each entry of a table is the glitch height (V) at which the output's peak crosses VDD/2, at the glitch width of `index_1` (ps) and the output load of `index_2` (fF). An entry equal to the file's `voltage` means that a glitch of the full VDD left the output on its side, so the point is immune up to VDD. Every other entry is the middle of a bracket of 20 bisection steps between zero height and VDD, which resolves 0.7 V to under 1 uV.

| group | attribute | meaning |
|---|---|---|
| `zephrc_noise` | `corner`, `process`, `voltage`, `temperature`, `extrapolated` | as in a cell model file |
| `noise_lut_template` | `variable_1`, `variable_2` | `input_noise_width` and `total_output_net_capacitance`, the two indices of every table |
| `pin` | `direction` | always `input` |
| `timing` | `when` | side state of the other inputs, empty for a cell with one input |
| | `noise_immunity_low` | curve of the input at 0 V, whose glitch rises towards VDD |
| | `noise_immunity_high` | curve of the input at VDD, whose glitch falls towards 0 V |

Every table carries its own indices, and each row of `values` runs over the loads of one width. A look-up between points is linear in each axis. A look-up outside a table is an error.

A side state can change both the output's quiet level (XOR2xp5) and the strength that holds it (the parallel PMOS of AOI21xp5 pin B), so each state has its own curves. Where a caller names no side state, the least immune state at the queried width and load answers, and the first of equal ones.

## Errors

A file that does not parse, a missing template, a template whose variables are not `input_noise_width` and `total_output_net_capacitance`, a pin that is not an input, a side state that names the pin itself or another pin twice, a side state or table given twice, a table without two indices, and an index point or an entry that no run can give all stop the command that reads the model, with the file name and line number. An index point must be positive, and an entry must lie above 0 and at most VDD. For example:

    build/models/tt_25c/AOI21xp5_ASAP7_75t_R.noise:19: noise_immunity_low of pin B holds 0.75 V, and an immunity lies above 0 and at most VDD (0.7 V)
