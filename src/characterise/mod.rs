//! Characterisation from ngspice runs

pub mod cells;
pub mod corner;
pub mod logic;
pub mod measure;

use crate::kit::{Flavour, Kit, netlist::CellNetlist};
use crate::model::driver::{ArcModel, CellModel, InputPin, NodeTables, Stage, StageTables, parse_when};
use crate::model::table::Table;
use crate::spice::{self, Job, Pool};
use anyhow::{Context, Result, bail, ensure};
use cells::CellKind;
use corner::Corner;
use logic::Expr;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Grids and run settings of a characterisation
#[derive(Clone, Debug)]
pub struct Options {
    pub build: PathBuf,
    pub workers: usize,
    /// Grid step of the current table (V)
    pub current_step: f64,
    /// Grid step of the capacitance tables (V)
    pub capacitance_step: f64,
    /// Grid step of the current tables of stages with an internal node (V)
    pub node_current_step: f64,
    /// Grid step of the coupling tables of stages with an internal node (V)
    pub node_capacitance_step: f64,
    /// Model every arc with one node, ignoring the cell table's internal nodes, for comparison
    pub single_node: bool,
    /// Frequency of the small-signal capacitance runs (Hz)
    pub frequency: f64,
    /// Input slew (ps, 10 to 90 %) and load (fF) of the input capacitance run
    pub input_slew: f64,
    pub input_load: f64,
}

impl Options {
    pub fn new(build: &Path, workers: usize) -> Options {
        Options {
            build: build.to_path_buf(),
            workers,
            current_step: 0.01,
            capacitance_step: 0.1,
            node_current_step: 0.035,
            node_capacitance_step: 0.175,
            single_node: false,
            frequency: 1e9,
            input_slew: 20.0,
            input_load: 5.76,
        }
    }
}

/// Voltage grid reaching VDD/2 beyond each rail
pub fn voltage_grid(vdd: f64, step: f64) -> Result<Vec<f64>> {
    ensure!(step > 0.0 && step < vdd, "grid step {step} V does not fit VDD {vdd} V");
    let start = -vdd / 2.0;
    let intervals = (2.0 * vdd / step - 1e-9).ceil() as usize;
    Ok((0..=intervals).map(|index| round_mv(start + index as f64 * step)).collect())
}

fn round_mv(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// One cell of one flavour to characterise
pub struct Request<'a> {
    pub flavour: Flavour,
    pub kind: &'a CellKind,
}

impl Request<'_> {
    pub fn cell(&self) -> String {
        self.flavour.cell_name(self.kind.base)
    }
}

struct Plan {
    cell: String,
    netlist: CellNetlist,
    netlist_path: PathBuf,
    arcs: Vec<(String, Vec<(String, bool)>, String)>,
    /// Runtime netlist with the internal node as a port, and that node, by arc tag
    nodes: BTreeMap<String, (CellNetlist, PathBuf, String)>,
}

/// Characterise cells at one corner and write their model files.
pub fn characterise(kit: &Kit, corner: &Corner, requests: &[Request], options: &Options) -> Result<Vec<PathBuf>> {
    let process = corner.process()?;
    let models = kit.models(process)?;
    std::fs::create_dir_all(&options.build)?;
    let build = options
        .build
        .canonicalize()
        .with_context(|| format!("cannot resolve build folder {}", options.build.display()))?;
    let kit_folder = build.join("kit");
    let current_grid = voltage_grid(corner.vdd, options.current_step)?;
    let capacitance_grid = voltage_grid(corner.vdd, options.capacitance_step)?;
    let node_current_grid = voltage_grid(corner.vdd, options.node_current_step)?;
    let node_capacitance_grid = voltage_grid(corner.vdd, options.node_capacitance_step)?;

    // plan jobs
    let mut plans = Vec::new();
    let mut jobs = Vec::new();
    for request in requests {
        let cell = request.cell();
        let (netlist, netlist_path) = crate::kit::runtime_netlist(kit, request.flavour, &cell, &kit_folder)?;
        let expr = Expr::parse(request.kind.function)?;
        let mut arcs = Vec::new();
        let mut nodes = BTreeMap::new();
        for (pin, states) in request.kind.arcs {
            for (index, state) in states.iter().enumerate() {
                let side = parse_when(state)?;
                expr.output_rises(pin, &side)
                    .with_context(|| format!("{cell} arc {pin} when '{state}'"))?;
                let tag = format!("{pin}{index}");
                if let Some(node) = request.kind.node(pin, state).filter(|_| !options.single_node) {
                    let exposed = crate::kit::netlist::expose_node(&netlist, node)?;
                    let path = kit_folder.join(format!("{cell}.{node}.sp"));
                    std::fs::write(&path, &exposed.text)?;
                    nodes.insert(tag.clone(), (exposed, path, node.to_string()));
                }
                arcs.push((pin.to_string(), side, tag));
            }
        }
        let base = DeckBase {
            cell: &cell,
            netlist: &netlist,
            netlist_path: &netlist_path,
            models: &models,
            corner,
            output: request.kind.output,
            node: None,
        };
        for (pin, side, tag) in &arcs {
            if let Some((exposed, path, node)) = nodes.get(tag) {
                let with_node = DeckBase { netlist: exposed, netlist_path: path, node: Some(node), ..base };
                for (chunk, inputs) in split_even(&node_current_grid, options.workers).iter().enumerate() {
                    jobs.push(Job {
                        name: format!("{cell}_{tag}_dcnode{chunk}"),
                        deck: with_node.dc_node_deck(pin, side, inputs, &node_current_grid, options)?,
                    });
                }
                for (chunk, inputs) in split_even(&node_capacitance_grid, options.workers).iter().enumerate() {
                    jobs.push(Job {
                        name: format!("{cell}_{tag}_acnode{chunk}"),
                        deck: with_node.ac_node_deck(pin, side, inputs, &node_capacitance_grid, options)?,
                    });
                }
                continue;
            }
            jobs.push(Job { name: format!("{cell}_{tag}_dc"), deck: base.dc_deck(pin, side, &current_grid, options)? });
            for (chunk, inputs) in split_even(&capacitance_grid, options.workers).iter().enumerate() {
                jobs.push(Job {
                    name: format!("{cell}_{tag}_ac{chunk}"),
                    deck: base.ac_deck(pin, side, inputs, &capacitance_grid, options)?,
                });
            }
        }
        for pin in input_pins(request.kind) {
            let side = arcs
                .iter()
                .find(|(arc_pin, _, _)| *arc_pin == pin)
                .map(|(_, side, _)| side.clone())
                .with_context(|| format!("{cell} pin {pin} has no arc"))?;
            jobs.push(Job { name: format!("{cell}_{pin}_cin"), deck: base.input_deck(&pin, &side, options)? });
        }
        plans.push(Plan { cell, netlist, netlist_path, arcs, nodes });
    }

    // run
    eprintln!("characterise {}: {} ngspice runs on {} workers", corner.name, jobs.len(), options.workers);
    let pool = Pool::new(&options.build.join("runs"), &kit.osdi(), options.workers);
    let finished = pool.run(&format!("characterise_{}", corner.name), jobs)?;
    let busy: f64 = finished.iter().map(|run| run.elapsed.as_secs_f64()).sum();
    eprintln!("characterise {}: {} runs took {busy:.0} s of ngspice time in all", corner.name, finished.len());
    let by_name: BTreeMap<&str, &spice::Finished> = finished.iter().map(|run| (run.name.as_str(), run)).collect();
    let get = |name: &str| -> Result<&spice::Finished> {
        by_name.get(name).copied().with_context(|| format!("run {name} is missing"))
    };

    // assemble models
    let mut written = Vec::new();
    for (plan, request) in plans.iter().zip(requests) {
        let mut arcs = Vec::new();
        let chunks = |prefix: &str| -> Vec<&spice::Finished> {
            (0..).map_while(|chunk| by_name.get(format!("{prefix}{chunk}").as_str()).copied()).collect()
        };
        for (pin, side, tag) in &plan.arcs {
            let stage = match plan.nodes.get(tag) {
                Some((_, _, node)) => {
                    let (node_current, output_current) =
                        read_node_currents(&chunks(&format!("{}_{tag}_dcnode", plan.cell)), &node_current_grid)?;
                    let coupling = read_node_coupling(&chunks(&format!("{}_{tag}_acnode", plan.cell)), &node_capacitance_grid)?;
                    Stage::Node(std::sync::Arc::new(NodeTables { node: node.clone(), node_current, output_current, coupling }))
                }
                None => {
                    let current = read_current(get(&format!("{}_{tag}_dc", plan.cell))?, &current_grid)?;
                    let (miller, output) = read_capacitances(&chunks(&format!("{}_{tag}_ac", plan.cell)), &capacitance_grid)?;
                    Stage::Single(StageTables { current, miller, output })
                }
            };
            arcs.push(ArcModel { pin: pin.clone(), side: side.clone(), stage });
        }
        let mut inputs = Vec::new();
        for pin in input_pins(request.kind) {
            let run = get(&format!("{}_{pin}_cin", plan.cell))?;
            let (rise, fall) = read_input_capacitance(run, corner.vdd)?;
            inputs.push(InputPin { name: pin, rise_capacitance: rise, fall_capacitance: fall });
        }
        let model = CellModel {
            cell: plan.cell.clone(),
            corner: corner.name.clone(),
            process: corner.process.clone(),
            voltage: corner.vdd,
            temperature: corner.temp,
            area: kit.area(request.flavour, &plan.cell)?,
            inputs,
            output: request.kind.output.to_string(),
            function: request.kind.function.to_string(),
            arcs,
        };
        let path = model_path(&options.build, &corner.name, &plan.cell);
        model.write(&path)?;
        eprintln!("  wrote {} ({} ports from {})", path.display(), plan.netlist.ports.len(), plan.netlist_path.display());
        written.push(path);
    }
    Ok(written)
}

/// Split a grid into at most `parts` runs of nearly equal length, none of a single point,
/// because ngspice's compose makes a scalar of one value and cannot index it.
pub fn split_even(values: &[f64], parts: usize) -> Vec<Vec<f64>> {
    let parts = parts.min(values.len() / 2).max(1);
    let (size, extra) = (values.len() / parts, values.len() % parts);
    let mut result = Vec::new();
    let mut start = 0;
    for part in 0..parts {
        let length = size + usize::from(part < extra);
        result.push(values[start..start + length].to_vec());
        start += length;
    }
    result
}

pub fn model_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("models").join(corner).join(format!("{cell}.csm"))
}

fn input_pins(kind: &CellKind) -> Vec<String> {
    let mut pins: Vec<String> = Vec::new();
    for (pin, _) in kind.arcs {
        if !pins.iter().any(|known| known == pin) {
            pins.push(pin.to_string());
        }
    }
    pins
}

#[derive(Clone, Copy)]
struct DeckBase<'a> {
    cell: &'a str,
    netlist: &'a CellNetlist,
    netlist_path: &'a Path,
    models: &'a Path,
    corner: &'a Corner,
    output: &'a str,
    /// Internal net forced by its own source, if any
    node: Option<&'a str>,
}

impl DeckBase<'_> {
    fn fields(&self, pin: &str, side: &[(String, bool)]) -> Result<BTreeMap<&'static str, String>> {
        let mut ports = Vec::new();
        let mut side_sources = String::new();
        for port in &self.netlist.ports {
            let node = match port.as_str() {
                "VSS" => "vss".to_string(),
                "VDD" => "vdd".to_string(),
                name if name == pin => "in".to_string(),
                name if name == self.output => "out".to_string(),
                name if self.node.is_some_and(|node| node.eq_ignore_ascii_case(name)) => "node".to_string(),
                name => {
                    let level = side
                        .iter()
                        .find(|(side_pin, _)| side_pin == name)
                        .map(|(_, level)| *level)
                        .with_context(|| format!("{} port {name} has no side value", self.cell))?;
                    side_sources.push_str(&format!(
                        "vside_{name} side_{name} 0 {}\n",
                        if level { self.corner.vdd } else { 0.0 }
                    ));
                    format!("side_{name}")
                }
            };
            ports.push(node);
        }
        if !ports.iter().any(|node| node == "in") || !ports.iter().any(|node| node == "out") {
            bail!("{} has no port {pin} or {}", self.cell, self.output);
        }
        let mut fields = BTreeMap::new();
        fields.insert("cell", self.cell.to_string());
        fields.insert("models", self.models.display().to_string());
        fields.insert("netlist", self.netlist_path.display().to_string());
        fields.insert("temperature", format!("{}", self.corner.temp));
        fields.insert("vdd", format!("{}", self.corner.vdd));
        fields.insert("side_sources", side_sources);
        fields.insert("ports", ports.join(" "));
        Ok(fields)
    }

    fn dc_deck(&self, pin: &str, side: &[(String, bool)], grid: &[f64], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        fields.insert("arc", arc_label(pin, side));
        fields.insert("start", format!("{}", grid[0]));
        fields.insert("stop", format!("{}", grid[grid.len() - 1]));
        fields.insert("step", format!("{}", options.current_step));
        spice::fill(spice::template("dc_current")?, &fields)
    }

    fn ac_deck(&self, pin: &str, side: &[(String, bool)], inputs: &[f64], outputs: &[f64], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        fields.insert("arc", arc_label(pin, side));
        fields.insert("inputs", bracketed(inputs));
        fields.insert("outputs", bracketed(outputs));
        fields.insert("frequency", format!("{:e}", options.frequency));
        spice::fill(spice::template("ac_capacitance")?, &fields)
    }

    fn dc_node_deck(&self, pin: &str, side: &[(String, bool)], inputs: &[f64], grid: &[f64], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        fields.insert("arc", arc_label(pin, side));
        fields.insert("node", self.node.context("a node deck needs a node")?.to_string());
        fields.insert("inputs", bracketed(inputs));
        fields.insert("start", format!("{}", grid[0]));
        fields.insert("stop", format!("{}", grid[grid.len() - 1]));
        fields.insert("step", format!("{}", options.node_current_step));
        spice::fill(spice::template("dc_node_current")?, &fields)
    }

    fn ac_node_deck(&self, pin: &str, side: &[(String, bool)], inputs: &[f64], levels: &[f64], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        fields.insert("arc", arc_label(pin, side));
        fields.insert("node", self.node.context("a node deck needs a node")?.to_string());
        fields.insert("inputs", bracketed(inputs));
        fields.insert("levels", bracketed(levels));
        fields.insert("frequency", format!("{:e}", options.frequency));
        spice::fill(spice::template("ac_node_capacitance")?, &fields)
    }

    fn input_deck(&self, pin: &str, side: &[(String, bool)], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        let ramp = options.input_slew / 0.8;
        let rise_start = 20.0;
        let fall_start = 400.0;
        fields.insert("pin", pin.to_string());
        fields.insert("rise_start", format!("{rise_start}"));
        fields.insert("rise_end", format!("{}", rise_start + ramp));
        fields.insert("fall_start", format!("{fall_start}"));
        fields.insert("fall_end", format!("{}", fall_start + ramp));
        fields.insert("load", format!("{}", options.input_load));
        fields.insert("step", "0.1".to_string());
        fields.insert("stop", "800".to_string());
        spice::fill(spice::template("input_capacitance")?, &fields)
    }
}

/// Values for ngspice's compose, each bracketed, because ngspice reads "-0.35 -0.3" as one subtraction.
fn bracketed(values: &[f64]) -> String {
    values.iter().map(|value| format!("({value})")).collect::<Vec<_>>().join(" ")
}

fn arc_label(pin: &str, side: &[(String, bool)]) -> String {
    let when: Vec<String> = side.iter().map(|(name, level)| format!("{name}={}", u8::from(*level))).collect();
    if when.is_empty() { format!("pin {pin}") } else { format!("pin {pin} with {}", when.join(" ")) }
}

/// Current table (mA) from the nested DC sweep, output source inner
pub fn read_current(run: &spice::Finished, grid: &[f64]) -> Result<Table> {
    let path = run.folder.join("dc_current.txt");
    let rows = spice::read_wrdata(&path, 2)?;
    let count = grid.len();
    ensure!(
        rows.len() == count * count,
        "{}: {} rows where the sweep needs {}",
        path.display(),
        rows.len(),
        count * count
    );
    let mut values = Vec::with_capacity(rows.len());
    for (index, row) in rows.iter().enumerate() {
        let expected = grid[index % count];
        ensure!(
            (row[0] - expected).abs() < 1e-6,
            "{}: row {} is at Vout {} where {} was expected",
            path.display(),
            index + 1,
            row[0],
            expected
        );
        values.push(row[1] * 1e3);
    }
    Table::new(vec![grid.to_vec(), grid.to_vec()], values)
}

/// Miller and output capacitance tables (fF) from the echoed AC results
pub fn read_capacitances(runs: &[&spice::Finished], grid: &[f64]) -> Result<(Table, Table)> {
    ensure!(!runs.is_empty(), "no AC runs");
    let count = grid.len();
    let mut miller = vec![f64::NAN; count * count];
    let mut total = vec![f64::NAN; count * count];
    let locate = |value: f64| -> Result<usize> {
        grid.iter()
            .position(|point| (point - value).abs() < 1e-6)
            .with_context(|| format!("AC point at {value} V is off the grid"))
    };
    for run in runs {
        for (tag, target) in [("zcm", &mut miller), ("zct", &mut total)] {
            for row in spice::echo_values(&run.log, tag, 3).with_context(|| format!("in {}", run.folder.display()))? {
                let index = locate(row[0])? * count + locate(row[1])?;
                ensure!(target[index].is_nan(), "{}: AC point {} {} appears twice", run.folder.display(), row[0], row[1]);
                target[index] = row[2] * 1e15;
            }
        }
    }
    if let Some(index) = miller.iter().chain(total.iter()).position(|value| value.is_nan()) {
        let index = index % (count * count);
        bail!("AC runs left the point {} {} without a value", grid[index / count], grid[index % count]);
    }
    let output: Vec<f64> = total.iter().zip(&miller).map(|(total, miller)| total - miller).collect();
    Ok((
        Table::new(vec![grid.to_vec(), grid.to_vec()], miller)?,
        Table::new(vec![grid.to_vec(), grid.to_vec()], output)?,
    ))
}

/// Position of a value on a grid
fn locate(grid: &[f64], value: f64) -> Result<usize> {
    grid.iter()
        .position(|point| (point - value).abs() < 1e-6)
        .with_context(|| format!("point at {value} V is off the grid"))
}

/// Node and output current tables (mA) over (Vin, Vnode, Vout) from the DC runs of one arc
pub fn read_node_currents(runs: &[&spice::Finished], grid: &[f64]) -> Result<(Table, Table)> {
    ensure!(!runs.is_empty(), "no DC node runs");
    let count = grid.len();
    let mut node = vec![f64::NAN; count * count * count];
    let mut output = node.clone();
    for run in runs {
        let path = run.folder.join("dc_node_current.txt");
        for row in spice::read_wrdata(&path, 5)? {
            let index = (locate(grid, row[1])? * count + locate(grid, row[2])?) * count + locate(grid, row[0])?;
            ensure!(node[index].is_nan(), "{}: point {} {} {} appears twice", path.display(), row[1], row[2], row[0]);
            output[index] = row[3] * 1e3;
            node[index] = row[4] * 1e3;
        }
    }
    if let Some(index) = node.iter().position(|value| value.is_nan()) {
        let (input, rest) = (index / (count * count), index % (count * count));
        bail!("DC node runs left the point {} {} {} without a value", grid[input], grid[rest / count], grid[rest % count]);
    }
    let axes = vec![grid.to_vec(), grid.to_vec(), grid.to_vec()];
    Ok((Table::new(axes.clone(), node)?, Table::new(axes, output)?))
}

/// Coupling tables (fF) over (Vin, Vnode, Vout) from the AC runs of one arc
pub fn read_node_coupling(runs: &[&spice::Finished], grid: &[f64]) -> Result<[Table; 6]> {
    ensure!(!runs.is_empty(), "no AC node runs");
    let count = grid.len();
    let mut values = vec![vec![f64::NAN; count * count * count]; 6];
    for run in runs {
        for row in spice::echo_values(&run.log, "zk", 9).with_context(|| format!("in {}", run.folder.display()))? {
            let index = (locate(grid, row[0])? * count + locate(grid, row[1])?) * count + locate(grid, row[2])?;
            ensure!(values[0][index].is_nan(), "{}: AC point {} {} {} appears twice", run.folder.display(), row[0], row[1], row[2]);
            for (table, value) in values.iter_mut().zip(&row[3..]) {
                table[index] = value * 1e15;
            }
        }
    }
    if let Some(index) = values[0].iter().position(|value| value.is_nan()) {
        let (input, rest) = (index / (count * count), index % (count * count));
        bail!("AC node runs left the point {} {} {} without a value", grid[input], grid[rest / count], grid[rest % count]);
    }
    let axes = vec![grid.to_vec(), grid.to_vec(), grid.to_vec()];
    let tables: Vec<Table> = values.into_iter().map(|table| Table::new(axes.clone(), table)).collect::<Result<_>>()?;
    Ok(tables.try_into().expect("six coupling tables"))
}

/// Rise and fall input capacitance (fF) as charge over swing
pub fn read_input_capacitance(run: &spice::Finished, vdd: f64) -> Result<(f64, f64)> {
    let rise = spice::output::measure(&run.log, "qrise").with_context(|| format!("in {}", run.folder.display()))?;
    let fall = spice::output::measure(&run.log, "qfall").with_context(|| format!("in {}", run.folder.display()))?;
    // The source delivers charge into the pin on a rising input, so ngspice's branch current is negative there.
    ensure!(
        rise < 0.0 && fall > 0.0,
        "{}: input charge has the wrong sign (rise {rise:e} C, fall {fall:e} C)",
        run.folder.display()
    );
    Ok((-rise / vdd * 1e15, fall / vdd * 1e15))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::netlist;

    /// Run decks of a made-up cell whose currents and charges follow from its R and C values.
    struct Fake {
        netlist: CellNetlist,
        path: PathBuf,
        models: PathBuf,
        corner: Corner,
        pool: Pool,
    }

    impl Fake {
        fn new(name: &str, body: &str) -> Fake {
            let kit = Kit::open("asap7").unwrap();
            let folder = std::env::temp_dir().join(format!("zephrc-fake-{name}"));
            let _ = std::fs::remove_dir_all(&folder);
            std::fs::create_dir_all(&folder).unwrap();
            let text = format!(".subckt {name} VSS VDD A Y params: dtemp=0\n{body}\n.ends\n");
            let path = folder.join(format!("{name}.sp"));
            std::fs::write(&path, &text).unwrap();
            let netlist = netlist::CellNetlist {
                cell: name.to_string(),
                ports: vec!["VSS".into(), "VDD".into(), "A".into(), "Y".into()],
                text,
            };
            let corner = Corner { name: "tt_25c".into(), process: "tt".into(), vdd: 0.7, temp: 25.0 };
            let pool = Pool::new(&folder.join("runs"), &kit.osdi(), 2);
            Fake { netlist, path, models: kit.models(crate::kit::Process::Tt).unwrap(), corner, pool }
        }

        fn base(&self) -> DeckBase<'_> {
            DeckBase {
                cell: &self.netlist.cell,
                netlist: &self.netlist,
                netlist_path: &self.path,
                models: &self.models,
                corner: &self.corner,
                output: "Y",
                node: None,
            }
        }
    }

    #[test]
    fn current_table_matches_ohms_law() {
        let fake = Fake::new("FAKE_R", "r1 A Y 10k");
        let options = Options { current_step: 0.05, ..Options::new(Path::new("build"), 2) };
        let grid = voltage_grid(0.7, options.current_step).unwrap();
        let deck = fake.base().dc_deck("A", &[], &grid, &options).unwrap();
        let runs = fake.pool.run("dc", vec![Job { name: "dc".into(), deck }]).unwrap();
        let table = read_current(&runs[0], &grid).unwrap();

        // (Vin - Vout) / 10 kOhm flows out of the cell into Y, in mA
        for (vin, vout) in [(0.7, 0.2), (0.0, 0.5), (-0.35, 1.05)] {
            let expected = (vin - vout) / 10.0;
            let value = table.at(&[vin, vout]).unwrap();
            println!("I({vin}, {vout}) = {value} mA, Ohm's law {expected} mA");
            assert!((value - expected).abs() < 1e-6);
        }
    }

    #[test]
    fn capacitance_tables_recover_known_capacitors() {
        let fake = Fake::new("FAKE_C", "r1 A Y 10k\ncm A Y 0.8f\nco Y VSS 0.3f");
        let options = Options::new(Path::new("build"), 2);
        let grid = voltage_grid(0.7, 0.35).unwrap();
        let jobs: Vec<Job> = split_even(&grid, 2)
            .iter()
            .enumerate()
            .map(|(index, inputs)| Job { name: format!("ac{index}"), deck: fake.base().ac_deck("A", &[], inputs, &grid, &options).unwrap() })
            .collect();
        let runs = fake.pool.run("ac", jobs).unwrap();
        let references: Vec<&spice::Finished> = runs.iter().collect();
        let (miller, output) = read_capacitances(&references, &grid).unwrap();
        println!("Cm {:?}\nCo {:?}", miller.values, output.values);
        assert!(miller.values.iter().all(|value| (value - 0.8).abs() < 1e-4));
        assert!(output.values.iter().all(|value| (value - 0.3).abs() < 1e-4));

        // a run that lost a point fails
        let short = spice::Finished { log: runs[0].log.clone(), ..runs[0].clone() };
        assert!(read_capacitances(&[&short], &grid).is_err());
    }

    #[test]
    fn node_tables_recover_known_elements() {
        let fake = Fake::new("FAKE_N", "r1 A n 10k\nr2 n Y 20k\ncx A n 0.2f\ncn n VSS 0.4f\nc2 n Y 0.3f\nco Y VSS 0.5f");
        let exposed = crate::kit::netlist::expose_node(&fake.netlist, "n").unwrap();
        let path = fake.path.with_extension("n.sp");
        std::fs::write(&path, &exposed.text).unwrap();
        let base = DeckBase { netlist: &exposed, netlist_path: &path, node: Some("n"), ..fake.base() };
        let options = Options { node_current_step: 0.35, node_capacitance_step: 0.35, ..Options::new(Path::new("build"), 2) };
        let grid = voltage_grid(0.7, 0.35).unwrap();
        let mut jobs = Vec::new();
        for (index, inputs) in split_even(&grid, 2).iter().enumerate() {
            jobs.push(Job { name: format!("dc{index}"), deck: base.dc_node_deck("A", &[], inputs, &grid, &options).unwrap() });
            jobs.push(Job { name: format!("ac{index}"), deck: base.ac_node_deck("A", &[], inputs, &grid, &options).unwrap() });
        }
        let runs = fake.pool.run("node", jobs).unwrap();
        let pick = |prefix: &str| -> Vec<&spice::Finished> { runs.iter().filter(|run| run.name.starts_with(prefix)).collect() };
        let (node, output) = read_node_currents(&pick("dc"), &grid).unwrap();
        let coupling = read_node_coupling(&pick("ac"), &grid).unwrap();

        // currents by Ohm's law (mA), in the node and the output, off the grid in all three axes
        for [vin, vnode, vout] in [[0.7, 0.0, 0.35], [-0.35, 1.05, 0.0], [0.2, 0.45, 0.6]] {
            let into_node = (vin - vnode) / 10.0 + (vout - vnode) / 20.0;
            let into_output = (vnode - vout) / 20.0;
            let (got_node, got_output) = (node.at(&[vin, vnode, vout]).unwrap(), output.at(&[vin, vnode, vout]).unwrap());
            println!("({vin}, {vnode}, {vout}): node {got_node} mA against {into_node}, output {got_output} mA against {into_output}");
            assert!((got_node - into_node).abs() < 1e-6 && (got_output - into_output).abs() < 1e-6);
        }

        // coupling in fF, rows node then output, columns input, node, output
        let expected = [0.2, -0.9, 0.3, 0.0, 0.3, -0.8];
        for (table, value) in coupling.iter().zip(expected) {
            println!("coupling {:?} against {value}", &table.values[..3]);
            assert!(table.values.iter().all(|got| (got - value).abs() < 1e-4), "{value}");
        }

        // a lost run leaves points without a value
        assert!(read_node_currents(&pick("dc0"), &grid).is_err());
        assert!(read_node_coupling(&pick("ac1"), &grid).is_err());
    }

    #[test]
    fn input_capacitance_is_charge_over_swing() {
        let fake = Fake::new("FAKE_CIN", "cin A VSS 1.5f\nry Y VSS 1k");
        let options = Options::new(Path::new("build"), 2);
        let deck = fake.base().input_deck("A", &[], &options).unwrap();
        let runs = fake.pool.run("cin", vec![Job { name: "cin".into(), deck }]).unwrap();
        let (rise, fall) = read_input_capacitance(&runs[0], 0.7).unwrap();
        println!("1.5 fF capacitor measures {rise} fF rising, {fall} fF falling");
        assert!((rise - 1.5).abs() < 0.002 && (fall - 1.5).abs() < 0.002);

        // a swapped sign or a missing measure fails
        let swapped = spice::Finished { log: "qrise = 1e-15\nqfall = -1e-15\n".into(), ..runs[0].clone() };
        assert!(read_input_capacitance(&swapped, 0.7).is_err());
        let missing = spice::Finished { log: "qrise = -1e-15\n".into(), ..runs[0].clone() };
        assert!(read_input_capacitance(&missing, 0.7).is_err());
    }

    #[test]
    fn invx3_current_entry_against_ngspice_amperes() {
        let kit = Kit::open("asap7").unwrap();
        let folder = std::env::temp_dir().join("zephrc-invx3-amperes");
        let _ = std::fs::remove_dir_all(&folder);
        let (netlist, path) = crate::kit::runtime_netlist(&kit, Flavour::R, "INVx3_ASAP7_75t_R", &folder).unwrap();
        let models = kit.models(crate::kit::Process::Tt).unwrap();
        let corner = Corner { name: "tt_25c".into(), process: "tt".into(), vdd: 0.7, temp: 25.0 };
        let base = DeckBase { cell: "INVx3_ASAP7_75t_R", netlist: &netlist, netlist_path: &path, models: &models, corner: &corner, output: "Y", node: None };
        let options = Options { current_step: 0.05, ..Options::new(&folder, 2) };
        let grid = voltage_grid(0.7, options.current_step).unwrap();
        let deck = base.dc_deck("A", &[], &grid, &options).unwrap();

        // one operating point at Vin = 0.2 V, Vout = 0.45 V, printed in amperes
        let point = format!(
            "invx3 operating point\n.include {}\n.include {}\n.temp 25\nvvdd vdd 0 0.7\nvvss vss 0 0\nvin in 0 0.2\nvout out 0 0.45\nx1 vss vdd in out INVx3_ASAP7_75t_R\n.control\nop\nlet amperes = vout#branch\necho \"zop $&amperes\"\n.endc\n.end\n",
            models.display(),
            path.display()
        );
        let pool = Pool::new(&folder.join("runs"), &kit.osdi(), 2);
        let runs = pool.run("units", vec![Job { name: "dc".into(), deck }, Job { name: "op".into(), deck: point }]).unwrap();
        let table = read_current(&runs[0], &grid).unwrap();
        let amperes = spice::echo_values(&runs[1].log, "zop", 1).unwrap()[0][0];
        let milliamperes = table.at(&[0.2, 0.45]).unwrap();
        println!("table {milliamperes} mA, ngspice {amperes} A");
        assert!(amperes.abs() > 1e-5);
        assert!((milliamperes - 1e3 * amperes).abs() < 1e-6 * 1e3 * amperes.abs().max(1e-3));
    }

    #[test]
    fn splits_have_no_single_point() {
        let grid = voltage_grid(0.7, 0.05).unwrap();
        for parts in 1..40 {
            let split = split_even(&grid, parts);
            assert!(split.iter().all(|part| part.len() >= 2), "{parts}");
            assert_eq!(split.concat(), grid);
        }
        assert_eq!(split_even(&[1.0, 2.0, 3.0], 8).len(), 1);
    }

    #[test]
    fn grid_reaches_past_the_rails() {
        let grid = voltage_grid(0.7, 0.01).unwrap();
        assert_eq!(grid.len(), 141);
        assert_eq!(grid[0], -0.35);
        assert_eq!(grid[140], 1.05);
        let grid = voltage_grid(0.63, 0.05).unwrap();
        assert!(grid[0] <= -0.315 && *grid.last().unwrap() >= 0.945);
        assert!(voltage_grid(0.7, 0.0).is_err());
    }
}
