//! Repeated line case files

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::path::Path;

use super::check_name;
use super::stage::{CellPin, Edge, LEAST_SECTIONS, ProfileSpec};
use crate::catalogue::cells;
use crate::kit::Flavour;

/// Longest wire of a line or stage case (um)
pub const LONGEST_UM: f64 = 20_000.0;

/// Most cells in parallel in one repeater of a placed bus
pub const MOST_COPIES: usize = 64;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RepeaterCell {
    pub cell: String,
    pub flavour: String,
    /// Repeaters of a placed bus, in place of Sakurai's k_opt
    pub repeaters: Option<usize>,
    /// Cells in parallel in each repeater of a placed bus, in place of Sakurai's h_opt
    pub copies: Option<usize>,
}

impl RepeaterCell {
    /// The repeater as a driver of its one input pin
    pub fn instance(&self) -> Result<CellPin> {
        let kind = cells::find(&self.cell)?;
        let [(pin, [""])] = kind.arcs else {
            bail!("repeater {} has more than one input or a side state; a repeater must be a one-input cell (INVx3, BUFx4f)", self.cell);
        };
        Ok(CellPin { cell: self.cell.clone(), flavour: self.flavour.clone(), pin: pin.to_string(), side: String::new() })
    }

    pub fn full_name(&self) -> Result<String> {
        Ok(Flavour::parse(&self.flavour)?.cell_name(&self.cell))
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LineWire {
    pub layer: String,
    pub length_um: f64,
    /// Equal pi sections of each repeater segment, before cuts at region boundaries
    #[serde(default = "least_sections")]
    pub sections_per_segment: usize,
}

fn least_sections() -> usize {
    LEAST_SECTIONS
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LineInput {
    pub edge: Edge,
    /// Slew (ps, 10 to 90 %) of the straight ramp into the first repeater
    pub slew_ps: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FarReceiver {
    pub cell: String,
    pub flavour: String,
    pub pin: String,
    pub side: String,
}

impl FarReceiver {
    pub fn instance(&self) -> CellPin {
        CellPin { cell: self.cell.clone(), flavour: self.flavour.clone(), pin: self.pin.clone(), side: self.side.clone() }
    }
}

/// Input edges that the ngspice reference runs
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Reference {
    /// Both edges, each on its own copy of the line in one deck
    #[default]
    Both,
    /// The case's own input edge alone, for lines too long to run twice
    Case,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LineCase {
    #[serde(skip)]
    pub name: String,
    pub title: String,
    /// Wire temperature coefficient of resistance (1/K)
    pub tcr_per_k: f64,
    pub repeater: RepeaterCell,
    pub wire: LineWire,
    pub input: LineInput,
    pub profile: ProfileSpec,
    pub receiver: FarReceiver,
    /// Input edges of the ngspice reference
    #[serde(default, rename = "reference_edges")]
    pub reference: Reference,
}

impl LineCase {
    /// Reads and checks a case; its name is the file stem.
    pub fn read(path: &Path) -> Result<LineCase> {
        let (name, text) = super::read_named(path, "line case")?;
        LineCase::parse(&name, &text).with_context(|| format!("in line case {}", path.display()))
    }

    pub fn parse(name: &str, text: &str) -> Result<LineCase> {
        let mut case: LineCase = toml::from_str(text)?;
        case.name = name.to_string();
        case.check()?;
        Ok(case)
    }

    fn check(&self) -> Result<()> {
        check_name("case", &self.name)?;
        super::check_title_and_tcr(&self.title, self.tcr_per_k)?;

        // Check the repeater and the far-end receiver
        self.repeater.instance().context("[repeater]")?.check("[repeater]")?;
        self.receiver.instance().check("[receiver]")?;

        // Check a placed bus
        if let Some(copies) = self.repeater.copies {
            ensure!((1..=MOST_COPIES).contains(&copies), "[repeater] copies {copies} must lie between 1 and {MOST_COPIES}");
        }
        if let Some(repeaters) = self.repeater.repeaters {
            let most = self.wire.length_um.floor().max(1.0) as usize;
            ensure!(
                (1..=most).contains(&repeaters),
                "[repeater] repeaters {repeaters} must lie between 1 and {most}, one a micrometre of the {} um wire",
                self.wire.length_um
            );
        }

        // Check the wire, input and profile
        let wire = &self.wire;
        ensure!(!wire.layer.is_empty(), "the wire names no layer");
        super::check_wire_length(wire.length_um)?;
        ensure!(
            wire.sections_per_segment >= LEAST_SECTIONS,
            "[wire] sections_per_segment {} must be at least {LEAST_SECTIONS}",
            wire.sections_per_segment
        );
        ensure!(self.input.slew_ps.is_finite() && self.input.slew_ps > 0.0, "input slew_ps {} is not positive", self.input.slew_ps);
        self.profile.check()?;
        Ok(())
    }

    /// Kit names of the repeater and the far-end receiver
    pub fn cells(&self) -> Result<Vec<String>> {
        let mut names = vec![self.repeater.full_name()?, self.receiver.instance().full_name()?];
        names.sort();
        names.dedup();
        Ok(names)
    }
}

/// Whether a case file's text is a line case, which names a `[repeater]`
pub fn is_line(text: &str) -> Result<bool> {
    let table: toml::Table = toml::from_str(text)?;
    Ok(table.contains_key("repeater"))
}

/// Line cases of a folder, sorted by name; an empty or missing folder is an error.
pub fn read_folder(folder: &Path) -> Result<Vec<LineCase>> {
    super::case_paths(folder)?.iter().map(|path| LineCase::read(path)).collect()
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const LINE: &str = r#"
title = "1 mm of M4 repeated with INVx3_R, rising from 25 to 150 C"
tcr_per_k = 0.0039

[repeater]
cell = "INVx3"
flavour = "R"

[wire]
layer = "M4"
length_um = 1000

[input]
edge = "rise"
slew_ps = 23.7

[profile]
kind = "rising"
low_c = 25
high_c = 150

[receiver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
"#;

    fn with(replace: &str, by: &str) -> Result<LineCase> {
        assert!(LINE.contains(replace), "{replace}");
        LineCase::parse("line", &LINE.replacen(replace, by, 1))
    }

    #[test]
    fn line_parses() {
        let case = LineCase::parse("line", LINE).unwrap();
        assert_eq!(case.wire.sections_per_segment, LEAST_SECTIONS);
        assert_eq!(case.repeater.instance().unwrap().pin, "A");
        assert_eq!(case.cells().unwrap(), ["INVx3_ASAP7_75t_R"]);
        assert!(is_line(LINE).unwrap());
        assert!(!is_line(crate::case::stage::tests::STAGE).unwrap());
        let buffer = with("cell = \"INVx3\"\nflavour = \"R\"\n\n[wire]", "cell = \"BUFx4f\"\nflavour = \"L\"\n\n[wire]").unwrap();
        assert_eq!(buffer.cells().unwrap(), ["BUFx4f_ASAP7_75t_L", "INVx3_ASAP7_75t_R"]);
        let sections = with("length_um = 1000", "length_um = 1000\nsections_per_segment = 8").unwrap();
        assert_eq!(sections.wire.sections_per_segment, 8);
        let longest = with("length_um = 1000", "length_um = 20000\nsections_per_segment = 5").unwrap();
        assert_eq!((longest.wire.length_um, longest.wire.sections_per_segment), (LONGEST_UM, LEAST_SECTIONS));
        assert_eq!(case.reference, Reference::Both);
        let own = with("tcr_per_k = 0.0039", "tcr_per_k = 0.0039\nreference_edges = \"case\"").unwrap();
        assert_eq!(own.reference, Reference::Case);
        assert_eq!((case.repeater.repeaters, case.repeater.copies), (None, None));
        let placed = with("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\nrepeaters = 19\ncopies = 2\n\n[wire]").unwrap();
        assert_eq!((placed.repeater.repeaters, placed.repeater.copies), (Some(19), Some(2)));
        let ends = with("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\nrepeaters = 1000\ncopies = 64\n\n[wire]").unwrap();
        assert_eq!((ends.repeater.repeaters, ends.repeater.copies), (Some(1000), Some(64)));
    }

    #[test]
    fn bad_lines_fail() {
        let cases = [
            ("tcr_per_k = 0.0039\n", "", "missing field `tcr_per_k`"),
            ("tcr_per_k = 0.0039", "tcr_per_k = 0.0101", "tcr_per_k"),
            ("cell = \"INVx3\"\nflavour = \"R\"\n\n[wire]", "cell = \"NAND2xp5\"\nflavour = \"R\"\n\n[wire]", "one-input cell"),
            ("cell = \"INVx3\"\nflavour = \"R\"\n\n[wire]", "cell = \"nokit\"\nflavour = \"R\"\n\n[wire]", "not one of zephrc's cells"),
            ("flavour = \"R\"\n\n[wire]", "flavour = \"Q\"\n\n[wire]", "flavour"),
            ("length_um = 1000", "length_um = 0", "[wire] length_um 0 must be above 0 um and at most 20000 um"),
            ("length_um = 1000", "length_um = 20001", "[wire] length_um 20001 must be above 0 um and at most 20000 um"),
            ("length_um = 1000", "length_um = 1000\nsections_per_segment = 4", "[wire] sections_per_segment 4 must be at least 5"),
            ("layer = \"M4\"", "layer = \"\"", "no layer"),
            ("edge = \"rise\"", "edge = \"up\"", "up"),
            ("slew_ps = 23.7", "slew_ps = -1", "slew_ps"),
            ("high_c = 150", "high_c = 151", "[profile] high_c 151 C must lie between 25 and 150 C"),
            ("low_c = 25\nhigh_c = 150", "low_c = 120\nhigh_c = 60", "[profile] low_c 120 C must be below high_c 60 C"),
            ("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"uniform\"\ntemperature_c = 20", "[profile] temperature_c 20 C must lie between 25 and 150 C"),
            ("pin = \"A\"", "pin = \"B\"", "no input pin B"),
            ("side = \"\"", "side = \"B\"", "not characterised"),
            ("side = \"\"", "side = \"\"\nposition_um = 3", "position_um"),
            ("tcr_per_k = 0.0039", "tcr_per_k = 0.0039\nreference_edges = \"one\"", "one"),
            ("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\nrepeaters = 0\n\n[wire]", "[repeater] repeaters 0 must lie between 1 and 1000"),
            ("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\nrepeaters = 1001\n\n[wire]", "[repeater] repeaters 1001 must lie between 1 and 1000"),
            ("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\ncopies = 0\n\n[wire]", "[repeater] copies 0 must lie between 1 and 64"),
            ("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\ncopies = 65\n\n[wire]", "[repeater] copies 65 must lie between 1 and 64"),
            ("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\ncopies = -2\n\n[wire]", "copies"),
            ("flavour = \"R\"\n\n[wire]", "flavour = \"R\"\nrepeaters = \"many\"\n\n[wire]", "repeaters"),
        ];
        for (replace, by, expected) in cases {
            let error = format!("{:#}", with(replace, by).unwrap_err());
            println!("{by}: {error}");
            assert!(error.contains(expected), "{by}: {error}");
        }
        assert!(LineCase::parse("Line", LINE).is_err());
        assert!(is_line("title = ").is_err());
    }
}
