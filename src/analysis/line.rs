//! Repeated lines on the solver

use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::time::Instant;

use super::sakurai::{self, Sizing};
use super::stage::{Models, Placed, Placement, WirePiece, attach, scaled};
use crate::case::line::LineCase;
use crate::case::stage::{CellPin, Edge, INPUT_START_PS, PROFILE_CORNER, RECEIVER_LOAD_FF};
use crate::catalogue::corner::Corner;
use crate::catalogue::logic::Expr;
use crate::kit::rc::LayerRc;
use crate::model::driver::{CellModel, Stage};
use crate::solver::{self, Circuit, NodeId, Settings, Waveform};
use crate::wire::profile::{self, Profile};

/// Simpson intervals of the drive resistance integral
const DRIVE_INTERVALS: usize = 400;

/// Bisection steps that settle an internal node on its axis
const NODE_STEPS: usize = 60;

/// Share of the line length within which a cut meets a region boundary
const SAME_CUT: f64 = 1e-9;

/// Share of VDD by which a stage's input must leave its rail to open the stage's window
const DEPARTURE: f64 = 0.005;

/// Time (ps) that a stage's window keeps before its input leaves the rail
const LEAD_PS: f64 = 10.0;

/// Share of VDD from its rail within which a receiver input must end before its waveform drives
/// the next stage, because the source holds its last sample and a repeater fed 1 % short of the
/// rail drives measurably less
const SETTLED: f64 = 0.002;

/// Doublings of a stage's stop time before it counts as never settling
const EXTENSIONS: usize = 8;

/// Output resistance of a repeater cell on each output edge (kOhm)
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Drive {
    pub rise_kohm: f64,
    pub fall_kohm: f64,
}

impl Drive {
    /// Sakurai's R0, the mean of the two edges, since a line of inverters drives both
    pub fn r0(&self) -> f64 {
        0.5 * (self.rise_kohm + self.fall_kohm)
    }
}

/// Output current (mA, into the load) of a one-input cell's arc with its input held at `vin`
fn held_current(model: &CellModel, vin: f64, vout: f64) -> Result<f64> {
    let arc = model.arcs.first().with_context(|| format!("{} has no arc", model.cell))?;
    match &arc.stage {
        Stage::Single(tables) => tables.current.at(&[vin, vout]),
        Stage::Node(tables) => {
            // Settle the internal node where its own current vanishes
            let axis = &tables.node_current.axes[1];
            let (mut low, mut high) = (axis[0], axis[axis.len() - 1]);
            let at = |node: f64| tables.node_current.at(&[vin, node, vout]);
            let (at_low, at_high) = (at(low)?, at(high)?);
            ensure!(
                at_low.signum() != at_high.signum(),
                "{}: the internal node current keeps one sign over its axis at input {vin} V, output {vout} V",
                model.cell
            );
            for _ in 0..NODE_STEPS {
                let middle = 0.5 * (low + high);
                if at(middle)?.signum() == at_low.signum() {
                    low = middle;
                } else {
                    high = middle;
                }
            }
            tables.output_current.at(&[vin, 0.5 * (low + high), vout])
        }
    }
}

/// Resistance (kOhm) whose step response into a lumped capacitor reaches VDD/2 when the cell's
/// current table does: (1 / ln 2) times the integral of dV / |I(Vin, V)| from the rail to VDD/2
/// with the input held at the level that drives the edge
pub fn drive_resistance(model: &CellModel) -> Result<Drive> {
    ensure!(model.inputs.len() == 1 && model.arcs.len() == 1, "{} is not a one-input cell", model.cell);
    let pin = &model.inputs[0].name;
    let vdd = model.voltage;
    let positive = Expr::parse(&model.function)?.output_rises(pin, &[])?;
    let resistance = |output_rises: bool| -> Result<f64> {
        let vin = if output_rises == positive { vdd } else { 0.0 };
        let (from, to) = if output_rises { (0.0, 0.5 * vdd) } else { (0.5 * vdd, vdd) };
        let step = (to - from) / DRIVE_INTERVALS as f64;
        let mut total = 0.0;
        for index in 0..=DRIVE_INTERVALS {
            let vout = from + step * index as f64;
            let current = held_current(model, vin, vout)?;
            let drive = if output_rises { current } else { -current };
            ensure!(drive > 0.0, "{} carries no {} current at output {vout:.4} V", model.cell, if output_rises { "rising" } else { "falling" });
            let weight = if index == 0 || index == DRIVE_INTERVALS {
                1.0
            } else if index % 2 == 1 {
                4.0
            } else {
                2.0
            };
            total += weight / drive;
        }
        Ok(total * step / 3.0 / std::f64::consts::LN_2)
    };
    Ok(Drive { rise_kohm: resistance(true)?, fall_kohm: resistance(false)? })
}

/// Pin capacitance (fF) of a receiver pin, the mean of its rise and fall values
pub fn pin_capacitance(model: &CellModel, pin: &str) -> Result<f64> {
    let input = model.input(pin)?;
    Ok(0.5 * (input.rise_capacitance + input.fall_capacitance))
}

/// Where a placed bus's repeater count or size comes from
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Chosen {
    /// Sakurai's k_opt or h_opt, rounded
    Sakurai,
    /// The case's own `repeaters` or `copies`
    Case,
}

/// The repeaters of a line, placed once for every corner and profile it is timed at
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bus {
    /// Sakurai's figures at `SIZING_CORNER`
    pub sizing: Sizing,
    pub drive: Drive,
    pub repeaters: usize,
    pub copies: usize,
    pub repeaters_from: Chosen,
    pub copies_from: Chosen,
}

impl Bus {
    /// The rule that placed the bus, as a phrase
    pub fn describe(&self) -> String {
        match (self.repeaters_from, self.copies_from) {
            (Chosen::Sakurai, Chosen::Sakurai) => format!("sized by Sakurai's closed forms at {SIZING_CORNER}"),
            (Chosen::Case, Chosen::Case) => "placed by the case's `repeaters` and `copies`".to_string(),
            (Chosen::Case, Chosen::Sakurai) => format!("count from the case's `repeaters`, size by Sakurai's h_opt at {SIZING_CORNER}"),
            (Chosen::Sakurai, Chosen::Case) => format!("count by Sakurai's k_opt at {SIZING_CORNER}, size from the case's `copies`"),
        }
    }
}

/// Corner of every line's sizing. A bus is placed once, so it is sized from the typical models
/// at 25 C and the wire at 25 C whatever corner or profile it is timed at.
pub const SIZING_CORNER: &str = PROFILE_CORNER;

/// The sizing corner of the limits file
pub fn sizing_corner(corners: &[Corner]) -> Result<Corner> {
    corners.iter().find(|corner| corner.name == SIZING_CORNER).cloned().with_context(|| format!("the limits file has no corner {SIZING_CORNER}, at which lines are sized"))
}

/// Places a line's bus: Sakurai's closed forms from the repeater's models at the sizing corner,
/// which `typical` must hold, and the whole wire at 25 C, unless the case fixes the count or size
pub fn size(case: &LineCase, typical: &mut Models, sizing_corner: &Corner, rc: LayerRc) -> Result<Bus> {
    ensure!(sizing_corner.name == SIZING_CORNER, "line case {} must be sized at {SIZING_CORNER}, not {}", case.name, sizing_corner.name);
    let repeater = case.repeater.instance()?;
    let model = typical.at(&repeater.full_name()?, sizing_corner.temp)?;
    let drive = drive_resistance(&model)?;
    let c0 = pin_capacitance(&model, &repeater.pin)?;
    let (r25, c_int) = rc.of(case.wire.length_um);
    let sizing = sakurai::sizing(drive.r0(), c0, r25, c_int)?;
    let pick = |own: Option<usize>, sakurai: usize| own.map_or((sakurai, Chosen::Sakurai), |count| (count, Chosen::Case));
    let (repeaters, repeaters_from) = pick(case.repeater.repeaters, sizing.repeaters);
    let (copies, copies_from) = pick(case.repeater.copies, sizing.copies);
    Ok(Bus { sizing, drive, repeaters, copies, repeaters_from, copies_from })
}

/// One repeater segment of the line, cut at section ends and region boundaries
#[derive(Clone, Debug, PartialEq)]
pub struct Segment {
    pub start: f64,
    pub end: f64,
    pub pieces: Vec<WirePiece>,
}

/// Repeaters, segments and temperatures of a line
#[derive(Clone, Debug, PartialEq)]
pub struct Layout {
    pub length: f64,
    pub regions: [f64; 3],
    /// Position (um) and temperature (C) of each repeater, the first at the near end
    pub repeaters: Vec<(f64, f64)>,
    pub segments: Vec<Segment>,
    pub receiver_temperature: f64,
}

impl Layout {
    /// Pieces of the whole line
    pub fn pieces(&self) -> usize {
        self.segments.iter().map(|segment| segment.pieces.len()).sum()
    }
}

/// Region of a point, a point within a hair of a boundary counting as beyond it
fn region_of(position: f64, length: f64) -> usize {
    let tolerance = SAME_CUT * length;
    profile::boundaries(length).iter().filter(|&&boundary| position >= boundary - tolerance).count()
}

/// Places `repeaters` evenly along a line of `length` um, each segment in `sections` equal pi
/// sections, and splits a section that straddles a region boundary exactly at it
pub fn layout(length: f64, repeaters: usize, sections: usize, regions: [f64; 3], rc: LayerRc, tcr: f64) -> Result<Layout> {
    ensure!(length.is_finite() && length > 0.0, "line length {length} um is not positive");
    ensure!(repeaters > 0 && sections > 0, "a line needs at least one repeater and one section per segment");
    let boundaries = profile::boundaries(length);
    let tolerance = SAME_CUT * length;
    let position = |index: usize| if index == repeaters { length } else { length * index as f64 / repeaters as f64 };
    let mut segments = Vec::new();
    let mut placed = Vec::new();
    for index in 0..repeaters {
        let (start, end) = (position(index), position(index + 1));
        placed.push((start, regions[region_of(start, length)]));

        // Cut at section ends, then at any boundary strictly inside
        let mut cuts: Vec<f64> = (0..=sections).map(|section| start + (end - start) * section as f64 / sections as f64).collect();
        cuts[sections] = end;
        for &boundary in &boundaries {
            if boundary > start + tolerance && boundary < end - tolerance && cuts.iter().all(|cut| (cut - boundary).abs() > tolerance) {
                cuts.push(boundary);
            }
        }
        cuts.sort_by(f64::total_cmp);
        let pieces = cuts
            .windows(2)
            .map(|pair| {
                let temperature = regions[region_of(0.5 * (pair[0] + pair[1]), length)];
                let (r25, ff) = rc.of(pair[1] - pair[0]);
                WirePiece { kohm: profile::resistance_at(r25, tcr, temperature), ff, temperature }
            })
            .collect();
        segments.push(Segment { start, end, pieces });
    }
    Ok(Layout { length, regions, repeaters: placed, segments, receiver_temperature: regions[2] })
}

/// Delay and slew of one stage of a line
#[derive(Clone, Debug, PartialEq)]
pub struct StageTiming {
    pub position: f64,
    /// The repeater's temperature
    pub temperature: f64,
    pub input_rises: bool,
    /// From the repeater's input to the next input, 50 % to 50 % (ps)
    pub delay: f64,
    /// At the next input, 10 to 90 % (ps)
    pub slew: f64,
    pub steps: usize,
}

#[derive(Clone, Debug)]
pub struct LineResult {
    pub case: String,
    pub title: String,
    pub corner: String,
    pub vdd: f64,
    pub tcr: f64,
    pub profile: Profile,
    pub layer: String,
    pub rc: LayerRc,
    pub length_um: f64,
    pub repeater: String,
    pub receiver: String,
    pub bus: Bus,
    pub layout: Layout,
    pub input_rises: bool,
    pub input_slew: f64,
    /// Whether the far-end receiver's input rises
    pub far_rises: bool,
    pub stages: Vec<StageTiming>,
    /// From the line's input to the far-end receiver's input, 50 % to 50 % (ps)
    pub delay: f64,
    pub far_slew: f64,
    /// Integration time, models already read
    pub seconds: f64,
    pub steps: usize,
}

impl LineResult {
    /// Every temperature of the line above the kit's modelled range
    pub fn extrapolated(&self) -> Vec<f64> {
        let mut temperatures: Vec<f64> = self.layout.regions.to_vec();
        temperatures.retain(|&temperature| temperature > profile::HIGHEST_MODELLED);
        temperatures.sort_by(f64::total_cmp);
        temperatures.dedup();
        temperatures
    }
}

/// Models of the line's cells by temperature, each interpolated once, and their stages scaled
/// to their copies, each built once, since a line places the same few hundreds of times
struct LineModels<'a> {
    models: &'a mut Models,
    cache: BTreeMap<(String, u64), CellModel>,
    stages: BTreeMap<(String, u64, u64), Placed>,
}

impl LineModels<'_> {
    fn at(&mut self, cell: &str, temperature: f64) -> Result<&CellModel> {
        let key = (cell.to_string(), temperature.to_bits());
        if !self.cache.contains_key(&key) {
            let model = self.models.at(cell, temperature)?;
            self.cache.insert(key.clone(), model);
        }
        Ok(&self.cache[&key])
    }

    fn stage(&mut self, pin: &CellPin, temperature: f64, copies: f64) -> Result<Placed> {
        let cell = pin.full_name()?;
        let key = (cell.clone(), temperature.to_bits(), copies.to_bits());
        if !self.stages.contains_key(&key) {
            let placed = scaled(self.at(&cell, temperature)?, pin, copies)?;
            self.stages.insert(key.clone(), placed);
        }
        Ok(self.stages[&key].clone())
    }
}

/// Adds a ladder of `pieces` from `near`, returning its far node
fn ladder(circuit: &mut Circuit, near: NodeId, pieces: &[WirePiece], prefix: &str) -> NodeId {
    let mut node = near;
    for (index, piece) in pieces.iter().enumerate() {
        let next = circuit.node(&format!("{prefix}{}", index + 1));
        circuit.resistor(node, next, piece.kohm);
        circuit.capacitor(node, NodeId::GROUND, 0.5 * piece.ff);
        circuit.capacitor(next, NodeId::GROUND, 0.5 * piece.ff);
        node = next;
    }
    node
}

/// First time at which samples leave their first value by `share` of `vdd`
fn departure(samples: &[(f64, f64)], share: f64, vdd: f64) -> Option<f64> {
    let first = samples.first()?.1;
    samples.iter().find(|(_, volts)| (volts - first).abs() > share * vdd).map(|(time, _)| *time)
}

/// Samples from `start` on, the first interpolated at `start`
fn window(samples: &[(f64, f64)], start: f64) -> Vec<(f64, f64)> {
    let after = samples.partition_point(|(time, _)| *time <= start);
    let mut kept = Vec::with_capacity(samples.len() - after + 1);
    kept.push((start, Waveform::Sampled(samples.to_vec()).value(start)));
    kept.extend(samples[after..].iter().copied().filter(|(time, _)| *time > start));
    kept
}

/// Solves a line for its input edge, stage by stage, each driven by the waveform that the stage
/// before found at its input
pub fn solve(case: &LineCase, bus: &Bus, corner: &Corner, rc: LayerRc, models: &mut Models) -> Result<LineResult> {
    solve_edge(case, bus, case.input.edge, corner, rc, models)
}

/// Solves a line for both input edges, the case's own first
pub fn solve_both(case: &LineCase, bus: &Bus, corner: &Corner, rc: LayerRc, models: &mut Models) -> Result<[LineResult; 2]> {
    let own = case.input.edge;
    let other = if own.rises() { Edge::Fall } else { Edge::Rise };
    Ok([solve_edge(case, bus, own, corner, rc, models)?, solve_edge(case, bus, other, corner, rc, models)?])
}

pub fn solve_edge(case: &LineCase, bus: &Bus, input_edge: Edge, corner: &Corner, rc: LayerRc, models: &mut Models) -> Result<LineResult> {
    let vdd = corner.vdd;
    let profile = case.profile.at(corner.temp);
    let layout = layout(case.wire.length_um, bus.repeaters, case.wire.sections_per_segment, profile.regions(), rc, case.tcr_per_k)?;
    let repeater = case.repeater.instance()?;
    let repeater_cell = repeater.full_name()?;
    let receiver = case.receiver.instance();
    let receiver_cell = receiver.full_name()?;
    let copies = bus.copies as f64;
    let count = layout.segments.len();
    let mut cells = LineModels { models, cache: BTreeMap::new(), stages: BTreeMap::new() };

    // Read each cell's sense once
    let repeater_positive = {
        let model = cells.at(&repeater_cell, layout.repeaters[0].1)?;
        Expr::parse(&model.function)?.output_rises(&repeater.pin, &[])?
    };

    // Solve stage by stage
    let started = Instant::now();
    let input_rises = input_edge.rises();
    let ramp = case.input.slew_ps / 0.8;
    let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
    let mut source = Waveform::Ramp { start: INPUT_START_PS, duration: ramp, from, to };
    let mut shift = 0.0;
    let mut input_middle = INPUT_START_PS + 0.5 * ramp;
    let line_start = input_middle;
    let mut rises = input_rises;
    let mut stages = Vec::with_capacity(count);
    let mut total_steps = 0;
    let mut far_slew = f64::NAN;
    for (index, segment) in layout.segments.iter().enumerate() {
        let (position, temperature) = layout.repeaters[index];
        let next_rises = rises == repeater_positive;
        let last = index + 1 == count;

        // Build the repeater, its segment and the next input with its own load
        let mut circuit = Circuit::new();
        let input = circuit.node("in");
        circuit.source(input, source.clone());
        let near = circuit.node("w0");
        attach(&mut circuit, &cells.stage(&repeater, temperature, copies)?, input, near, "driver_node");
        let far = ladder(&mut circuit, near, &segment.pieces, "w");
        let output = circuit.node("next_out");
        if last {
            circuit.capacitor(output, NodeId::GROUND, RECEIVER_LOAD_FF);
            attach(&mut circuit, &cells.stage(&receiver, layout.receiver_temperature, 1.0)?, far, output, "next_node");
        } else {
            // the next repeater drives its own segment into the input after it
            let (_, next_temperature) = layout.repeaters[index + 1];
            attach(&mut circuit, &cells.stage(&repeater, next_temperature, copies)?, far, output, "next_node");
            let end = ladder(&mut circuit, output, &layout.segments[index + 1].pieces, "v");
            let load = if index + 2 < count {
                copies * pin_capacitance(cells.at(&repeater_cell, layout.repeaters[index + 2].1)?, &repeater.pin)?
            } else {
                pin_capacitance(cells.at(&receiver_cell, layout.receiver_temperature)?, &receiver.pin)?
            };
            circuit.capacitor(end, NodeId::GROUND, load);
        }

        // Integrate until the next input has settled at its rail
        let wire_kohm: f64 = segment.pieces.iter().map(|piece| piece.kohm).sum();
        let wire_ff: f64 = segment.pieces.iter().map(|piece| piece.ff).sum();
        let local_middle = input_middle - shift;
        let mut stop = local_middle + 50.0 + 3.0 * (12.0 / copies * (wire_ff + 3.0 * copies) + wire_kohm * (0.5 * wire_ff + 3.0 * copies));
        let target = if next_rises { vdd } else { 0.0 };
        let what = || format!("line case {}, stage {} of {count} at {position:.2} um", case.name, index + 1);
        let mut solved = None;
        for _ in 0..EXTENSIONS {
            let waves = solver::transient(&circuit, &Settings::new(stop)).with_context(what)?;
            let volts = waves.voltage(far);
            let settled = volts.last().is_some_and(|&last| (last - target).abs() <= SETTLED * vdd);
            let (low, high) = if next_rises { (0.1, 0.9) } else { (0.9, 0.1) };
            let crossings = (|| {
                let first = waves.crossing(far, low * vdd, next_rises, 0.0)?;
                let middle = waves.crossing(far, 0.5 * vdd, next_rises, 0.0)?;
                let end = waves.crossing(far, high * vdd, next_rises, first)?;
                Some((middle, end - first))
            })();
            if let (true, Some((middle, slew))) = (settled, crossings) {
                let samples: Vec<(f64, f64)> = waves.time().iter().zip(volts).map(|(&time, &value)| (time + shift, value)).collect();
                solved = Some((middle + shift, slew, samples, waves.stats().accepted));
                break;
            }
            stop *= 2.0;
        }
        let Some((middle, slew, samples, steps)) = solved else {
            bail!("{}: the next input does not settle within {SETTLED} of VDD of its rail by {stop} ps", what());
        };
        stages.push(StageTiming { position, temperature, input_rises: rises, delay: middle - input_middle, slew, steps });
        total_steps += steps;

        // Hand the next input's waveform on, from just before it leaves its rail
        let leaves = departure(&samples, DEPARTURE, vdd).with_context(|| format!("{}: the next input never leaves its rail", what()))?;
        shift = (leaves - LEAD_PS).max(samples[0].0);
        source = Waveform::Sampled(window(&samples, shift).into_iter().map(|(time, volts)| (time - shift, volts)).collect());
        input_middle = middle;
        rises = next_rises;
        far_slew = slew;
    }

    Ok(LineResult {
        case: case.name.clone(),
        title: case.title.clone(),
        corner: corner.name.clone(),
        vdd,
        tcr: case.tcr_per_k,
        profile,
        layer: case.wire.layer.clone(),
        rc,
        length_um: case.wire.length_um,
        repeater: repeater_cell,
        receiver: receiver_cell,
        bus: *bus,
        layout,
        input_rises,
        input_slew: case.input.slew_ps,
        far_rises: rises,
        delay: input_middle - line_start,
        far_slew,
        stages,
        seconds: started.elapsed().as_secs_f64(),
        steps: total_steps,
    })
}

/// The line's cells at every temperature its devices sit at on `corner`'s models
pub fn placements(case: &LineCase, corner: &Corner) -> Result<Vec<Placement>> {
    let regions = case.profile.at(corner.temp).regions();
    let mut placed = Vec::new();
    for temperature in regions {
        placed.push(place(case.repeater.instance()?, temperature)?);
    }
    placed.push(place(case.receiver.instance(), regions[2])?);
    Ok(placed)
}

/// The repeater on the typical models at 25 C, from which the bus is sized
pub fn sizing_placement(case: &LineCase, sizing_corner: &Corner) -> Result<Placement> {
    place(case.repeater.instance()?, sizing_corner.temp)
}

fn place(instance: CellPin, temperature: f64) -> Result<Placement> {
    Ok(Placement { cell: instance.full_name()?, flavour: instance.flavour()?, temperature, instance })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::driver::{ArcModel, InputPin, StageTables};
    use crate::model::table::Table;

    const M4: LayerRc = LayerRc { r_kohm_per_um: 0.0203083, c_ff_per_um: 0.189434 };

    /// An inverter whose current table is linear in the output between three points
    fn three_point_inverter() -> CellModel {
        let vin = vec![0.0, 0.7];
        let vout = vec![0.0, 0.35, 0.7];
        // input low: 0.2, 0.1, 0 mA charging; input high: 0, -0.05, -0.15 mA discharging
        let current = Table::new(vec![vin.clone(), vout.clone()], vec![0.2, 0.1, 0.0, 0.0, -0.05, -0.15]).unwrap();
        let flat = |value: f64| Table::new(vec![vin.clone(), vout.clone()], vec![value; 6]).unwrap();
        CellModel {
            cell: "INVx3_ASAP7_75t_R".into(),
            corner: "tt_25c".into(),
            process: "tt".into(),
            voltage: 0.7,
            temperature: 25.0,
            area: 0.1,
            inputs: vec![InputPin::flat("A", 1.5, 1.7, 0.7)],
            output: "Y".into(),
            function: "!A".into(),
            arcs: vec![ArcModel { pin: "A".into(), side: vec![], stage: Stage::Single(StageTables { current, miller: flat(0.0), output: flat(0.0), input: [flat(0.0), flat(0.0)] }) }],
        }
    }

    #[test]
    fn drive_resistance_against_hand_integral() {
        // Rising: the integral of dV / (0.2 - V / 3.5) from 0 to 0.35 is 3.5 ln 2, so R = 3.5 kOhm.
        // Falling: the integral of dV / (0.05 + (V - 0.35) / 3.5) from 0.35 to 0.7 is 3.5 ln 3,
        // so R = 3.5 ln 3 / ln 2 = 5.5474 kOhm, and R0 = 4.5237 kOhm.
        let drive = drive_resistance(&three_point_inverter()).unwrap();
        println!("{drive:?}, R0 {:.4} kOhm", drive.r0());
        assert!((drive.rise_kohm - 3.5).abs() < 1e-6, "{drive:?}");
        assert!((drive.fall_kohm - 5.547369).abs() < 1e-5, "{drive:?}");
        assert!((drive.r0() - 4.523684).abs() < 1e-5);
        assert!((pin_capacitance(&three_point_inverter(), "A").unwrap() - 1.6).abs() < 1e-12);

        // A buffer's sense swaps the input level that drives each edge
        let mut buffer = three_point_inverter();
        buffer.function = "A".into();
        let Stage::Single(tables) = &mut buffer.arcs[0].stage else { unreachable!() };
        tables.current = Table::new(tables.current.axes.clone(), vec![0.0, -0.05, -0.15, 0.2, 0.1, 0.0]).unwrap();
        let swapped = drive_resistance(&buffer).unwrap();
        assert!((swapped.rise_kohm - 3.5).abs() < 1e-6 && (swapped.fall_kohm - 5.547369).abs() < 1e-5, "{swapped:?}");

        // A cell that cannot drive an edge is an error
        let mut dead = three_point_inverter();
        let Stage::Single(tables) = &mut dead.arcs[0].stage else { unreachable!() };
        tables.current = Table::new(tables.current.axes.clone(), vec![0.2, 0.0, 0.0, 0.0, -0.05, -0.15]).unwrap();
        assert!(format!("{:#}", drive_resistance(&dead).unwrap_err()).contains("no rising current"));
    }

    #[test]
    fn straddling_segments_split_at_region_boundaries() {
        // 10 mm at k = 271: the boundaries at 3333.3 and 6666.7 um fall inside segments 90 and 180, from 0
        let regions = [150.0, 87.5, 25.0];
        let line = layout(10_000.0, 271, 5, regions, M4, 0.0039).unwrap();
        assert_eq!(line.segments.len(), 271);
        let split: Vec<usize> = line.segments.iter().enumerate().filter(|(_, segment)| segment.pieces.len() == 6).map(|(index, _)| index).collect();
        println!("segments split at a boundary: {split:?}");
        assert_eq!(split, [90, 180]);
        assert!(line.segments.iter().all(|segment| segment.pieces.len() == 5 || segment.pieces.len() == 6));
        assert_eq!(line.pieces(), 271 * 5 + 2);

        // Every piece lies in one region and takes its temperature
        let mut start = 0.0;
        let boundaries = profile::boundaries(10_000.0);
        for segment in &line.segments {
            assert!((segment.start - start).abs() < 1e-9);
            let mut at = segment.start;
            for piece in &segment.pieces {
                let length = piece.ff / M4.c_ff_per_um;
                let (from, to) = (at, at + length);
                assert!(boundaries.iter().all(|&boundary| boundary <= from + 1e-6 || boundary >= to - 1e-6), "piece {from}..{to} straddles");
                let expected = regions[profile::region_at(0.5 * (from + to), 10_000.0)];
                assert_eq!(piece.temperature, expected);
                assert!((piece.kohm - profile::resistance_at(M4.r_kohm_per_um * length, 0.0039, expected)).abs() < 1e-12);
                at = to;
            }
            assert!((at - segment.end).abs() < 1e-6);
            start = segment.end;
        }
        assert_eq!(start, 10_000.0);
        let total: f64 = line.segments.iter().flat_map(|segment| &segment.pieces).map(|piece| piece.ff).sum();
        assert!((total - 1894.34).abs() < 1e-6);

        // Each repeater takes the temperature of the region at its position
        assert_eq!(line.repeaters[90].1, 150.0);
        assert_eq!(line.repeaters[91].1, 87.5);
        assert_eq!(line.repeaters[180].1, 87.5);
        assert_eq!(line.repeaters[181].1, 25.0);
        assert_eq!(line.receiver_temperature, 25.0);

        // A repeater exactly on a boundary belongs to the region beyond it
        let even = layout(900.0, 27, 5, regions, M4, 0.0039).unwrap();
        assert_eq!(even.pieces(), 27 * 5);
        assert_eq!((even.repeaters[8].1, even.repeaters[9].1, even.repeaters[18].1), (150.0, 87.5, 25.0));
        assert!(layout(0.0, 27, 5, regions, M4, 0.0039).is_err());
        assert!(layout(900.0, 0, 5, regions, M4, 0.0039).is_err());
    }

    /// tt_25c, ss_100c and ff_0c, whose inverters differ in strength as the kit's corners do
    fn three_corners(folder: &std::path::Path) -> Vec<Corner> {
        let corner = |name: &str, process: &str, vdd: f64, temp: f64| Corner { name: name.into(), process: process.into(), vdd, temp, unlike_kit: None };
        let corners = vec![corner("tt_25c", "tt", 0.7, 25.0), corner("ss_100c", "ss", 0.63, 100.0), corner("ff_0c", "ff", 0.77, 0.0)];
        for (corner, strength) in corners.iter().zip([1.0, 0.45, 1.7]) {
            let path = crate::model::model_path(folder, &corner.name, "INVx3_ASAP7_75t_R");
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            crate::analysis::stage::tests::conductance_inverter("INVx3_ASAP7_75t_R", corner, strength).write(&path).unwrap();
        }
        corners
    }

    fn corner_line(extra: &str) -> LineCase {
        let text = crate::case::line::tests::LINE
            .replace("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"corner\"")
            .replace("length_um = 1000", "length_um = 300")
            .replacen("flavour = \"R\"\n\n[wire]", &format!("flavour = \"R\"\n{extra}\n[wire]"), 1);
        LineCase::parse("corner_line", &text).unwrap()
    }

    #[test]
    fn one_bus_at_every_corner() {
        let scratch = crate::scratch::Scratch::new("one-bus").unwrap();
        let corners = three_corners(&scratch.path());
        let case = corner_line("");
        let typical_corner = sizing_corner(&corners).unwrap();
        assert_eq!(typical_corner.name, "tt_25c");

        // Place the bus once and time it at each corner
        let mut seen = Vec::new();
        for corner in &corners {
            let mut typical = Models::new(&scratch.path(), &corners, &typical_corner);
            let bus = size(&case, &mut typical, &typical_corner, M4).unwrap();
            let mut models = Models::new(&scratch.path(), &corners, corner);
            let both = solve_both(&case, &bus, corner, M4, &mut models).unwrap();
            let far: Vec<bool> = both.iter().map(|result| result.far_rises).collect();
            let report = crate::write::line_report::report(&case, &both, "header");
            let row = report.lines().find(|line| line.starts_with("| repeaters |")).unwrap().to_string();
            println!("{}: {} x {}, far ends {far:?}, delays {:.2} and {:.2} ps\n  {row}", corner.name, bus.copies, bus.repeaters, both[0].delay, both[1].delay);
            assert!(both.iter().all(|result| result.stages.len() == bus.repeaters && result.bus == bus));
            assert!(report.contains("| bus | sized by Sakurai's closed forms at tt_25c |"), "{report}");
            assert!(report.contains("| h_opt (tt_25c) | k_opt (tt_25c) | Delay_opt at tt_25c (ps) |"), "{report}");
            assert_eq!(report.contains("delay / Delay_opt"), corner.name == "tt_25c", "{report}");
            seen.push((bus.repeaters, bus.copies, far, row));
        }
        assert!(seen.iter().all(|each| *each == seen[0]), "the corners place different buses: {seen:?}");

        // Sized from each corner's own models, the buses would differ
        let own: Vec<(usize, usize)> = corners
            .iter()
            .map(|corner| {
                let model = Models::new(&scratch.path(), &corners, corner).at("INVx3_ASAP7_75t_R", corner.temp).unwrap();
                let own = crate::analysis::sakurai::sizing(drive_resistance(&model).unwrap().r0(), 0.6, M4.r_kohm_per_um * 300.0, M4.c_ff_per_um * 300.0).unwrap();
                (own.repeaters, own.copies)
            })
            .collect();
        println!("sized at each corner instead: {own:?}");
        assert!(own[1] != own[0] && own[2] != own[0], "{own:?}");

        // Sizing refuses any corner but tt_25c
        let mut slow = Models::new(&scratch.path(), &corners, &corners[1]);
        assert!(size(&case, &mut slow, &corners[1], M4).unwrap_err().to_string().contains("must be sized at tt_25c"));
    }

    #[test]
    fn a_case_places_its_own_bus() {
        let scratch = crate::scratch::Scratch::new("placed-bus").unwrap();
        let corners = three_corners(&scratch.path());
        let typical_corner = sizing_corner(&corners).unwrap();
        let mut typical = Models::new(&scratch.path(), &corners, &typical_corner);
        let sakurai = size(&corner_line(""), &mut typical, &typical_corner, M4).unwrap();
        let cases = [
            ("repeaters = 3\ncopies = 2\n", (3, 2), (Chosen::Case, Chosen::Case), "placed by the case's `repeaters` and `copies`"),
            ("repeaters = 3\n", (3, sakurai.copies), (Chosen::Case, Chosen::Sakurai), "count from the case's `repeaters`, size by Sakurai's h_opt at tt_25c"),
            ("copies = 2\n", (sakurai.repeaters, 2), (Chosen::Sakurai, Chosen::Case), "count by Sakurai's k_opt at tt_25c, size from the case's `copies`"),
        ];
        for (keys, counts, from, words) in cases {
            let case = corner_line(keys);
            let bus = size(&case, &mut typical, &typical_corner, M4).unwrap();
            println!("{keys:?}: {} x {}, {}", bus.copies, bus.repeaters, bus.describe());
            assert_eq!(((bus.repeaters, bus.copies), (bus.repeaters_from, bus.copies_from)), (counts, from));
            assert_eq!(bus.describe(), words);
            assert_eq!(bus.sizing, sakurai.sizing);
            let result = solve(&case, &bus, &corners[1], M4, &mut Models::new(&scratch.path(), &corners, &corners[1])).unwrap();
            assert_eq!((result.stages.len(), result.bus.copies), counts);
            assert!(crate::write::line_report::report(&case, &[result.clone(), result], "header").contains(&format!("| bus | {words} |")));
        }
    }

    #[test]
    fn the_sizing_model_is_named_at_tt_25c() {
        // Only ss_100c is built, so a corner line at ss_100c lacks the typical repeater alone
        let scratch = crate::scratch::Scratch::new("sizing-model").unwrap();
        let corners = three_corners(&scratch.path());
        std::fs::remove_dir_all(scratch.path().join("models").join("tt_25c")).unwrap();
        let case = corner_line("");
        let typical_corner = sizing_corner(&corners).unwrap();
        let slow = Models::new(&scratch.path(), &corners, &corners[1]);
        assert!(slow.missing(&placements(&case, &corners[1]).unwrap()).unwrap().is_empty());
        let sizing = [sizing_placement(&case, &typical_corner).unwrap()];
        let missing = Models::new(&scratch.path(), &corners, &typical_corner).missing(&sizing).unwrap();
        println!("{:?}", missing.iter().map(|(_, corner, path)| (corner.clone(), path.clone())).collect::<Vec<_>>());
        assert_eq!(missing.len(), 1);
        assert_eq!((missing[0].1.as_str(), missing[0].0.temperature), ("tt_25c", 25.0));
        assert!(missing[0].2.ends_with("models/tt_25c/INVx3_ASAP7_75t_R.csm"));
        assert!(sizing_corner(&corners[1..]).unwrap_err().to_string().contains("no corner tt_25c"));
    }

    #[test]
    fn windows_open_before_the_input_leaves_its_rail() {
        let samples = [(0.0, 0.7), (20.0, 0.7), (30.0, 0.699), (40.0, 0.69), (50.0, 0.35), (60.0, 0.0)];
        assert_eq!(departure(&samples, DEPARTURE, 0.7), Some(40.0));
        assert_eq!(departure(&samples[..3], DEPARTURE, 0.7), None);
        let kept = window(&samples, 35.0);
        assert_eq!(kept.len(), 4);
        assert!((kept[0].1 - 0.6945).abs() < 1e-12);
        assert_eq!(kept[1], (40.0, 0.69));
    }
}
