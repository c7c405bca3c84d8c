//! Linear RC ladder cases

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use super::check_name;
use crate::solver::Waveform;

/// Section shape of a ladder.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Section {
    /// Series resistance, then the whole section capacitance at its far node.
    Gamma,
    /// Half the section capacitance at each end of the series resistance.
    Pi,
}

/// One wire of a case, from its source at the near end to its load at the far end.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Line {
    pub name: String,
    pub length_um: f64,
    pub sections: usize,
    pub section: Section,
    pub r_kohm_per_um: f64,
    /// Capacitance to ground, coupling excluded.
    pub c_ff_per_um: f64,
    /// Zero places the source on the near end itself.
    pub source_kohm: f64,
    pub load_ff: f64,
}

impl Line {
    pub fn resistance_kohm(&self) -> f64 {
        self.r_kohm_per_um * self.length_um
    }

    pub fn capacitance_ff(&self) -> f64 {
        self.c_ff_per_um * self.length_um
    }
}

/// Capacitance between matching nodes of two lines.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Coupling {
    pub between: [String; 2],
    pub c_ff_per_um: f64,
}

/// Voltage of a line's source against time (ps, V).
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(tag = "kind", rename_all = "lowercase", deny_unknown_fields)]
pub enum Drive {
    Dc { level: f64 },
    /// From `from` to `to` over `duration_ps` (0 to 100 %), starting at `start_ps`.
    Ramp { from: f64, to: f64, start_ps: f64, duration_ps: f64 },
    /// Corners in strictly increasing time, held flat outside them.
    Pwl { points: Vec<[f64; 2]> },
}

impl Drive {
    pub fn waveform(&self) -> Waveform {
        match self {
            Drive::Dc { level } => Waveform::Dc(*level),
            Drive::Ramp { from, to, start_ps, duration_ps } => Waveform::Ramp {
                start: *start_ps,
                duration: *duration_ps,
                from: *from,
                to: *to,
            },
            Drive::Pwl { points } => Waveform::Pwl(points.iter().map(|point| (point[0], point[1])).collect()),
        }
    }

    /// Every level that the source takes at a corner.
    pub fn corner_levels(&self) -> Vec<f64> {
        match self {
            Drive::Dc { level } => vec![*level],
            Drive::Ramp { from, to, .. } => vec![*from, *to],
            Drive::Pwl { points } => points.iter().map(|point| point[1]).collect(),
        }
    }

    /// Level at the start and at the end, equal for a quiet source.
    pub fn levels(&self) -> (f64, f64) {
        match self {
            Drive::Dc { level } => (*level, *level),
            Drive::Ramp { from, to, .. } => (*from, *to),
            Drive::Pwl { points } => (points[0][1], points[points.len() - 1][1]),
        }
    }
}

/// One set of sources for every line of a case.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Run {
    pub name: String,
    pub drive: BTreeMap<String, Drive>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RcCase {
    #[serde(skip)]
    pub name: String,
    pub title: String,
    pub vdd: f64,
    pub stop_ps: f64,
    #[serde(rename = "line")]
    pub lines: Vec<Line>,
    #[serde(default, rename = "coupling")]
    pub couplings: Vec<Coupling>,
    #[serde(rename = "run")]
    pub runs: Vec<Run>,
}

impl RcCase {
    /// Reads and checks a case; its name is the file stem.
    pub fn read(path: &Path) -> Result<RcCase> {
        let (name, text) = super::read_named(path, "case file")?;
        RcCase::parse(&name, &text).with_context(|| format!("in case file {}", path.display()))
    }

    pub fn parse(name: &str, text: &str) -> Result<RcCase> {
        let mut case: RcCase = toml::from_str(text)?;
        case.name = name.to_string();
        case.check()?;
        Ok(case)
    }

    pub fn line(&self, name: &str) -> Option<&Line> {
        self.lines.iter().find(|line| line.name == name)
    }

    fn check(&self) -> Result<()> {
        check_name("case", &self.name)?;
        ensure!(self.vdd.is_finite() && self.vdd > 0.0, "vdd {} V is not positive", self.vdd);
        ensure!(self.stop_ps.is_finite() && self.stop_ps > 0.0, "stop_ps {} is not positive", self.stop_ps);
        ensure!(!self.lines.is_empty(), "the case has no [[line]]");

        // Check lines
        let mut names = BTreeSet::new();
        for line in &self.lines {
            check_name("line", &line.name)?;
            ensure!(names.insert(line.name.as_str()), "line '{}' is defined twice", line.name);
            let positive = [
                ("length_um", line.length_um),
                ("r_kohm_per_um", line.r_kohm_per_um),
                ("c_ff_per_um", line.c_ff_per_um),
            ];
            for (key, value) in positive {
                ensure!(value.is_finite() && value > 0.0, "line '{}': {key} {value} is not positive", line.name);
            }
            for (key, value) in [("source_kohm", line.source_kohm), ("load_ff", line.load_ff)] {
                ensure!(value.is_finite() && value >= 0.0, "line '{}': {key} {value} is negative", line.name);
            }
            ensure!(line.sections > 0, "line '{}' has no sections", line.name);
        }

        // Check couplings
        let mut pairs = BTreeSet::new();
        for coupling in &self.couplings {
            let [first, second] = &coupling.between;
            let label = format!("coupling {first}-{second}");
            let a = self.line(first).with_context(|| format!("{label}: no line '{first}'"))?;
            let b = self.line(second).with_context(|| format!("{label}: no line '{second}'"))?;
            ensure!(first != second, "{label} couples a line to itself");
            ensure!(
                a.length_um == b.length_um && a.sections == b.sections && a.section == b.section,
                "{label}: coupled lines need equal length, section count and section shape"
            );
            ensure!(
                coupling.c_ff_per_um.is_finite() && coupling.c_ff_per_um > 0.0,
                "{label}: c_ff_per_um {} is not positive",
                coupling.c_ff_per_um
            );
            let key = if first < second { (first, second) } else { (second, first) };
            ensure!(pairs.insert(key), "{label} is given twice");
        }

        // Check runs
        ensure!(!self.runs.is_empty(), "the case has no [[run]]");
        let mut runs = BTreeSet::new();
        for run in &self.runs {
            check_name("run", &run.name)?;
            ensure!(runs.insert(run.name.as_str()), "run '{}' is defined twice", run.name);
            for line in &self.lines {
                ensure!(run.drive.contains_key(&line.name), "run '{}' has no drive for line '{}'", run.name, line.name);
            }
            for (line, drive) in &run.drive {
                if self.line(line).is_none() {
                    bail!("run '{}' drives '{line}', which is not a line", run.name);
                }
                if let Drive::Pwl { points } = drive {
                    ensure!(!points.is_empty(), "run '{}', line '{line}': PWL drive has no points", run.name);
                    ensure!(points[0][0] >= 0.0, "run '{}', line '{line}': PWL drive starts before 0 ps", run.name);
                }
                if let Drive::Ramp { start_ps, .. } = drive {
                    ensure!(*start_ps >= 0.0, "run '{}', line '{line}': ramp starts before 0 ps", run.name);
                }
                drive
                    .waveform()
                    .check()
                    .with_context(|| format!("run '{}', line '{line}'", run.name))?;
                let margin = 1e-9 * self.vdd;
                if let Some(level) = drive.corner_levels().into_iter().find(|&level| level < -margin || level > self.vdd + margin) {
                    bail!("run '{}', line '{line}': level {level} V lies outside 0 to vdd = {} V", run.name, self.vdd);
                }
            }

            // Tie vdd to the drives, because the bound is a share of it
            let full = run.drive.values().any(|drive| {
                let levels = drive.corner_levels();
                let near = |target: f64| levels.iter().any(|level| (level - target).abs() <= 1e-9 * self.vdd);
                near(0.0) && near(self.vdd)
            });
            ensure!(full, "run '{}': no line swings from 0 to vdd = {} V", run.name, self.vdd);
        }
        Ok(())
    }
}

/// Case files of a folder, sorted by name; an empty or missing folder is an error.
pub fn read_folder(folder: &Path) -> Result<Vec<RcCase>> {
    super::case_paths(folder)?.iter().map(|path| RcCase::read(path)).collect()
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const PAIR: &str = r#"
title = "test pair"
vdd = 0.7
stop_ps = 200

[[line]]
name = "a"
length_um = 100
sections = 4
section = "gamma"
r_kohm_per_um = 0.01
c_ff_per_um = 0.1
source_kohm = 0.5
load_ff = 2

[[line]]
name = "b"
length_um = 100
sections = 4
section = "gamma"
r_kohm_per_um = 0.02
c_ff_per_um = 0.05
source_kohm = 0
load_ff = 0

[[coupling]]
between = ["a", "b"]
c_ff_per_um = 0.08

[[run]]
name = "quiet"
drive.a = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 10, duration_ps = 20 }
drive.b = { kind = "dc", level = 0.0 }
"#;

    fn with(replace: &str, by: &str) -> Result<RcCase> {
        assert!(PAIR.contains(replace), "{replace}");
        RcCase::parse("pair", &PAIR.replacen(replace, by, 1))
    }

    #[test]
    fn pair_parses() {
        let case = RcCase::parse("pair", PAIR).unwrap();
        assert_eq!(case.lines.len(), 2);
        assert_eq!(case.couplings[0].between, ["a".to_string(), "b".to_string()]);
        assert!((case.lines[0].resistance_kohm() - 1.0).abs() < 1e-12);
        assert!((case.lines[1].capacitance_ff() - 5.0).abs() < 1e-12);
        assert_eq!(case.runs[0].drive["a"].levels(), (0.0, 0.7));
        assert_eq!(case.runs[0].drive["b"].waveform(), Waveform::Dc(0.0));
    }

    #[test]
    fn bad_cases_fail() {
        let cases = [
            ("vdd = 0.7", "vdd = -0.7", "vdd"),
            ("sections = 4\nsection = \"gamma\"\nr_kohm_per_um = 0.02", "sections = 0\nsection = \"gamma\"\nr_kohm_per_um = 0.02", "no sections"),
            ("section = \"gamma\"", "section = \"tee\"", "tee"),
            ("c_ff_per_um = 0.05", "c_ff_per_um = 0", "c_ff_per_um"),
            ("source_kohm = 0.5", "source_kohm = -0.5", "source_kohm"),
            ("name = \"b\"", "name = \"a\"", "twice"),
            ("name = \"b\"", "name = \"B\"", "lowercase"),
            ("length_um = 100\nsections = 4\nsection = \"gamma\"\nr_kohm_per_um = 0.02", "length_um = 90\nsections = 4\nsection = \"gamma\"\nr_kohm_per_um = 0.02", "equal length"),
            ("between = [\"a\", \"b\"]", "between = [\"a\", \"c\"]", "no line 'c'"),
            ("between = [\"a\", \"b\"]", "between = [\"a\", \"a\"]", "itself"),
            ("drive.b = { kind = \"dc\", level = 0.0 }", "", "no drive for line 'b'"),
            ("drive.b = { kind = \"dc\", level = 0.0 }", "drive.b = { kind = \"dc\", level = 0.0 }\ndrive.c = { kind = \"dc\", level = 0.0 }", "not a line"),
            ("duration_ps = 20", "duration_ps = 0", "duration"),
            ("start_ps = 10", "start_ps = -10", "before 0 ps"),
            ("drive.b = { kind = \"dc\", level = 0.0 }", "drive.b = { kind = \"pwl\", points = [[-1, 0], [5, 0.7]] }", "PWL drive starts before 0 ps"),
            ("vdd = 0.7", "vdd = 35", "no line swings"),
            ("vdd = 0.7", "vdd = 0.6", "outside 0 to vdd"),
            ("drive.b = { kind = \"dc\", level = 0.0 }", "drive.b = { kind = \"dc\", level = -0.001 }", "level -0.001 V"),
            ("to = 0.7", "to = 0.5", "no line swings"),
            ("drive.b = { kind = \"dc\", level = 0.0 }", "drive.b = { kind = \"pwl\", points = [[0, 0], [5, 0.7], [5, 0]] }", "strictly increasing"),
            ("drive.b = { kind = \"dc\", level = 0.0 }", "drive.b = { kind = \"pwl\", points = [] }", "no points"),
            ("load_ff = 0", "load_ff = 0\nwidth_um = 1", "width_um"),
            ("stop_ps = 200", "stop_ps = \"long\"", "stop_ps"),
        ];
        for (replace, by, expected) in cases {
            let error = format!("{:#}", with(replace, by).unwrap_err());
            assert!(error.contains(expected), "{by}: {error}");
        }
        let twice = format!("{PAIR}\n[[coupling]]\nbetween = [\"b\", \"a\"]\nc_ff_per_um = 0.01\n");
        assert!(format!("{:#}", RcCase::parse("pair", &twice).unwrap_err()).contains("given twice"));
        let no_run: String = PAIR.split("[[run]]").next().unwrap().to_string();
        let error = format!("{:#}", RcCase::parse("pair", &no_run).unwrap_err());
        assert!(error.contains("missing field `run`"), "{error}");
    }

    #[test]
    fn files_and_folders() {
        let scratch = crate::scratch::Scratch::new("rc-case-test").unwrap();
        let folder = scratch.join("cases");
        assert!(read_folder(&folder).is_err());
        std::fs::create_dir_all(&folder).unwrap();
        assert!(format!("{:#}", read_folder(&folder).unwrap_err()).contains("holds no"));
        std::fs::write(folder.join("pair.toml"), PAIR).unwrap();
        std::fs::write(folder.join("notes.txt"), "not a case").unwrap();
        let cases = read_folder(&folder).unwrap();
        assert_eq!(cases.len(), 1);
        assert_eq!(cases[0].name, "pair");
        std::fs::write(folder.join("broken.toml"), "title = ").unwrap();
        assert!(format!("{:#}", read_folder(&folder).unwrap_err()).contains("broken.toml"));
    }
}
