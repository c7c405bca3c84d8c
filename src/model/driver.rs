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
}

impl StageModel for StageTables {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        let value = self.current.at(&[vin, vout])?;
        let gradient = self.current.gradient(&[vin, vout])?;
        Ok((value, gradient[0], gradient[1]))
    }

    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)> {
        Ok((self.miller.at(&[vin, vout])?, self.output.at(&[vin, vout])?))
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

/// Tables of a stage with one internal node as a second port, over (Vin, Vnode, Vout)
#[derive(Clone, Debug)]
pub struct NodeTables {
    /// Kit net that was forced as the node
    pub node: String,
    pub node_current: Table,
    pub output_current: Table,
    /// Coupling in the order of `COUPLING_NAMES` (fF)
    pub coupling: [Table; 6],
}

impl NodeStageModel for NodeTables {
    fn currents(&self, volts: [f64; 3]) -> Result<[(f64, [f64; 3]); 2]> {
        let read = |table: &Table| -> Result<(f64, [f64; 3])> {
            let gradient = table.gradient(&volts)?;
            Ok((table.at(&volts)?, [gradient[0], gradient[1], gradient[2]]))
        };
        Ok([read(&self.node_current)?, read(&self.output_current)?])
    }

    fn coupling(&self, volts: [f64; 3]) -> Result<[[f64; 3]; 2]> {
        let mut result = [[0.0; 3]; 2];
        for (index, table) in self.coupling.iter().enumerate() {
            result[index / 3][index % 3] = table.at(&volts)?;
        }
        Ok(result)
    }
}

/// Driver model of one arc
#[derive(Clone, Debug)]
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
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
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
                }
                Stage::Node(tables) => {
                    stage.push_simple("internal_node", tables.node.clone());
                    stage.push_group(Group::from_table("dc_current", vec![], &tables.output_current));
                    stage.push_group(Group::from_table("node_current", vec![], &tables.node_current));
                    for (name, table) in COUPLING_NAMES.iter().zip(&tables.coupling) {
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
                "input" => inputs.push(InputPin {
                    name: pin.args[0].clone(),
                    rise_capacitance: pin.float("rise_capacitance")?,
                    fall_capacitance: pin.float("fall_capacitance")?,
                }),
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
            let side = parse_when(stage.simple("when").unwrap_or(""))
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
                    };
                    for (name, table) in [("dc_current", &tables.current), ("miller_capacitance", &tables.miller), ("output_capacitance", &tables.output)] {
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
                    };
                    axes("dc_current", &tables.output_current, 3)?;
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
            voltage: top.float("voltage")?,
            temperature: top.float("temperature")?,
            area: top.float("area")?,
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
        CellModel::from_group(&group).with_context(|| format!("in {name}"))
    }

    pub fn input(&self, pin: &str) -> Result<&InputPin> {
        self.inputs
            .iter()
            .find(|input| input.name == pin)
            .with_context(|| format!("{} has no input pin {pin}", self.cell))
    }
}

/// Side state from a `when` such as "A1 & !B"
pub fn parse_when(text: &str) -> Result<Vec<(String, bool)>> {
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
            inputs: vec![InputPin { name: "A".into(), rise_capacitance: 0.61, fall_capacitance: 0.58 }],
            output: "Y".into(),
            function: "!A".into(),
            arcs: vec![ArcModel {
                pin: "A".into(),
                side: vec![],
                stage: Stage::Single(StageTables { current: table(0.0), miller: table(0.5), output: table(1.0) }),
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
        }));
        let text = flat.to_group().write();
        let error = format!("{:#}", CellModel::from_group(&syntax::parse(&text, "flat").unwrap()).unwrap_err());
        println!("two-axis node stage: {error}");
        assert!(error.contains("needs 3 axes"), "{error}");
    }

    #[test]
    fn when_parses() {
        assert_eq!(parse_when("A1 & !B").unwrap(), vec![("A1".to_string(), true), ("B".to_string(), false)]);
        assert!(parse_when("").unwrap().is_empty());
        assert!(parse_when("A1 | B").is_err());
    }
}
