// Receiver noise models

use anyhow::{Context, Result, bail, ensure};
use std::path::{Path, PathBuf};

use super::driver::parse_when;
use super::syntax::{self, Group};
use super::table::Table;

/// Name of the template that every immunity table refers to
pub const TEMPLATE: &str = "noise_immunity";

/// Quiet level of a receiver input, on which a glitch rides
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Quiet {
    Low,
    High,
}

impl Quiet {
    pub const BOTH: [Quiet; 2] = [Quiet::Low, Quiet::High];

    pub fn name(self) -> &'static str {
        match self {
            Quiet::Low => "low",
            Quiet::High => "high",
        }
    }

    pub fn parse(text: &str) -> Result<Quiet> {
        match text {
            "low" => Ok(Quiet::Low),
            "high" => Ok(Quiet::High),
            _ => bail!("quiet level '{text}' is neither low nor high"),
        }
    }

    /// Liberty name of the immunity table of this level
    pub fn table_name(self) -> &'static str {
        match self {
            Quiet::Low => "noise_immunity_low",
            Quiet::High => "noise_immunity_high",
        }
    }

    /// Input voltage of the quiet rail and of the rail that a glitch heads for
    pub fn rails(self, vdd: f64) -> (f64, f64) {
        match self {
            Quiet::Low => (0.0, vdd),
            Quiet::High => (vdd, 0.0),
        }
    }
}

/// Immunity of one pin in one side state at one quiet level: the glitch height (V) at which the
/// output's peak crosses VDD/2, over glitch width (ps, `index_1`) and output load (fF, `index_2`).
/// A height equal to the model's VDD means that a full-VDD glitch did not flip the output.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub quiet: Quiet,
    pub table: Table,
}

/// Curves of one side state of a pin
#[derive(Clone, Debug, PartialEq)]
pub struct StateNoise {
    pub when: String,
    pub curves: Vec<Curve>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinNoise {
    pub pin: String,
    pub states: Vec<StateNoise>,
}

/// Noise models of one cell at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct NoiseModel {
    pub cell: String,
    pub corner: String,
    pub process: String,
    pub voltage: f64,
    pub temperature: f64,
    pub pins: Vec<PinNoise>,
}

/// One look-up of a curve
#[derive(Clone, Debug, PartialEq)]
pub struct Immunity {
    /// Glitch height (V) that flips the output
    pub height: f64,
    /// Side state whose curve answered
    pub when: String,
    /// Every glitch up to VDD leaves the output on its side
    pub immune: bool,
}

pub fn noise_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("models").join(corner).join(format!("{cell}.noise"))
}

impl NoiseModel {
    pub fn pin(&self, pin: &str) -> Result<&PinNoise> {
        self.pins.iter().find(|known| known.pin == pin).with_context(|| format!("{} has no noise model of pin {pin} at {}", self.cell, self.corner))
    }

    /// The curve of one pin, side state and quiet level
    pub fn curve(&self, pin: &str, when: &str, quiet: Quiet) -> Result<&Table> {
        let noise = self.pin(pin)?;
        let state = noise
            .states
            .iter()
            .find(|state| same_state(&state.when, when, pin))
            .with_context(|| format!("{} pin {pin} has no noise model in side state '{when}' at {}", self.cell, self.corner))?;
        state
            .curves
            .iter()
            .find(|curve| curve.quiet == quiet)
            .map(|curve| &curve.table)
            .with_context(|| format!("{} pin {pin} in side state '{when}' has no {} at {}", self.cell, quiet.table_name(), self.corner))
    }

    /// Immunity at a glitch width (ps) and output load (fF). Without a side state, the least
    /// immune state at that point answers, the first of equal ones. A point off the table is an
    /// error.
    pub fn immunity(&self, pin: &str, when: Option<&str>, quiet: Quiet, width: f64, load: f64) -> Result<Immunity> {
        let noise = self.pin(pin)?;
        let states: Vec<&StateNoise> = match when {
            Some(when) => vec![
                noise
                    .states
                    .iter()
                    .find(|state| same_state(&state.when, when, pin))
                    .with_context(|| format!("{} pin {pin} has no noise model in side state '{when}' at {}", self.cell, self.corner))?,
            ],
            None => noise.states.iter().collect(),
        };
        let mut least: Option<Immunity> = None;
        for state in states {
            let table = self.curve(pin, &state.when, quiet)?;
            let height = table
                .at(&[width, load])
                .with_context(|| format!("{} pin {pin} '{}' {} at {width} ps and {load} fF", self.cell, state.when, quiet.table_name()))?;
            if least.as_ref().is_none_or(|known| height < known.height) {
                least = Some(Immunity { height, when: state.when.clone(), immune: height >= self.voltage });
            }
        }
        least.with_context(|| format!("{} pin {pin} has no side state with a noise model", self.cell))
    }

    pub fn to_group(&self) -> Group {
        let mut top = Group::new("zephrc_noise", vec![self.cell.clone()]);
        top.push_simple("comment", "written by zephrc noise from its own ngspice runs");
        top.push_simple("corner", self.corner.clone());
        top.push_simple("process", self.process.clone());
        top.push_simple("voltage", syntax::format_number(self.voltage));
        top.push_simple("temperature", syntax::format_number(self.temperature));
        if self.temperature > 125.0 {
            top.push_simple("extrapolated", "true");
        }
        let mut template = Group::new("noise_lut_template", vec![TEMPLATE.into()]);
        template.push_simple("variable_1", "input_noise_width");
        template.push_simple("variable_2", "total_output_net_capacitance");
        top.push_group(template);
        for noise in &self.pins {
            let mut pin = Group::new("pin", vec![noise.pin.clone()]);
            pin.push_simple("direction", "input");
            for state in &noise.states {
                let mut timing = Group::new("timing", vec![]);
                timing.push_simple("when", state.when.clone());
                for curve in &state.curves {
                    timing.push_group(Group::from_table(curve.quiet.table_name(), vec![TEMPLATE.into()], &curve.table));
                }
                pin.push_group(timing);
            }
            top.push_group(pin);
        }
        top
    }

    pub fn from_group(top: &Group) -> Result<NoiseModel> {
        ensure!(top.kind == "zephrc_noise", "line {}: expected a zephrc_noise group, found {}", top.line, top.kind);
        ensure!(top.args.len() == 1, "line {}: zephrc_noise needs one cell name", top.line);
        let voltage = top.float_where("voltage", |value| value > 0.0, "and VDD must be positive")?;

        // the template names the two indices
        let template = top.group("noise_lut_template", TEMPLATE).with_context(|| format!("line {}: no noise_lut_template ({TEMPLATE})", top.line))?;
        for (name, expected) in [("variable_1", "input_noise_width"), ("variable_2", "total_output_net_capacitance")] {
            let found = template.require_simple(name)?;
            ensure!(found == expected, "line {}: {name} of noise_lut_template ({TEMPLATE}) is {found}, where {expected} was expected", template.line);
        }

        let mut pins: Vec<PinNoise> = Vec::new();
        for pin in top.groups("pin") {
            ensure!(pin.args.len() == 1, "line {}: pin needs one name", pin.line);
            let name = pin.args[0].clone();
            ensure!(pin.require_simple("direction")? == "input", "line {}: pin {name} of a noise model must be an input", pin.line);
            ensure!(!pins.iter().any(|known| known.pin == name), "line {}: pin {name} appears twice", pin.line);
            let mut states: Vec<StateNoise> = Vec::new();
            for timing in pin.groups("timing") {
                let when = timing.simple("when").unwrap_or("").to_string();
                parse_when(&when, &name).with_context(|| format!("line {}", timing.line))?;
                ensure!(
                    !states.iter().any(|known| same_state(&known.when, &when, &name)),
                    "line {}: pin {name} holds side state '{when}' twice",
                    timing.line
                );
                let mut curves = Vec::new();
                for quiet in Quiet::BOTH {
                    let mut found = timing.groups(quiet.table_name());
                    let Some(group) = found.next() else { continue };
                    ensure!(found.next().is_none(), "line {}: pin {name} '{when}' holds {} twice", timing.line, quiet.table_name());
                    ensure!(group.args == [TEMPLATE], "line {}: {} of pin {name} must refer to template {TEMPLATE}", group.line, quiet.table_name());
                    let table = group.table()?;
                    ensure!(table.axes.len() == 2, "line {}: {} of pin {name} needs 2 indices, width and load", group.line, quiet.table_name());
                    if let Some(point) = table.axes.iter().flatten().find(|point| **point <= 0.0) {
                        bail!("line {}: {} of pin {name} has the index point {point}, and widths and loads must be positive", group.line, quiet.table_name());
                    }
                    if let Some(height) = table.values.iter().find(|height| **height <= 0.0 || **height > voltage) {
                        bail!(
                            "line {}: {} of pin {name} holds {height} V, and an immunity lies above 0 and at most VDD ({voltage} V)",
                            group.line,
                            quiet.table_name()
                        );
                    }
                    curves.push(Curve { quiet, table });
                }
                ensure!(!curves.is_empty(), "line {}: pin {name} '{when}' holds no immunity table", timing.line);
                states.push(StateNoise { when, curves });
            }
            ensure!(!states.is_empty(), "line {}: pin {name} holds no timing group", pin.line);
            pins.push(PinNoise { pin: name, states });
        }
        ensure!(!pins.is_empty(), "line {}: noise model holds no pin", top.line);
        Ok(NoiseModel {
            cell: top.args[0].clone(),
            corner: top.require_simple("corner")?.to_string(),
            process: top.require_simple("process")?.to_string(),
            voltage,
            temperature: top.float_where(
                "temperature",
                |value| crate::catalogue::corner::TEMPERATURES.contains(&value),
                "outside the -40 to 150 C of the models",
            )?,
            pins,
        })
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder)?;
        }
        std::fs::write(path, self.to_group().write()).with_context(|| format!("cannot write {}", path.display()))
    }

    pub fn read(path: &Path) -> Result<NoiseModel> {
        let text = std::fs::read_to_string(path).with_context(|| format!("noise model {} is missing", path.display()))?;
        let name = path.display().to_string();
        let group = syntax::parse(&text, &name)?;
        NoiseModel::from_group(&group).map_err(|error| syntax::located(&name, &error))
    }
}

/// Whether two `when` texts name one side state, in any order of their terms
pub fn same_state(first: &str, second: &str, pin: &str) -> bool {
    let sorted = |text: &str| parse_when(text, pin).ok().map(|mut side| {
        side.sort();
        side
    });
    match (sorted(first), sorted(second)) {
        (Some(first), Some(second)) => first == second,
        _ => false,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // every corner of every table differs
    fn table(offset: f64) -> Table {
        Table::new(vec![vec![10.0, 40.0, 160.0], vec![1.0, 4.0]], vec![0.52 + offset, 0.61 + offset, 0.41, 0.47 + offset, 0.36, 0.39 + offset]).unwrap()
    }

    fn sample(first: f64, second: f64) -> NoiseModel {
        let state = |when: &str, offset: f64| StateNoise {
            when: when.into(),
            curves: vec![Curve { quiet: Quiet::Low, table: table(offset) }, Curve { quiet: Quiet::High, table: table(offset + 0.05) }],
        };
        NoiseModel {
            cell: "AOI21xp5_ASAP7_75t_R".into(),
            corner: "tt_25c".into(),
            process: "tt".into(),
            voltage: 0.7,
            temperature: 25.0,
            pins: vec![PinNoise { pin: "B".into(), states: vec![state("!A1 & !A2", first), state("A1 & !A2", second)] }],
        }
    }

    #[test]
    fn round_trip() {
        let model = sample(0.0, 0.02);
        let text = model.to_group().write();
        println!("{text}");
        let back = NoiseModel::from_group(&syntax::parse(&text, "sample").unwrap()).unwrap();
        assert_eq!(back.to_group().write(), text);
        assert_eq!(back.pins[0].states[1].when, "A1 & !A2");
        assert!((back.pins[0].states[1].curves[1].table.values[1] - 0.68).abs() < 1e-9);
        assert!(text.contains("noise_immunity_low (noise_immunity)") && text.contains("variable_2 : total_output_net_capacitance"));
    }

    #[test]
    fn least_immune_state_answers_in_both_orders() {
        // the first state is less immune where the offset applies
        for (first, second, expected) in [(0.0, 0.02, "!A1 & !A2"), (0.02, 0.0, "A1 & !A2")] {
            let model = sample(first, second);
            let found = model.immunity("B", None, Quiet::Low, 10.0, 1.0).unwrap();
            println!("offsets {first} and {second}: {found:?}");
            assert_eq!(found.when, expected);
            assert!((found.height - 0.52).abs() < 1e-12);
        }

        // a named state answers for itself, in any order of its terms
        let model = sample(0.0, 0.02);
        let named = model.immunity("B", Some("!A2 & A1"), Quiet::Low, 10.0, 1.0).unwrap();
        assert!((named.height - 0.54).abs() < 1e-12 && named.when == "A1 & !A2");
        assert!(model.immunity("B", Some("A1 & A2"), Quiet::Low, 10.0, 1.0).is_err());
        assert!(model.immunity("A1", None, Quiet::Low, 10.0, 1.0).is_err());
    }

    #[test]
    fn look_ups_interpolate_and_stop_at_the_edges() {
        let model = sample(0.0, 0.0);

        // off the grid in both axes, in the last interval of each
        let found = model.immunity("B", Some("!A1 & !A2"), Quiet::Low, 100.0, 2.5).unwrap();
        let at_width = |low: f64, high: f64| low + (high - low) * (100.0 - 40.0) / 120.0;
        let expected = at_width(0.41, 0.36) + (at_width(0.47, 0.39) - at_width(0.41, 0.36)) * 0.5;
        println!("100 ps, 2.5 fF: {} V against {expected} V by hand", found.height);
        assert!((found.height - expected).abs() < 1e-12 && !found.immune);
        assert!(model.immunity("B", None, Quiet::Low, 200.0, 2.0).is_err());
        assert!(model.immunity("B", None, Quiet::Low, 20.0, 0.5).is_err());
    }

    #[test]
    fn a_full_vdd_entry_is_immune() {
        let mut model = sample(0.0, 0.0);
        model.pins[0].states[0].curves[0].table.values[0] = 0.7;
        let text = model.to_group().write();
        let back = NoiseModel::from_group(&syntax::parse(&text, "sample").unwrap()).unwrap();
        let found = back.immunity("B", Some("!A1 & !A2"), Quiet::Low, 10.0, 1.0).unwrap();
        assert!(found.immune && found.height == 0.7);
    }

    #[test]
    fn bad_files_name_their_line() {
        let good = sample(0.0, 0.0).to_group().write();
        let folder = crate::scratch::Scratch::new("noise-model").unwrap();
        let cases = [
            ("above VDD", good.replacen("0.52", "0.75", 1), "at most VDD"),
            ("zero height", good.replacen("0.52", "0", 1), "above 0"),
            ("garbled number", good.replacen("0.61", "0.6x1", 1), "0.6x1"),
            ("short row", good.replacen("0.52, ", "", 1), "holds 1 numbers"),
            ("wrong variable", good.replace("total_output_net_capacitance", "input_noise_height"), "variable_2"),
            ("unknown pin in when", good.replacen("!A1 & !A2", "!A1 & !B", 1), "names pin B"),
            ("no template", good.replace("noise_lut_template", "lu_table_template"), "noise_lut_template"),
        ];
        for (what, text, expected) in cases {
            assert_ne!(text, good, "{what}: the case changed nothing");
            let path = folder.join("bad.noise");
            std::fs::write(&path, &text).unwrap();
            let error = format!("{:#}", NoiseModel::read(&path).unwrap_err());
            println!("{what}: {error}");
            assert!(error.starts_with(&format!("{}:", path.display())), "{error}");
            assert!(error.split(':').nth(1).is_some_and(|line| line.trim().parse::<usize>().is_ok()), "{what}: no line in {error}");
            assert!(error.contains(expected), "{what}: {error}");
        }
        assert!(NoiseModel::read(&folder.join("missing.noise")).unwrap_err().to_string().contains("missing"));
    }
}
