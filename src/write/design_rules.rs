//! Design rules of stage and line reports

use anyhow::{Context, Result, bail, ensure};
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::model::syntax::{self, Group, format_number};

/// The Liberty files of a run, read once, from which each input pin's slew limit is taken
pub struct SlewLimits {
    libraries: Vec<(String, Group)>,
}

impl SlewLimits {
    pub fn read(paths: &[PathBuf]) -> Result<SlewLimits> {
        let mut texts = Vec::new();
        for path in paths {
            let text = std::fs::read_to_string(path).with_context(|| format!("Liberty file {} is missing", path.display()))?;
            texts.push((path.display().to_string(), text));
        }
        SlewLimits::parse(&texts)
    }

    /// Libraries given as (file name, text)
    pub fn parse(texts: &[(String, String)]) -> Result<SlewLimits> {
        ensure!(!texts.is_empty(), "no Liberty file gives the slew limits");
        let libraries = texts.iter().map(|(source, text)| Ok((source.clone(), syntax::parse(text, source)?))).collect::<Result<_>>()?;
        Ok(SlewLimits { libraries })
    }

    /// The largest input slew (ps) that the library holding `cell` allows at `pin`
    pub fn limit(&self, cell: &str, pin: &str) -> Result<f64> {
        for (source, library) in &self.libraries {
            if let Some(group) = library.group("cell", cell) {
                return max_transition(library, group, pin).map_err(|error| syntax::located(source, &error));
            }
        }
        let sources: Vec<&str> = self.libraries.iter().map(|(source, _)| source.as_str()).collect();
        bail!("no library of {} holds {cell}, so the slew limit of its pin {pin} is unknown", sources.join(", "))
    }
}

/// The pin's own max_transition, else the library's default_max_transition (ps). A library in
/// another time unit, or one that gives neither, is an error.
pub fn max_transition(library: &Group, cell: &Group, pin: &str) -> Result<f64> {
    let unit = library.simple("time_unit").unwrap_or("none given");
    ensure!(unit == "1ps", "line {}: library {} has time_unit {unit}, where 1ps is needed to read its slew limits", library.line, library.label());
    let pin_group = cell.require_group("pin", pin)?;
    let positive = |value: f64| value > 0.0;
    if pin_group.simple("max_transition").is_some() {
        return pin_group.float_where("max_transition", positive, "where a positive slew is needed");
    }
    if library.simple("default_max_transition").is_some() {
        return library.float_where("default_max_transition", positive, "where a positive slew is needed");
    }
    bail!("line {}: {} gives no max_transition on pin {pin} and its library no default_max_transition, so the pin's slew limit is unknown", cell.line, cell.label())
}

/// One input pin's slew in one solved run
#[derive(Clone, Debug, PartialEq)]
pub struct InputSlew {
    /// The edge at the run's input
    pub input_rises: bool,
    pub point: String,
    pub cell: String,
    pub pin: String,
    pub slew: f64,
}

/// The slew with the largest share of its limit, the first of equal ones
pub fn closest<'a>(checked: &[(&'a InputSlew, f64)]) -> Option<(&'a InputSlew, f64)> {
    checked.iter().copied().fold(None, |closest: Option<(&InputSlew, f64)>, (slew, limit)| match closest {
        Some((known, known_limit)) if known.slew / known_limit >= slew.slew / limit => Some((known, known_limit)),
        _ => Some((slew, limit)),
    })
}

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

/// The report section that flags every input slew past its library's max_transition
pub fn slew_section(slews: &[InputSlew], limits: &SlewLimits) -> Result<String> {
    ensure!(!slews.is_empty(), "no input slew to check against the library");

    // Take each pin's limit
    let mut checked = Vec::new();
    for slew in slews {
        ensure!(slew.slew.is_finite() && slew.slew > 0.0, "{} has a slew of {} ps for a {} input", slew.point, slew.slew, edge(slew.input_rises));
        let limit = limits.limit(&slew.cell, &slew.pin).with_context(|| format!("slew limit of {}", slew.point))?;
        checked.push((slew, limit));
    }

    // Flag those past it
    let mut text = String::from(
        "\n## Design rules\n\nEach input slew is held to the max_transition of its pin in the corner's Liberty, or to the library's default_max_transition where the pin has none. \
         OpenSTA times a pin past its limit outside the tables of the cell's own arcs, and reports that only under `report_check_types -max_slew`.\n\n",
    );
    let past: Vec<&(&InputSlew, f64)> = checked.iter().filter(|(slew, limit)| slew.slew > *limit).collect();
    if past.is_empty() {
        let (slew, limit) = closest(&checked).expect("at least one slew");
        writeln!(
            text,
            "No input slew exceeds its limit. The closest is at {} ({} {}) for a {} input, {:.3} ps against {} ps.",
            slew.point,
            slew.cell,
            slew.pin,
            edge(slew.input_rises),
            slew.slew,
            format_number(limit)
        )?;
        return Ok(text);
    }
    writeln!(text, "{} of {} input slews exceed their limit.\n", past.len(), checked.len())?;
    text.push_str("| input | point | cell and pin | slew (ps) | max_transition (ps) | excess (ps) |\n|---|---|---|---|---|---|\n");
    for (slew, limit) in past {
        writeln!(
            text,
            "| {} | {} | {} {} | {:.3} | {} | {:.3} |",
            edge(slew.input_rises),
            slew.point,
            slew.cell,
            slew.pin,
            slew.slew,
            format_number(*limit),
            slew.slew - limit
        )?;
    }
    Ok(text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// A library of INVx3_R whose pin A has no limit of its own, and NAND2xp5_L whose pin B has 200 ps
    pub(crate) fn library(default: &str) -> String {
        format!(
            "library (test) {{\n  time_unit : \"1ps\";\n{default}  cell (INVx3_ASAP7_75t_R) {{\n    pin (A) {{\n      direction : input;\n    }}\n  }}\n  \
             cell (NAND2xp5_ASAP7_75t_L) {{\n    pin (A) {{\n      direction : input;\n    }}\n    pin (B) {{\n      direction : input;\n      max_transition : 200;\n    }}\n  }}\n}}\n"
        )
    }

    pub(crate) fn limits() -> SlewLimits {
        SlewLimits::parse(&[("test.lib".into(), library("  default_max_transition : 320;\n"))]).unwrap()
    }

    fn slew(point: &str, cell: &str, pin: &str, value: f64) -> InputSlew {
        InputSlew { input_rises: true, point: point.into(), cell: cell.into(), pin: pin.into(), slew: value }
    }

    #[test]
    fn limits_come_from_the_pin_else_the_library() {
        let limits = limits();
        assert_eq!(limits.limit("INVx3_ASAP7_75t_R", "A").unwrap(), 320.0);
        assert_eq!(limits.limit("NAND2xp5_ASAP7_75t_L", "A").unwrap(), 320.0);
        assert_eq!(limits.limit("NAND2xp5_ASAP7_75t_L", "B").unwrap(), 200.0);

        // zephrc's own committed library gives 320 ps
        let text = std::fs::read_to_string("lib/ci/zephrc_R_tt_25c.lib").unwrap();
        let committed = SlewLimits::parse(&[("lib/ci/zephrc_R_tt_25c.lib".into(), text)]).unwrap();
        assert_eq!(committed.limit("INVx3_ASAP7_75t_R", "A").unwrap(), 320.0);

        // a limit that cannot be found fails, naming the file, and so does a garbled or missing file
        let neither = SlewLimits::parse(&[("bare.lib".into(), library(""))]).unwrap();
        let error = neither.limit("INVx3_ASAP7_75t_R", "A").unwrap_err().to_string();
        println!("no limit: {error}");
        assert!(error.starts_with("bare.lib:3: cell (INVx3_ASAP7_75t_R) gives no max_transition on pin A"), "{error}");
        assert_eq!(neither.limit("NAND2xp5_ASAP7_75t_L", "B").unwrap(), 200.0);
        for (cell, pin, expected) in [("INVx3_ASAP7_75t_L", "A", "no library of test.lib holds INVx3_ASAP7_75t_L"), ("INVx3_ASAP7_75t_R", "B", "has no group pin (B)")] {
            let error = limits.limit(cell, pin).unwrap_err().to_string();
            println!("{cell} {pin}: {error}");
            assert!(error.contains(expected), "{error}");
        }
        for (default, expected) in [("  default_max_transition : 3x0;\n", "is not a number"), ("  default_max_transition : 0;\n", "where a positive slew is needed")] {
            let error = SlewLimits::parse(&[("bad.lib".into(), library(default))]).unwrap().limit("INVx3_ASAP7_75t_R", "A").unwrap_err().to_string();
            println!("{default:?}: {error}");
            assert!(error.starts_with("bad.lib:") && error.contains(expected), "{error}");
        }
        let nanoseconds = library("  default_max_transition : 0.32;\n").replace("\"1ps\"", "\"1ns\"");
        let error = SlewLimits::parse(&[("ns.lib".into(), nanoseconds)]).unwrap().limit("INVx3_ASAP7_75t_R", "A").unwrap_err().to_string();
        assert!(error.contains("time_unit 1ns"), "{error}");
        assert!(SlewLimits::parse(&[("broken.lib".into(), "library (x) {".into())]).is_err());
        assert!(SlewLimits::parse(&[]).is_err());
        assert!(format!("{:#}", SlewLimits::read(&[PathBuf::from("lib/ci/none.lib")]).err().unwrap()).contains("lib/ci/none.lib is missing"));
    }

    #[test]
    fn slews_just_past_their_limit_are_flagged() {
        let limits = limits();
        let slews = [
            slew("near", "INVx3_ASAP7_75t_R", "A", 319.999),
            slew("far", "INVx3_ASAP7_75t_R", "A", 320.001),
            slew("side", "NAND2xp5_ASAP7_75t_L", "B", 200.5),
            slew("equal", "NAND2xp5_ASAP7_75t_L", "A", 320.0),
        ];
        let text = slew_section(&slews, &limits).unwrap();
        println!("{text}");
        assert!(text.contains("2 of 4 input slews exceed their limit."), "{text}");
        assert!(text.contains("| rise | far | INVx3_ASAP7_75t_R A | 320.001 | 320 | 0.001 |"), "{text}");
        assert!(text.contains("| rise | side | NAND2xp5_ASAP7_75t_L B | 200.500 | 200 | 0.500 |"), "{text}");
        assert!(!text.contains("| near |") && !text.contains("| equal |"), "{text}");

        // inside every limit, one line names the closest
        let text = slew_section(&[slews[0].clone(), slews[3].clone()], &limits).unwrap();
        println!("{text}");
        assert!(text.ends_with("No input slew exceeds its limit. The closest is at equal (NAND2xp5_ASAP7_75t_L A) for a rise input, 320.000 ps against 320 ps.\n"), "{text}");

        // no slew, an unknown pin or a slew that is not a number fails
        assert!(slew_section(&[], &limits).is_err());
        assert!(slew_section(&[slew("lost", "INVx3_ASAP7_75t_R", "Y2", 10.0)], &limits).is_err());
        assert!(slew_section(&[slew("nan", "INVx3_ASAP7_75t_R", "A", f64::NAN)], &limits).is_err());
    }

    #[test]
    fn closest_in_either_order() {
        // 300 of 320 ps is closer than 180 of 200 ps
        let (first, second) = (slew("a", "INVx3_ASAP7_75t_R", "A", 300.0), slew("b", "NAND2xp5_ASAP7_75t_L", "B", 180.0));
        for pair in [[(&first, 320.0), (&second, 200.0)], [(&second, 200.0), (&first, 320.0)]] {
            assert_eq!(closest(&pair).unwrap().0.point, "a");
        }
        let equal = slew("c", "INVx3_ASAP7_75t_R", "A", 300.0);
        assert_eq!(closest(&[(&first, 320.0), (&equal, 320.0)]).unwrap().0.point, "a");
        assert!(closest(&[]).is_none());
    }
}
