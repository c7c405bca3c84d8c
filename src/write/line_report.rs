//! Repeated line reports

use std::fmt::Write as _;

use crate::analysis::line::{LineResult, SIZING_CORNER};
use crate::case::line::LineCase;
use crate::wire::profile::celsius;

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

/// Sakurai's figures at the sizing corner and the bus placed, one table
pub fn sizing_table(result: &LineResult) -> String {
    let (bus, sizing) = (&result.bus, &result.bus.sizing);
    let mut text = format!(
        "| R0 (kOhm) | C0 (fF) | R_int (kOhm) | C_int (fF) | h_opt ({SIZING_CORNER}) | k_opt ({SIZING_CORNER}) | Delay_opt at {SIZING_CORNER} (ps) | copies placed | repeaters placed |\n|---|---|---|---|---|---|---|---|---|\n"
    );
    let _ = writeln!(
        text,
        "| {:.4} | {:.4} | {:.3} | {:.3} | {:.3} | {:.3} | {:.2} | {} | {} |",
        sizing.r0, sizing.c0, sizing.r_int, sizing.c_int, sizing.h_opt, sizing.k_opt, sizing.delay_opt, bus.copies, bus.repeaters
    );
    text
}

/// Temperatures above the kit's range, as a report cell
pub fn extrapolation_flags(result: &LineResult) -> String {
    let extrapolated = result.extrapolated();
    if extrapolated.is_empty() {
        "none".to_string()
    } else {
        let verb = if extrapolated.len() == 1 { "lies" } else { "lie" };
        format!("{} {verb} above the kit's 125 C and extrapolated", extrapolated.iter().map(|value| format!("{value} C")).collect::<Vec<_>>().join(", "))
    }
}

/// The report of one line solved for both input edges, the case's own first, `header` naming
/// the command and commit
pub fn report(case: &LineCase, results: &[LineResult; 2], header: &str) -> String {
    let result = &results[0];
    let mut text = format!("# Line {}\n\n{}. {}\n\n", result.case, result.title.trim_end_matches('.'), header);
    let bus = &result.bus;
    let spacing = result.length_um / bus.repeaters as f64;
    let (r25, c_int) = result.rc.of(result.length_um);
    let wire_kohm: f64 = result.layout.segments.iter().flat_map(|segment| &segment.pieces).map(|piece| piece.kohm).sum();
    let rows = [
        ("corner", format!("{} (VDD {} V)", result.corner, result.vdd)),
        (
            "repeaters",
            format!("{} of {} copies of {} in parallel, one every {spacing:.3} um, the first at the near end", bus.repeaters, bus.copies, result.repeater),
        ),
        ("bus", bus.describe()),
        ("far-end receiver", format!("{} pin {}, its output on 5.76 fF", result.receiver, case.receiver.pin)),
        ("input", format!("{} ps slew (10 to 90 %) from a straight ramp", result.input_slew)),
        (
            "wire",
            format!(
                "{}, {} um, {} pi sections a segment, {} pieces after cuts at region boundaries",
                result.layer,
                result.length_um,
                case.wire.sections_per_segment,
                result.layout.pieces()
            ),
        ),
        ("wire at 25 C", format!("{r25:.3} kOhm, {c_int:.3} fF")),
        ("wire R at its temperatures", format!("{wire_kohm:.3} kOhm")),
        ("thermal profile", result.profile.describe()),
        ("wire TCR", format!("{} per K", result.tcr)),
        ("extrapolated temperatures", extrapolation_flags(result)),
        ("solver", format!("{} stages, {} time points in {:.3} s for the {} input", result.stages.len(), result.steps, result.seconds, edge(result.input_rises))),
    ];
    text.push_str("| quantity | value |\n|---|---|\n");
    for (quantity, value) in rows {
        let _ = writeln!(text, "| {quantity} | {value} |");
    }

    // Sakurai beside the solver
    let _ = writeln!(
        text,
        "\n## Sizing\n\nA bus is placed once, so Sakurai's closed forms size every line from the repeater's typical models at {SIZING_CORNER} and the whole wire at 25 C, \
         whatever corner or profile it is timed at, and a case may fix the count or size with `repeaters` and `copies`. \
         R0 is the mean over both output edges of the resistance whose step response into a lumped capacitor reaches VDD/2 when the current table does, \
         and C0 the mean of the pin's rise and fall capacitance. His figures are printed beside the solver's and are not gated.\n"
    );
    text.push_str(&sizing_table(result));
    text.push_str("\n## Whole line\n\nDelays run from the line input's 50 % crossing to the far-end receiver input's, and slews from 10 to 90 % of VDD.");
    let typical = result.corner == SIZING_CORNER;
    if typical {
        text.push_str("\n\n| line input | far-end edge | delay (ps) | far-end slew (ps) | Delay_opt (ps) | delay / Delay_opt |\n|---|---|---|---|---|---|\n");
    } else {
        let _ = write!(
            text,
            " Delay_opt is a {SIZING_CORNER} figure, so the delay over Delay_opt is given in the {SIZING_CORNER} report only.\n\n| line input | far-end edge | delay (ps) | far-end slew (ps) |\n|---|---|---|---|\n"
        );
    }
    for result in results {
        let _ = write!(text, "| {} | {} | {:.2} | {:.2} |", edge(result.input_rises), edge(result.far_rises), result.delay, result.far_slew);
        if typical {
            let delay_opt = result.bus.sizing.delay_opt;
            let _ = write!(text, " {delay_opt:.2} | {:.3} |", result.delay / delay_opt);
        }
        text.push('\n');
    }

    // Every stage
    for result in results {
        let _ = writeln!(
            text,
            "\n## Stages of the {} input\n\nEach stage runs from a repeater's input to the next repeater's (the far-end receiver's for the last), 50 % to 50 %, and its slew is taken at that next input.\n",
            edge(result.input_rises)
        );
        text.push_str("| stage | position (um) | repeater temperature | input edge | delay (ps) | slew (ps) |\n|---|---|---|---|---|---|\n");
        for (index, stage) in result.stages.iter().enumerate() {
            let _ = writeln!(
                text,
                "| {} | {:.3} | {} | {} | {:.3} | {:.3} |",
                index + 1,
                stage.position,
                celsius(stage.temperature),
                edge(stage.input_rises),
                stage.delay,
                stage.slew
            );
        }
    }
    text
}
