//! Characterisation from ngspice runs

pub mod immunity;
pub mod measure;

use crate::kit::{Flavour, Kit, netlist::CellNetlist};
use crate::model::driver::{ArcModel, CellModel, InputPin, NodeTables, Stage, StageTables, parse_when};
use crate::model::model_path;
use crate::model::table::Table;
use crate::spice::{self, Job, Pool};
use crate::catalogue::{cells, corner, logic};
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
    /// Reach of the node axis of stages with an internal node beyond each rail, as a share of VDD
    pub node_margin: f64,
    /// Grid steps between the input points of node tables beyond the rails: current, then coupling
    pub node_input_strides: (usize, usize),
    /// Model every arc with one node, ignoring the cell table's internal nodes, for comparison
    pub single_node: bool,
    /// Frequency of the small-signal capacitance runs (Hz)
    pub frequency: f64,
    /// Input slew (ps, 10 to 90 %) and load (fF) of the input capacitance and C(V) runs
    pub input_slew: f64,
    pub input_load: f64,
    /// Time (ps) from the operating point at the start of a transient run to its first input edge
    pub settle: f64,
}

impl Options {
    pub fn new(build: &Path, workers: usize) -> Options {
        Options {
            build: build.to_path_buf(),
            workers,
            current_step: 0.01,
            capacitance_step: 0.175,
            node_current_step: 0.035,
            node_capacitance_step: 0.175,
            node_margin: 0.25,
            node_input_strides: (3, 2),
            single_node: false,
            frequency: 1e9,
            input_slew: 20.0,
            input_load: 5.76,
            settle: 100.0,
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

/// Points of `grid` from the last one at or below `low` to the first one at or above `high`
pub fn span(grid: &[f64], low: f64, high: f64) -> Result<Vec<f64>> {
    let tolerance = 1e-9;
    let first = grid.iter().rposition(|&point| point <= low + tolerance).with_context(|| format!("the grid starts above {low} V"))?;
    let last = grid.iter().position(|&point| point >= high - tolerance).with_context(|| format!("the grid ends below {high} V"))?;
    Ok(grid[first..=last].to_vec())
}

/// Points of `grid` inside [low, high], and outside it every `stride`-th point counted from the
/// nearest one inside, with both ends of the grid
pub fn coarse_outside(grid: &[f64], low: f64, high: f64, stride: usize) -> Result<Vec<f64>> {
    ensure!(stride >= 1, "a stride must be at least one grid step");
    let inside = span(grid, low, high)?;
    let first = grid.iter().position(|&point| point == inside[0]).expect("a span lies on its grid");
    let last = first + inside.len() - 1;
    let keep = |index: usize| {
        index == 0 || index == grid.len() - 1 || (first..=last).contains(&index) || (index < first && (first - index).is_multiple_of(stride)) || (index > last && (index - last).is_multiple_of(stride))
    };
    Ok(grid.iter().enumerate().filter(|&(index, _)| keep(index)).map(|(_, &point)| point).collect())
}

/// Axes (input, node, output) of a node table on `grid`. Input points beyond the rails are
/// thinned, and the node axis stops `margin` of VDD beyond each rail, because an internal node
/// follows the cell's own stage and no wire couples into it.
pub fn node_axes(grid: &[f64], vdd: f64, margin: f64, stride: usize) -> Result<[Vec<f64>; 3]> {
    let inputs = coarse_outside(grid, 0.0, vdd, stride)?;
    let nodes = span(grid, -margin * vdd, (1.0 + margin) * vdd)?;
    Ok([inputs, nodes, grid.to_vec()])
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

/// Pin, side state and run tag of one planned arc
type ArcPlan = (String, Vec<(String, bool)>, String);

struct Plan {
    cell: String,
    netlist: CellNetlist,
    netlist_path: PathBuf,
    arcs: Vec<ArcPlan>,
    /// Runtime netlist with the internal node as a port, and that node, by arc tag
    nodes: BTreeMap<String, (CellNetlist, PathBuf, String)>,
}

/// The ngspice runs of one characterisation, planned and not yet made
pub struct Runs {
    pub pool: Pool,
    pub batch: String,
    pub jobs: Vec<Job>,
    from_rest: BTreeMap<String, String>,
    plans: Vec<Plan>,
    current_grid: Vec<f64>,
    capacitance_grid: Vec<f64>,
    node_current_axes: [Vec<f64>; 3],
    node_capacitance_axes: [Vec<f64>; 3],
}

impl Runs {
    /// Run folder of each job, in job order
    pub fn folders(&self) -> Vec<PathBuf> {
        self.jobs.iter().map(|job| self.pool.run_folder(&self.batch, &job.name)).collect()
    }
}

/// Plan the runs that characterise the requested cells at one corner. The runtime netlists
/// are written under the build folder, and no ngspice run is made.
pub fn plan_runs(kit: &Kit, corner: &Corner, requests: &[Request], options: &Options) -> Result<Runs> {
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
    let node_current_axes =
        node_axes(&voltage_grid(corner.vdd, options.node_current_step)?, corner.vdd, options.node_margin, options.node_input_strides.0)?;
    let node_capacitance_axes =
        node_axes(&voltage_grid(corner.vdd, options.node_capacitance_step)?, corner.vdd, options.node_margin, options.node_input_strides.1)?;

    // plan jobs, with decks that start from rest for transients whose operating point ngspice cannot find
    let mut plans = Vec::new();
    let (mut sweeps, mut small_signal, mut transients) = (Vec::new(), Vec::new(), Vec::new());
    let mut from_rest = BTreeMap::new();
    for request in requests {
        let cell = request.cell();
        let (netlist, netlist_path) = crate::kit::runtime_netlist(kit, request.flavour, &cell, &kit_folder)?;
        let expr = Expr::parse(request.kind.function)?;
        let mut arcs = Vec::new();
        let mut nodes = BTreeMap::new();
        for (pin, states) in request.kind.arcs {
            for (index, state) in states.iter().enumerate() {
                let side = parse_when(state, pin)?;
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
                for (chunk, inputs) in split_even(&node_current_axes[0], options.workers).iter().enumerate() {
                    sweeps.push(Job {
                        name: format!("{cell}_{tag}_dcnode{chunk}"),
                        deck: with_node.dc_node_deck(pin, side, inputs, &node_current_axes, options)?,
                    });
                }
                for (chunk, inputs) in split_even(&node_capacitance_axes[0], options.workers).iter().enumerate() {
                    small_signal.push(Job {
                        name: format!("{cell}_{tag}_acnode{chunk}"),
                        deck: with_node.ac_node_deck(pin, side, inputs, &node_capacitance_axes, options)?,
                    });
                }
                continue;
            }
            sweeps.push(Job { name: format!("{cell}_{tag}_dc"), deck: base.dc_deck(pin, side, &current_grid, options)? });
            for (chunk, inputs) in split_even(&capacitance_grid, options.workers).iter().enumerate() {
                small_signal.push(Job {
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
            let (cin, cv) = (format!("{cell}_{pin}_cin"), format!("{cell}_{pin}_cv"));
            transients.push(Job { name: cin.clone(), deck: base.input_deck(&pin, &side, options, Start::OperatingPoint)? });
            transients.push(Job { name: cv.clone(), deck: base.cv_deck(&pin, &side, &current_grid, options, Start::OperatingPoint)? });
            from_rest.insert(cin, base.input_deck(&pin, &side, options, Start::Rest)?);
            from_rest.insert(cv, base.cv_deck(&pin, &side, &current_grid, options, Start::Rest)?);
        }
        plans.push(Plan { cell, netlist, netlist_path, arcs, nodes });
    }

    // Start the transients, whose step control can run away on a cell (BUFx4f_L's input run at
    // ff_0c took 359 s), then the DC sweeps, and end on the short AC runs, so that no worker is
    // left alone with a long run at the end
    let jobs: Vec<Job> = transients.into_iter().chain(sweeps).chain(small_signal).collect();
    Ok(Runs {
        pool: Pool::new(&options.build.join("runs"), &kit.osdi(), options.workers),
        batch: format!("characterise_{}", corner.name),
        jobs,
        from_rest,
        plans,
        current_grid,
        capacitance_grid,
        node_current_axes,
        node_capacitance_axes,
    })
}

/// Characterise cells at one corner and write their model files.
pub fn characterise(kit: &Kit, corner: &Corner, requests: &[Request], options: &Options) -> Result<Vec<PathBuf>> {
    let Runs { pool, batch, jobs, from_rest, plans, current_grid, capacitance_grid, node_current_axes, node_capacitance_axes } =
        plan_runs(kit, corner, requests, options)?;

    // run
    eprintln!("characterise {}: {} on {}", corner.label(), crate::count(jobs.len(), "ngspice run"), crate::count(options.workers, "worker"));
    let finished = pool.run_with_fallbacks(&batch, jobs, &from_rest)?;
    let busy: f64 = finished.iter().map(|run| run.elapsed.as_secs_f64()).sum();
    eprintln!("characterise {}: {} took {busy:.0} s of ngspice time in all", corner.label(), crate::count(finished.len(), "run"));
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
                        read_node_currents(&chunks(&format!("{}_{tag}_dcnode", plan.cell)), &node_current_axes)?;
                    let (coupling, input) = read_node_coupling(&chunks(&format!("{}_{tag}_acnode", plan.cell)), &node_capacitance_axes)?;
                    Stage::Node(std::sync::Arc::new(NodeTables { node: node.clone(), node_current, output_current, coupling, input }))
                }
                None => {
                    let current = read_current(get(&format!("{}_{tag}_dc", plan.cell))?, &current_grid)?;
                    let (miller, output, input) = read_capacitances(&chunks(&format!("{}_{tag}_ac", plan.cell)), &capacitance_grid)?;
                    Stage::Single(StageTables { current, miller, output, input })
                }
            };
            arcs.push(ArcModel { pin: pin.clone(), side: side.clone(), stage });
        }
        let mut inputs = Vec::new();
        for pin in input_pins(request.kind) {
            let transient = read_input_capacitance(get(&format!("{}_{pin}_cin", plan.cell))?, corner.vdd)?;
            let (cv_rise, cv_fall) = read_receiver_cv(get(&format!("{}_{pin}_cv", plan.cell))?, &current_grid, corner.vdd, options)?;
            let input = InputPin { name: pin, rise_capacitance: transient.rise, fall_capacitance: transient.fall, cv_rise, cv_fall };
            let check = ReceiverCheck::new(&input, &transient, corner.vdd)?;
            eprintln!("  {} {}: {}", plan.cell, input.name, check.describe());
            check.require().with_context(|| format!("{} pin {} at {}", plan.cell, input.name, corner.label()))?;
            inputs.push(input);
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

/// How a transient run starts: from its DC operating point, or from rest with the supply ramping
/// up and `uic`, for a cell whose operating point ngspice cannot find
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Start {
    OperatingPoint,
    Rest,
}

impl Start {
    /// The supply source's value and the `.tran` line's ending
    fn fields(self, vdd: f64) -> (String, String) {
        match self {
            Start::OperatingPoint => (format!("{vdd}"), String::new()),
            Start::Rest => (format!("pwl(0 0 10p {vdd})"), " uic".to_string()),
        }
    }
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
        spice::deck("dc_current", self.cell, &fields)
    }

    fn ac_deck(&self, pin: &str, side: &[(String, bool)], inputs: &[f64], outputs: &[f64], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        fields.insert("arc", arc_label(pin, side));
        fields.insert("inputs", bracketed(inputs));
        fields.insert("outputs", bracketed(outputs));
        fields.insert("frequency", format!("{:e}", options.frequency));
        spice::deck("ac_capacitance", self.cell, &fields)
    }

    /// DC node deck at `inputs`, sweeping the node and output axes of `axes`, each evenly spaced
    fn dc_node_deck(&self, pin: &str, side: &[(String, bool)], inputs: &[f64], axes: &[Vec<f64>; 3], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        fields.insert("arc", arc_label(pin, side));
        fields.insert("node", self.node.context("a node deck needs a node")?.to_string());
        fields.insert("inputs", bracketed(inputs));
        let [_, nodes, outputs] = axes;
        fields.insert("node_start", format!("{}", nodes[0]));
        fields.insert("node_stop", format!("{}", nodes[nodes.len() - 1]));
        fields.insert("start", format!("{}", outputs[0]));
        fields.insert("stop", format!("{}", outputs[outputs.len() - 1]));
        fields.insert("step", format!("{}", options.node_current_step));
        spice::deck("dc_node_current", self.cell, &fields)
    }

    fn ac_node_deck(&self, pin: &str, side: &[(String, bool)], inputs: &[f64], axes: &[Vec<f64>; 3], options: &Options) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        fields.insert("arc", arc_label(pin, side));
        fields.insert("node", self.node.context("a node deck needs a node")?.to_string());
        fields.insert("inputs", bracketed(inputs));
        fields.insert("nodes", bracketed(&axes[1]));
        fields.insert("outputs", bracketed(&axes[2]));
        fields.insert("frequency", format!("{:e}", options.frequency));
        spice::deck("ac_node_capacitance", self.cell, &fields)
    }

    /// Fields of a transient's supply and start
    pub(crate) fn start_fields(&self, fields: &mut BTreeMap<&'static str, String>, start: Start) {
        let (supply, uic) = start.fields(self.corner.vdd);
        fields.insert("supply", supply);
        fields.insert("uic", uic);
    }

    fn input_deck(&self, pin: &str, side: &[(String, bool)], options: &Options, start: Start) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        self.start_fields(&mut fields, start);
        let ramp = options.input_slew / 0.8;
        let rise_start = options.settle + 20.0;
        let fall_start = options.settle + 400.0;
        fields.insert("pin", pin.to_string());
        fields.insert("settle", format!("{}", options.settle));
        fields.insert("rise_start", format!("{rise_start}"));
        fields.insert("rise_end", format!("{}", rise_start + ramp));
        fields.insert("rise_half", format!("{}", rise_start + ramp / 2.0));
        fields.insert("fall_start", format!("{fall_start}"));
        fields.insert("fall_end", format!("{}", fall_start + ramp));
        fields.insert("fall_half", format!("{}", fall_start + ramp / 2.0));
        fields.insert("half", format!("{}", self.corner.vdd / 2.0));
        fields.insert("load", format!("{}", options.input_load));
        fields.insert("step", "0.1".to_string());
        fields.insert("stop", format!("{}", fall_start + 400.0));
        fields.insert("run_stop", spice::run_stop(fall_start + 500.0));
        spice::deck("input_capacitance", self.cell, &fields)
    }

    /// C(V) run: the input ramps at the nominal slew's rate past both ends of `grid` and back.
    fn cv_deck(&self, pin: &str, side: &[(String, bool)], grid: &[f64], options: &Options, start: Start) -> Result<String> {
        let mut fields = self.fields(pin, side)?;
        self.start_fields(&mut fields, start);
        let plan = CvPlan::new(grid, self.corner.vdd, options)?;
        fields.insert("pin", pin.to_string());
        fields.insert("low", format!("{}", plan.low));
        fields.insert("high", format!("{}", plan.high));
        fields.insert("rise_start", format!("{}", plan.rise_start));
        fields.insert("rise_end", format!("{}", plan.rise_start + plan.ramp));
        fields.insert("fall_start", format!("{}", plan.fall_start));
        fields.insert("fall_end", format!("{}", plan.fall_start + plan.ramp));
        fields.insert("run_stop", spice::run_stop(plan.stop + 100.0));
        fields.insert("max_step", "0.2".to_string());
        fields.insert("load", format!("{}", options.input_load));
        spice::deck("receiver_cv", self.cell, &fields)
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
pub fn read_capacitances(runs: &[&spice::Finished], grid: &[f64]) -> Result<(Table, Table, [Table; 2])> {
    ensure!(!runs.is_empty(), "no AC runs");
    let count = grid.len();
    let mut miller = vec![f64::NAN; count * count];
    let mut total = vec![f64::NAN; count * count];
    let mut own = vec![f64::NAN; count * count];
    let mut from_output = vec![f64::NAN; count * count];
    let locate = |value: f64| -> Result<usize> {
        grid.iter()
            .position(|point| (point - value).abs() < 1e-6)
            .with_context(|| format!("AC point at {value} V is off the grid"))
    };
    for run in runs {
        for (tag, target) in [("zcm", &mut miller), ("zct", &mut total), ("zii", &mut own), ("zio", &mut from_output)] {
            for row in spice::echo_values(&run.log, tag, 3).with_context(|| format!("in {}", run.folder.display()))? {
                let index = locate(row[0])? * count + locate(row[1])?;
                ensure!(target[index].is_nan(), "{}: AC point {} {} appears twice", run.folder.display(), row[0], row[1]);
                target[index] = row[2] * 1e15;
            }
        }
    }
    if let Some(index) = miller.iter().chain(&total).chain(&own).chain(&from_output).position(|value| value.is_nan()) {
        let index = index % (count * count);
        bail!("AC runs left the point {} {} without a value", grid[index / count], grid[index % count]);
    }
    let output: Vec<f64> = total.iter().zip(&miller).map(|(total, miller)| total - miller).collect();
    let axes = vec![grid.to_vec(), grid.to_vec()];
    let input = [Table::new(axes.clone(), own)?, Table::new(axes.clone(), from_output)?];
    Ok((Table::new(axes.clone(), miller)?, Table::new(axes, output)?, input))
}

/// Position of a value on a grid
fn locate(grid: &[f64], value: f64) -> Result<usize> {
    grid.iter()
        .position(|point| (point - value).abs() < 1e-6)
        .with_context(|| format!("point at {value} V is off the grid"))
}

/// Node and output current tables (mA) over (Vin, Vnode, Vout) from the DC runs of one arc
pub fn read_node_currents(runs: &[&spice::Finished], axes: &[Vec<f64>; 3]) -> Result<(Table, Table)> {
    ensure!(!runs.is_empty(), "no DC node runs");
    let [inputs, nodes, outputs] = axes;
    let mut node = vec![f64::NAN; inputs.len() * nodes.len() * outputs.len()];
    let mut output = node.clone();
    for run in runs {
        let path = run.folder.join("dc_node_current.txt");
        for row in spice::read_wrdata(&path, 5)? {
            let index = (locate(inputs, row[1])? * nodes.len() + locate(nodes, row[2])?) * outputs.len() + locate(outputs, row[0])?;
            ensure!(node[index].is_nan(), "{}: point {} {} {} appears twice", path.display(), row[1], row[2], row[0]);
            output[index] = row[3] * 1e3;
            node[index] = row[4] * 1e3;
        }
    }
    if let Some(index) = node.iter().position(|value| value.is_nan()) {
        let [input, level, out] = unflatten(axes, index);
        bail!("DC node runs left the point {input} {level} {out} without a value");
    }
    Ok((Table::new(axes.to_vec(), node)?, Table::new(axes.to_vec(), output)?))
}

/// Coupling tables (fF) over (Vin, Vnode, Vout) from the AC runs of one arc
pub fn read_node_coupling(runs: &[&spice::Finished], axes: &[Vec<f64>; 3]) -> Result<([Table; 6], [Table; 3])> {
    ensure!(!runs.is_empty(), "no AC node runs");
    let [inputs, nodes, outputs] = axes;
    let mut values = vec![vec![f64::NAN; inputs.len() * nodes.len() * outputs.len()]; 9];
    for run in runs {
        for row in spice::echo_values(&run.log, "zk", 12).with_context(|| format!("in {}", run.folder.display()))? {
            let index = (locate(inputs, row[0])? * nodes.len() + locate(nodes, row[1])?) * outputs.len() + locate(outputs, row[2])?;
            ensure!(values[0][index].is_nan(), "{}: AC point {} {} {} appears twice", run.folder.display(), row[0], row[1], row[2]);
            for (table, value) in values.iter_mut().zip(&row[3..]) {
                table[index] = value * 1e15;
            }
        }
    }
    if let Some(index) = values[0].iter().position(|value| value.is_nan()) {
        let [input, level, out] = unflatten(axes, index);
        bail!("AC node runs left the point {input} {level} {out} without a value");
    }
    let mut tables: Vec<Table> = values.into_iter().map(|table| Table::new(axes.to_vec(), table)).collect::<Result<_>>()?;
    let input: Vec<Table> = tables.split_off(6);
    Ok((tables.try_into().expect("six coupling tables"), input.try_into().expect("three input tables")))
}

/// Voltages of a flat index into a table over `axes`
fn unflatten(axes: &[Vec<f64>; 3], index: usize) -> [f64; 3] {
    let (count_node, count_output) = (axes[1].len(), axes[2].len());
    let input = index / (count_node * count_output);
    let rest = index % (count_node * count_output);
    [axes[0][input], axes[1][rest / count_output], axes[2][rest % count_output]]
}

/// Input capacitance (fF) from the transient run, as charge over swing: over the whole swing and
/// settling, and over the first half of each edge's swing, before the output moves
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TransientCapacitance {
    pub rise: f64,
    pub fall: f64,
    /// Rising input from 0 to VDD/2
    pub rise_first_half: f64,
    /// Falling input from VDD to VDD/2
    pub fall_first_half: f64,
}

/// Rise and fall input capacitance (fF) as charge over swing
pub fn read_input_capacitance(run: &spice::Finished, vdd: f64) -> Result<TransientCapacitance> {
    let read = |name: &str| spice::output::measure(&run.log, name).with_context(|| format!("in {}", run.folder.display()));
    let (rise, fall, rise_half, fall_half) = (read("qrise")?, read("qfall")?, read("qrise_half")?, read("qfall_half")?);
    // The source delivers charge into the pin on a rising input, so ngspice's branch current is negative there.
    ensure!(
        rise < 0.0 && fall > 0.0 && rise_half < 0.0 && fall_half > 0.0,
        "{}: input charge has the wrong sign (rise {rise:e} C, fall {fall:e} C, first halves {rise_half:e} C and {fall_half:e} C)",
        run.folder.display()
    );
    Ok(TransientCapacitance {
        rise: -rise / vdd * 1e15,
        fall: fall / vdd * 1e15,
        rise_first_half: -rise_half / (vdd / 2.0) * 1e15,
        fall_first_half: fall_half / (vdd / 2.0) * 1e15,
    })
}

/// Timing of the C(V) run (ps and V)
#[derive(Clone, Copy, Debug)]
struct CvPlan {
    low: f64,
    high: f64,
    /// Ramp rate (V/ps) of the nominal slew
    rate: f64,
    ramp: f64,
    rise_start: f64,
    fall_start: f64,
    stop: f64,
}

impl CvPlan {
    fn new(grid: &[f64], vdd: f64, options: &Options) -> Result<CvPlan> {
        ensure!(grid.len() >= 2, "a C(V) grid needs two points");
        let step = grid[1] - grid[0];
        // the ramp passes each end of the grid by two steps, so the first and last points are read on a straight ramp
        let (low, high) = (round_mv(grid[0] - 2.0 * step), round_mv(grid[grid.len() - 1] + 2.0 * step));
        let rate = 0.8 * vdd / options.input_slew;
        let ramp = (high - low) / rate;
        let rise_start = options.settle;
        let fall_start = rise_start + ramp + 100.0;
        Ok(CvPlan { low, high, rate, ramp, rise_start, fall_start, stop: fall_start + ramp + 50.0 })
    }
}

/// C(V) tables (fF) over `grid` for a rising and a falling input, each the pin's charge over a
/// window one grid step wide around each voltage, divided by that step
pub fn read_receiver_cv(run: &spice::Finished, grid: &[f64], vdd: f64, options: &Options) -> Result<(Table, Table)> {
    let plan = CvPlan::new(grid, vdd, options)?;
    let path = run.folder.join("receiver_cv.txt");
    let rows = spice::read_wrdata(&path, 3)?;
    ensure!(rows.len() >= 100, "{}: {} rows are too few for a C(V) run", path.display(), rows.len());
    let times: Vec<f64> = rows.iter().map(|row| row[0] * 1e12).collect();
    ensure!(times.windows(2).all(|pair| pair[1] > pair[0]), "{}: time does not increase", path.display());
    ensure!(times[times.len() - 1] >= plan.stop - 1.0, "{}: the run stops at {} ps, before {} ps", path.display(), times[times.len() - 1], plan.stop);
    // charge through the source (C) from the start, by trapezoids
    let mut charge = vec![0.0; rows.len()];
    for index in 1..rows.len() {
        charge[index] = charge[index - 1] + 0.5 * (rows[index][2] + rows[index - 1][2]) * (times[index] - times[index - 1]) * 1e-12;
    }
    let sample = |time: f64| -> (f64, f64) {
        let upper = times.partition_point(|&point| point < time).clamp(1, times.len() - 1);
        let fraction = (time - times[upper - 1]) / (times[upper] - times[upper - 1]);
        let blend = |column: &dyn Fn(usize) -> f64| column(upper - 1) + fraction * (column(upper) - column(upper - 1));
        (blend(&|index| rows[index][1]), blend(&|index| charge[index]))
    };
    let step = grid[1] - grid[0];
    let mut tables = Vec::new();
    for rising in [true, false] {
        let time_at = |volts: f64| {
            if rising { plan.rise_start + (volts - plan.low) / plan.rate } else { plan.fall_start + (plan.high - volts) / plan.rate }
        };
        let mut values = Vec::with_capacity(grid.len());
        for &volts in grid {
            let (below, above) = (volts - step / 2.0, volts + step / 2.0);
            let ((v_below, q_below), (v_above, q_above)) = (sample(time_at(below)), sample(time_at(above)));
            ensure!(
                (v_below - below).abs() < 1e-3 && (v_above - above).abs() < 1e-3,
                "{}: the input is at {v_below} and {v_above} V where the ramp puts {below} and {above} V",
                path.display()
            );
            // the pin's charge is the source's with its sign turned
            values.push(-(q_above - q_below) / (v_above - v_below) * 1e15);
        }
        tables.push(Table::new(vec![grid.to_vec()], values).with_context(|| format!("C(V) of {}", path.display()))?);
    }
    let fall = tables.pop().expect("two tables");
    let rise = tables.pop().expect("two tables");
    Ok((rise, fall))
}

/// The charge that C(V) gives against the charge of the transient input-capacitance run
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ReceiverCheck {
    /// C(V) over 0 to VDD against the whole-swing capacitance, relative difference, rising and falling input
    pub whole_rise: f64,
    pub whole_fall: f64,
    /// C(V) over each edge's first half swing against the transient run's first half
    pub first_rise: f64,
    pub first_fall: f64,
}

/// Largest relative difference of the first-half charges. A swapped edge moves the Miller charge
/// into the first half and a factor of 2 moves all of it, well past this.
pub const FIRST_HALF_LIMIT: f64 = 0.10;

impl ReceiverCheck {
    pub fn new(pin: &InputPin, transient: &TransientCapacitance, vdd: f64) -> Result<ReceiverCheck> {
        let relative = |got: f64, reference: f64| (got - reference) / reference;
        let mean = |table: &Table, from: f64, to: f64| -> Result<f64> { Ok(table.integral(from, to)? / (to - from)) };
        Ok(ReceiverCheck {
            whole_rise: relative(mean(&pin.cv_rise, 0.0, vdd)?, transient.rise),
            whole_fall: relative(mean(&pin.cv_fall, 0.0, vdd)?, transient.fall),
            first_rise: relative(mean(&pin.cv_rise, 0.0, vdd / 2.0)?, transient.rise_first_half),
            first_fall: relative(mean(&pin.cv_fall, vdd / 2.0, vdd)?, transient.fall_first_half),
        })
    }

    pub fn describe(&self) -> String {
        format!(
            "C(V) charge against the transient run: {:+.1} % rising and {:+.1} % falling over 0 to VDD, {:+.1} % and {:+.1} % over each edge's first half",
            100.0 * self.whole_rise,
            100.0 * self.whole_fall,
            100.0 * self.first_rise,
            100.0 * self.first_fall
        )
    }

    /// Fails when a first-half charge differs by more than `FIRST_HALF_LIMIT`
    pub fn require(&self) -> Result<()> {
        for (edge, value) in [("rising", self.first_rise), ("falling", self.first_fall)] {
            ensure!(
                value.is_finite() && value.abs() <= FIRST_HALF_LIMIT,
                "the C(V) charge over the first half of a {edge} input differs from the transient run's by {:+.1} %, past {:.0} %",
                100.0 * value,
                100.0 * FIRST_HALF_LIMIT
            );
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::netlist;
    use crate::scratch::Scratch;

    /// Run decks of a made-up cell whose currents and charges follow from its R and C values.
    struct Fake {
        netlist: CellNetlist,
        path: PathBuf,
        models: PathBuf,
        corner: Corner,
        pool: Pool,
        _folder: Scratch,
    }

    impl Fake {
        fn new(name: &str, body: &str) -> Fake {
            let kit = Kit::open("asap7").unwrap();
            let folder = Scratch::new(&format!("fake-{name}")).unwrap();
            let text = format!(".subckt {name} VSS VDD A Y params: dtemp=0\n{body}\n.ends\n");
            let path = folder.join(format!("{name}.sp"));
            std::fs::write(&path, &text).unwrap();
            let netlist = netlist::CellNetlist {
                cell: name.to_string(),
                ports: vec!["VSS".into(), "VDD".into(), "A".into(), "Y".into()],
                text,
            };
            let corner = Corner { name: "tt_25c".into(), process: "tt".into(), vdd: 0.7, temp: 25.0, unlike_kit: None };
            let pool = Pool::new(&folder.join("runs"), &kit.osdi(), 2);
            Fake { netlist, path, models: kit.models(crate::kit::Process::Tt).unwrap(), corner, pool, _folder: folder }
        }

        /// INVx3_R of the kit itself at tt_25c, in a fresh folder
        fn invx3(name: &str) -> Fake {
            Fake::kit(name, Flavour::R, "INVx3_ASAP7_75t_R", "tt_25c")
        }

        /// A cell of the kit itself at a corner of the limits file, in a fresh folder
        fn kit(name: &str, flavour: Flavour, cell: &str, corner: &str) -> Fake {
            let kit = Kit::open("asap7").unwrap();
            let folder = Scratch::new(name).unwrap();
            let (netlist, path) = crate::kit::runtime_netlist(&kit, flavour, cell, &folder).unwrap();
            let corner = corner::find_corner(Path::new("signoff/zephrc.limits.toml"), corner).unwrap();
            let pool = Pool::new(&folder.join("runs"), &kit.osdi(), 2);
            Fake { netlist, path, models: kit.models(corner.process().unwrap()).unwrap(), corner, pool, _folder: folder }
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
        let fake = Fake::new("FAKE_C", "r1 A Y 10k\ncm A Y 0.8f\nco Y VSS 0.3f\ncg A VSS 0.45f");
        let options = Options::new(Path::new("build"), 2);
        let grid = voltage_grid(0.7, 0.35).unwrap();
        let jobs: Vec<Job> = split_even(&grid, 2)
            .iter()
            .enumerate()
            .map(|(index, inputs)| Job { name: format!("ac{index}"), deck: fake.base().ac_deck("A", &[], inputs, &grid, &options).unwrap() })
            .collect();
        let runs = fake.pool.run("ac", jobs).unwrap();
        let references: Vec<&spice::Finished> = runs.iter().collect();
        let (miller, output, input) = read_capacitances(&references, &grid).unwrap();
        println!("Cm {:?}\nCo {:?}\ninput row {:?} {:?}", miller.values, output.values, input[0].values, input[1].values);
        assert!(miller.values.iter().all(|value| (value - 0.8).abs() < 1e-4));
        assert!(output.values.iter().all(|value| (value - 0.3).abs() < 1e-4));
        assert!(input[0].values.iter().all(|value| (value + 1.25).abs() < 1e-4));
        assert!(input[1].values.iter().all(|value| (value - 0.8).abs() < 1e-4));

        // a run that lost a point fails
        let short = spice::Finished { log: runs[0].log.clone(), ..runs[0].clone() };
        assert!(read_capacitances(&[&short], &grid).is_err());
    }

    #[test]
    fn node_tables_recover_known_elements() {
        let fake = Fake::new("FAKE_N", "r1 A n 10k\nr2 n Y 20k\ncx A n 0.2f\ncn n VSS 0.4f\nc2 n Y 0.3f\nco Y VSS 0.5f\ncg A VSS 0.35f");
        let exposed = crate::kit::netlist::expose_node(&fake.netlist, "n").unwrap();
        let path = fake.path.with_extension("n.sp");
        std::fs::write(&path, &exposed.text).unwrap();
        let base = DeckBase { netlist: &exposed, netlist_path: &path, node: Some("n"), ..fake.base() };
        let options = Options { node_current_step: 0.175, node_capacitance_step: 0.175, ..Options::new(Path::new("build"), 2) };
        let axes = node_axes(&voltage_grid(0.7, 0.175).unwrap(), 0.7, 0.25, 2).unwrap();
        assert_eq!(axes.each_ref().map(Vec::len), [7, 7, 9]);
        let mut jobs = Vec::new();
        for (index, inputs) in split_even(&axes[0], 2).iter().enumerate() {
            jobs.push(Job { name: format!("dc{index}"), deck: base.dc_node_deck("A", &[], inputs, &axes, &options).unwrap() });
            jobs.push(Job { name: format!("ac{index}"), deck: base.ac_node_deck("A", &[], inputs, &axes, &options).unwrap() });
        }
        let runs = fake.pool.run("node", jobs).unwrap();
        let pick = |prefix: &str| -> Vec<&spice::Finished> { runs.iter().filter(|run| run.name.starts_with(prefix)).collect() };
        let (node, output) = read_node_currents(&pick("dc"), &axes).unwrap();
        let (coupling, input) = read_node_coupling(&pick("ac"), &axes).unwrap();
        assert_eq!(node.axes, axes.to_vec());

        // currents by Ohm's law (mA), in the node and the output, off the grid in all three axes
        // and in the thinned input interval beyond the rail
        for [vin, vnode, vout] in [[0.7, 0.0, 0.35], [-0.35, 0.875, 0.0], [0.2, 0.45, 0.6], [-0.2, 0.8, 1.0]] {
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
        for (table, value) in input.iter().zip([-0.55, 0.2, 0.0]) {
            println!("input row {:?} against {value}", &table.values[..3]);
            assert!(table.values.iter().all(|got| (got - value).abs() < 1e-4), "{value}");
        }

        // a node past the axis is an error, and a lost run leaves points without a value
        assert!(node.at(&[0.35, 0.9, 0.35]).is_err());
        assert!(read_node_currents(&pick("dc0"), &axes).is_err());
        assert!(read_node_coupling(&pick("ac1"), &axes).is_err());
    }

    #[test]
    fn node_axes_keep_the_rails_and_thin_the_ends() {
        // at each corner's VDD the rails lie on every axis, and the ends of the grid are kept
        for (vdd, inputs, nodes) in [(0.7, 29, 31), (0.63, 25, 29), (0.77, 31, 35)] {
            let grid = voltage_grid(vdd, 0.035).unwrap();
            let [input, node, output] = node_axes(&grid, vdd, 0.25, 3).unwrap();
            println!("VDD {vdd}: {} inputs from {} to {}, {} nodes from {} to {}, {} outputs", input.len(), input[0], input[input.len() - 1], node.len(), node[0], node[node.len() - 1], output.len());
            assert_eq!((input.len(), node.len(), output), (inputs, nodes, grid.clone()));
            assert_eq!((input[0], input[input.len() - 1]), (grid[0], grid[grid.len() - 1]));
            for rail in [0.0, vdd] {
                assert!(input.iter().chain(&node).filter(|&&point| (point - rail).abs() < 1e-9).count() == 2, "rail {rail}");
            }
            assert!(node[0] <= -0.25 * vdd && node[0] > -0.25 * vdd - 0.035);
            assert!(node[node.len() - 1] >= 1.25 * vdd && node[node.len() - 1] < 1.25 * vdd + 0.035);

            // inside the rails the input keeps every point, beyond them every third
            let below: Vec<f64> = input.iter().copied().filter(|&point| point < 0.0).collect();
            assert!(below.windows(2).all(|pair| pair[1] - pair[0] <= 3.0 * 0.035 + 1e-9));
            assert!(input.windows(2).filter(|pair| pair[0] >= 0.0 && pair[1] <= vdd).all(|pair| (pair[1] - pair[0] - 0.035).abs() < 1e-9));
        }

        // a stride of one keeps the whole grid, and a span outside the grid fails
        let grid = voltage_grid(0.7, 0.035).unwrap();
        assert_eq!(coarse_outside(&grid, 0.0, 0.7, 1).unwrap(), grid);
        assert!(coarse_outside(&grid, 0.0, 0.7, 0).is_err());
        assert!(span(&grid, -0.4, 0.7).is_err());
        assert!(span(&grid, 0.0, 1.1).is_err());
    }

    #[test]
    fn input_capacitance_is_charge_over_swing() {
        let fake = Fake::new("FAKE_CIN", "cin A VSS 1.5f\nry Y VSS 1k");
        let options = Options::new(Path::new("build"), 2);
        let deck = fake.base().input_deck("A", &[], &options, Start::OperatingPoint).unwrap();
        let grid = voltage_grid(0.7, 0.05).unwrap();
        let cv = fake.base().cv_deck("A", &[], &grid, &options, Start::OperatingPoint).unwrap();
        let runs = fake.pool.run("cin", vec![Job { name: "cin".into(), deck }, Job { name: "cv".into(), deck: cv }]).unwrap();
        let transient = read_input_capacitance(&runs[0], 0.7).unwrap();
        println!("1.5 fF capacitor measures {transient:?}");
        for value in [transient.rise, transient.fall, transient.rise_first_half, transient.fall_first_half] {
            assert!((value - 1.5).abs() < 0.002, "{value}");
        }

        // C(V) of the capacitor is flat at 1.5 fF past both rails, and its charge agrees with the transient run
        let (rise, fall) = read_receiver_cv(&runs[1], &grid, 0.7, &options).unwrap();
        println!("C(V) rising {:?}\nC(V) falling {:?}", rise.values, fall.values);
        assert!(rise.values.iter().chain(&fall.values).all(|value| (value - 1.5).abs() < 0.002));
        let pin = InputPin { name: "A".into(), rise_capacitance: transient.rise, fall_capacitance: transient.fall, cv_rise: rise, cv_fall: fall };
        let check = ReceiverCheck::new(&pin, &transient, 0.7).unwrap();
        println!("{}", check.describe());
        assert!(check.whole_rise.abs() < 0.002 && check.first_fall.abs() < 0.002);
        check.require().unwrap();

        // a swapped sign or a missing measure fails
        let swapped = spice::Finished { log: "qrise = 1e-15\nqfall = -1e-15\nqrise_half = -1e-15\nqfall_half = 1e-15\n".into(), ..runs[0].clone() };
        assert!(read_input_capacitance(&swapped, 0.7).is_err());
        let missing = spice::Finished { log: "qrise = -1e-15\nqfall = 1e-15\nqrise_half = -1e-15\n".into(), ..runs[0].clone() };
        assert!(read_input_capacitance(&missing, 0.7).is_err());

        // a C(V) run that stops early, lost its file or has a garbled row fails
        let text = std::fs::read_to_string(runs[1].folder.join("receiver_cv.txt")).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let broken = |body: String| {
            let folder = Scratch::new("fake-cv-broken").unwrap();
            std::fs::write(folder.join("receiver_cv.txt"), body).unwrap();
            read_receiver_cv(&spice::Finished { folder: folder.to_path_buf(), ..runs[1].clone() }, &grid, 0.7, &options)
        };
        assert!(broken(lines[..lines.len() / 2].join("\n")).is_err());
        assert!(broken(text.replacen("e-", "x-", 1)).is_err());
        assert!(broken(String::new()).is_err());
    }

    /// Transient and C(V) first-half capacitances for checks: rise 1.0 fF, fall 1.3 fF in the first halves
    fn checked(rise_scale: f64, fall_scale: f64, swap: bool) -> Result<ReceiverCheck> {
        // C(V) that is 1.0 fF below VDD/2 and 1.3 fF above on a rising input, mirrored on a falling one
        let grid = vec![-0.35, 0.0, 0.35, 0.7, 1.05];
        let rise = Table::new(vec![grid.clone()], [1.0, 1.0, 1.0, 1.6, 1.6].iter().map(|value| value * rise_scale).collect())?;
        let fall = Table::new(vec![grid], [1.6, 1.6, 1.0, 1.0, 1.0].iter().map(|value| value * fall_scale).collect())?;
        let (cv_rise, cv_fall) = if swap { (fall, rise) } else { (rise, fall) };
        let pin = InputPin { name: "A".into(), rise_capacitance: 1.15, fall_capacitance: 1.15, cv_rise, cv_fall };
        // first halves of the tables: 1.0 fF; whole swing: 1.15 fF
        let transient = TransientCapacitance { rise: 1.15, fall: 1.15, rise_first_half: 1.0, fall_first_half: 1.0 };
        ReceiverCheck::new(&pin, &transient, 0.7)
    }

    #[test]
    fn receiver_check_limits() {
        let good = checked(1.0, 1.0, false).unwrap();
        println!("{}", good.describe());
        assert!(good.whole_rise.abs() < 1e-12 && good.first_rise.abs() < 1e-12 && good.first_fall.abs() < 1e-12);
        good.require().unwrap();

        // just inside and just past the limit, on either edge
        checked(1.0 + 0.99 * FIRST_HALF_LIMIT, 1.0, false).unwrap().require().unwrap();
        checked(1.0, 1.0 - 0.99 * FIRST_HALF_LIMIT, false).unwrap().require().unwrap();
        assert!(checked(1.0 + 1.01 * FIRST_HALF_LIMIT, 1.0, false).unwrap().require().is_err());
        assert!(checked(1.0, 1.0 - 1.01 * FIRST_HALF_LIMIT, false).unwrap().require().is_err());

        // swapped edges put the Miller charge in the first halves; a factor of 2 fails either way
        let swapped = checked(1.0, 1.0, true).unwrap();
        println!("swapped: {}", swapped.describe());
        assert!(swapped.require().is_err());
        assert!(checked(2.0, 1.0, false).unwrap().require().is_err());
        assert!(checked(1.0, 0.5, false).unwrap().require().is_err());
    }

    /// One pin of the kit, one point per edge: INVx3_R pin A at tt_25c. The C(V) charge over each
    /// edge's first half agrees with the transient run; the same tables with their edges swapped,
    /// or doubled, do not.
    #[test]
    fn invx3_receiver_cv_against_its_transient_run() {
        let cell = Fake::invx3("invx3-cv");
        let base = cell.base();
        let options = Options::new(Path::new("build"), 2);
        let grid = voltage_grid(0.7, options.current_step).unwrap();
        let jobs = vec![
            Job { name: "cin".into(), deck: base.input_deck("A", &[], &options, Start::OperatingPoint).unwrap() },
            Job { name: "cv".into(), deck: base.cv_deck("A", &[], &grid, &options, Start::OperatingPoint).unwrap() },
        ];
        let runs = cell.pool.run("cv", jobs).unwrap();
        let transient = read_input_capacitance(&runs[0], 0.7).unwrap();
        let (cv_rise, cv_fall) = read_receiver_cv(&runs[1], &grid, 0.7, &options).unwrap();
        let pin = InputPin { name: "A".into(), rise_capacitance: transient.rise, fall_capacitance: transient.fall, cv_rise, cv_fall };
        let check = ReceiverCheck::new(&pin, &transient, 0.7).unwrap();
        println!("{transient:?}\n{}", check.describe());
        check.require().unwrap();
        let swapped = InputPin { cv_rise: pin.cv_fall.clone(), cv_fall: pin.cv_rise.clone(), ..pin.clone() };
        let swapped = ReceiverCheck::new(&swapped, &transient, 0.7).unwrap();
        println!("swapped: {}", swapped.describe());
        assert!(swapped.require().is_err());
        let doubled = InputPin {
            cv_rise: Table::new(pin.cv_rise.axes.clone(), pin.cv_rise.values.iter().map(|value| 2.0 * value).collect()).unwrap(),
            ..pin.clone()
        };
        assert!(ReceiverCheck::new(&doubled, &transient, 0.7).unwrap().require().is_err());
    }

    /// Transients that failed: BUFx4f_L's input-capacitance run aborted at its stop time of 1000 ps
    /// at tt_75c, and ngspice found no operating point for BUFx4f_R with its input low at ff_0c.
    #[test]
    fn bufx4f_transients_run_through() {
        for (name, flavour, cell, corner) in [
            ("bufx4f-75c", Flavour::L, "BUFx4f_ASAP7_75t_L", "tt_75c"),
            ("bufx4f-0c", Flavour::R, "BUFx4f_ASAP7_75t_R", "ff_0c"),
        ] {
            let cell = Fake::kit(name, flavour, cell, corner);
            let vdd = cell.corner.vdd;
            let options = Options::new(Path::new("build"), 2);
            let grid = voltage_grid(vdd, options.current_step).unwrap();
            let deck = |start| cell.base().input_deck("A", &[], &options, start).unwrap();
            let cv = |start| cell.base().cv_deck("A", &[], &grid, &options, start).unwrap();
            let jobs = vec![Job { name: "cin".into(), deck: deck(Start::OperatingPoint) }, Job { name: "cv".into(), deck: cv(Start::OperatingPoint) }];
            let from_rest = BTreeMap::from([("cin".to_string(), deck(Start::Rest)), ("cv".to_string(), cv(Start::Rest))]);
            let runs = cell.pool.run_with_fallbacks("transients", jobs.clone(), &from_rest).unwrap();
            let transient = read_input_capacitance(&runs[0], vdd).unwrap();
            let (rise, fall) = read_receiver_cv(&runs[1], &grid, vdd, &options).unwrap();
            let middle = [vdd / 2.0];
            println!("{corner}: {transient:?}, C(V) at VDD/2 {} and {} fF", rise.at(&middle).unwrap(), fall.at(&middle).unwrap());
            assert!(transient.rise > 0.5 && transient.rise < 2.0);

            // only the run whose operating point ngspice cannot find starts from rest (at ff_0c the
            // input-capacitance run, whose input starts low; the C(V) run starts at -0.4 V and finds
            // its own), and without that deck its batch fails
            let at_zero = corner == "ff_0c";
            assert_eq!((runs[0].from_rest, runs[1].from_rest), (at_zero, false), "{corner}");

            // the batch's job list, run line by line from a shell, makes the same runs
            if at_zero {
                let list = std::fs::read_to_string(cell.pool.root.join("transients.jobs")).unwrap();
                assert_eq!(list.lines().count(), 2);
                for (line, pooled) in list.lines().zip(&runs) {
                    for stale in ["run.log", "first_attempt.log", "first_attempt.sp", "input_capacitance.txt"] {
                        let _ = std::fs::remove_file(pooled.folder.join(stale));
                    }
                    std::fs::write(pooled.folder.join("deck.sp"), &jobs.iter().find(|job| job.name == pooled.name).unwrap().deck).unwrap();
                    let status = std::process::Command::new("bash").args(["-c", line]).status().unwrap();
                    assert!(status.success(), "{line}");
                    let log = std::fs::read_to_string(pooled.folder.join("run.log")).unwrap();
                    assert!(spice::find_problem(&log).is_none(), "{}", pooled.name);
                    assert_eq!(pooled.folder.join("first_attempt.log").exists(), pooled.from_rest, "{}", pooled.name);
                }
                let listed = read_input_capacitance(&spice::Finished { log: std::fs::read_to_string(runs[0].folder.join("run.log")).unwrap(), ..runs[0].clone() }, vdd).unwrap();
                println!("{corner} from the job list: {listed:?}");
                assert_eq!(listed, transient);
            }
            assert_eq!(cell.pool.run("transients", jobs).is_err(), at_zero, "{corner}");
        }
    }

    #[test]
    fn invx3_current_entry_against_ngspice_amperes() {
        let cell = Fake::invx3("invx3-amperes");
        let (base, models, path) = (cell.base(), &cell.models, &cell.path);
        let options = Options { current_step: 0.05, ..Options::new(Path::new("build"), 2) };
        let grid = voltage_grid(0.7, options.current_step).unwrap();
        let deck = base.dc_deck("A", &[], &grid, &options).unwrap();

        // one operating point at Vin = 0.2 V, Vout = 0.45 V, printed in amperes
        let point = format!(
            "invx3 operating point\n.include {}\n.include {}\n.temp 25\nvvdd vdd 0 0.7\nvvss vss 0 0\nvin in 0 0.2\nvout out 0 0.45\nx1 vss vdd in out INVx3_ASAP7_75t_R\n.control\nop\nlet amperes = vout#branch\necho \"zop $&amperes\"\n.endc\n.end\n",
            models.display(),
            path.display()
        );
        let runs = cell.pool.run("units", vec![Job { name: "dc".into(), deck }, Job { name: "op".into(), deck: point }]).unwrap();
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
