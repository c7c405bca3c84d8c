//! Stage case files

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;
use std::collections::BTreeSet;
use std::path::Path;

use super::check_name;
use super::verilog_names::check_identifier;
use crate::catalogue::cells;
use crate::kit::Flavour;
use crate::model::driver::parse_when;
use crate::wire::profile::{PROFILE_RANGE, Profile};

/// Load (fF) on each receiver's output, the nominal load at which receiver C(V) is characterised
pub const RECEIVER_LOAD_FF: f64 = 5.76;

/// Fewest pi sections of a wire
pub const LEAST_SECTIONS: usize = 5;

/// Largest wire temperature coefficient accepted (1/K), well above copper's 0.0039
pub const LARGEST_TCR: f64 = 0.01;

/// Corner whose process and supply a profile with its own temperatures runs at
pub const PROFILE_CORNER: &str = "tt_25c";

/// Start of the input ramp (ps)
pub const INPUT_START_PS: f64 = 10.0;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn rises(self) -> bool {
        self == Edge::Rise
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// One cell instance of a case: the kit cell, the pin that the wire meets and its side state
#[derive(Clone, Debug)]
pub struct CellPin {
    pub cell: String,
    pub flavour: String,
    pub pin: String,
    /// Other inputs as a Liberty `when` expression ("A2 & !B"), empty for none
    pub side: String,
}

impl CellPin {
    pub fn flavour(&self) -> Result<Flavour> {
        Flavour::parse(&self.flavour)
    }

    /// Kit name of the cell, such as INVx3_ASAP7_75t_R
    pub fn full_name(&self) -> Result<String> {
        Ok(self.flavour()?.cell_name(&self.cell))
    }

    pub fn side_state(&self) -> Result<Vec<(String, bool)>> {
        parse_when(&self.side, &self.pin)
    }

    /// Checks the cell and pin, and that the side state is one that the cell's arcs characterise
    pub(crate) fn check(&self, what: &str) -> Result<()> {
        let kind = cells::find(&self.cell).with_context(|| what.to_string())?;
        self.flavour().with_context(|| what.to_string())?;
        let Some((_, states)) = kind.arcs.iter().find(|(pin, _)| *pin == self.pin) else {
            bail!("{what}: {} has no input pin {}", self.cell, self.pin);
        };
        let side: BTreeSet<(String, bool)> = self.side_state().with_context(|| what.to_string())?.into_iter().collect();
        let known = states.iter().any(|state| parse_when(state, &self.pin).is_ok_and(|known| known.into_iter().collect::<BTreeSet<_>>() == side));
        ensure!(
            known,
            "{what}: side state '{}' of {} pin {} is not characterised ({})",
            self.side,
            self.cell,
            self.pin,
            states.iter().map(|state| format!("'{state}'")).collect::<Vec<_>>().join(", ")
        );
        Ok(())
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub cell: String,
    pub flavour: String,
    pub pin: String,
    /// Other inputs as a Liberty `when` expression ("A2 & !B"), empty for none
    pub side: String,
    /// Copies of the cell in parallel, inputs and outputs joined
    #[serde(default = "one")]
    pub copies: usize,
    pub input_edge: Edge,
    /// Input slew (ps, 10 to 90 %) of a straight ramp
    pub input_slew_ps: f64,
}

fn one() -> usize {
    1
}

impl Driver {
    pub fn instance(&self) -> CellPin {
        CellPin { cell: self.cell.clone(), flavour: self.flavour.clone(), pin: self.pin.clone(), side: self.side.clone() }
    }
}

impl Receiver {
    pub fn instance(&self) -> CellPin {
        CellPin { cell: self.cell.clone(), flavour: self.flavour.clone(), pin: self.pin.clone(), side: self.side.clone() }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wire {
    pub layer: String,
    pub length_um: f64,
    /// Equal pi sections, before cuts at region boundaries and receivers
    pub sections: usize,
}

impl Wire {
    /// Section ends (um), near end first
    pub fn section_ends(&self) -> Vec<f64> {
        (0..=self.sections).map(|index| self.length_um * index as f64 / self.sections as f64).collect()
    }
}

/// The case file's profile: its own temperatures, or the corner's throughout
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(tag = "kind", rename_all = "lowercase", deny_unknown_fields)]
pub enum ProfileSpec {
    Uniform { temperature_c: f64 },
    Rising { low_c: f64, high_c: f64 },
    Falling { low_c: f64, high_c: f64 },
    /// Every device and the wire at the temperature of the corner that the case runs at
    Corner {},
}

impl ProfileSpec {
    /// The profile at a corner of `corner_temperature` C
    pub fn at(&self, corner_temperature: f64) -> Profile {
        match *self {
            ProfileSpec::Uniform { temperature_c } => Profile::Uniform(temperature_c),
            ProfileSpec::Rising { low_c, high_c } => Profile::Rising { low: low_c, high: high_c },
            ProfileSpec::Falling { low_c, high_c } => Profile::Falling { low: low_c, high: high_c },
            ProfileSpec::Corner {} => Profile::Uniform(corner_temperature),
        }
    }

    /// Checks the temperatures that the profile sets, naming the key at fault
    pub fn check(&self) -> Result<()> {
        match *self {
            ProfileSpec::Uniform { temperature_c } => check_temperature("temperature_c", temperature_c),
            ProfileSpec::Rising { low_c, high_c } | ProfileSpec::Falling { low_c, high_c } => {
                check_temperature("low_c", low_c)?;
                check_temperature("high_c", high_c)?;
                ensure!(low_c < high_c, "[profile] low_c {low_c} C must be below high_c {high_c} C");
                Ok(())
            }
            ProfileSpec::Corner {} => Ok(()),
        }
    }

    /// The profile's kind as a case file writes it
    pub fn kind(&self) -> &'static str {
        match self {
            ProfileSpec::Uniform { .. } => "uniform",
            ProfileSpec::Rising { .. } => "rising",
            ProfileSpec::Falling { .. } => "falling",
            ProfileSpec::Corner {} => "corner",
        }
    }

    /// Whether the case sets its own temperatures, and so runs on the typical process only
    pub fn sets_temperatures(&self) -> bool {
        !matches!(self, ProfileSpec::Corner {})
    }

    /// Whether a case with this profile runs at the corner `name`: a `corner` profile at any,
    /// one that sets its own temperatures at `PROFILE_CORNER` only
    pub fn runs_at(&self, name: &str) -> bool {
        !self.sets_temperatures() || name == PROFILE_CORNER
    }
}

fn check_temperature(key: &str, value: f64) -> Result<()> {
    ensure!(
        value.is_finite() && PROFILE_RANGE.contains(&value),
        "[profile] {key} {value} C must lie between {} and {} C",
        PROFILE_RANGE.start(),
        PROFILE_RANGE.end()
    );
    Ok(())
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Receiver {
    pub name: String,
    pub cell: String,
    pub flavour: String,
    pub pin: String,
    pub side: String,
    /// Distance from the driver along the wire
    pub position_um: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageCase {
    #[serde(skip)]
    pub name: String,
    pub title: String,
    /// Wire temperature coefficient of resistance (1/K)
    pub tcr_per_k: f64,
    pub driver: Driver,
    pub wire: Wire,
    pub profile: ProfileSpec,
    #[serde(rename = "receiver")]
    pub receivers: Vec<Receiver>,
}

impl StageCase {
    /// Reads and checks a case; its name is the file stem.
    pub fn read(path: &Path) -> Result<StageCase> {
        let (name, text) = super::read_named(path, "stage case")?;
        StageCase::parse(&name, &text).with_context(|| format!("in stage case {}", path.display()))
    }

    pub fn parse(name: &str, text: &str) -> Result<StageCase> {
        let mut case: StageCase = toml::from_str(text)?;
        case.name = name.to_string();
        case.check()?;
        Ok(case)
    }

    fn check(&self) -> Result<()> {
        check_name("case", &self.name)?;
        super::check_title_and_tcr(&self.title, self.tcr_per_k)?;

        // Check the driver
        let driver = &self.driver;
        driver.instance().check("driver")?;
        ensure!((1..=16).contains(&driver.copies), "driver copies {} lies outside 1 to 16", driver.copies);
        ensure!(
            driver.input_slew_ps.is_finite() && driver.input_slew_ps > 0.0,
            "driver input_slew_ps {} is not positive",
            driver.input_slew_ps
        );

        // Check the wire and profile
        let wire = &self.wire;
        ensure!(!wire.layer.is_empty(), "the wire names no layer");
        super::check_wire_length(wire.length_um)?;
        ensure!(wire.sections >= LEAST_SECTIONS, "[wire] sections {} must be at least {LEAST_SECTIONS}", wire.sections);
        self.profile.check()?;

        // Check receivers, each in one of its pin's characterised side states
        ensure!(!self.receivers.is_empty(), "the case has no [[receiver]]");
        let mut names = BTreeSet::new();
        for receiver in &self.receivers {
            check_name("receiver", &receiver.name)?;
            ensure!(names.insert(receiver.name.as_str()), "receiver '{}' is defined twice", receiver.name);
            let what = format!("receiver '{}'", receiver.name);
            receiver.instance().check(&what)?;
            ensure!(
                receiver.position_um.is_finite() && (0.0..=wire.length_um).contains(&receiver.position_um),
                "{what}: position_um {} lies off the {} um wire",
                receiver.position_um,
                wire.length_um
            );
        }

        // Check that the names make a Verilog netlist
        self.check_netlist_names()
            .with_context(|| format!("stage {}", self.name))
            .context("the case's names cannot be written as Verilog")?;
        Ok(())
    }

    /// Checks the names that the stage's Verilog takes from the case. The case names the module,
    /// and each receiver names an instance, which may not repeat a driver copy, a net or a port.
    fn check_netlist_names(&self) -> Result<()> {
        check_identifier("module", &self.name)?;
        let mut taken = driver_instances(self);
        taken.extend([INPUT, NET].map(String::from));
        taken.extend(self.receivers.iter().map(|receiver| output_port(&receiver.name)));
        for receiver in &self.receivers {
            check_identifier("instance", &receiver.name)?;
            ensure!(!taken.contains(&receiver.name), "instance name '{}' is used twice", receiver.name);
        }
        Ok(())
    }

    /// Kit names of every cell of the case
    pub fn cells(&self) -> Result<Vec<String>> {
        let mut names = vec![self.driver.instance().full_name()?];
        for receiver in &self.receivers {
            names.push(receiver.instance().full_name()?);
        }
        names.sort();
        names.dedup();
        Ok(names)
    }
}

/// Stage cases of a folder, sorted by name; an empty or missing folder is an error.
pub fn read_folder(folder: &Path) -> Result<Vec<StageCase>> {
    super::case_paths(folder)?.iter().map(|path| StageCase::read(path)).collect()
}

/// The net of the stage's wire and the stage's input port
pub const NET: &str = "line";
pub const INPUT: &str = "in";

/// Instance names of the driver's copies
pub fn driver_instances(case: &StageCase) -> Vec<String> {
    match case.driver.copies {
        1 => vec!["driver".to_string()],
        copies => (1..=copies).map(|copy| format!("driver_{copy}")).collect(),
    }
}

/// Output port of a receiver
pub fn output_port(receiver: &str) -> String {
    format!("{receiver}_out")
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const STAGE: &str = r#"
title = "NAND2xp5_L into 400 um of M4, rising profile"
tcr_per_k = 0.0039

[driver]
cell = "NAND2xp5"
flavour = "L"
pin = "A"
side = "B"
input_edge = "rise"
input_slew_ps = 27.3

[wire]
layer = "M4"
length_um = 400
sections = 8

[profile]
kind = "rising"
low_c = 25
high_c = 150

[[receiver]]
name = "near"
cell = "AOI21xp5"
flavour = "R"
pin = "B"
side = "!A1 & !A2"
position_um = 130

[[receiver]]
name = "far"
cell = "INVx3"
flavour = "SL"
pin = "A"
side = ""
position_um = 400
"#;

    fn with(replace: &str, by: &str) -> Result<StageCase> {
        assert!(STAGE.contains(replace), "{replace}");
        StageCase::parse("stage", &STAGE.replacen(replace, by, 1))
    }

    #[test]
    fn stage_parses() {
        let case = StageCase::parse("stage", STAGE).unwrap();
        assert_eq!(case.driver.copies, 1);
        assert_eq!(case.driver.instance().full_name().unwrap(), "NAND2xp5_ASAP7_75t_L");
        assert_eq!(case.profile.at(0.0), Profile::Rising { low: 25.0, high: 150.0 });
        assert_eq!(case.cells().unwrap(), ["AOI21xp5_ASAP7_75t_R", "INVx3_ASAP7_75t_SL", "NAND2xp5_ASAP7_75t_L"]);
        assert_eq!(case.wire.section_ends()[1], 50.0);
        let corner = with("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"corner\"").unwrap();
        assert_eq!(corner.profile.at(100.0), Profile::Uniform(100.0));
        assert!(!corner.profile.sets_temperatures());
        assert!(corner.profile.runs_at("ss_100c") && corner.profile.runs_at(PROFILE_CORNER));
        assert!(case.profile.runs_at(PROFILE_CORNER) && !case.profile.runs_at("tt_100c") && !case.profile.runs_at("ss_100c"));
        for state in ["A1 & !A2", "!A1 & A2"] {
            let other = with("side = \"!A1 & !A2\"", &format!("side = \"{state}\"")).unwrap();
            assert_eq!(other.receivers[0].side, state);
        }
        assert_eq!(RECEIVER_LOAD_FF, crate::characterise::Options::new(Path::new("build"), 1).input_load);

        // Take values just inside each limit
        for (replace, by) in [
            ("length_um = 400", "length_um = 20000"),
            ("sections = 8", "sections = 5"),
            ("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"uniform\"\ntemperature_c = 25"),
            ("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"uniform\"\ntemperature_c = 150"),
            ("low_c = 25\nhigh_c = 150", "low_c = 99.9\nhigh_c = 100"),
        ] {
            println!("inside: {by}");
            with(replace, by).unwrap();
        }
    }

    #[test]
    fn bad_stages_fail() {
        let cases = [
            ("tcr_per_k = 0.0039\n", "", "missing field `tcr_per_k`"),
            ("tcr_per_k = 0.0039", "tcr_per_k = -0.001", "tcr_per_k"),
            ("tcr_per_k = 0.0039", "tcr_per_k = 0.0101", "tcr_per_k"),
            ("cell = \"NAND2xp5\"", "cell = \"NOR2xp33\"", "not one of zephrc's cells"),
            ("flavour = \"L\"", "flavour = \"X\"", "flavour"),
            ("pin = \"A\"\nside = \"B\"", "pin = \"C\"\nside = \"B\"", "no input pin C"),
            ("side = \"B\"", "side = \"!B\"", "not characterised"),
            ("side = \"!A1 & !A2\"", "side = \"A1 & A2\"", "side state 'A1 & A2' of AOI21xp5 pin B is not characterised"),
            ("input_edge = \"rise\"", "input_edge = \"up\"", "up"),
            ("input_slew_ps = 27.3", "input_slew_ps = 0", "input_slew_ps"),
            ("sections = 8", "sections = 4", "[wire] sections 4 must be at least 5"),
            ("length_um = 400", "length_um = -400", "[wire] length_um -400 must be above 0 um and at most 20000 um"),
            ("length_um = 400", "length_um = 0", "[wire] length_um 0 must be above 0 um"),
            ("length_um = 400", "length_um = 20001", "[wire] length_um 20001 must be above 0 um and at most 20000 um"),
            ("high_c = 150", "high_c = 151", "[profile] high_c 151 C must lie between 25 and 150 C"),
            ("low_c = 25", "low_c = 24", "[profile] low_c 24 C must lie between 25 and 150 C"),
            ("low_c = 25\nhigh_c = 150", "low_c = 150\nhigh_c = 25", "[profile] low_c 150 C must be below high_c 25 C"),
            ("low_c = 25\nhigh_c = 150", "low_c = 120\nhigh_c = 60", "[profile] low_c 120 C must be below high_c 60 C"),
            ("low_c = 25\nhigh_c = 150", "low_c = 100\nhigh_c = 100", "[profile] low_c 100 C must be below high_c 100 C"),
            ("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"uniform\"\ntemperature_c = 20", "[profile] temperature_c 20 C must lie between 25 and 150 C"),
            ("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"falling\"\nlow_c = 25\nhigh_c = 150.5", "[profile] high_c 150.5 C"),
            ("kind = \"rising\"", "kind = \"wavy\"", "wavy"),
            ("position_um = 400", "position_um = 400.5", "off the 400 um wire"),
            ("name = \"far\"", "name = \"near\"", "defined twice"),
            ("name = \"far\"", "name = \"Far\"", "lowercase"),
            ("position_um = 130", "position_um = 130\nload_ff = 3", "load_ff"),
            ("layer = \"M4\"", "layer = \"\"", "no layer"),
            ("name = \"far\"", "name = \"wire\"", "Verilog keyword"),
            ("name = \"far\"", "name = \"driver\"", "used twice"),
            ("name = \"far\"", "name = \"near_out\"", "used twice"),
            ("name = \"far\"", "name = \"line\"", "used twice"),
        ];
        for (replace, by, expected) in cases {
            let error = format!("{:#}", with(replace, by).unwrap_err());
            println!("{by}: {error}");
            assert!(error.contains(expected), "{by}: {error}");
        }
        let no_receiver = STAGE.split("[[receiver]]").next().unwrap().to_string();
        assert!(format!("{:#}", StageCase::parse("stage", &no_receiver).unwrap_err()).contains("receiver"));
        assert!(StageCase::parse("Stage", STAGE).is_err());
    }

    #[test]
    fn stage_files_and_folders() {
        let scratch = crate::scratch::Scratch::new("stage-case-test").unwrap();
        let folder = scratch.join("cases");
        assert!(read_folder(&folder).is_err());
        std::fs::create_dir_all(&folder).unwrap();
        assert!(format!("{:#}", read_folder(&folder).unwrap_err()).contains("holds no"));
        std::fs::write(folder.join("stage.toml"), STAGE).unwrap();
        assert_eq!(read_folder(&folder).unwrap()[0].name, "stage");
        std::fs::write(folder.join("broken.toml"), "title = ").unwrap();
        assert!(format!("{:#}", read_folder(&folder).unwrap_err()).contains("broken.toml"));

        // Refuse a folder given as one case
        let error = format!("{:#}", StageCase::read(&folder).unwrap_err());
        println!("folder as a case: {error}");
        assert!(error.contains(&format!("stage case {} is a folder; give one case file (NAME.toml) in it", folder.display())), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
