//! Driver and receiver models of one cell

use super::syntax::{self, Group};
use super::table::Table;
use crate::solver::{NodeStageModel, StageModel};
use anyhow::{Context, Result, bail, ensure};
use std::path::Path;

/// Current and capacitance tables of one channel-connected stage
#[derive(Clone, Debug)]
pub struct StageTables {
    pub current: Table,
    pub miller: Table,
    pub output: Table,
    /// Input row in the order of `INPUT_NAMES[..2]`: the input's coupling to itself and to the output (fF)
    pub input: [Table; 2],
}

impl StageModel for StageTables {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        let (value, [by_input, by_output]) = self.current.at_with_gradient(&[vin, vout])?;
        Ok((value, by_input, by_output))
    }

    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)> {
        Ok((self.miller.at(&[vin, vout])?, self.output.at(&[vin, vout])?))
    }

    fn input_row(&self, vin: f64, vout: f64) -> Result<Option<[f64; 2]>> {
        Ok(Some([self.input[0].at(&[vin, vout])?, self.input[1].at(&[vin, vout])?]))
    }
}

/// Names of the coupling tables of a stage with an internal node, rows node then output,
/// columns input, node, output
pub const COUPLING_NAMES: [&str; 6] = [
    "node_input_capacitance",
    "node_node_capacitance",
    "node_output_capacitance",
    "output_input_capacitance",
    "output_node_capacitance",
    "output_output_capacitance",
];

/// Names of the input row of a stage, columns input and output, or input, node and output
pub const INPUT_NAMES: [&str; 2] = ["input_input_capacitance", "input_output_capacitance"];
pub const NODE_INPUT_NAMES: [&str; 3] = ["input_input_capacitance", "input_node_capacitance", "input_output_capacitance"];

/// Tables of a stage with one internal node as a second port, over (Vin, Vnode, Vout)
#[derive(Clone, Debug)]
pub struct NodeTables {
    /// Kit net that was forced as the node
    pub node: String,
    pub node_current: Table,
    pub output_current: Table,
    /// Coupling in the order of `COUPLING_NAMES` (fF)
    pub coupling: [Table; 6],
    /// Input row in the order of `NODE_INPUT_NAMES` (fF)
    pub input: [Table; 3],
}

impl NodeStageModel for NodeTables {
    fn currents(&self, volts: [f64; 3]) -> Result<[(f64, [f64; 3]); 2]> {
        Ok([self.node_current.at_with_gradient(&volts)?, self.output_current.at_with_gradient(&volts)?])
    }

    fn coupling(&self, volts: [f64; 3]) -> Result<[[f64; 3]; 2]> {
        let mut result = [[0.0; 3]; 2];
        for (index, table) in self.coupling.iter().enumerate() {
            result[index / 3][index % 3] = table.at(&volts)?;
        }
        Ok(result)
    }

    fn input_row(&self, volts: [f64; 3]) -> Result<Option<[f64; 3]>> {
        Ok(Some([self.input[0].at(&volts)?, self.input[1].at(&volts)?, self.input[2].at(&volts)?]))
    }

    fn node_range(&self) -> Option<(f64, f64)> {
        let axis = &self.node_current.axes[1];
        Some((axis[0], axis[axis.len() - 1]))
    }
}

/// Driver model of one arc
#[derive(Clone, Debug)]
#[allow(clippy::large_enum_variant)]
pub enum Stage {
    /// One channel-connected stage from the input to the output
    Single(StageTables),
    /// A stage with one internal node as a second port, shared because its tables are large
    Node(std::sync::Arc<NodeTables>),
}

/// One timing arc's stage model, in one side state
#[derive(Clone, Debug)]
pub struct ArcModel {
    pub pin: String,
    pub side: Vec<(String, bool)>,
    pub stage: Stage,
}

impl ArcModel {
    /// Side state as a Liberty `when` expression, empty for none
    pub fn when(&self) -> String {
        self.side
            .iter()
            .map(|(pin, level)| if *level { pin.clone() } else { format!("!{pin}") })
            .collect::<Vec<_>>()
            .join(" & ")
    }
}

/// Input pin of a cell as a receiver
#[derive(Clone, Debug)]
pub struct InputPin {
    pub name: String,
    /// Charge over swing (fF) on a rising and a falling input, for Liberty
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    /// Capacitance C(V) over the input voltage (fF) on a rising and a falling input, for the solver
    pub cv_rise: Table,
    pub cv_fall: Table,
}

impl InputPin {
    /// A pin whose C(V) is flat at its rise and fall capacitance from -VDD/2 to 1.5 VDD, for tests
    pub fn flat(name: &str, rise: f64, fall: f64, vdd: f64) -> InputPin {
        let axis = vec![-vdd / 2.0, 1.5 * vdd];
        InputPin {
            name: name.to_string(),
            rise_capacitance: rise,
            fall_capacitance: fall,
            cv_rise: Table::new(vec![axis.clone()], vec![rise, rise]).expect("flat table"),
            cv_fall: Table::new(vec![axis], vec![fall, fall]).expect("flat table"),
        }
    }

    /// C(V) of one input edge
    pub fn cv(&self, rising: bool) -> &Table {
        if rising { &self.cv_rise } else { &self.cv_fall }
    }
}

/// Everything zephrc knows of one cell at one corner
#[derive(Clone, Debug)]
pub struct CellModel {
    pub cell: String,
    pub corner: String,
    pub process: String,
    pub voltage: f64,
    pub temperature: f64,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub output: String,
    pub function: String,
    pub arcs: Vec<ArcModel>,
}

impl CellModel {
    pub fn to_group(&self) -> Group {
        let mut top = Group::new("zephrc_cell", vec![self.cell.clone()]);
        top.push_simple("comment", "written by zephrc characterise from its own ngspice runs");
        top.push_simple("corner", self.corner.clone());
        top.push_simple("process", self.process.clone());
        top.push_simple("voltage", syntax::format_number(self.voltage));
        top.push_simple("temperature", syntax::format_number(self.temperature));
        if self.temperature > 125.0 {
            top.push_simple("extrapolated", "true");
        }
        top.push_simple("area", syntax::format_number(self.area));
        for input in &self.inputs {
            let mut pin = Group::new("pin", vec![input.name.clone()]);
            pin.push_simple("direction", "input");
            pin.push_simple("rise_capacitance", syntax::format_number(input.rise_capacitance));
            pin.push_simple("fall_capacitance", syntax::format_number(input.fall_capacitance));
            pin.push_group(Group::from_table("receiver_cv_rise", vec![], &input.cv_rise));
            pin.push_group(Group::from_table("receiver_cv_fall", vec![], &input.cv_fall));
            top.push_group(pin);
        }
        let mut output = Group::new("pin", vec![self.output.clone()]);
        output.push_simple("direction", "output");
        output.push_simple("function", self.function.clone());
        for arc in &self.arcs {
            let mut stage = Group::new("stage", vec![arc.pin.clone()]);
            stage.push_simple("related_pin", arc.pin.clone());
            stage.push_simple("when", arc.when());
            match &arc.stage {
                Stage::Single(tables) => {
                    stage.push_group(Group::from_table("dc_current", vec![], &tables.current));
                    stage.push_group(Group::from_table("miller_capacitance", vec![], &tables.miller));
                    stage.push_group(Group::from_table("output_capacitance", vec![], &tables.output));
                    for (name, table) in INPUT_NAMES.iter().zip(&tables.input) {
                        stage.push_group(Group::from_table(*name, vec![], table));
                    }
                }
                Stage::Node(tables) => {
                    stage.push_simple("internal_node", tables.node.clone());
                    stage.push_group(Group::from_table("dc_current", vec![], &tables.output_current));
                    stage.push_group(Group::from_table("node_current", vec![], &tables.node_current));
                    for (name, table) in COUPLING_NAMES.iter().zip(&tables.coupling) {
                        stage.push_group(Group::from_table(*name, vec![], table));
                    }
                    for (name, table) in NODE_INPUT_NAMES.iter().zip(&tables.input) {
                        stage.push_group(Group::from_table(*name, vec![], table));
                    }
                }
            }
            output.push_group(stage);
        }
        top.push_group(output);
        top
    }

    pub fn from_group(top: &Group) -> Result<CellModel> {
        ensure!(top.kind == "zephrc_cell", "line {}: expected a zephrc_cell group, found {}", top.line, top.kind);
        ensure!(top.args.len() == 1, "line {}: zephrc_cell needs one cell name", top.line);
        let mut inputs = Vec::new();
        let mut output = None;
        for pin in top.groups("pin") {
            ensure!(pin.args.len() == 1, "line {}: pin needs one name", pin.line);
            match pin.require_simple("direction")? {
                "input" => {
                    let cv = |kind: &str| -> Result<Table> {
                        let group = pin
                            .groups(kind)
                            .next()
                            .with_context(|| format!("line {}: input pin {} has no {kind}", pin.line, pin.args[0]))?;
                        let table = group.table()?;
                        ensure!(table.axes.len() == 1, "line {}: {kind} of pin {} needs 1 axis", group.line, pin.args[0]);
                        if let Some(negative) = table.values.iter().find(|value| **value < 0.0) {
                            bail!("line {}: {kind} of pin {} holds {negative} fF, and a capacitance cannot be negative", group.line, pin.args[0]);
                        }
                        Ok(table)
                    };
                    inputs.push(InputPin {
                        name: pin.args[0].clone(),
                        rise_capacitance: pin.float_where("rise_capacitance", |value| value > 0.0, "and a pin capacitance must be positive")?,
                        fall_capacitance: pin.float_where("fall_capacitance", |value| value > 0.0, "and a pin capacitance must be positive")?,
                        cv_rise: cv("receiver_cv_rise")?,
                        cv_fall: cv("receiver_cv_fall")?,
                    })
                }
                "output" => {
                    ensure!(output.is_none(), "line {}: second output pin", pin.line);
                    output = Some(pin);
                }
                other => bail!("line {}: unknown direction '{other}'", pin.line),
            }
        }
        let output = output.with_context(|| format!("line {}: cell has no output pin", top.line))?;
        let mut arcs = Vec::new();
        for stage in output.groups("stage") {
            let pin = stage.require_simple("related_pin")?.to_string();
            let side = parse_when(stage.simple("when").unwrap_or(""), &pin)
                .with_context(|| format!("line {}", stage.line))?;
            let table = |kind: &str| -> Result<Table> {
                stage
                    .groups(kind)
                    .next()
                    .with_context(|| format!("line {}: stage {pin} has no {kind}", stage.line))?
                    .table()
            };
            let axes = |name: &str, table: &Table, count: usize| -> Result<()> {
                ensure!(table.axes.len() == count, "line {}: {name} of stage {pin} needs {count} axes", stage.line);
                Ok(())
            };
            let model = match stage.simple("internal_node") {
                None => {
                    let tables = StageTables {
                        current: table("dc_current")?,
                        miller: table("miller_capacitance")?,
                        output: table("output_capacitance")?,
                        input: [table(INPUT_NAMES[0])?, table(INPUT_NAMES[1])?],
                    };
                    for (name, table) in [
                        ("dc_current", &tables.current),
                        ("miller_capacitance", &tables.miller),
                        ("output_capacitance", &tables.output),
                        (INPUT_NAMES[0], &tables.input[0]),
                        (INPUT_NAMES[1], &tables.input[1]),
                    ] {
                        axes(name, table, 2)?;
                    }
                    Stage::Single(tables)
                }
                Some(node) => {
                    let mut coupling = Vec::new();
                    for name in COUPLING_NAMES {
                        let found = table(name)?;
                        axes(name, &found, 3)?;
                        coupling.push(found);
                    }
                    let tables = NodeTables {
                        node: node.to_string(),
                        node_current: table("node_current")?,
                        output_current: table("dc_current")?,
                        coupling: coupling.try_into().expect("six coupling tables"),
                        input: [table(NODE_INPUT_NAMES[0])?, table(NODE_INPUT_NAMES[1])?, table(NODE_INPUT_NAMES[2])?],
                    };
                    axes("dc_current", &tables.output_current, 3)?;
                    for (name, table) in NODE_INPUT_NAMES.iter().zip(&tables.input) {
                        axes(name, table, 3)?;
                    }
                    axes("node_current", &tables.node_current, 3)?;
                    Stage::Node(std::sync::Arc::new(tables))
                }
            };
            arcs.push(ArcModel { pin, side, stage: model });
        }
        ensure!(!arcs.is_empty(), "line {}: output pin has no stage", output.line);
        Ok(CellModel {
            cell: top.args[0].clone(),
            corner: top.require_simple("corner")?.to_string(),
            process: top.require_simple("process")?.to_string(),
            voltage: top.float_where("voltage", |value| value > 0.0, "and VDD must be positive")?,
            temperature: top.float_where(
                "temperature",
                |value| crate::catalogue::corner::TEMPERATURES.contains(&value),
                "outside the -40 to 150 C of the models",
            )?,
            area: top.float_where("area", |value| value > 0.0, "and a cell area must be positive")?,
            inputs,
            output: output.args[0].clone(),
            function: output.require_simple("function")?.to_string(),
            arcs,
        })
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder)?;
        }
        std::fs::write(path, self.to_group().write())
            .with_context(|| format!("cannot write {}", path.display()))
    }

    pub fn read(path: &Path) -> Result<CellModel> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cell model {} is missing", path.display()))?;
        let name = path.display().to_string();
        let group = syntax::parse(&text, &name)?;
        CellModel::from_group(&group).map_err(|error| syntax::located(&name, &error))
    }

    pub fn input(&self, pin: &str) -> Result<&InputPin> {
        self.inputs
            .iter()
            .find(|input| input.name == pin)
            .with_context(|| format!("{} has no input pin {pin}", self.cell))
    }
}

/// Models of one cell at several characterised temperatures of one process and supply,
/// queried at any temperature between them, linearly in temperature.
#[derive(Clone, Debug)]
pub struct TemperatureSet {
    models: Vec<CellModel>,
}

impl TemperatureSet {
    pub fn new(mut models: Vec<CellModel>) -> Result<TemperatureSet> {
        ensure!(!models.is_empty(), "a temperature set needs at least one model");
        models.sort_by(|left, right| left.temperature.total_cmp(&right.temperature));
        let first = &models[0];
        for model in &models[1..] {
            ensure!(
                model.cell == first.cell && model.process == first.process && model.voltage == first.voltage,
                "{} {} at {} V cannot join {} {} at {} V in one temperature set",
                model.cell,
                model.process,
                model.voltage,
                first.cell,
                first.process,
                first.voltage
            );
        }
        if let Some(pair) = models.windows(2).find(|pair| pair[0].temperature == pair[1].temperature) {
            bail!("{} is characterised twice at {} C ({} and {})", first.cell, pair[0].temperature, pair[0].corner, pair[1].corner);
        }
        Ok(TemperatureSet { models })
    }

    /// Lowest and highest characterised temperature (C)
    pub fn range(&self) -> (f64, f64) {
        (self.models[0].temperature, self.models[self.models.len() - 1].temperature)
    }

    pub fn temperatures(&self) -> Vec<f64> {
        self.models.iter().map(|model| model.temperature).collect()
    }

    /// The model at `temperature`: a characterised one, or a blend of the two around it.
    /// A temperature outside the characterised range is an error.
    pub fn at(&self, temperature: f64) -> Result<CellModel> {
        let (low, high) = self.range();
        ensure!(
            temperature.is_finite() && temperature >= low && temperature <= high,
            "{} is characterised from {low} to {high} C ({}), so {temperature} C is outside its range",
            self.models[0].cell,
            self.temperatures().iter().map(|value| format!("{value}")).collect::<Vec<_>>().join(", ")
        );
        if let Some(model) = self.models.iter().find(|model| model.temperature == temperature) {
            return Ok(model.clone());
        }
        let upper = self.models.partition_point(|model| model.temperature < temperature);
        CellModel::between(&self.models[upper - 1], &self.models[upper], temperature)
    }
}

impl CellModel {
    /// The model at `temperature` between two models of the same cell, process and supply,
    /// every table and capacitance interpolated linearly in temperature.
    pub fn between(lower: &CellModel, upper: &CellModel, temperature: f64) -> Result<CellModel> {
        ensure!(
            lower.cell == upper.cell && lower.process == upper.process && lower.voltage == upper.voltage,
            "cannot interpolate {} {} at {} V with {} {} at {} V",
            lower.cell,
            lower.process,
            lower.voltage,
            upper.cell,
            upper.process,
            upper.voltage
        );
        ensure!(
            lower.temperature < upper.temperature && temperature >= lower.temperature && temperature <= upper.temperature,
            "{temperature} C does not lie between {} C and {} C",
            lower.temperature,
            upper.temperature
        );
        let weight = (temperature - lower.temperature) / (upper.temperature - lower.temperature);
        let mix = |low: f64, high: f64| low + weight * (high - low);
        let table = |low: &Table, high: &Table, what: &str| {
            Table::between(low, high, weight).with_context(|| format!("{} {what}", lower.cell))
        };
        ensure!(
            lower.inputs.len() == upper.inputs.len() && lower.arcs.len() == upper.arcs.len() && lower.function == upper.function,
            "{} has other pins or arcs at {} C than at {} C",
            lower.cell,
            lower.temperature,
            upper.temperature
        );
        let mut inputs = Vec::new();
        for (low, high) in lower.inputs.iter().zip(&upper.inputs) {
            ensure!(low.name == high.name, "{}: pin {} faces pin {}", lower.cell, low.name, high.name);
            inputs.push(InputPin {
                name: low.name.clone(),
                rise_capacitance: mix(low.rise_capacitance, high.rise_capacitance),
                fall_capacitance: mix(low.fall_capacitance, high.fall_capacitance),
                cv_rise: table(&low.cv_rise, &high.cv_rise, "receiver_cv_rise")?,
                cv_fall: table(&low.cv_fall, &high.cv_fall, "receiver_cv_fall")?,
            });
        }
        let mut arcs = Vec::new();
        for (low, high) in lower.arcs.iter().zip(&upper.arcs) {
            ensure!(
                low.pin == high.pin && low.side == high.side,
                "{}: arc {} when '{}' faces arc {} when '{}'",
                lower.cell,
                low.pin,
                low.when(),
                high.pin,
                high.when()
            );
            let stage = match (&low.stage, &high.stage) {
                (Stage::Single(low), Stage::Single(high)) => Stage::Single(StageTables {
                    current: table(&low.current, &high.current, "dc_current")?,
                    miller: table(&low.miller, &high.miller, "miller_capacitance")?,
                    output: table(&low.output, &high.output, "output_capacitance")?,
                    input: [table(&low.input[0], &high.input[0], INPUT_NAMES[0])?, table(&low.input[1], &high.input[1], INPUT_NAMES[1])?],
                }),
                (Stage::Node(low), Stage::Node(high)) if low.node == high.node => {
                    let mut coupling = Vec::new();
                    for (index, name) in COUPLING_NAMES.iter().enumerate() {
                        coupling.push(table(&low.coupling[index], &high.coupling[index], name)?);
                    }
                    Stage::Node(std::sync::Arc::new(NodeTables {
                        node: low.node.clone(),
                        node_current: table(&low.node_current, &high.node_current, "node_current")?,
                        output_current: table(&low.output_current, &high.output_current, "dc_current")?,
                        coupling: coupling.try_into().expect("six coupling tables"),
                        input: [
                            table(&low.input[0], &high.input[0], NODE_INPUT_NAMES[0])?,
                            table(&low.input[1], &high.input[1], NODE_INPUT_NAMES[1])?,
                            table(&low.input[2], &high.input[2], NODE_INPUT_NAMES[2])?,
                        ],
                    }))
                }
                _ => bail!("{}: arc {} when '{}' has another stage kind or node at each temperature", lower.cell, low.pin, low.when()),
            };
            arcs.push(ArcModel { pin: low.pin.clone(), side: low.side.clone(), stage });
        }
        Ok(CellModel {
            cell: lower.cell.clone(),
            corner: format!("{}..{}", lower.corner, upper.corner),
            process: lower.process.clone(),
            voltage: lower.voltage,
            temperature,
            area: lower.area,
            inputs,
            output: lower.output.clone(),
            function: lower.function.clone(),
            arcs,
        })
    }
}

/// Side state of switching pin `pin` from a `when` such as "A1 & !B"
pub fn parse_when(text: &str, pin: &str) -> Result<Vec<(String, bool)>> {
    let mut side = Vec::new();
    if text.trim().is_empty() {
        return Ok(side);
    }
    for term in text.split('&') {
        let term = term.trim();
        let (name, level) = match term.strip_prefix('!') {
            Some(name) => (name.trim(), false),
            None => (term, true),
        };
        ensure!(
            !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
            "cannot read side state '{text}'"
        );
        ensure!(!side.iter().any(|(known, _)| known == name), "side state '{text}' names pin {name} twice");
        ensure!(name != pin, "side state '{text}' names pin {pin}, which is the switching pin of its arc");
        side.push((name.to_string(), level));
    }
    Ok(side)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> CellModel {
        let axes = vec![vec![0.0, 0.35, 0.7], vec![0.0, 0.7]];
        let table = |offset: f64| Table::new(axes.clone(), vec![1.0 + offset, -2.0, 3.5, 0.25, -1.5, 7.0]).unwrap();
        CellModel {
            cell: "INVx3_ASAP7_75t_R".into(),
            corner: "tt_25c".into(),
            process: "tt".into(),
            voltage: 0.7,
            temperature: 25.0,
            area: 0.0729,
            inputs: vec![InputPin::flat("A", 0.61, 0.58, 0.7)],
            output: "Y".into(),
            function: "!A".into(),
            arcs: vec![ArcModel {
                pin: "A".into(),
                side: vec![],
                stage: Stage::Single(StageTables { current: table(0.0), miller: table(0.5), output: table(1.0), input: [table(1.5), table(2.0)] }),
            }],
        }
    }

    #[test]
    fn round_trip() {
        let text = sample().to_group().write();
        println!("{text}");
        let back = CellModel::from_group(&syntax::parse(&text, "sample").unwrap()).unwrap();
        assert_eq!(back.cell, "INVx3_ASAP7_75t_R");
        assert_eq!(back.inputs[0].fall_capacitance, 0.58);
        let Stage::Single(tables) = &back.arcs[0].stage else { panic!("stage kind changed") };
        assert_eq!(tables.miller.values[0], 1.5);
        assert_eq!(back.function, "!A");
    }

    #[test]
    fn truncated_and_garbled_models_fail_with_line() {
        let text = sample().to_group().write();
        let cut = &text[..text.len() / 2];
        let error = format!("{:#}", syntax::parse(cut, "cut.csm").map(|_| ()).unwrap_err());
        println!("truncated: {error}");
        assert!(error.contains("cut.csm:"), "{error}");
        let garbled = text.replacen("0.61", "0.6x1", 1);
        let group = syntax::parse(&garbled, "garbled.csm").unwrap();
        let error = format!("{:#}", CellModel::from_group(&group).unwrap_err());
        println!("garbled: {error}");
        assert!(error.contains("line "), "{error}");
        let missing = text.replace("output_capacitance", "other_capacitance");
        let group = syntax::parse(&missing, "missing.csm").unwrap();
        assert!(CellModel::from_group(&group).is_err());
    }

    /// Write the sample with one line edited, read it back, and return the error and the edited line's number
    fn read_edited(folder: &Path, name: &str, find: &str, replace: &str) -> (String, usize) {
        let text = sample().to_group().write();
        let line = text.lines().position(|line| line.contains(find)).expect("the line to edit") + 1;
        let edited = text.replacen(find, replace, 1);
        assert_ne!(edited, text);
        let path = folder.join(format!("zephrc-edited-{name}.csm"));
        std::fs::write(&path, edited).unwrap();
        let error = format!("{:#}", CellModel::read(&path).unwrap_err());
        println!("{name}: {error}");
        (error, line)
    }

    #[test]
    fn impossible_values_fail_with_file_line_and_attribute() {
        let scratch = crate::scratch::Scratch::new("edited-models").unwrap();
        let folder = scratch.display().to_string();
        for (name, find, replace, attribute) in [
            ("negative_capacitance", "rise_capacitance : 0.61", "rise_capacitance : -0.61", "rise_capacitance"),
            ("zero_capacitance", "fall_capacitance : 0.58", "fall_capacitance : 0", "fall_capacitance"),
            ("hot", "temperature : 25", "temperature : 150.5", "temperature"),
            ("cold", "temperature : 25", "temperature : -41", "temperature"),
            ("no_supply", "voltage : 0.7", "voltage : 0", "voltage"),
            ("negative_supply", "voltage : 0.7", "voltage : -0.7", "voltage"),
            ("negative_area", "area : 0.0729", "area : -0.0729", "area"),
            ("garbled_number", "rise_capacitance : 0.61", "rise_capacitance : 0.6x1", "rise_capacitance"),
        ] {
            let (error, line) = read_edited(&scratch, name, find, replace);
            assert!(error.starts_with(&format!("{folder}/zephrc-edited-{name}.csm:{line}: attribute {attribute} ")), "{error}");
        }

        // a table's line for a negative C(V) value and for an index that steps back or stands still
        let (error, line) = read_edited(&scratch, "negative_cv", "values (\"0.61, 0.61\")", "values (\"0.61, -0.01\")");
        assert!(error.starts_with(&format!("{folder}/zephrc-edited-negative_cv.csm:{}: receiver_cv_rise of pin A holds -0.01 fF", line - 2)), "{error}");
        for (name, step) in [("step_back", "index_1 (\"-0.35, -0.4\")"), ("no_step", "index_1 (\"-0.35, -0.35\")")] {
            let (error, line) = read_edited(&scratch, name, "index_1 (\"-0.35, 1.05\")", step);
            assert!(error.starts_with(&format!("{folder}/zephrc-edited-{name}.csm:{}: table receiver_cv_rise", line - 1)), "{error}");
            assert!(error.contains("not strictly increasing"), "{error}");
        }

        // the sample reads, and so does it at either end of the temperature range
        for temperature in ["25", "150", "-40"] {
            let path = scratch.join("zephrc-edited-none.csm");
            std::fs::write(&path, sample().to_group().write().replacen("temperature : 25", &format!("temperature : {temperature}"), 1)).unwrap();
            assert_eq!(CellModel::read(&path).unwrap().temperature, temperature.parse::<f64>().unwrap());
        }
    }

    fn node_sample() -> CellModel {
        let axes = vec![vec![0.0, 0.7], vec![-0.1, 0.3, 0.8], vec![0.0, 0.7]];
        let table = |offset: f64| {
            let values = (0..12).map(|index| offset + index as f64 * 0.25 - 1.0).collect();
            Table::new(axes.clone(), values).unwrap()
        };
        let coupling = [table(1.0), table(2.0), table(3.0), table(4.0), table(5.0), table(6.0)];
        let mut model = sample();
        model.arcs[0].stage = Stage::Node(std::sync::Arc::new(NodeTables {
            node: "N_M0_d".into(),
            node_current: table(0.5),
            output_current: table(-0.5),
            coupling,
            input: [table(7.0), table(8.0), table(9.0)],
        }));
        model
    }

    #[test]
    fn node_stage_round_trip() {
        let text = node_sample().to_group().write();
        let back = CellModel::from_group(&syntax::parse(&text, "node").unwrap()).unwrap();
        let Stage::Node(tables) = &back.arcs[0].stage else { panic!("node stage read back as single") };
        assert_eq!(tables.node, "N_M0_d");
        assert_eq!(tables.output_current.values[0], -1.5);
        assert_eq!(tables.node_current.values[1], -0.25);
        for (index, table) in tables.coupling.iter().enumerate() {
            assert_eq!(table.values[0], index as f64, "{}", COUPLING_NAMES[index]);
        }
        assert_eq!(tables.input.each_ref().map(|table| table.values[0]), [6.0, 7.0, 8.0]);
        let row = tables.input_row([0.35, 0.55, 0.2]).unwrap().unwrap();
        assert_eq!(row[2], tables.input[2].at(&[0.35, 0.55, 0.2]).unwrap());
        assert_ne!(row[1], row[2]);

        // each row of the coupling comes from its own table, off the grid in all three axes
        let point = [0.35, 0.55, 0.2];
        let coupling = tables.coupling(point).unwrap();
        assert_eq!(coupling[1][2], tables.coupling[5].at(&point).unwrap());
        assert_ne!(coupling[0][2], coupling[1][2]);
        let [(node, _), (output, _)] = tables.currents(point).unwrap();
        assert_eq!(node, tables.node_current.at(&point).unwrap());
        assert_eq!(output, tables.output_current.at(&point).unwrap());

        // a missing coupling table or a two-axis current fails
        let missing = text.replace("output_node_capacitance", "other_capacitance");
        assert!(CellModel::from_group(&syntax::parse(&missing, "missing").unwrap()).is_err());
        let mut flat = sample();
        let Stage::Single(single) = &flat.arcs[0].stage else { unreachable!() };
        let single = single.clone();
        flat.arcs[0].stage = Stage::Node(std::sync::Arc::new(NodeTables {
            node: "N_M0_d".into(),
            node_current: single.current.clone(),
            output_current: single.current.clone(),
            coupling: std::array::from_fn(|_| single.current.clone()),
            input: std::array::from_fn(|_| single.current.clone()),
        }));
        let text = flat.to_group().write();
        let error = format!("{:#}", CellModel::from_group(&syntax::parse(&text, "flat").unwrap()).unwrap_err());
        println!("two-axis node stage: {error}");
        assert!(error.contains("needs 3 axes"), "{error}");
    }

    #[test]
    fn when_parses() {
        assert_eq!(parse_when("A1 & !B", "A2").unwrap(), vec![("A1".to_string(), true), ("B".to_string(), false)]);
        assert!(parse_when("", "A").unwrap().is_empty());
        assert!(parse_when("A1 | B", "A2").is_err());
    }

    #[test]
    fn when_refuses_the_switching_pin() {
        assert_eq!(parse_when("A2 & !B", "A1").unwrap(), vec![("A2".to_string(), true), ("B".to_string(), false)]);
        for (text, pin) in [("A1 & !B", "A1"), ("!A1 & B", "A1"), ("A2 & !B", "B")] {
            let error = parse_when(text, pin).unwrap_err().to_string();
            println!("{text} on pin {pin}: {error}");
            assert!(error.contains(&format!("names pin {pin}, which is the switching pin")), "{error}");
        }
    }

    #[test]
    fn when_refuses_a_repeated_pin() {
        assert_eq!(parse_when("A2 & !B", "A1").unwrap(), vec![("A2".to_string(), true), ("B".to_string(), false)]);
        for text in ["A2 & !B & A2", "A2 & !A2", "!B & A2 & !B"] {
            let error = parse_when(text, "A1").unwrap_err().to_string();
            println!("{text}: {error}");
            let pin = if text.starts_with("!B") { "B" } else { "A2" };
            assert!(error.contains(&format!("pin {pin} twice")), "{error}");
        }
    }

    /// A model whose every value follows f(vin, vout, T) with a cross term, so that no two
    /// corners of any cell of the table, in voltage or temperature, are equal
    fn at_temperature(temperature: f64, name: &str) -> CellModel {
        let vin = vec![-0.35, 0.0, 0.35, 0.7, 1.05];
        let vout = vec![-0.35, 0.1, 0.7, 1.05];
        let surface = |offset: f64| {
            let values = vin
                .iter()
                .flat_map(|&x| vout.iter().map(move |&y| offset + x * x + 3.0 * y + x * y * (1.0 + 0.01 * temperature) + 0.002 * temperature * temperature))
                .collect();
            Table::new(vec![vin.clone(), vout.clone()], values).unwrap()
        };
        let mut model = sample();
        model.corner = name.into();
        model.temperature = temperature;
        model.arcs[0].stage = Stage::Single(StageTables { current: surface(0.0), miller: surface(0.5), output: surface(1.0), input: [surface(1.5), surface(2.0)] });
        let cv = |offset: f64| {
            let values = vin.iter().map(|&x| offset + x * x + 0.003 * temperature * (1.0 + x)).collect();
            Table::new(vec![vin.clone()], values).unwrap()
        };
        model.inputs = vec![InputPin {
            name: "A".into(),
            rise_capacitance: 0.6 + 0.001 * temperature,
            fall_capacitance: 0.58 + 0.0012 * temperature,
            cv_rise: cv(1.0),
            cv_fall: cv(1.2),
        }];
        model
    }

    fn set() -> TemperatureSet {
        TemperatureSet::new(vec![at_temperature(75.0, "tt_75c"), at_temperature(25.0, "tt_25c"), at_temperature(50.0, "tt_50c")]).unwrap()
    }

    /// Linear in T between two characterised temperatures, written out from the two models' own look-ups
    fn by_hand(low: f64, high: f64, temperature: f64, point: [f64; 2]) -> (f64, f64, f64) {
        let weight = (temperature - low) / (high - low);
        let (lower, upper) = (at_temperature(low, "low"), at_temperature(high, "high"));
        let current = |model: &CellModel| match &model.arcs[0].stage {
            Stage::Single(tables) => tables.current.at(&point).unwrap(),
            Stage::Node(_) => unreachable!(),
        };
        let cv = |model: &CellModel| model.inputs[0].cv_fall.at(&[point[0]]).unwrap();
        let rise = |model: &CellModel| model.inputs[0].rise_capacitance;
        let mix = |a: f64, b: f64| a + weight * (b - a);
        (mix(current(&lower), current(&upper)), mix(cv(&lower), cv(&upper)), mix(rise(&lower), rise(&upper)))
    }

    fn read(model: &CellModel, point: [f64; 2]) -> (f64, f64, f64) {
        let Stage::Single(tables) = &model.arcs[0].stage else { unreachable!() };
        (tables.current.at(&point).unwrap(), model.inputs[0].cv_fall.at(&[point[0]]).unwrap(), model.inputs[0].rise_capacitance)
    }

    fn close(got: (f64, f64, f64), expected: (f64, f64, f64), label: &str) {
        println!("{label}: got {got:?}, by hand {expected:?}");
        for (a, b) in [(got.0, expected.0), (got.1, expected.1), (got.2, expected.2)] {
            assert!((a - b).abs() <= 1e-12 * b.abs().max(1.0), "{label}");
        }
    }

    #[test]
    fn temperature_interpolation_off_the_grid() {
        let set = set();
        assert_eq!(set.range(), (25.0, 75.0));

        // off the grid in temperature and in both voltage axes, first interval
        let point = [0.2, 0.5];
        let model = set.at(31.0).unwrap();
        assert_eq!(model.temperature, 31.0);
        close(read(&model, point), by_hand(25.0, 50.0, 31.0, point), "31 C");

        // the last interval in temperature and in both voltage axes
        let point = [0.9, 0.8];
        close(read(&set.at(68.75).unwrap(), point), by_hand(50.0, 75.0, 68.75, point), "68.75 C");

        // the blend is not the neighbour: the tables differ at every temperature
        assert_ne!(read(&set.at(68.75).unwrap(), point).0, read(&set.at(75.0).unwrap(), point).0);

        // a characterised temperature returns its own model, ends included
        assert_eq!(set.at(50.0).unwrap().corner, "tt_50c");
        assert_eq!(set.at(75.0).unwrap().corner, "tt_75c");
        assert_eq!(set.at(25.0).unwrap().corner, "tt_25c");
    }

    #[test]
    fn temperature_outside_the_range_is_an_error() {
        let set = set();
        for temperature in [24.999, 75.001, 150.0, -40.0, f64::NAN] {
            let error = format!("{:#}", set.at(temperature).unwrap_err());
            println!("{temperature} C: {error}");
            assert!(error.contains("outside its range"), "{error}");
        }
    }

    #[test]
    fn temperature_set_refuses_mixed_models() {
        let mut other = at_temperature(50.0, "ss_50c");
        other.voltage = 0.63;
        assert!(TemperatureSet::new(vec![at_temperature(25.0, "tt_25c"), other]).is_err());
        assert!(TemperatureSet::new(vec![at_temperature(25.0, "a"), at_temperature(25.0, "b")]).is_err());
        assert!(TemperatureSet::new(vec![]).is_err());

        // tables on other grids, or another stage kind, cannot be blended
        let mut coarse = at_temperature(50.0, "tt_50c");
        coarse.inputs[0].cv_rise = Table::new(vec![vec![-0.35, 1.05]], vec![1.0, 2.0]).unwrap();
        assert!(CellModel::between(&at_temperature(25.0, "tt_25c"), &coarse, 30.0).is_err());
        assert!(CellModel::between(&at_temperature(25.0, "tt_25c"), &node_sample(), 30.0).is_err());
        assert!(CellModel::between(&at_temperature(50.0, "tt_50c"), &at_temperature(25.0, "tt_25c"), 30.0).is_err());
    }
}
