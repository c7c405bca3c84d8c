// Noise model playback

use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::bench::{BenchFiles, Signoff, signoff_corner};
use super::gates;
use crate::case::stage::CellPin;
use crate::catalogue::cells;
use crate::catalogue::logic::Expr;
use crate::catalogue::variant::noise_sample;
use crate::kit::{Flavour, Kit};
use crate::model::driver::parse_when;
use crate::model::noise::{NoiseModel, Quiet, noise_path, same_state};
use crate::model::table::Table;
use crate::solver::glitch::Triangle;
use crate::spice::output::measure;
use crate::spice::stage::{StageBench, connect, ports, side_inputs};
use crate::spice::{Job, Pool, number, run_stop};
use crate::write::plot;

/// Bisection steps inside the interval that brackets the flip
pub const STEPS: usize = 4;

/// Start of every glitch (ps)
const GLITCH_START_PS: f64 = 20.0;

/// Run time past the end of the widest glitch (ps), so that a two-stage cell's output can peak.
/// An output that still stands away from its quiet level in the last half of it fails the run.
const SETTLE_PS: f64 = 150.0;

/// Largest time step (ps), and the share of a glitch's width that it may not pass
const CEILING_PS: f64 = 1.0;
const CEILING_SHARE: f64 = 0.05;

/// Output excursion (share of VDD) below which an extreme late in the run is only the quiet level
const QUIET_SHARE: f64 = 0.01;

/// A model height this close below VDD (V) is the immune value, because a blend of entries equal
/// to VDD can land a rounding step below it
const IMMUNE_SLACK: f64 = 1e-9;

/// Rounds that a point can need: its window, the window below VDD of an immune point that flips,
/// one extension out of the window, and the bisection steps
const ROUNDS: usize = 3 + STEPS;

/// One point of a table that is played back
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    /// Glitch width at half height (ps)
    pub width: f64,
    /// Output load (fF)
    pub load: f64,
    pub on_grid: bool,
    /// The model's immunity there (V)
    pub model: f64,
}

/// Indices of the grid points played back along one axis: both ends and the points nearest a
/// third and two thirds of the way
pub fn grid_indices(count: usize) -> Vec<usize> {
    let last = count.saturating_sub(1);
    let mut chosen: Vec<usize> = (0..=3).map(|part| (part as f64 * last as f64 / 3.0).round() as usize).collect();
    chosen.dedup();
    chosen
}

/// Indices of the intervals whose middles are played back along one axis: the first, the middle
/// one and the last
pub fn interval_indices(count: usize) -> Vec<usize> {
    let last = count.saturating_sub(2);
    let mut chosen = vec![0, last / 2, last];
    chosen.dedup();
    chosen
}

/// The points of a width-by-load table: grid points, then the middles of chosen intervals in
/// both axes at once, each with the model's value
pub fn choose_points(table: &Table) -> Result<Vec<Point>> {
    ensure!(table.axes.len() == 2, "an immunity table has 2 axes, width and load, not {}", table.axes.len());
    let (widths, loads) = (&table.axes[0], &table.axes[1]);
    let mut points = Vec::new();

    // grid points
    for &row in &grid_indices(widths.len()) {
        for &column in &grid_indices(loads.len()) {
            points.push(Point { width: widths[row], load: loads[column], on_grid: true, model: table.value(&[row, column]) });
        }
    }

    // middles of intervals, off the grid in both axes
    for &row in &interval_indices(widths.len()) {
        for &column in &interval_indices(loads.len()) {
            let width = 0.5 * (widths[row] + widths[row + 1]);
            let load = 0.5 * (loads[column] + loads[column + 1]);
            points.push(Point { width, load, on_grid: false, model: table.at(&[width, load])? });
        }
    }
    Ok(points)
}

/// One glitch at a point: its height (V) and the extreme of the receiver's output (V)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Trial {
    pub height: f64,
    pub extreme: f64,
    pub flips: bool,
}

/// Where a point's flip was found
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    /// Highest height that left the output on its side (V)
    pub holds: f64,
    /// Lowest height that flipped it, none where even VDD did not
    pub flips: Option<f64>,
    /// The middle of the two, or VDD where nothing flipped, as the model writes an immune point
    pub estimate: f64,
}

/// How a point's flip lies against its window
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Verdict {
    /// The model says immune and a full-VDD glitch did not flip the output
    Confirmed,
    /// The model gives a height, but a full-VDD glitch did not flip the output
    Immune,
    /// The flip lies within the window around the model's height
    Inside,
    /// The flip lies outside the window, so more than two bounds off
    Outside,
}

impl Verdict {
    pub fn describe(self) -> &'static str {
        match self {
            Verdict::Confirmed => "immune, confirmed",
            Verdict::Immune => "no flip up to VDD",
            Verdict::Inside => "inside the window",
            Verdict::Outside => "outside the window",
        }
    }
}

/// What the next round of a search runs
#[derive(Clone, Debug, PartialEq)]
enum Decision {
    Run(Vec<f64>),
    Bisect(f64),
    Done(Found),
}

/// The playback search of one point: a window of heights around the model's, then bisection
/// inside the interval that brackets the flip
#[derive(Clone, Debug)]
pub struct Search {
    pub model: f64,
    pub vdd: f64,
    /// The immunity bound (V)
    pub bound: f64,
    pub trials: Vec<Trial>,
    bisections: usize,
    bisecting: bool,
}

impl Search {
    pub fn new(model: f64, vdd: f64, bound: f64) -> Result<Search> {
        ensure!(vdd.is_finite() && vdd > 0.0, "VDD {vdd} V is not positive");
        ensure!(bound.is_finite() && bound > 0.0, "the immunity bound {bound} V is not positive");
        ensure!(model.is_finite() && model > 0.0 && model <= vdd, "model height {model} V lies outside 0 to VDD ({vdd} V)");
        Ok(Search { model, vdd, bound, trials: Vec::new(), bisections: 0, bisecting: false })
    }

    pub fn immune_model(&self) -> bool {
        self.model >= self.vdd - IMMUNE_SLACK
    }

    /// The model's height less and plus one and two bounds, clamped to 0 and VDD, lowest first
    pub fn window(&self) -> Vec<f64> {
        let mut heights: Vec<f64> = if self.immune_model() {
            vec![self.vdd - 2.0 * self.bound, self.vdd - self.bound, self.vdd]
        } else {
            [-2.0, -1.0, 1.0, 2.0].iter().map(|share| self.model + share * self.bound).collect()
        };
        for height in &mut heights {
            *height = height.clamp(0.0, self.vdd);
        }
        heights.dedup();
        heights
    }

    fn tried(&self, height: f64) -> bool {
        self.trials.iter().any(|trial| trial.height == height)
    }

    /// Heights two bounds apart from `from` out to the rail, the rail included
    fn outward(&self, from: f64, up: bool) -> Vec<f64> {
        let step = 2.0 * self.bound;
        let mut heights = Vec::new();
        let mut height = from;
        loop {
            height += if up { step } else { -step };
            if (up && height >= self.vdd - 0.5 * self.bound) || (!up && height <= 0.5 * self.bound) {
                break;
            }
            heights.push(height);
        }
        heights.push(if up { self.vdd } else { 0.0 });
        if !up {
            heights.reverse();
        }
        heights
    }

    fn decide(&self) -> Result<Decision> {
        if self.trials.is_empty() {
            return Ok(Decision::Run(if self.immune_model() { vec![self.vdd] } else { self.window() }));
        }
        let holds = self.trials.iter().filter(|trial| !trial.flips).map(|trial| trial.height).reduce(f64::max);
        let flips = self.trials.iter().filter(|trial| trial.flips).map(|trial| trial.height).reduce(f64::min);
        if let Some(lowest) = flips.filter(|lowest| *lowest <= 0.0) {
            bail!("the output flips with a glitch of {lowest} V, so the receiver is not settled at its quiet level");
        }
        match (holds, flips) {
            (Some(holds), Some(flips)) if holds >= flips => {
                bail!("the output flips at {:.2} mV but not at the higher {:.2} mV", 1e3 * flips, 1e3 * holds)
            }
            (Some(holds), Some(flips)) if self.bisections < STEPS => Ok(Decision::Bisect(0.5 * (holds + flips))),
            (Some(holds), Some(flips)) => Ok(Decision::Done(Found { holds, flips: Some(flips), estimate: 0.5 * (holds + flips) })),
            (Some(holds), None) if holds >= self.vdd => Ok(Decision::Done(Found { holds, flips: None, estimate: self.vdd })),
            (Some(holds), None) => {
                let above: Vec<f64> = self.window().into_iter().filter(|height| *height > holds && !self.tried(*height)).collect();
                Ok(Decision::Run(if above.is_empty() { self.outward(holds, true) } else { above }))
            }
            (None, Some(flips)) => {
                let below: Vec<f64> = self.window().into_iter().filter(|height| *height < flips && !self.tried(*height)).collect();
                Ok(Decision::Run(if below.is_empty() { self.outward(flips, false) } else { below }))
            }
            (None, None) => bail!("a search with trials holds neither a flip nor a hold"),
        }
    }

    /// Heights of the next round, none once the flip is found
    pub fn next_heights(&mut self) -> Result<Vec<f64>> {
        let decision = self.decide()?;
        self.bisecting = matches!(decision, Decision::Bisect(_));
        Ok(match decision {
            Decision::Run(heights) => heights,
            Decision::Bisect(height) => vec![height],
            Decision::Done(_) => Vec::new(),
        })
    }

    pub fn record(&mut self, trials: &[Trial]) {
        self.trials.extend_from_slice(trials);
        if std::mem::take(&mut self.bisecting) {
            self.bisections += 1;
        }
    }

    pub fn found(&self) -> Result<Found> {
        match self.decide()? {
            Decision::Done(found) => Ok(found),
            _ => bail!("the search at {:.2} mV has not found its flip", 1e3 * self.model),
        }
    }

    /// The error of a finished search as a share of the bound, with its verdict
    pub fn judge(&self) -> Result<(Found, f64, Verdict)> {
        let found = self.found()?;
        let ratio = error_ratio(found.estimate, self.model, self.bound);
        let window = self.window();
        let (lowest, highest) = (window[0], window[window.len() - 1]);
        let verdict = match found.flips {
            None if self.immune_model() => Verdict::Confirmed,
            None if highest >= self.vdd => Verdict::Immune,
            Some(_) if found.estimate >= lowest && found.estimate <= highest => Verdict::Inside,
            _ => Verdict::Outside,
        };
        Ok((found, ratio, verdict))
    }
}

/// The distance between the playback's flip and the model's height as a share of the bound
pub fn error_ratio(estimate: f64, model: f64, bound: f64) -> f64 {
    (estimate - model).abs() / bound
}

/// Whether an output extreme, given as its offset from VDD/2 (V), lies past VDD/2 from the
/// output's quiet level. An extreme at VDD/2 exactly is undecided, and an error.
pub fn flips(offset: f64, output_high: bool) -> Result<bool> {
    ensure!(offset.is_finite(), "output extreme {offset} V from VDD/2 is not a number");
    ensure!(offset != 0.0, "the output extreme sits at VDD/2 exactly, which decides nothing");
    Ok(if output_high { offset < 0.0 } else { offset > 0.0 })
}

/// Largest time step (ps) of a deck whose narrowest glitch is `width` wide: a twentieth of the
/// width, at most 1 ps, rounded down to a power of two so that glitches of near widths share a
/// deck. A 5 ps glitch on INVx3_R into 0.5 fF dipped its output 7 mV further with a 1 ps ceiling
/// than with 0.1 ps among glitches of other widths, and within 0.1 mV of it with 0.25 ps.
pub fn ceiling(width: f64) -> f64 {
    let raw = (CEILING_SHARE * width).min(CEILING_PS);
    2f64.powf(raw.log2().floor())
}

/// One immunity table of the sample
#[derive(Clone, Debug)]
pub struct Subject {
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub quiet: Quiet,
    pub table: Table,
}

impl Subject {
    pub fn label(&self) -> String {
        match self.when.is_empty() {
            true => format!("{} {}, quiet {}", self.cell, self.pin, self.quiet.name()),
            false => format!("{} {} when {}, quiet {}", self.cell, self.pin, self.when, self.quiet.name()),
        }
    }

    /// Run folder name, the side state written with words
    pub fn job_name(&self) -> Result<String> {
        let mut name = format!("{}_{}", self.cell, self.pin);
        for (pin, high) in parse_when(&self.when, &self.pin)? {
            write!(name, "_{pin}{}", if high { "high" } else { "low" })?;
        }
        write!(name, "_quiet{}", self.quiet.name())?;
        Ok(name)
    }

    pub fn instance(&self) -> Result<CellPin> {
        let (kind, flavour) = split_cell(&self.cell)?;
        Ok(CellPin { cell: kind.base.into(), flavour: flavour.name().into(), pin: self.pin.clone(), side: self.when.clone() })
    }

    /// Whether the output sits high while the pin is quiet. The side state must let the pin move
    /// the output.
    pub fn output_high(&self) -> Result<bool> {
        let instance = self.instance()?;
        let expression = Expr::parse(cells::find(&instance.cell)?.function)?;
        let side = instance.side_state()?;
        let input_high = self.quiet == Quiet::High;
        let quiet = expression.with(&self.pin, input_high, &side)?;
        let moved = expression.with(&self.pin, !input_high, &side)?;
        ensure!(quiet != moved, "{}: the side state does not let the pin move the output", self.label());
        Ok(quiet)
    }
}

/// The kind and flavour of a full cell name such as INVx3_ASAP7_75t_R
pub fn split_cell(cell: &str) -> Result<(&'static cells::CellKind, Flavour)> {
    for kind in &cells::CELLS {
        for flavour in Flavour::ALL {
            if flavour.cell_name(kind.base) == cell {
                return Ok((kind, flavour));
            }
        }
    }
    bail!("{cell} is not one of zephrc's cells")
}

/// One glitch of a deck: the point it plays back and its height (V)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Copy {
    pub point: usize,
    pub height: f64,
}

/// The deck of one round of one table: a receiver copy per glitch
pub fn playback_deck(subject: &Subject, points: &[Point], copies: &[Copy], bench: &StageBench) -> Result<String> {
    write_deck(subject, points, copies, bench).with_context(|| format!("playback deck of {}", subject.label()))
}

fn write_deck(subject: &Subject, points: &[Point], copies: &[Copy], bench: &StageBench) -> Result<String> {
    let vdd = bench.vdd;
    ensure!(vdd.is_finite() && vdd > 0.0, "supply {vdd} V is not positive");
    ensure!(!copies.is_empty(), "the deck has no glitch to run");
    let cells_text = bench.cells_text()?;
    let instance = subject.instance()?;
    let cell = instance.full_name()?;
    let cell_ports = ports(&cells_text, &cell, bench.cells)?;
    let side = side_inputs("side", &instance, vdd)?;
    let extreme = if subject.output_high()? { "min" } else { "max" };
    let (rail, other) = subject.quiet.rails(vdd);

    // Hang a copy on each glitch
    let mut receivers = Vec::new();
    let mut measures = Vec::new();
    let (mut widest, mut narrowest) = (0.0f64, f64::INFINITY);
    for (index, copy) in copies.iter().enumerate() {
        let point = points.get(copy.point).with_context(|| format!("glitch {index} names point {}, of {}", copy.point, points.len()))?;
        ensure!(point.load.is_finite() && point.load > 0.0, "point {} has the load {} fF", copy.point, point.load);
        ensure!((0.0..=vdd).contains(&copy.height), "glitch {index} of {} V lies outside 0 to VDD", copy.height);
        let glitch = Triangle::new(rail, other, copy.height, point.width, GLITCH_START_PS)?;
        let corners: Vec<String> = glitch.points().iter().map(|(time, volts)| format!("{time:.6}p {}", number(*volts))).collect();
        let (input, output) = (format!("g{index}"), format!("y{index}"));
        let nodes = connect(&cell, &cell_ports, &instance, &input, &output, &side)?;
        receivers.push(format!("* glitch {index}: point {}, {} ps, {} fF, {:.6} V", copy.point, point.width, point.load, copy.height));
        receivers.push(format!("v{input} {input} 0 pwl({})", corners.join(" ")));
        receivers.push(format!("x{index} {} {cell} dtemp=0", nodes.join(" ")));
        receivers.push(format!("c{index} {output} 0 {}", number(point.load * 1e-15)));
        receivers.push(format!("e{index} d{index} 0 {output} half 1"));
        measures.push(format!(".meas tran ex{index} {extreme} v(d{index})"));
        widest = widest.max(point.width);
        narrowest = narrowest.min(point.width);
    }

    let mut fields = BTreeMap::new();
    fields.insert("table", subject.label());
    fields.insert("header", bench.header.display().to_string());
    fields.insert("cells", bench.cells.display().to_string());
    fields.insert("vdd", format!("{vdd}"));
    fields.insert("half", format!("{}", 0.5 * vdd));
    fields.insert("side", side.into_iter().map(|(_, _, source)| source).collect::<Vec<_>>().join("\n"));
    fields.insert("receivers", receivers.join("\n"));
    fields.insert("stop", run_stop(stop_time(widest)));
    fields.insert("ceiling", format!("{}", ceiling(narrowest)));
    fields.insert("measures", measures.join("\n"));
    crate::spice::deck("noise_playback", &subject.label(), &fields)
}

/// End (ps) of a deck whose widest glitch is `width` wide, before `run_stop` moves it off the grid
fn stop_time(width: f64) -> f64 {
    GLITCH_START_PS + 2.0 * width + SETTLE_PS
}

/// An output extreme as ngspice measured it: its offset from VDD/2 (V) and its time (ps)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Extreme {
    pub offset: f64,
    pub at: f64,
}

/// The output extreme of each of `count` glitches from a playback deck's log. A missing, failed
/// or garbled measure is an error.
pub fn read_extremes(log: &str, count: usize) -> Result<Vec<Extreme>> {
    let mut extremes = Vec::with_capacity(count);
    for index in 0..count {
        let name = format!("ex{index}");
        let failed = log.lines().find(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() > 2 && words[0].eq_ignore_ascii_case(".meas") && words[2].eq_ignore_ascii_case(&name) && line.contains("failed")
        });
        if let Some(line) = failed {
            bail!("measure {name} failed: '{}'", line.trim());
        }
        let offset = measure(log, &name)?;
        ensure!(offset.is_finite(), "measure {name} is {offset}");

        // read the time after "at="
        let line = log
            .lines()
            .find(|line| line.split('=').next().is_some_and(|key| key.trim().eq_ignore_ascii_case(&name)))
            .with_context(|| format!("measure {name} is not in the log"))?;
        let at = line
            .split_once("at=")
            .and_then(|(_, rest)| rest.split_whitespace().next())
            .with_context(|| format!("measure {name} has no time: '{}'", line.trim()))?;
        let seconds: f64 = at.parse().with_context(|| format!("measure {name} has no time: '{}'", line.trim()))?;
        ensure!(seconds.is_finite(), "measure {name} has the time {seconds}");
        extremes.push(Extreme { offset, at: seconds * 1e12 });
    }
    Ok(extremes)
}

/// Fails where an output still stands away from its quiet level in the last half of the settling
/// time, since the run then ended before the output had peaked
pub fn check_settled(extreme: Extreme, widest: f64, vdd: f64, output_high: bool) -> Result<()> {
    let quiet = if output_high { 0.5 * vdd } else { -0.5 * vdd };
    let late = stop_time(widest) - 0.5 * SETTLE_PS;
    ensure!(
        extreme.at <= late || (extreme.offset - quiet).abs() < QUIET_SHARE * vdd,
        "the output reached its extreme of {:.4} V at {:.1} ps, in the last {} ps of the run, so the run may have ended before it peaked",
        extreme.offset + 0.5 * vdd,
        extreme.at,
        0.5 * SETTLE_PS
    );
    Ok(())
}

/// One point after playback
#[derive(Clone, Debug)]
pub struct PointPlayback {
    pub point: Point,
    pub window: Vec<f64>,
    pub trials: Vec<Trial>,
    pub found: Found,
    pub ratio: f64,
    pub verdict: Verdict,
}

impl PointPlayback {
    /// Flip less model (V), positive where the model flips below ngspice
    pub fn signed_error(&self) -> f64 {
        self.found.estimate - self.point.model
    }
}

/// One table after playback
#[derive(Clone, Debug)]
pub struct TablePlayback {
    pub subject: Subject,
    pub points: Vec<PointPlayback>,
    pub decks: usize,
    pub glitches: usize,
    pub ngspice_seconds: f64,
}

impl TablePlayback {
    pub fn worst(&self) -> Option<&PointPlayback> {
        worst(&self.points)
    }
}

/// The point of largest error, the first of equal ones
pub fn worst(points: &[PointPlayback]) -> Option<&PointPlayback> {
    points.iter().fold(None, |worst: Option<&PointPlayback>, point| match worst {
        Some(known) if known.ratio >= point.ratio => Some(known),
        _ => Some(point),
    })
}

/// The glitches of one deck, and its job name
struct Planned {
    name: String,
    copies: Vec<Copy>,
}

/// A table while it is played back
struct Playing {
    subject: Subject,
    name: String,
    output_high: bool,
    points: Vec<Point>,
    searches: Vec<Search>,
    planned: Vec<Planned>,
    decks: usize,
    glitches: usize,
    ngspice_seconds: f64,
}

impl Playing {
    fn new(subject: Subject, vdd: f64, bound: f64) -> Result<Playing> {
        let points = choose_points(&subject.table).with_context(|| subject.label())?;
        let searches = points.iter().map(|point| Search::new(point.model, vdd, bound)).collect::<Result<Vec<_>>>().with_context(|| subject.label())?;
        Ok(Playing {
            name: subject.job_name()?,
            output_high: subject.output_high()?,
            subject,
            points,
            searches,
            planned: Vec::new(),
            decks: 0,
            glitches: 0,
            ngspice_seconds: 0.0,
        })
    }

    /// Plans the glitches of the next round, one deck for each step ceiling, none once every
    /// point has found its flip
    fn plan(&mut self) -> Result<()> {
        let mut copies = Vec::new();
        for (index, search) in self.searches.iter_mut().enumerate() {
            let point = &self.points[index];
            let heights = search.next_heights().with_context(|| format!("{} at {} ps and {} fF", self.subject.label(), point.width, point.load))?;
            copies.extend(heights.into_iter().map(|height| Copy { point: index, height }));
        }
        let mut ceilings: Vec<f64> = copies.iter().map(|copy| ceiling(self.points[copy.point].width)).collect();
        ceilings.sort_by(f64::total_cmp);
        ceilings.dedup();
        self.planned = ceilings
            .into_iter()
            .map(|step| Planned {
                name: format!("{}_step{step}p", self.name),
                copies: copies.iter().copied().filter(|copy| ceiling(self.points[copy.point].width) == step).collect(),
            })
            .collect();
        Ok(())
    }

    fn jobs(&self, bench: &StageBench) -> Result<Vec<Job>> {
        self.planned
            .iter()
            .map(|planned| Ok(Job { name: planned.name.clone(), deck: playback_deck(&self.subject, &self.points, &planned.copies, bench)? }))
            .collect()
    }

    /// Hands each point the results of its glitches in the finished runs of this round
    fn collect(&mut self, finished: &mut BTreeMap<String, crate::spice::Finished>, vdd: f64) -> Result<()> {
        let mut trials: Vec<Vec<Trial>> = vec![Vec::new(); self.points.len()];
        for planned in &self.planned {
            let done = finished.remove(&planned.name).with_context(|| format!("no run came back for {}", planned.name))?;
            let deck = done.folder.join("deck.sp");
            let widest = planned.copies.iter().map(|copy| self.points[copy.point].width).fold(0.0, f64::max);
            let extremes = read_extremes(&done.log, planned.copies.len()).with_context(|| format!("in {}", deck.display()))?;
            for (copy, extreme) in planned.copies.iter().zip(extremes) {
                let within = || format!("glitch of {} V at point {} in {}", copy.height, copy.point, deck.display());
                check_settled(extreme, widest, vdd, self.output_high).with_context(within)?;
                let flip = flips(extreme.offset, self.output_high).with_context(within)?;
                trials[copy.point].push(Trial { height: copy.height, extreme: extreme.offset + 0.5 * vdd, flips: flip });
            }
            self.decks += 1;
            self.glitches += planned.copies.len();
            self.ngspice_seconds += done.elapsed.as_secs_f64();
        }
        for (search, found) in self.searches.iter_mut().zip(&trials) {
            if !found.is_empty() {
                search.record(found);
            }
        }
        Ok(())
    }

    fn finish(self) -> Result<TablePlayback> {
        let mut points = Vec::new();
        for (point, search) in self.points.into_iter().zip(self.searches) {
            let (found, ratio, verdict) = search
                .judge()
                .with_context(|| format!("{} at {} ps and {} fF after {}", self.subject.label(), point.width, point.load, crate::count(ROUNDS, "round")))?;
            points.push(PointPlayback { point, window: search.window(), trials: search.trials, found, ratio, verdict });
        }
        Ok(TablePlayback { subject: self.subject, points, decks: self.decks, glitches: self.glitches, ngspice_seconds: self.ngspice_seconds })
    }
}

/// Plays every table back on the bench, the decks of all tables of a round in one batch
pub fn play(subjects: Vec<Subject>, bench: &StageBench, pool: &Pool, bound: f64) -> Result<Vec<TablePlayback>> {
    let vdd = bench.vdd;
    let mut tables = subjects.into_iter().map(|subject| Playing::new(subject, vdd, bound)).collect::<Result<Vec<_>>>()?;
    let mut names = std::collections::BTreeSet::new();
    if let Some(twice) = tables.iter().find(|table| !names.insert(table.name.clone())) {
        bail!("{} appears twice in the sample", twice.subject.label());
    }

    for round in 0..ROUNDS {
        // Write each table's decks of this round
        let mut jobs = Vec::new();
        for table in &mut tables {
            table.plan()?;
            jobs.extend(table.jobs(bench)?);
        }
        if jobs.is_empty() {
            break;
        }
        let glitches: usize = tables.iter().flat_map(|table| &table.planned).map(|planned| planned.copies.len()).sum();
        eprintln!("verify noise round {round}: {} of {glitches} glitches", crate::count(jobs.len(), "deck"));

        // Run them and read every glitch
        let mut finished: BTreeMap<String, crate::spice::Finished> = pool.run(&format!("round{round}"), jobs)?.into_iter().map(|done| (done.name.clone(), done)).collect();
        for table in &mut tables {
            table.collect(&mut finished, vdd)?;
        }
    }
    tables.into_iter().map(Playing::finish).collect()
}

/// The immunity tables of the sample, every side state and both quiet levels of every sampled
/// pin. A missing model, pin, state or table is an error.
pub fn sampled_tables(build: &Path, corner: &str, vdd: f64, sample: &[(String, Vec<String>)]) -> Result<Vec<Subject>> {
    let mut subjects = Vec::new();
    for (cell, pins) in sample {
        let path = noise_path(build, corner, cell);
        let model = NoiseModel::read(&path).with_context(|| format!("{cell} is in the noise sample at {corner}; `zephrc noise` writes its model"))?;
        ensure!(model.cell == *cell && model.corner == corner, "{} holds {} at {}, where {cell} at {corner} was expected", path.display(), model.cell, model.corner);
        ensure!(model.voltage == vdd, "{} was characterised at {} V, and the corner's VDD is {vdd} V", path.display(), model.voltage);
        let (kind, _) = split_cell(cell)?;
        for pin in pins {
            let (_, states) = kind.arcs.iter().find(|(known, _)| known == pin).with_context(|| format!("{cell} has no input pin {pin}"))?;
            let noise = model.pin(pin)?;
            for held in &noise.states {
                ensure!(
                    states.iter().any(|state| same_state(state, &held.when, pin)),
                    "{} holds pin {pin} in side state '{}', which the cell's arcs do not list",
                    path.display(),
                    held.when
                );
            }
            for state in states.iter() {
                for quiet in Quiet::BOTH {
                    let table = model.curve(pin, state, quiet).with_context(|| format!("in {}", path.display()))?;
                    subjects.push(Subject { cell: cell.clone(), pin: pin.clone(), when: state.to_string(), quiet, table: table.clone() });
                }
            }
        }
    }
    Ok(subjects)
}

/// Options of the noise bench
pub struct NoiseOptions {
    pub variant: String,
    pub variants: PathBuf,
    pub gates: PathBuf,
    pub limits: PathBuf,
    pub build: PathBuf,
    pub output: PathBuf,
    pub workers: usize,
}

pub struct NoiseSummary {
    pub corner: String,
    pub temperature: f64,
    pub vdd: f64,
    pub percent: f64,
    pub bound: f64,
    pub variant: String,
    pub tables: Vec<TablePlayback>,
    pub wall_seconds: f64,
}

impl NoiseSummary {
    pub fn worst(&self) -> Option<(&TablePlayback, &PointPlayback)> {
        let mut found: Option<(&TablePlayback, &PointPlayback)> = None;
        for table in &self.tables {
            if let Some(point) = table.worst()
                && found.is_none_or(|(_, known)| point.ratio > known.ratio)
            {
                found = Some((table, point));
            }
        }
        found
    }
}

/// Plays back the variant's noise sample at signoff's corner against signoff's netlist
pub fn verify_noise(options: &NoiseOptions, signoff: &Signoff, kit: &Kit) -> Result<NoiseSummary> {
    let started = std::time::Instant::now();
    let percent = gates::bound(&options.gates, "noise", "immunity_pct_vdd")?;
    let (corners, corner) = signoff_corner(&options.limits, signoff)?;
    let bound = percent / 100.0 * corner.vdd;

    // Read every sampled table before any run
    let sample = noise_sample(&options.variants, &options.variant, &corner.name, &corners)?;
    ensure!(!sample.is_empty(), "variant {} samples no noise pin at {}", options.variant, corner.name);
    let subjects = sampled_tables(&options.build, &corner.name, corner.vdd, &sample)?;

    // Copy the cells from signoff's netlist
    let files = BenchFiles::write(&options.output, signoff, sample.iter().map(|(cell, _)| cell.clone()).collect())?;
    let pool = Pool::new(&files.output.join("runs"), &kit.osdi(), options.workers);
    eprintln!(
        "verify noise at {}: {} of variant {} on {}",
        corner.name,
        crate::count(subjects.len(), "table"),
        options.variant,
        crate::count(options.workers, "worker")
    );
    let tables = play(subjects, &files.bench(signoff), &pool, bound)?;
    for table in &tables {
        eprintln!("  {}", table_line(table)?);
    }
    let summary = NoiseSummary {
        corner: corner.name.clone(),
        temperature: corner.temp,
        vdd: corner.vdd,
        percent,
        bound,
        variant: options.variant.clone(),
        tables,
        wall_seconds: started.elapsed().as_secs_f64(),
    };
    plot_errors(&files.output, &summary)?;
    Ok(summary)
}

/// One table's worst point in a line
pub fn table_line(table: &TablePlayback) -> Result<String> {
    let worst = table.worst().with_context(|| format!("{} has no point", table.subject.label()))?;
    Ok(format!(
        "{}: worst {:.3} bounds at {} ps and {} fF, model {:.1} mV, flip {:.1} mV, {}",
        table.subject.label(),
        worst.ratio,
        worst.point.width,
        worst.point.load,
        1e3 * worst.point.model,
        1e3 * worst.found.estimate,
        worst.verdict.describe()
    ))
}

/// Figures for signoff, then each table's worst point on a line of its own
pub fn figures(summary: &NoiseSummary) -> Result<String> {
    let (_, worst) = summary.worst().context("no noise point was played back")?;
    let mut text = String::new();
    writeln!(text, "noise = {:.6}", worst.ratio)?;
    writeln!(text, "noise_tables = {}", summary.tables.len())?;
    writeln!(text, "noise_points = {}", summary.tables.iter().map(|table| table.points.len()).sum::<usize>())?;
    writeln!(text, "noise_glitches = {}", summary.tables.iter().map(|table| table.glitches).sum::<usize>())?;
    writeln!(text, "noise_ngspice_s = {:.1}", summary.tables.iter().map(|table| table.ngspice_seconds).sum::<f64>())?;
    for table in &summary.tables {
        writeln!(text, "{}", table_line(table)?)?;
    }
    Ok(text)
}

fn millivolts(value: f64) -> String {
    format!("{:.1}", 1e3 * value)
}

/// The run's report in Markdown
pub fn report(summary: &NoiseSummary, header: &str) -> Result<String> {
    let mut text = format!("# Noise immunity playback at {}\n\n{header}\n\n", summary.corner);
    writeln!(
        text,
        "Every side state and both quiet levels of each pin that variant {} samples at {} were played back in ngspice on the signoff netlist at {} C and {} V. \
         At each point the receiver took triangle glitches at the model's height less and plus one and two bounds ({} % of VDD, {} mV), clamped to 0 and VDD, \
         and then {STEPS} bisection steps inside the interval that brackets the flip. A glitch flips the output where ngspice's extreme of the output passes VDD/2. \
         The flip is the middle of the last interval, and the error is its distance from the model's height. A point that the model gives as immune takes one full-VDD glitch first, \
         and a point that no glitch up to VDD flips counts as immune, at VDD. A flip outside the window is more than two bounds off, and further runs two bounds apart find it.\n",
        summary.variant,
        summary.corner,
        summary.temperature,
        summary.vdd,
        summary.percent,
        millivolts(summary.bound)
    )?;
    writeln!(
        text,
        "The grid points are the rows and columns at both ends of each axis and nearest a third and two thirds along it. \
         The points between are the middles of the first, the middle and the last interval of each axis, taken together, so each lies off the grid in both axes and the table's model there is its linear interpolation.\n"
    )?;
    text.push_str("| table | points | worst error (bounds) | width (ps) | load (fF) | model (mV) | flip (mV) | decks | glitches | ngspice (s) |\n|---|---|---|---|---|---|---|---|---|---|\n");
    for table in &summary.tables {
        let worst = table.worst().with_context(|| format!("{} has no point", table.subject.label()))?;
        writeln!(
            text,
            "| {} | {} | {:.3} | {} | {} | {} | {} | {} | {} | {:.1} |",
            table.subject.label(),
            table.points.len(),
            worst.ratio,
            worst.point.width,
            worst.point.load,
            millivolts(worst.point.model),
            millivolts(worst.found.estimate),
            table.decks,
            table.glitches,
            table.ngspice_seconds
        )?;
    }
    if let Some((table, worst)) = summary.worst() {
        writeln!(
            text,
            "\nThe worst point is {} at {} ps and {} fF, {:.3} of the bound. The bench took {:.0} s.",
            table.subject.label(),
            worst.point.width,
            worst.point.load,
            worst.ratio,
            summary.wall_seconds
        )?;
    }
    for table in &summary.tables {
        writeln!(text, "\n## {}\n", table.subject.label())?;
        text.push_str("| width (ps) | load (fF) | point | model (mV) | window (mV) | holds / flips (mV) | flip (mV) | error (mV) | error (bounds) | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n");
        for played in &table.points {
            let window: Vec<String> = played.window.iter().map(|height| millivolts(*height)).collect();
            let flipped = played.found.flips.map_or("none up to VDD".to_string(), millivolts);
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} / {} | {} | {:+.1} | {:.3} | {} |",
                played.point.width,
                played.point.load,
                if played.point.on_grid { "grid" } else { "between" },
                millivolts(played.point.model),
                window.join(", "),
                millivolts(played.found.holds),
                flipped,
                millivolts(played.found.estimate),
                1e3 * played.signed_error(),
                played.ratio,
                played.verdict.describe()
            )?;
        }
    }
    Ok(text)
}

/// Draws each point's error against its glitch width
fn plot_errors(folder: &Path, summary: &NoiseSummary) -> Result<()> {
    let stem = format!("noise_{}", summary.corner);
    let mut data = String::new();
    for (on_grid, block) in [(true, "grid points"), (false, "points between")] {
        writeln!(data, "# {block}")?;
        for table in &summary.tables {
            for played in table.points.iter().filter(|played| played.point.on_grid == on_grid) {
                writeln!(data, "{} {:.5} {}", played.point.width, played.signed_error() / summary.bound, played.point.load)?;
            }
        }
        data.push_str("\n\n");
    }
    std::fs::write(folder.join(format!("{stem}.dat")), data)?;
    let mut script = String::new();
    writeln!(script, "set terminal pngcairo size 900,560 font \"sans,9\" noenhanced")?;
    writeln!(script, "set output {}", plot::quoted(&format!("{stem}.png")))?;
    writeln!(script, "set title {}", plot::quoted(&format!("Immunity playback at {}, ngspice flip less model, in bounds of {} mV", summary.corner, millivolts(summary.bound))))?;
    writeln!(script, "set logscale x\nset grid\nset xlabel \"glitch width at half height (ps)\"\nset ylabel \"share of bound\"\nset key outside right")?;
    writeln!(
        script,
        "plot {0} index 0 using 1:2 with points pt 7 ps 0.8 title \"grid points\", {0} index 1 using 1:2 with points pt 4 ps 1.0 title \"points between\", 1 with lines lc rgb \"red\" notitle, -1 with lines lc rgb \"red\" notitle",
        plot::quoted(&format!("{stem}.dat"))
    )?;
    plot::gnuplot(folder, &format!("{stem}.gp"), &script)
}

#[cfg(test)]
mod tests;
