//! Stage case reports

use std::fmt::Write as _;

use crate::analysis::stage::StageResult;
use crate::case::stage::StageCase;
use crate::write::design_rules::{InputSlew, SlewLimits, slew_section};
use crate::wire::profile::celsius;

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

/// The report of one stage solved for both input edges, the case's own first, `header` naming
/// the command and commit
pub fn report(case: &StageCase, results: &[StageResult; 2], header: &str) -> String {
    let result = &results[0];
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

    // The opposite edge, which the SDF and slews carry too
    let other = &results[1];
    let _ = writeln!(
        text,
        "\nThe SDF and slews also carry the stage for a {} input, solved the same way. Each point's edge is then a {}.\n",
        edge(other.input_rises),
        edge(other.output_rises)
    );
    text.push_str("| point | delay (ps) | slew (ps) |\n|---|---|---|\n");
    let _ = writeln!(text, "| driver output | {:.3} | {:.3} |", other.driver_output.delay, other.driver_output.slew);
    for receiver in &other.receivers {
        let _ = writeln!(text, "| {} | {:.3} | {:.3} |", receiver.name, receiver.timing.delay, receiver.timing.slew);
    }
    text
}

/// Every input pin of the stage and its slew, for both input edges: the driver's, then each receiver's
pub fn input_slews(case: &StageCase, results: &[StageResult; 2]) -> Vec<InputSlew> {
    let mut slews = Vec::new();
    for result in results {
        let input = |point: &str, cell: &str, pin: &str, slew: f64| InputSlew { input_rises: result.input_rises, point: point.into(), cell: cell.into(), pin: pin.into(), slew };
        slews.push(input("driver input", &result.driver, &case.driver.pin, result.input_slew));
        slews.extend(result.receivers.iter().map(|receiver| input(&receiver.name, &receiver.cell, &receiver.pin, receiver.timing.slew)));
    }
    slews
}

/// The stage's input slews against the max_transition of the corner's Liberty, for both input edges
pub fn design_rules(case: &StageCase, results: &[StageResult; 2], limits: &SlewLimits) -> anyhow::Result<String> {
    slew_section(&input_slews(case, results), limits)
}

/// The row of a path at the driver's output, that of whichever copy the path passes
pub fn driver_row<'a>(path: &'a crate::opensta::TimedPath, case: &StageCase) -> anyhow::Result<&'a crate::opensta::Row> {
    let output = crate::catalogue::cells::find(&case.driver.cell)?.output;
    let pins: Vec<String> = crate::case::stage::driver_instances(case).iter().map(|copy| format!("{copy}/{output}")).collect();
    match path.rows.iter().find(|row| pins.contains(&row.pin)) {
        Some(row) => Ok(row),
        None => anyhow::bail!("OpenSTA's {} path to {} passes no driver output", path.tag, path.receiver),
    }
}

/// OpenSTA's arrival at a point of the stage: receiver `point`, or the driver output for None
pub fn sta_arrival(path: &crate::opensta::TimedPath, case: &StageCase, point: Option<usize>) -> anyhow::Result<f64> {
    match point {
        Some(index) => {
            let receiver = &case.receivers[index];
            Ok(path.row(&format!("{}/{}", receiver.name, receiver.pin))?.arrival)
        }
        None => Ok(driver_row(path, case)?.arrival),
    }
}

/// OpenSTA's own delays of the stage beside zephrc's, for both input edges
pub fn opensta_section(case: &StageCase, results: &[StageResult; 2], report: &crate::opensta::StaReport) -> anyhow::Result<String> {
    use crate::opensta::CALCULATORS;
    let mut text = format!(
        "\n## OpenSTA's delay calculators\n\nOpenSTA read the Liberty of {}, the Verilog and the SPEF that this run wrote, and timed the stage with each of its delay calculators before the SDF was read. \
         Each difference is OpenSTA's delay less zephrc's. OpenSTA takes every cell at the temperature of the corner's Liberty, while the SPEF carries the wire at its own temperatures.\n\n",
        results[0].corner
    );
    text.push_str("| input | point | zephrc (ps) |");
    for calculator in CALCULATORS {
        let _ = write!(text, " {calculator} (ps) | difference |");
    }
    text.push_str("\n|---|---|---|");
    text.push_str(&"---|---|".repeat(CALCULATORS.len()));
    text.push('\n');
    for result in results {
        let points = std::iter::once((None, "driver output".to_string(), result.driver_output.delay))
            .chain(result.receivers.iter().enumerate().map(|(index, receiver)| (Some(index), receiver.name.clone(), receiver.timing.delay)));
        for (point, name, mine) in points {
            let _ = write!(text, "| {} | {name} | {mine:.3} |", edge(result.input_rises));
            let receiver = case.receivers[point.unwrap_or(case.receivers.len() - 1)].clone();
            for calculator in CALCULATORS {
                let path = report.path(calculator, &format!("{}/{}", receiver.name, receiver.pin), result.input_rises)?;
                let theirs = sta_arrival(path, case, point)?;
                let _ = write!(text, " {theirs:.3} | {:+.3} ps ({:+.2} %) |", theirs - mine, 100.0 * (theirs - mine) / mine);
            }
            text.push('\n');
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::stages::tests::solved;
    use crate::write::design_rules::tests::limits;

    #[test]
    fn receivers_past_their_max_transition_are_flagged() {
        // The far receiver's slew lies just past the library's 320 ps on the rising input and the
        // near one's just inside it on the falling input
        let case = StageCase::parse("stage", crate::case::stage::tests::STAGE).unwrap();
        let rising = solved(&case, (30.0, 319.0), (70.0, 320.004));
        let mut falling = solved(&case, (28.0, 319.996), (66.0, 300.0));
        falling.input_rises = false;
        falling.output_rises = true;
        let results = [rising, falling];
        let slews = input_slews(&case, &results);
        assert_eq!(slews.len(), 6);
        assert_eq!((slews[0].point.as_str(), slews[0].cell.as_str(), slews[0].pin.as_str()), ("driver input", "NAND2xp5_ASAP7_75t_L", "A"));
        let text = design_rules(&case, &results, &limits()).unwrap();
        println!("{text}");
        assert!(text.starts_with("\n## Design rules\n"), "{text}");
        assert!(text.contains("1 of 6 input slews exceed their limit."), "{text}");
        assert!(text.contains("| rise | far | INVx3_ASAP7_75t_R A | 320.004 | 320 | 0.004 |"), "{text}");
        assert!(!text.contains("| near |") && !text.contains("| fall |"), "{text}");

        // With the far slew just inside too, one line says so
        let mut inside = results.clone();
        inside[0].receivers[1].timing.slew = 319.998;
        let text = design_rules(&case, &inside, &limits()).unwrap();
        println!("{text}");
        assert!(text.contains("No input slew exceeds its limit. The closest is at far (INVx3_ASAP7_75t_R A) for a rise input, 319.998 ps against 320 ps."), "{text}");

        // A library without the receiver's cell fails
        let other = crate::write::design_rules::SlewLimits::parse(&[("other.lib".into(), "library (other) {\n  time_unit : \"1ps\";\n  default_max_transition : 320;\n}\n".into())]).unwrap();
        assert!(design_rules(&case, &results, &other).is_err());
    }
}
