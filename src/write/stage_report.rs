//! Stage case reports

use std::fmt::Write as _;

use crate::analysis::stage::StageResult;
use crate::case::stage::StageCase;
use crate::wire::profile::celsius;

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

/// The report of one solved stage, `header` naming the command and commit
pub fn report(case: &StageCase, result: &StageResult, header: &str) -> String {
    let mut text = format!("# Stage {}\n\n{}. {}\n\n", result.case, result.title.trim_end_matches('.'), header);
    let driver = &case.driver;
    let side = if driver.side.is_empty() { "no side input".to_string() } else { format!("side state {}", driver.side) };
    let copies = if result.copies == 1 { String::new() } else { format!(", {} copies in parallel", result.copies) };
    let extrapolated = result.extrapolated();
    let flags = if extrapolated.is_empty() {
        "none".to_string()
    } else {
        let verb = if extrapolated.len() == 1 { "lies" } else { "lie" };
        format!("{} {verb} above the kit's 125 C and extrapolated", extrapolated.iter().map(|value| format!("{value} C")).collect::<Vec<_>>().join(", "))
    };
    let rows = [
        ("corner", format!("{} (VDD {} V)", result.corner, result.vdd)),
        ("driver", format!("{} pin {}, {side}{copies}, at {}", result.driver, driver.pin, celsius(result.driver_temperature))),
        ("input", format!("{}, {} ps slew (10 to 90 %) from a straight ramp", edge(result.input_rises), result.input_slew)),
        ("wire", format!("{}, {} um, {} pi sections cut into {} pieces at region boundaries and receivers", result.layer, result.length_um, case.wire.sections, result.pieces)),
        ("layer RC at 25 C", format!("{} kOhm/um, {} fF/um", result.rc.r_kohm_per_um, result.rc.c_ff_per_um)),
        ("thermal profile", result.profile.describe()),
        ("wire TCR", format!("{} per K", result.tcr)),
        ("wire R at its temperatures, and C", format!("{:.4} kOhm, {:.4} fF", result.wire_kohm, result.wire_ff)),
        ("models read from", result.corners.join(", ")),
        ("extrapolated temperatures", flags),
        ("solver", format!("{} time points in {:.3} s", result.steps, result.seconds)),
    ];
    text.push_str("| quantity | value |\n|---|---|\n");
    for (quantity, value) in rows {
        let _ = writeln!(text, "| {quantity} | {value} |");
    }

    // Delay and slew at every point
    let _ = writeln!(
        text,
        "\nDelays run from the input's 50 % crossing to the point's, and slews from 10 to 90 % of VDD. Each point's edge is a {}.\n",
        edge(result.output_rises)
    );
    text.push_str("| point | cell and pin | position (um) | temperature | delay (ps) | slew (ps) |\n|---|---|---|---|---|---|\n");
    let _ = writeln!(
        text,
        "| driver output | {} {} | 0 | {} | {:.3} | {:.3} |",
        result.driver,
        case.driver.pin,
        celsius(result.driver_temperature),
        result.driver_output.delay,
        result.driver_output.slew
    );
    for receiver in &result.receivers {
        let _ = writeln!(
            text,
            "| {} | {} {} | {} | {} | {:.3} | {:.3} |",
            receiver.name,
            receiver.cell,
            receiver.pin,
            receiver.position_um,
            celsius(receiver.temperature),
            receiver.timing.delay,
            receiver.timing.slew
        );
    }
    text
}
