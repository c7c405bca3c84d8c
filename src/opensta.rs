//! OpenSTA on a stage's files

use anyhow::{Context, Result, bail, ensure};
use std::path::Path;
use std::process::Command;

/// OpenSTA's delay calculators that time each stage beside zephrc
pub const CALCULATORS: [&str; 3] = ["dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi"];

/// The tag of the paths timed with zephrc's SDF and slews
pub const ANNOTATED: &str = "annotated";

/// One row of a path report: a pin's slew, its delay from the row before, and its arrival (ps)
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub pin: String,
    pub rises: bool,
    pub slew: f64,
    pub delay: f64,
    pub arrival: f64,
}

/// A path from the input to one receiver's output, for one input edge
#[derive(Clone, Debug, PartialEq)]
pub struct TimedPath {
    /// A delay calculator, or ANNOTATED
    pub tag: String,
    pub receiver: String,
    pub input_rises: bool,
    pub rows: Vec<Row>,
}

impl TimedPath {
    /// The row of `pin` (INSTANCE/PIN)
    pub fn row(&self, pin: &str) -> Result<&Row> {
        self.rows.iter().find(|row| row.pin == pin).with_context(|| {
            format!("OpenSTA's {} path to {} for a {} input does not pass {pin}", self.tag, self.receiver, if self.input_rises { "rising" } else { "falling" })
        })
    }
}

/// The Elmore delay of the parasitics from a driver pin to a receiver pin (ps)
#[derive(Clone, Debug, PartialEq)]
pub struct Elmore {
    pub driver: String,
    pub receiver: String,
    pub rises: bool,
    pub ps: f64,
}

/// What OpenSTA reported on one stage
#[derive(Clone, Debug, PartialEq)]
pub struct StaReport {
    /// The net's wire and pin capacitance (fF)
    pub wire_ff: f64,
    pub pin_ff: f64,
    pub elmore: Vec<Elmore>,
    pub paths: Vec<TimedPath>,
}

impl StaReport {
    pub fn path(&self, tag: &str, receiver: &str, input_rises: bool) -> Result<&TimedPath> {
        self.paths
            .iter()
            .find(|path| path.tag == tag && path.receiver == receiver && path.input_rises == input_rises)
            .with_context(|| format!("OpenSTA reported no {tag} path to {receiver} for a {} input", if input_rises { "rising" } else { "falling" }))
    }
}

/// Runs OpenSTA on a script from `root`, and reads its report. A warning, an error, a crash or
/// a report that stops early fails, naming the step it came in.
pub fn run(script: &Path, root: &Path) -> Result<StaReport> {
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .current_dir(root)
        .output()
        .context("cannot start OpenSTA (sta); it must be on the PATH")?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = format!("{stdout}{stderr}");
    let parsed = parse(&log).with_context(|| format!("OpenSTA on {}", script.display()));
    ensure!(output.status.success(), "OpenSTA on {} stopped with {}:\n{}", script.display(), output.status, tail(&log));
    parsed
}

fn tail(log: &str) -> String {
    let lines: Vec<&str> = log.lines().collect();
    lines[lines.len().saturating_sub(20)..].join("\n")
}

/// A number in a report, where a garbled one is an error
fn number(text: &str, what: &str) -> Result<f64> {
    let value: f64 = text.parse().with_context(|| format!("{what} '{text}' is not a number"))?;
    ensure!(value.is_finite(), "{what} '{text}' is not finite");
    Ok(value)
}

fn edge(text: &str) -> Result<bool> {
    match text {
        "rise" => Ok(true),
        "fall" => Ok(false),
        other => bail!("edge '{other}' is neither rise nor fall"),
    }
}

/// The larger end of a figure that OpenSTA may print as a min-max range
fn range(text: &str, what: &str) -> Result<f64> {
    match text.split_once('-') {
        Some((low, high)) if !low.is_empty() => Ok(number(low, what)?.max(number(high, what)?)),
        _ => number(text, what),
    }
}

/// Reads the rows of one `report_checks` path with slews.
fn path_rows(lines: &[&str]) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    let mut inside = false;
    for line in lines {
        let trimmed = line.trim();
        if trimmed.starts_with("-----") {
            if inside {
                break;
            }
            inside = true;
            continue;
        }
        if !inside || trimmed.ends_with("data arrival time") || trimmed.contains("external delay") {
            continue;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let Some(mark) = words.iter().position(|word| *word == "^" || *word == "v") else {
            bail!("cannot read path row '{trimmed}'");
        };
        ensure!(mark == 3 && words.len() > 4, "cannot read path row '{trimmed}'");
        rows.push(Row {
            pin: words[4].to_string(),
            rises: words[3] == "^",
            slew: number(words[0], "slew")?,
            delay: number(words[1], "delay")?,
            arrival: number(words[2], "arrival")?,
        });
    }
    ensure!(inside && !rows.is_empty(), "the path report holds no rows");
    Ok(rows)
}

/// Reads a log of `sta/stage.tcl`.
pub fn parse(log: &str) -> Result<StaReport> {
    // Any warning or error fails, named with the step it came in
    let mut step = "start";
    for line in log.lines() {
        if let Some(text) = line.strip_prefix("zephrc: ") {
            step = text;
        } else if line.starts_with("Warning") || line.starts_with("Error") {
            bail!("OpenSTA at step '{step}': {line}");
        }
    }

    // Split the log into steps
    let mut steps: Vec<(&str, Vec<&str>)> = Vec::new();
    for line in log.lines() {
        if let Some(text) = line.strip_prefix("zephrc: ") {
            steps.push((text, Vec::new()));
        } else if let Some((_, lines)) = steps.last_mut() {
            lines.push(line);
        }
    }
    ensure!(steps.last().is_some_and(|(text, _)| *text == "done"), "the report stops before its end, at step '{}':\n{}", step, tail(log));

    let mut report = StaReport { wire_ff: f64::NAN, pin_ff: f64::NAN, elmore: Vec::new(), paths: Vec::new() };
    for (text, lines) in &steps {
        let words: Vec<&str> = text.split_whitespace().collect();
        match words.as_slice() {
            ["net", _] => {
                for line in lines {
                    if let Some(value) = line.trim().strip_prefix("Wire capacitance:") {
                        report.wire_ff = range(value.trim(), "wire capacitance")?;
                    } else if let Some(value) = line.trim().strip_prefix("Pin capacitance:") {
                        report.pin_ff = range(value.trim(), "pin capacitance")?;
                    }
                }
            }
            ["elmore", driver, receiver, rf, seconds] => {
                report.elmore.push(Elmore { driver: driver.to_string(), receiver: receiver.to_string(), rises: edge(rf)?, ps: 1e12 * number(seconds, "Elmore delay")? });
            }
            ["path", tag, receiver, rf] => {
                let rows = path_rows(lines).with_context(|| format!("step '{text}'"))?;
                report.paths.push(TimedPath { tag: tag.to_string(), receiver: receiver.to_string(), input_rises: edge(rf)?, rows });
            }
            ["elmore", ..] | ["path", ..] | ["net", ..] => bail!("cannot read step '{text}'"),
            _ => {}
        }
    }
    ensure!(report.wire_ff.is_finite() && report.pin_ff.is_finite(), "the report gives no wire and pin capacitance of the net");
    ensure!(!report.elmore.is_empty(), "the report gives no Elmore delay");
    ensure!(report.elmore.iter().all(|elmore| elmore.ps > 0.0), "OpenSTA found no Elmore delay for some receiver, so it holds no parasitics there");
    Ok(report)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const LOG: &str = "zephrc: read liberty build/lib/tt_25c/zephrc_R_tt_25c.lib
zephrc: read verilog build/cases/x/x.v
zephrc: read spef build/cases/x/x.tt_25c.spef
zephrc: constraints
zephrc: net line
Net line
 Pin capacitance: 1.735671-1.735829
 Wire capacitance: 40.000000
 Total capacitance: 41.735671-41.735829
zephrc: elmore driver/Y far/A rise 4.3471653360382945e-11
zephrc: elmore driver/Y far/A fall 4.347134457960422e-11
zephrc: path annotated far/A rise
Startpoint: in (input port)
Endpoint: far_out (output port)
Path Group: unconstrained
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000 ^ input external delay
  20.0000    0.0000    0.0000 ^ in (in)
  20.0000    0.0000    0.0000 ^ driver/A (INVx3_ASAP7_75t_R)
 400.5000  250.5000  250.5000 v driver/Y (INVx3_ASAP7_75t_R)
 410.5000   12.2500  262.7500 v far/A (INVx3_ASAP7_75t_R)
  85.6191   69.0664  331.8165 ^ far/Y (INVx3_ASAP7_75t_R)
  85.6191    0.0000  331.8165 ^ far_out (out)
                     331.8165   data arrival time
----------------------------------------------------------------------
(Path is unconstrained)

zephrc: done
";

    #[test]
    fn log_is_read() {
        let report = parse(LOG).unwrap();
        assert_eq!(report.wire_ff, 40.0);
        assert_eq!(report.pin_ff, 1.735829);
        assert_eq!(report.elmore.len(), 2);
        assert!((report.elmore[0].ps - 43.471653).abs() < 1e-5 && report.elmore[0].rises && !report.elmore[1].rises);
        let path = report.path(ANNOTATED, "far/A", true).unwrap();
        let row = path.row("far/A").unwrap();
        assert_eq!((row.rises, row.slew, row.delay, row.arrival), (false, 410.5, 12.25, 262.75));
        assert_eq!(path.row("driver/Y").unwrap().delay, 250.5);
        assert!(path.row("r2/A").is_err());
        assert!(report.path(ANNOTATED, "far/A", false).is_err());
    }

    #[test]
    fn bad_logs_fail() {
        let cases = [
            ("zephrc: constraints\n", "zephrc: constraints\nWarning 1: x.spef line 3, pin r9/A not found.\n", "step 'constraints'"),
            ("zephrc: done\n", "", "stops before its end"),
            (" Wire capacitance: 40.000000\n", "", "no wire and pin capacitance"),
            (" Wire capacitance: 40.000000\n", " Wire capacitance: 4O.0\n", "not a number"),
            ("rise 4.3471653360382945e-11", "rise 0.0", "no Elmore delay"),
            ("far/A rise 4.3471653360382945e-11", "far/A up 4.3e-11", "neither rise nor fall"),
            (" 410.5000   12.2500  262.7500 v far/A", " 410.5000   12.2500  262.7500 far/A", "cannot read path row"),
            (" 410.5000   12.2500", " 410.5000   1x.2500", "not a number"),
            ("zephrc: elmore driver/Y far/A fall", "zephrc: elmore driver/Y fall", "cannot read step"),
            ("zephrc: done\n", "Error: x.sdf line 4, syntax error\nzephrc: done\n", "syntax error"),
        ];
        for (replace, by, expected) in cases {
            assert!(LOG.contains(replace), "{replace}");
            let error = format!("{:#}", parse(&LOG.replacen(replace, by, 1)).unwrap_err());
            assert!(error.contains(expected), "{by}: {error}");
        }
        assert!(parse("").is_err());
    }
}
