//! Repeated line reports

use std::fmt::Write as _;

use crate::analysis::line::{LineResult, SIZING_CORNER};
use crate::case::line::LineCase;
use crate::write::design_rules::{InputSlew, SlewLimits, slew_section};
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

/// Every repeater input and the far-end receiver's with its slew, for both input edges
pub fn input_slews(case: &LineCase, results: &[LineResult; 2]) -> anyhow::Result<Vec<InputSlew>> {
    let repeater_pin = case.repeater.instance()?.pin;
    let mut slews = Vec::new();
    for result in results {
        anyhow::ensure!(!result.stages.is_empty(), "line {} has no stage for the {} input", result.case, edge(result.input_rises));
        let input = |point: String, cell: &str, pin: &str, slew: f64| InputSlew { input_rises: result.input_rises, point, cell: cell.into(), pin: pin.into(), slew };

        // Each stage ends at the next repeater's input, the last at the far-end receiver's
        slews.push(input("repeater 1".into(), &result.repeater, &repeater_pin, result.input_slew));
        let (last, inner) = result.stages.split_last().expect("a stage");
        for (index, stage) in inner.iter().enumerate() {
            slews.push(input(format!("repeater {}", index + 2), &result.repeater, &repeater_pin, stage.slew));
        }
        slews.push(input("far-end receiver".into(), &result.receiver, &case.receiver.pin, last.slew));
    }
    Ok(slews)
}

/// The line's input slews against the max_transition of the corner's Liberty, for both input edges
pub fn design_rules(case: &LineCase, results: &[LineResult; 2], limits: &SlewLimits) -> anyhow::Result<String> {
    slew_section(&input_slews(case, results)?, limits)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::lines::tests::solved;
    use crate::write::design_rules::tests::limits;

    #[test]
    fn repeaters_and_receiver_past_their_max_transition_are_flagged() {
        // Rising input: the second repeater's input just past 320 ps and the far end just inside;
        // falling input: the far end just past
        let case = LineCase::parse("line", crate::case::line::tests::LINE).unwrap();
        let mut rising = solved(&case, true, [200.0, 210.0]);
        (rising.stages[0].slew, rising.stages[1].slew) = (320.002, 319.997);
        let mut falling = solved(&case, false, [190.0, 200.0]);
        falling.stages[1].slew = 320.5;
        let results = [rising, falling];
        let slews = input_slews(&case, &results).unwrap();
        let points: Vec<&str> = slews.iter().take(3).map(|slew| slew.point.as_str()).collect();
        assert_eq!(points, ["repeater 1", "repeater 2", "far-end receiver"]);
        assert_eq!(slews[0].slew, 23.7);
        let text = design_rules(&case, &results, &limits()).unwrap();
        println!("{text}");
        assert!(text.contains("2 of 6 input slews exceed their limit."), "{text}");
        assert!(text.contains("| rise | repeater 2 | INVx3_ASAP7_75t_R A | 320.002 | 320 | 0.002 |"), "{text}");
        assert!(text.contains("| fall | far-end receiver | INVx3_ASAP7_75t_R A | 320.500 | 320 | 0.500 |"), "{text}");
        assert!(!text.contains("| rise | far-end receiver |"), "{text}");

        // Inside the limit everywhere, one line says so
        let mut inside = results.clone();
        inside[0].stages[0].slew = 319.999;
        inside[1].stages[1].slew = 40.0;
        let text = design_rules(&case, &inside, &limits()).unwrap();
        println!("{text}");
        assert!(text.contains("No input slew exceeds its limit. The closest is at repeater 2 (INVx3_ASAP7_75t_R A) for a rise input, 319.999 ps against 320 ps."), "{text}");

        // A line without stages fails
        inside[1].stages.clear();
        assert!(design_rules(&case, &inside, &limits()).is_err());
    }
}
