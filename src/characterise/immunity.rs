// Noise immunity by bisection

use super::Start;
use crate::catalogue::{cells::CellKind, corner::Corner, logic::Expr};
use crate::kit::{Flavour, Kit, netlist::CellNetlist};
use crate::model::driver::parse_when;
use crate::model::noise::{Curve, NoiseModel, PinNoise, Quiet, StateNoise, noise_path};
use crate::model::table::Table;
use crate::solver::glitch::Triangle;
use crate::spice::{self, Job, Pool};
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Bisection steps of every point between zero height and VDD
pub const STEPS: usize = 20;

// axes and step ceiling of every table, chosen in the report "Immunity axes and step ceiling"
pub const WIDTHS: [f64; 19] = [10.0, 11.25, 12.5, 13.75, 15.0, 17.5, 20.0, 25.0, 30.0, 35.0, 40.0, 50.0, 60.0, 70.0, 80.0, 100.0, 120.0, 140.0, 160.0];
pub const LOADS: [f64; 19] = [0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 10.0, 12.0, 14.0, 16.0];
pub const CEILING: f64 = 1.0;

/// Widths that share a deck span at most this ratio, so that narrow glitches run short decks
/// and wide ones run with a coarser step ceiling
pub const GROUP_SPAN: f64 = 6.0;

/// Step ceiling of a deck as a share of its narrowest width, where that exceeds `CEILING`
pub const CEILING_SHARE: f64 = 0.1;

/// Time (ps) from the operating point to the glitches
const QUIET_START: f64 = 20.0;

/// Time (ps) from rest to the glitches. The heaviest load must charge through the weakest cell
/// after the supply has ramped up, so the copies are given this long to settle.
const REST_START: f64 = 2000.0;

/// Run time (ps) after the end of the widest glitch
const TAIL: f64 = 60.0;

/// Largest distance of an output from its quiet rail when the glitches start, as a share of VDD
const SETTLED: f64 = 0.1;

/// Axes and run settings of an immunity characterisation
#[derive(Clone, Debug)]
pub struct Options {
    pub build: PathBuf,
    pub workers: usize,
    /// Glitch widths (ps) at half height
    pub widths: Vec<f64>,
    /// Output loads (fF)
    pub loads: Vec<f64>,
    /// Largest transient step (ps)
    pub ceiling: f64,
}

impl Options {
    pub fn new(build: &Path, workers: usize) -> Options {
        Options { build: build.to_path_buf(), workers, widths: WIDTHS.to_vec(), loads: LOADS.to_vec(), ceiling: CEILING }
    }

    fn check(&self) -> Result<()> {
        for (name, axis) in [("width", &self.widths), ("load", &self.loads)] {
            ensure!(axis.len() >= 2, "an immunity table needs at least 2 {name}s, got {}", axis.len());
            if let Some(bad) = axis.iter().find(|value| !(value.is_finite() && **value > 0.0)) {
                bail!("{name}s must be positive, found {bad}");
            }
            if let Some(pair) = axis.windows(2).find(|pair| pair[1] <= pair[0]) {
                bail!("{name}s must rise, found {} after {}", pair[1], pair[0]);
            }
        }
        ensure!(self.ceiling.is_finite() && self.ceiling > 0.0, "the step ceiling must be positive, got {} ps", self.ceiling);
        Ok(())
    }

    /// Points (width, load) of a table, width outermost as the table stores them
    fn points(&self) -> Vec<(f64, f64)> {
        self.widths.iter().flat_map(|&width| self.loads.iter().map(move |&load| (width, load))).collect()
    }

    /// Step ceiling (ps) of a deck whose narrowest glitch is `width` wide
    pub fn ceiling_for(&self, width: f64) -> f64 {
        self.ceiling.max(CEILING_SHARE * width)
    }
}

/// Positions of the widths that share a deck: each group spans at most `GROUP_SPAN` from its
/// narrowest width
pub fn width_groups(widths: &[f64]) -> Vec<std::ops::Range<usize>> {
    let mut groups = Vec::new();
    let mut first = 0;
    for index in 1..=widths.len() {
        if index == widths.len() || widths[index] > GROUP_SPAN * widths[first] {
            groups.push(first..index);
            first = index;
        }
    }
    groups
}

/// Receiver pins of one cell to characterise at a corner
#[derive(Clone, Debug)]
pub struct ReceiverPins {
    pub flavour: Flavour,
    pub kind: &'static CellKind,
    pub pins: Vec<String>,
}

impl ReceiverPins {
    pub fn cell(&self) -> String {
        self.flavour.cell_name(self.kind.base)
    }
}

/// Glitch heights (V) that leave the output on its side (`low`) and that flip it (`high`)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    pub low: f64,
    pub high: f64,
}

impl Bracket {
    pub fn middle(&self) -> f64 {
        0.5 * (self.low + self.high)
    }

    /// Keeps the half whose ends still differ in outcome
    pub fn step(&mut self, flipped: bool) {
        let middle = self.middle();
        if flipped {
            self.high = middle;
        } else {
            self.low = middle;
        }
    }
}

/// Where the search of one point stands
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Search {
    /// A full-VDD glitch left the output on its side
    Immune,
    Bracketed(Bracket),
}

impl Search {
    /// Stored height: VDD for an immune point, else the middle of the bracket
    pub fn value(&self, vdd: f64) -> f64 {
        match self {
            Search::Immune => vdd,
            Search::Bracketed(bracket) => bracket.middle(),
        }
    }
}

/// One receiver copy of a deck
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Probe {
    pub width: f64,
    pub load: f64,
    pub height: f64,
}

/// One immunity table: a pin of a cell in one side state at one quiet level and corner
#[derive(Clone, Debug)]
pub struct ImmunityTable {
    pub corner: Corner,
    pub cell: String,
    pub pin: String,
    pub when: String,
    /// Position of the side state among the pin's states
    pub state: usize,
    pub side: Vec<(String, bool)>,
    pub quiet: Quiet,
    /// Level of the output while the input is quiet
    pub output_high: bool,
    pub output: String,
    pub netlist: CellNetlist,
    pub netlist_path: PathBuf,
    pub models: PathBuf,
}

impl ImmunityTable {
    /// Cell, pin, side state, quiet level and corner, for messages
    pub fn label(&self) -> String {
        let state = if self.when.is_empty() { String::new() } else { format!(" when '{}'", self.when) };
        format!("{} pin {}{state} quiet {} at {}", self.cell, self.pin, self.quiet.name(), self.corner.name)
    }

    pub fn job_name(&self) -> String {
        format!("{}_{}_{}{}_{}", self.corner.name, self.cell, self.pin, self.state, self.quiet.name())
    }

    /// Output rail while the input is quiet
    fn output_rail(&self) -> f64 {
        if self.output_high { self.corner.vdd } else { 0.0 }
    }

    /// Instance ports of copy `index`, the side pins on their shared sources
    fn ports(&self, index: usize) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.netlist.ports {
            let node = match port.as_str() {
                "VSS" => "vss".to_string(),
                "VDD" => "vdd".to_string(),
                name if name == self.pin => format!("in{index}"),
                name if name == self.output => format!("out{index}"),
                name => {
                    ensure!(self.side.iter().any(|(side, _)| side == name), "{} port {name} has no side value", self.cell);
                    format!("side_{name}")
                }
            };
            nodes.push(node);
        }
        ensure!(
            nodes.contains(&format!("in{index}")) && nodes.contains(&format!("out{index}")),
            "{} has no port {} or {}",
            self.cell,
            self.pin,
            self.output
        );
        Ok(nodes.join(" "))
    }

    /// Deck with one receiver copy per probe
    pub fn deck(&self, probes: &[Probe], ceiling: f64, start: Start) -> Result<String> {
        ensure!(!probes.is_empty(), "{}: a deck needs at least one probe", self.label());
        let vdd = self.corner.vdd;
        let (rail, other) = self.quiet.rails(vdd);
        let (begin, end) = window(probes, start);
        let extreme = if self.output_high { "min" } else { "max" };

        // copies and their measures
        let mut copies = String::new();
        let mut measures = String::new();
        for (index, probe) in probes.iter().enumerate() {
            let triangle = Triangle::new(rail, other, probe.height, probe.width, begin)?;
            let points: Vec<String> = triangle.points().iter().map(|(time, volts)| format!("{time}p {volts}")).collect();
            copies.push_str(&format!("* copy {index}: {} ps, {} fF, {} V\n", probe.width, probe.load, probe.height));
            copies.push_str(&format!("vin{index} in{index} 0 pwl({})\n", points.join(" ")));
            copies.push_str(&format!("x{index} {} {}\n", self.ports(index)?, self.cell));
            copies.push_str(&format!("cload{index} out{index} 0 {}f\n", probe.load));
            measures.push_str(&format!(".meas tran peak{index} {extreme} v(out{index}) from={begin}p to={end}p\n"));
            measures.push_str(&format!(".meas tran before{index} find v(out{index}) at={begin}p\n"));
        }

        let mut side_sources = String::new();
        for (name, level) in &self.side {
            side_sources.push_str(&format!("vside_{name} side_{name} 0 {}\n", if *level { vdd } else { 0.0 }));
        }
        let (supply, uic) = start.fields(vdd);
        let arc = if self.when.is_empty() { format!("pin {}", self.pin) } else { format!("pin {} when {}", self.pin, self.when) };
        let fields: BTreeMap<&str, String> = BTreeMap::from([
            ("cell", self.cell.clone()),
            ("arc", arc),
            ("quiet", self.quiet.name().to_string()),
            ("vdd", format!("{vdd}")),
            ("count", probes.len().to_string()),
            ("models", self.models.display().to_string()),
            ("netlist", self.netlist_path.display().to_string()),
            ("temperature", format!("{}", self.corner.temp)),
            ("supply", supply),
            ("uic", uic),
            ("side_sources", side_sources),
            ("copies", copies),
            ("stop", spice::run_stop(end)),
            ("ceiling", format!("{ceiling}")),
            ("measures", measures),
        ]);
        spice::deck("noise_immunity", &self.cell, &fields)
    }

    /// Whether each copy's output crossed VDD/2, from the log of its deck
    pub fn read_flips(&self, log: &str, deck: &Path, probes: &[Probe], start: Start) -> Result<Vec<bool>> {
        let vdd = self.corner.vdd;
        let rail = self.output_rail();
        let (_, end) = window(probes, start);
        let heights: Vec<f64> = probes.iter().map(|probe| probe.height).collect();
        let mut flips = Vec::with_capacity(probes.len());
        for index in 0..probes.len() {
            let read = |name: &str| {
                spice::output::measure(log, &format!("{name}{index}")).with_context(|| format!("deck {} of {}", deck.display(), self.label()))
            };
            let before = read("before")?;
            let (peak, at) = extreme(log, &format!("peak{index}")).with_context(|| format!("deck {} of {}", deck.display(), self.label()))?;
            ensure!(
                (before - rail).abs() <= SETTLED * vdd,
                "deck {} of {}: copy {index} sits at {before} V when its glitch starts, off its quiet output level of {rail} V",
                deck.display(),
                self.label()
            );
            let flipped = if self.output_high { peak < 0.5 * vdd } else { peak > 0.5 * vdd };

            // an output still heading away when the window closes leaves the copy undecided
            ensure!(
                flipped || heights[index] == 0.0 || at * 1e12 <= end - 0.5 * TAIL,
                "deck {} of {}: copy {index} reaches its extreme of {peak} V at {:.1} ps, too near the end of the window at {end} ps to tell whether it flips",
                deck.display(),
                self.label(),
                at * 1e12
            );
            flips.push(flipped);
        }
        Ok(flips)
    }
}

/// Value and time (s) of an extreme measure, printed as `name = VALUE at= TIME`
fn extreme(log: &str, name: &str) -> Result<(f64, f64)> {
    let line = log
        .lines()
        .find(|line| line.split('=').next().is_some_and(|key| key.trim().eq_ignore_ascii_case(name)))
        .with_context(|| format!("measure {name} is not in the log"))?;
    let words: Vec<&str> = line.split_whitespace().collect();
    match words.as_slice() {
        [_, "=", value, "at=", time] => {
            let value: f64 = value.parse().with_context(|| format!("measure {name} has no number: '{}'", line.trim()))?;
            let time: f64 = time.parse().with_context(|| format!("measure {name} has no time: '{}'", line.trim()))?;
            ensure!(value.is_finite() && time.is_finite(), "measure {name} is not finite: '{}'", line.trim());
            Ok((value, time))
        }
        _ => bail!("cannot read measure {name} from '{}'", line.trim()),
    }
}

/// Start of the glitches and end of the measured window (ps) of a deck
fn window(probes: &[Probe], start: Start) -> (f64, f64) {
    let begin = match start {
        Start::OperatingPoint => QUIET_START,
        Start::Rest => REST_START,
    };
    let widest = probes.iter().map(|probe| probe.width).fold(0.0, f64::max);
    (begin, begin + 2.0 * widest + TAIL)
}

/// Tables of every pin, side state and quiet level of the cells asked for, corner by corner.
/// The runtime netlists are written under `build`.
pub fn plan_tables(kit: &Kit, plan: &[(Corner, Vec<ReceiverPins>)], build: &Path) -> Result<Vec<ImmunityTable>> {
    let mut tables = Vec::new();
    for (corner, cells) in plan {
        let models = kit.models(corner.process()?)?;
        for receiver in cells {
            let cell = receiver.cell();
            let (netlist, netlist_path) = crate::kit::runtime_netlist(kit, receiver.flavour, &cell, &build.join("kit"))?;
            let expr = Expr::parse(receiver.kind.function)?;
            for pin in &receiver.pins {
                let states = receiver.kind.states(pin);
                ensure!(!states.is_empty(), "{cell} has no input pin {pin} ({})", receiver.kind.pins().join(", "));
                for (state, when) in states.iter().enumerate() {
                    let side = parse_when(when, pin)?;
                    for quiet in Quiet::BOTH {
                        let output_high = expr.with(pin, quiet == Quiet::High, &side).with_context(|| format!("{cell} pin {pin} when '{when}'"))?;
                        tables.push(ImmunityTable {
                            corner: corner.clone(),
                            cell: cell.clone(),
                            pin: pin.clone(),
                            when: when.to_string(),
                            state,
                            side: side.clone(),
                            quiet,
                            output_high,
                            output: receiver.kind.output.to_string(),
                            netlist: netlist.clone(),
                            netlist_path: netlist_path.clone(),
                            models: models.clone(),
                        });
                    }
                }
            }
        }
    }
    Ok(tables)
}

/// Probes of the ends round of some points: one copy per load at zero height, which needs no
/// width of its own, then each point at the corner's VDD
pub fn end_probes(points: &[(f64, f64)], loads: &[f64], vdd: f64) -> Vec<Probe> {
    let width = points.first().map_or(1.0, |point| point.0);
    let zero = loads.iter().map(|&load| Probe { width, load, height: 0.0 });
    zero.chain(points.iter().map(|&(width, load)| Probe { width, load, height: vdd })).collect()
}

/// Searches of some points after the ends round, from the flips of the probes of `end_probes`.
/// A load whose output flips with no glitch is an error, and a point that does not flip at VDD
/// is immune.
pub fn ends(table: &ImmunityTable, points: &[(f64, f64)], loads: &[f64], flips: &[bool]) -> Result<Vec<Search>> {
    ensure!(
        flips.len() == loads.len() + points.len(),
        "{}: {} results for the {} probes of the ends round",
        table.label(),
        flips.len(),
        loads.len() + points.len()
    );
    let (zero, full) = flips.split_at(loads.len());
    if let Some(position) = zero.iter().position(|flipped| *flipped) {
        bail!(
            "{} flips its output with a glitch of zero height at {} fF, so no point of that load has a lower end",
            table.label(),
            loads[position]
        );
    }
    Ok(full.iter().map(|flipped| if *flipped { Search::Bracketed(Bracket { low: 0.0, high: table.corner.vdd }) } else { Search::Immune }).collect())
}

/// Decks of one round, all in one batch of the pool: the flips of each deck's copies, and the
/// ngspice time (s) of the batch
fn run_round(pool: &Pool, batch: &str, work: &[Deck]) -> Result<(Vec<Vec<bool>>, f64)> {
    let mut jobs = Vec::new();
    let mut from_rest = BTreeMap::new();
    for deck in work {
        let name = format!("{}_w{}", deck.table.job_name(), deck.group);
        jobs.push(Job { name: name.clone(), deck: deck.table.deck(&deck.probes, deck.ceiling, Start::OperatingPoint)? });
        from_rest.insert(name, deck.table.deck(&deck.probes, deck.ceiling, Start::Rest)?);
    }
    let finished = pool.run_with_fallbacks(batch, jobs, &from_rest)?;
    let busy = finished.iter().map(|run| run.elapsed.as_secs_f64()).sum();
    let flips = finished
        .iter()
        .zip(work)
        .map(|(run, deck)| {
            let start = if run.from_rest { Start::Rest } else { Start::OperatingPoint };
            deck.table.read_flips(&run.log, &run.folder.join("deck.sp"), &deck.probes, start)
        })
        .collect::<Result<_>>()?;
    Ok((flips, busy))
}

/// One deck of a round: the probes of one width group of one table
struct Deck<'a> {
    table: &'a ImmunityTable,
    /// Position of the table in the plan
    index: usize,
    group: usize,
    probes: Vec<Probe>,
    ceiling: f64,
}

/// Characterise every table of the plan and write one noise model per cell and corner. Every
/// table's bisection steps run in the same rounds, each round one batch of the pool.
pub fn characterise(kit: &Kit, plan: &[(Corner, Vec<ReceiverPins>)], options: &Options) -> Result<Vec<PathBuf>> {
    options.check()?;
    std::fs::create_dir_all(&options.build)?;
    let build = options.build.canonicalize().with_context(|| format!("cannot resolve build folder {}", options.build.display()))?;
    let tables = plan_tables(kit, plan, &build)?;
    ensure!(!tables.is_empty(), "the noise characterisation holds no table");
    let points = options.points();
    let pool = Pool::new(&build.join("runs"), &kit.osdi(), options.workers);
    let rounds = STEPS + 1;
    eprintln!(
        "noise: {} of {} points ({} widths, {} loads), {} rounds on {} at a {} ps step ceiling",
        crate::count(tables.len(), "table"),
        points.len(),
        options.widths.len(),
        options.loads.len(),
        rounds,
        crate::count(options.workers, "worker"),
        options.ceiling
    );

    // bracket every point between its ends, one deck per table and width group
    let started = std::time::Instant::now();
    let groups = width_groups(&options.widths);
    let loads = options.loads.len();
    let group_points = |group: &std::ops::Range<usize>| &points[group.start * loads..group.end * loads];
    let mut work = Vec::new();
    for (index, table) in tables.iter().enumerate() {
        for (group, widths) in groups.iter().enumerate() {
            let probes = end_probes(group_points(widths), &options.loads, table.corner.vdd);
            work.push(Deck { table, index, group, probes, ceiling: options.ceiling_for(options.widths[widths.start]) });
        }
    }
    let (flips, mut busy) = run_round(&pool, "noise_ends", &work)?;
    let mut searches: Vec<Vec<Search>> = vec![Vec::new(); tables.len()];
    for (deck, flips) in work.iter().zip(&flips) {
        searches[deck.index].extend(ends(deck.table, group_points(&groups[deck.group]), &options.loads, flips)?);
    }
    let immune = searches.iter().flatten().filter(|search| **search == Search::Immune).count();
    eprintln!(
        "noise round 1 of {rounds} (ends): {} in {}, {} immune up to VDD, {:.1} s",
        crate::count(tables.len(), "table"),
        crate::count(work.len(), "deck"),
        crate::count(immune, "point"),
        started.elapsed().as_secs_f64()
    );

    // halve every bracket, all tables at once
    let mut made = 1;
    for step in 1..=STEPS {
        let round_started = std::time::Instant::now();
        let mut work = Vec::new();
        for (index, (table, table_searches)) in tables.iter().zip(&searches).enumerate() {
            for (group, widths) in groups.iter().enumerate() {
                let range = widths.start * loads..widths.end * loads;
                let probes: Vec<Probe> = points[range.clone()]
                    .iter()
                    .zip(&table_searches[range])
                    .filter_map(|(&(width, load), search)| match search {
                        Search::Bracketed(bracket) => Some(Probe { width, load, height: bracket.middle() }),
                        Search::Immune => None,
                    })
                    .collect();
                if !probes.is_empty() {
                    work.push(Deck { table, index, group, probes, ceiling: options.ceiling_for(options.widths[widths.start]) });
                }
            }
        }
        if work.is_empty() {
            eprintln!("noise: every point is immune up to VDD, so no bisection runs");
            break;
        }
        let (flips, round_busy) = run_round(&pool, &format!("noise_step{step:02}"), &work)?;
        busy += round_busy;
        made += 1;
        for (deck, flips) in work.iter().zip(flips) {
            let widths = &groups[deck.group];
            let mut flips = flips.into_iter();
            for search in searches[deck.index][widths.start * loads..widths.end * loads].iter_mut() {
                if let Search::Bracketed(bracket) = search {
                    bracket.step(flips.next().context("a deck returned fewer results than it has copies")?);
                }
            }
        }
        eprintln!(
            "noise round {} of {rounds} (step {step}): {} in {}, {:.1} s",
            step + 1,
            crate::count(tables.len(), "table"),
            crate::count(work.len(), "deck"),
            round_started.elapsed().as_secs_f64()
        );
    }
    eprintln!("noise: {made} rounds in {:.1} s, {busy:.0} s of ngspice time in all", started.elapsed().as_secs_f64());

    // one model per cell and corner
    let mut models: Vec<NoiseModel> = Vec::new();
    for (table, table_searches) in tables.iter().zip(&searches) {
        let vdd = table.corner.vdd;
        let values: Vec<f64> = table_searches.iter().map(|search| search.value(vdd)).collect();
        let curve = Curve { quiet: table.quiet, table: Table::new(vec![options.widths.clone(), options.loads.clone()], values)? };
        let position = match models.iter().position(|model| model.cell == table.cell && model.corner == table.corner.name) {
            Some(position) => position,
            None => {
                models.push(NoiseModel {
                    cell: table.cell.clone(),
                    corner: table.corner.name.clone(),
                    process: table.corner.process.clone(),
                    voltage: vdd,
                    temperature: table.corner.temp,
                    pins: Vec::new(),
                });
                models.len() - 1
            }
        };
        let model = &mut models[position];
        let pin = match model.pins.iter().position(|known| known.pin == table.pin) {
            Some(position) => &mut model.pins[position],
            None => {
                model.pins.push(PinNoise { pin: table.pin.clone(), states: Vec::new() });
                model.pins.last_mut().expect("a pin was pushed")
            }
        };
        match pin.states.iter_mut().find(|state| state.when == table.when) {
            Some(state) => state.curves.push(curve),
            None => pin.states.push(StateNoise { when: table.when.clone(), curves: vec![curve] }),
        }
    }
    let mut written = Vec::new();
    for model in &models {
        let path = noise_path(&options.build, &model.corner, &model.cell);
        model.write(&path)?;
        NoiseModel::read(&path).with_context(|| format!("reading back {}", path.display()))?;
        eprintln!("  wrote {}", path.display());
        written.push(path);
    }
    Ok(written)
}

/// Worst error of one curve interpolated linearly on coarse axes, at the dense model's points on
/// and midway between the coarse points
#[derive(Clone, Debug, PartialEq)]
pub struct AxisError {
    pub pin: String,
    pub when: String,
    pub quiet: Quiet,
    /// Interpolated less dense height (V) at the worst point
    pub error: f64,
    pub width: f64,
    pub load: f64,
    /// Points compared
    pub points: usize,
}

/// Positions of `coarse` on `dense`, and of the middle of every coarse interval
fn coarse_positions(dense: &[f64], coarse: &[f64], name: &str) -> Result<(Vec<usize>, Vec<usize>)> {
    ensure!(coarse.len() >= 2, "coarse {name}s need at least 2 points");
    let find = |value: f64, what: &str| {
        dense
            .iter()
            .position(|point| (point - value).abs() <= 1e-9 * value.abs().max(1.0))
            .with_context(|| format!("the dense {name} axis has no point at {value}, {what}"))
    };
    let on: Vec<usize> = coarse.iter().map(|&value| find(value, "a coarse point")).collect::<Result<_>>()?;
    ensure!(on.windows(2).all(|pair| pair[1] > pair[0]), "coarse {name}s must rise");
    let middles = coarse.windows(2).map(|pair| find(0.5 * (pair[0] + pair[1]), &format!("midway between {} and {}", pair[0], pair[1]))).collect::<Result<_>>()?;
    Ok((on, middles))
}

/// Errors of every curve of `dense` interpolated on the coarse axes, each at its worst point
pub fn axis_errors(dense: &NoiseModel, widths: &[f64], loads: &[f64]) -> Result<Vec<AxisError>> {
    let mut errors = Vec::new();
    for pin in &dense.pins {
        for state in &pin.states {
            for curve in &state.curves {
                let table = &curve.table;
                ensure!(table.axes.len() == 2, "{} pin {} holds a curve of {} axes", dense.cell, pin.pin, table.axes.len());
                let (width_on, width_middles) = coarse_positions(&table.axes[0], widths, "width")?;
                let (load_on, load_middles) = coarse_positions(&table.axes[1], loads, "load")?;
                let value = |width: usize, load: usize| table.value(&[width, load]);
                let values = width_on.iter().flat_map(|&width| load_on.iter().map(move |&load| value(width, load))).collect();
                let coarse = Table::new(vec![widths.to_vec(), loads.to_vec()], values)?;

                // every pairing of coarse and middle points but the coarse grid itself
                let mut worst: Option<AxisError> = None;
                let mut points = 0;
                for (width, width_middle) in width_on.iter().map(|&index| (index, false)).chain(width_middles.iter().map(|&index| (index, true))) {
                    for (load, load_middle) in load_on.iter().map(|&index| (index, false)).chain(load_middles.iter().map(|&index| (index, true))) {
                        if !width_middle && !load_middle {
                            continue;
                        }
                        let (at_width, at_load) = (table.axes[0][width], table.axes[1][load]);
                        let error = coarse.at(&[at_width, at_load])? - value(width, load);
                        points += 1;
                        if worst.as_ref().is_none_or(|known| error.abs() > known.error.abs()) {
                            worst = Some(AxisError { pin: pin.pin.clone(), when: state.when.clone(), quiet: curve.quiet, error, width: at_width, load: at_load, points: 0 });
                        }
                    }
                }
                let mut worst = worst.context("coarse axes leave no point between their own")?;
                worst.points = points;
                errors.push(worst);
            }
        }
    }
    ensure!(!errors.is_empty(), "{} holds no curve", dense.cell);
    Ok(errors)
}

/// Largest difference of one curve from the same curve of a reference model on the same axes
#[derive(Clone, Debug, PartialEq)]
pub struct CurveDifference {
    pub pin: String,
    pub when: String,
    pub quiet: Quiet,
    /// Model less reference height (V) at the worst point
    pub difference: f64,
    pub width: f64,
    pub load: f64,
    /// Points immune up to VDD in one model only
    pub immune_in_one: usize,
}

/// Differences of every curve of `reference` from the same curve of `model`
pub fn differences(model: &NoiseModel, reference: &NoiseModel) -> Result<Vec<CurveDifference>> {
    ensure!(
        model.cell == reference.cell && model.corner == reference.corner,
        "{} at {} cannot be compared with {} at {}",
        model.cell,
        model.corner,
        reference.cell,
        reference.corner
    );
    let mut found = Vec::new();
    for pin in &reference.pins {
        for state in &pin.states {
            for curve in &state.curves {
                let other = model.curve(&pin.pin, &state.when, curve.quiet)?;
                ensure!(other.axes == curve.table.axes, "pin {} '{}' {} lies on other axes in the two models", pin.pin, state.when, curve.quiet.table_name());
                let mut worst: Option<CurveDifference> = None;
                let mut immune_in_one = 0;
                let loads = curve.table.axes[1].len();
                for (index, (value, known)) in other.values.iter().zip(&curve.table.values).enumerate() {
                    immune_in_one += usize::from((*value >= model.voltage) != (*known >= reference.voltage));
                    let difference = value - known;
                    if worst.as_ref().is_none_or(|worst| difference.abs() > worst.difference.abs()) {
                        worst = Some(CurveDifference {
                            pin: pin.pin.clone(),
                            when: state.when.clone(),
                            quiet: curve.quiet,
                            difference,
                            width: curve.table.axes[0][index / loads],
                            load: curve.table.axes[1][index % loads],
                            immune_in_one: 0,
                        });
                    }
                }
                let mut worst = worst.context("a curve without values")?;
                worst.immune_in_one = immune_in_one;
                found.push(worst);
            }
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalogue::cells;
    use crate::scratch::Scratch;

    fn corner() -> Corner {
        Corner { name: "tt_25c".into(), process: "tt".into(), vdd: 0.7, temp: 25.0, unlike_kit: None }
    }

    /// AOI21xp5_R pin B with A1 high and A2 low, on a made-up netlist of the cell's ports
    fn aoi21(quiet: Quiet) -> ImmunityTable {
        let side = parse_when("A1 & !A2", "B").unwrap();
        let expr = Expr::parse(cells::find("AOI21xp5").unwrap().function).unwrap();
        ImmunityTable {
            corner: corner(),
            cell: "AOI21xp5_ASAP7_75t_R".into(),
            pin: "B".into(),
            when: "A1 & !A2".into(),
            state: 2,
            output_high: expr.with("B", quiet == Quiet::High, &side).unwrap(),
            side,
            quiet,
            output: "Y".into(),
            netlist: CellNetlist {
                cell: "AOI21xp5_ASAP7_75t_R".into(),
                ports: ["VSS", "VDD", "A1", "A2", "B", "Y"].map(String::from).to_vec(),
                text: String::new(),
            },
            netlist_path: PathBuf::from("kit/AOI21xp5_ASAP7_75t_R.sp"),
            models: PathBuf::from("models/7nm_TT.pm"),
        }
    }

    #[test]
    fn a_bracket_keeps_the_half_that_holds_the_flip() {
        // a flip lowers the top, no flip raises the bottom
        let mut bracket = Bracket { low: 0.0, high: 0.7 };
        bracket.step(true);
        assert_eq!(bracket, Bracket { low: 0.0, high: 0.35 });
        bracket.step(false);
        assert_eq!(bracket, Bracket { low: 0.175, high: 0.35 });
        assert!((bracket.middle() - 0.2625).abs() < 1e-15);

        // twenty steps find a threshold near either end to VDD / 2^20
        for threshold in [0.0123, 0.6871, 0.35] {
            let mut bracket = Bracket { low: 0.0, high: 0.7 };
            for _ in 0..STEPS {
                let height = bracket.middle();
                bracket.step(height >= threshold);
            }
            let error = (bracket.middle() - threshold).abs();
            println!("threshold {threshold} V: {} V after {STEPS} steps, {error:.2e} V off", bracket.middle());
            assert!(bracket.low < threshold && threshold <= bracket.high);
            assert!(error <= 0.7 / f64::from(1 << STEPS));
        }
    }

    #[test]
    fn the_ends_round_brackets_flags_and_fails() {
        let table = aoi21(Quiet::Low);
        let points = [(5.0, 64.0), (40.0, 2.0)];
        let loads = [2.0, 64.0];
        let probes = end_probes(&points, &loads, 0.7);
        assert_eq!(probes.iter().map(|probe| (probe.load, probe.height)).collect::<Vec<_>>(), [(2.0, 0.0), (64.0, 0.0), (64.0, 0.7), (2.0, 0.7)]);

        // a VDD glitch that leaves the output alone is immune and stored as VDD
        let searches = ends(&table, &points, &loads, &[false, false, false, true]).unwrap();
        println!("{searches:?}");
        assert_eq!(searches, [Search::Immune, Search::Bracketed(Bracket { low: 0.0, high: 0.7 })]);
        assert_eq!(searches[0].value(0.7), 0.7);
        assert_eq!(searches[1].value(0.7), 0.35);

        // a flip at zero height is an error that names the table and the load
        let error = ends(&table, &points, &loads, &[false, true, true, true]).unwrap_err().to_string();
        println!("{error}");
        for part in ["AOI21xp5_ASAP7_75t_R", "pin B", "A1 & !A2", "quiet low", "64 fF"] {
            assert!(error.contains(part), "{part}: {error}");
        }
        assert!(ends(&table, &points, &loads, &[false, true, false]).is_err());
    }

    #[test]
    fn widths_group_by_span_and_ceilings_scale() {
        let widths = [10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 120.0, 160.0, 240.0, 320.0];
        assert_eq!(width_groups(&widths), [0..6, 6..11]);
        assert_eq!(width_groups(&[10.0, 60.0, 61.0]), [0..2, 2..3]);
        assert_eq!(width_groups(&[10.0]), [0..1]);
        let options = Options::new(Path::new("build"), 1);
        assert_eq!(options.ceiling_for(10.0), 1.0);
        assert!((options.ceiling_for(80.0) - 8.0).abs() < 1e-12);
    }

    #[test]
    fn a_deck_holds_one_copy_per_probe() {
        // quiet-high B holds Y low with A1 high and A2 low, so each copy's maximum is measured
        let table = aoi21(Quiet::High);
        assert!(!table.output_high);
        let probes = [Probe { width: 10.0, load: 0.5, height: 0.35 }, Probe { width: 320.0, load: 64.0, height: 0.6125 }];
        let deck = table.deck(&probes, 1.0, Start::OperatingPoint).unwrap();
        println!("{deck}");
        assert!(deck.starts_with("zephrc noise immunity AOI21xp5_ASAP7_75t_R pin B when A1 & !A2 quiet high\n"));
        assert!(deck.contains("vside_A1 side_A1 0 0.7\nvside_A2 side_A2 0 0\n"));
        for (index, probe) in probes.iter().enumerate() {
            let triangle = Triangle::new(0.7, 0.0, probe.height, probe.width, QUIET_START).unwrap();
            let points: Vec<String> = triangle.points().iter().map(|(time, volts)| format!("{time}p {volts}")).collect();
            assert!(deck.contains(&format!("vin{index} in{index} 0 pwl({})\n", points.join(" "))), "copy {index}");
            assert!(deck.contains(&format!("x{index} vss vdd side_A1 side_A2 in{index} out{index} AOI21xp5_ASAP7_75t_R\n")));
            assert!(deck.contains(&format!("cload{index} out{index} 0 {}f\n", probe.load)));
            assert!(deck.contains(&format!(".meas tran peak{index} max v(out{index}) from=20p to=720p\n")));
            assert!(deck.contains(&format!(".meas tran before{index} find v(out{index}) at=20p\n")));
        }
        assert!(deck.contains("vin0 in0 0 pwl(0p 0.7 20p 0.7 30p 0.35 40p 0.7)\n"));
        assert_eq!(deck.matches("\nx").count(), 2);
        assert!(deck.contains(".tran 0.1p 720.37p 0 1p\n") && deck.contains("vvdd vdd 0 0.7\n"));

        // the deck from rest ramps the supply and starts the glitches late; a quiet-low pin has minimum measures
        let rest = aoi21(Quiet::Low).deck(&probes[..1], 2.0, Start::Rest).unwrap();
        assert!(rest.contains("vvdd vdd 0 pwl(0 0 10p 0.7)") && rest.contains(" 0 2p uic\n"));
        assert!(rest.contains("vin0 in0 0 pwl(0p 0 2000p 0 2010p 0.35 2020p 0)"));
        assert!(rest.contains(".meas tran peak0 min v(out0) from=2000p to=2080p\n"));

        // a side pin without a level and an empty deck fail
        let mut lacking = aoi21(Quiet::High);
        lacking.side.pop();
        assert!(lacking.deck(&probes, 1.0, Start::OperatingPoint).unwrap_err().to_string().contains("port A2 has no side value"));
        assert!(table.deck(&[], 1.0, Start::OperatingPoint).is_err());
    }

    fn log(peaks: &[(f64, f64)], before: f64) -> String {
        let mut text = String::from("Measurements for Transient Analysis\n\n");
        for (index, (peak, at)) in peaks.iter().enumerate() {
            text.push_str(&format!("peak{index}               =  {peak:e} at=  {:e}\nbefore{index}             =  {before:e}\n", at * 1e-12));
        }
        text
    }

    #[test]
    fn flips_are_read_at_half_vdd_and_garbled_logs_fail() {
        // Y quiet low: a maximum just past VDD/2 flips, one just inside does not, and the same on
        // Y quiet high with the minimum
        let deck = Path::new("noise_step01/deck.sp");
        let probes = [Probe { width: 40.0, load: 2.0, height: 0.5 }; 2];
        let low = aoi21(Quiet::High);
        let flips = low.read_flips(&log(&[(0.3501, 70.0), (0.3499, 70.0)], 1e-7), deck, &probes, Start::OperatingPoint).unwrap();
        assert_eq!(flips, [true, false]);
        let high = aoi21(Quiet::Low);
        assert!(high.output_high);
        let flips = high.read_flips(&log(&[(0.3501, 70.0), (0.3499, 70.0)], 0.7), deck, &probes, Start::OperatingPoint).unwrap();
        assert_eq!(flips, [false, true]);

        // the window of these probes ends at 160 ps: an extreme that comes late is undecided, unless it flipped
        let late = low.read_flips(&log(&[(0.3, 131.0)], 1e-7), deck, &probes[..1], Start::OperatingPoint).unwrap_err().to_string();
        println!("{late}");
        assert!(late.contains("too near the end") && late.contains("noise_step01/deck.sp"), "{late}");
        assert_eq!(low.read_flips(&log(&[(0.3, 129.0)], 1e-7), deck, &probes[..1], Start::OperatingPoint).unwrap(), [false]);
        assert_eq!(low.read_flips(&log(&[(0.4, 159.0)], 1e-7), deck, &probes[..1], Start::OperatingPoint).unwrap(), [true]);

        // an output off its quiet level when the glitch starts fails
        let off = low.read_flips(&log(&[(0.3, 70.0)], 0.071), deck, &probes[..1], Start::OperatingPoint).unwrap_err().to_string();
        println!("{off}");
        assert!(off.contains("off its quiet output level"), "{off}");
        assert!(low.read_flips(&log(&[(0.3, 70.0)], 0.069), deck, &probes[..1], Start::OperatingPoint).is_ok());

        // a missing, failed or garbled measure fails and names the deck
        let good = log(&[(0.3, 70.0), (0.2, 70.0)], 1e-7);
        let cases = [
            ("missing copy", good.replace("peak1 ", "other1 "), "peak1 is not in the log"),
            ("missing before", good.replace("before0 ", "other0 "), "before0 is not in the log"),
            ("failed", good.replacen("3e-1 at=  7e-11", "failed", 1), "cannot read measure peak0"),
            ("garbled value", good.replacen("3e-1", "3x-1", 1), "no number"),
            ("garbled time", good.replacen("7e-11", "7e-1x", 1), "no time"),
        ];
        for (what, text, expected) in cases {
            assert_ne!(text, good, "{what}: the case changed nothing");
            let error = format!("{:#}", low.read_flips(&text, deck, &probes, Start::OperatingPoint).unwrap_err());
            println!("{what}: {error}");
            assert!(error.contains(expected) && error.contains("noise_step01/deck.sp"), "{what}: {error}");
        }
    }

    #[test]
    fn options_refuse_unusable_axes() {
        let good = Options::new(Path::new("build"), 2);
        good.check().unwrap();
        assert_eq!(good.points().len(), WIDTHS.len() * LOADS.len());
        assert_eq!(good.points()[1], (WIDTHS[0], LOADS[1]));
        let cases = [
            Options { widths: vec![10.0], ..good.clone() },
            Options { widths: vec![10.0, 10.0], ..good.clone() },
            Options { loads: vec![2.0, 1.0], ..good.clone() },
            Options { loads: vec![0.0, 1.0], ..good.clone() },
            Options { loads: vec![1.0, f64::NAN], ..good.clone() },
            Options { ceiling: 0.0, ..good.clone() },
        ];
        for options in cases {
            println!("{:?} {:?} {}: {}", options.widths, options.loads, options.ceiling, options.check().unwrap_err());
        }
    }

    /// INVx3_R-like model of one quiet-low curve on widths 1 to 5 and loads 1 to 3
    fn dense(values: Vec<f64>) -> NoiseModel {
        let table = Table::new(vec![vec![1.0, 2.0, 3.0, 4.0, 5.0], vec![1.0, 2.0, 3.0]], values).unwrap();
        NoiseModel {
            cell: "INVx3_ASAP7_75t_R".into(),
            corner: "tt_25c".into(),
            process: "tt".into(),
            voltage: 0.7,
            temperature: 25.0,
            pins: vec![PinNoise { pin: "A".into(), states: vec![StateNoise { when: String::new(), curves: vec![Curve { quiet: Quiet::Low, table }] }] }],
        }
    }

    #[test]
    fn axis_errors_take_the_worst_midpoint() {
        // a plane interpolates exactly
        let plane: Vec<f64> = (1..=5).flat_map(|width| (1..=3).map(move |load| 0.3 + 0.01 * f64::from(width) + 0.02 * f64::from(load))).collect();
        let exact = axis_errors(&dense(plane), &[1.0, 3.0, 5.0], &[1.0, 3.0]).unwrap();
        println!("{exact:?}");
        assert!(exact[0].error.abs() < 1e-12 && exact[0].points == 9);

        // bumps at two midpoints of unequal size, in both orders
        for (bumps, width) in [([0.01, -0.02], 4.0), ([-0.02, 0.01], 2.0)] {
            let mut values = vec![0.5; 15];
            values[3] += bumps[0];
            values[9] += bumps[1];
            let found = axis_errors(&dense(values), &[1.0, 3.0, 5.0], &[1.0, 3.0]).unwrap();
            println!("bumps {bumps:?}: {:?}", found[0]);
            assert_eq!((found[0].width, found[0].load), (width, 1.0));
            assert!((found[0].error - 0.02).abs() < 1e-12);
        }

        // a load midpoint counts too, and axes that miss the dense points fail
        let mut values = vec![0.5; 15];
        values[7] = 0.45;
        let found = axis_errors(&dense(values), &[1.0, 3.0, 5.0], &[1.0, 3.0]).unwrap();
        assert_eq!((found[0].width, found[0].load), (3.0, 2.0));
        assert!((found[0].error - 0.05).abs() < 1e-12);
        let plane = || dense(vec![0.5; 15]);
        assert!(axis_errors(&plane(), &[1.0, 4.0], &[1.0, 3.0]).unwrap_err().to_string().contains("midway between 1 and 4"));
        assert!(axis_errors(&plane(), &[1.0, 3.5], &[1.0, 3.0]).unwrap_err().to_string().contains("no point at 3.5"));
        assert!(axis_errors(&plane(), &[1.0, 3.0], &[2.0]).is_err());
    }

    #[test]
    fn differences_take_the_worst_point_and_count_immune_ones() {
        let mut immune = vec![0.5; 15];
        immune[14] = 0.7;
        let reference = dense(immune);
        for (first, second, load) in [(0.51, 0.47, 3.0), (0.47, 0.51, 2.0)] {
            let mut values = vec![0.5; 15];
            values[1] = first;
            values[2] = second;
            values[14] = 0.69;
            let found = differences(&dense(values), &reference).unwrap();
            println!("{first} and {second}: {:?}", found[0]);
            assert_eq!((found[0].width, found[0].load, found[0].immune_in_one), (1.0, load, 1));
            assert!((found[0].difference + 0.03).abs() < 1e-12);
        }

        // other axes, another cell or a missing curve fail
        let mut moved = dense(vec![0.5; 15]);
        moved.pins[0].states[0].curves[0].table.axes[1][2] = 4.0;
        assert!(differences(&moved, &reference).is_err());
        let other = NoiseModel { cell: "INVx3_ASAP7_75t_L".into(), ..dense(vec![0.5; 15]) };
        assert!(differences(&other, &reference).is_err());
        let mut high = dense(vec![0.5; 15]);
        high.pins[0].states[0].curves[0].quiet = Quiet::High;
        assert!(differences(&high, &reference).unwrap_err().to_string().contains("noise_immunity_low"));
    }

    /// INVx3_R pin A at tt_25c on two widths and two loads, in ngspice
    #[test]
    fn invx3_small_table_in_ngspice() {
        let kit = Kit::open("asap7").unwrap();
        let build = Scratch::new("immunity-invx3").unwrap();
        let options = Options { widths: vec![10.0, 320.0], loads: vec![0.5, 64.0], ..Options::new(&build, 2) };
        let receivers = vec![ReceiverPins { flavour: Flavour::R, kind: cells::find("INVx3").unwrap(), pins: vec!["A".into()] }];
        let written = characterise(&kit, &[(corner(), receivers)], &options).unwrap();
        assert_eq!(written, [noise_path(&build, "tt_25c", "INVx3_ASAP7_75t_R")]);
        let model = NoiseModel::read(&written[0]).unwrap();
        assert_eq!(model.pins.len(), 1);
        for quiet in Quiet::BOTH {
            let table = model.curve("A", "", quiet).unwrap();
            println!("{}: {:?}", quiet.table_name(), table.values);

            // narrow and heavy is immune, wide and light flips lowest, and a load raises the height
            let at = |width: f64, load: f64| table.at(&[width, load]).unwrap();
            assert_eq!(at(10.0, 64.0), 0.7);
            assert!(at(320.0, 0.5) < at(10.0, 0.5) && at(320.0, 0.5) < at(320.0, 64.0) && at(320.0, 64.0) < 0.7);
            assert!(at(320.0, 0.5) > 0.3);
        }
        assert!(build.join("runs/noise_step20").is_dir() && !build.join("runs/noise_step21").exists());
    }
}
