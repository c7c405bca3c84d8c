//! Stages on the solver

use anyhow::{Context, Result, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::Arc;
use std::time::Instant;

use crate::case::stage::{CellPin, Edge, INPUT_START_PS, PROFILE_CORNER, ProfileSpec, RECEIVER_LOAD_FF, StageCase};
use crate::catalogue::corner::Corner;
use crate::catalogue::logic::Expr;
use crate::catalogue::variant::Variant;
use crate::kit::Flavour;
use crate::kit::rc::LayerRc;
use crate::model::driver::{CellModel, NodeTables, Stage, StageTables};
use crate::model::model_path;
use crate::solver::{self, Circuit, NodeId, NodeStageModel, Settings, StageModel, Waveform};
use crate::wire::profile::{self, Profile};

/// Models of every cell at the corners of one process and supply, read as they are needed
pub struct Models {
    build: PathBuf,
    /// Corners of the process and supply, coolest first
    corners: Vec<Corner>,
    loaded: BTreeMap<(String, String), CellModel>,
}

impl Models {
    /// Models at `corner` and at every other corner of its process and supply in `corners`
    pub fn new(build: &Path, corners: &[Corner], corner: &Corner) -> Models {
        let mut same: Vec<Corner> =
            corners.iter().filter(|other| other.process == corner.process && other.vdd == corner.vdd).cloned().collect();
        same.sort_by(|left, right| left.temp.total_cmp(&right.temp));
        Models { build: build.to_path_buf(), corners: same, loaded: BTreeMap::new() }
    }

    fn read(&mut self, cell: &str, corner: &Corner) -> Result<&CellModel> {
        let key = (cell.to_string(), corner.name.clone());
        if !self.loaded.contains_key(&key) {
            let model = CellModel::read(&model_path(&self.build, &corner.name, cell))?;
            ensure!(model.temperature == corner.temp, "{cell} at {} holds {} C, not {} C", corner.name, model.temperature, corner.temp);
            self.loaded.insert(key.clone(), model);
        }
        Ok(&self.loaded[&key])
    }

    /// Corners whose models give a cell at `temperature`: the one at it, or the two around it.
    /// A temperature beyond the coolest or hottest corner is an error.
    fn corners_for(&self, cell: &str, temperature: f64) -> Result<Vec<Corner>> {
        let upper = self.corners.partition_point(|corner| corner.temp < temperature);
        if let Some(corner) = self.corners.get(upper).filter(|corner| corner.temp == temperature) {
            return Ok(vec![corner.clone()]);
        }
        if upper == 0 || upper == self.corners.len() {
            let names = self.corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", ");
            bail!("{cell} at {temperature} C lies outside the characterised corners ({names})");
        }
        Ok(vec![self.corners[upper - 1].clone(), self.corners[upper].clone()])
    }

    /// A cell's model at `temperature`, interpolated linearly between the two characterised
    /// corners around it
    pub fn at(&mut self, cell: &str, temperature: f64) -> Result<CellModel> {
        match self.corners_for(cell, temperature)?.as_slice() {
            [corner] => Ok(self.read(cell, corner)?.clone()),
            [low, high] => {
                let lower = self.read(cell, low)?.clone();
                let higher = self.read(cell, high)?;
                CellModel::between(&lower, higher, temperature)
            }
            _ => unreachable!("one corner or two"),
        }
    }

    /// Model files that `placements` need and that are not built, as (placement, corner, path),
    /// each file once
    pub fn missing<'a>(&self, placements: &'a [Placement]) -> Result<Vec<(&'a Placement, String, PathBuf)>> {
        let mut result: Vec<(&Placement, String, PathBuf)> = Vec::new();
        for placement in placements {
            for corner in self.corners_for(&placement.cell, placement.temperature)? {
                let path = model_path(&self.build, &corner.name, &placement.cell);
                if !path.exists() && !result.iter().any(|(_, _, known)| *known == path) {
                    result.push((placement, corner.name, path));
                }
            }
        }
        result.sort_by_key(|(_, corner, _)| self.corners.iter().position(|known| &known.name == corner));
        Ok(result)
    }

    /// Corners whose models were read, coolest first
    pub fn used(&self) -> Vec<String> {
        let read: BTreeSet<&str> = self.loaded.keys().map(|(_, corner)| corner.as_str()).collect();
        self.corners.iter().filter(|corner| read.contains(corner.name.as_str())).map(|corner| corner.name.clone()).collect()
    }
}

/// One cell of a case at the temperature of its place on the wire
#[derive(Clone, Debug)]
pub struct Placement {
    pub instance: CellPin,
    /// Kit name, such as INVx3_ASAP7_75t_R
    pub cell: String,
    pub flavour: Flavour,
    pub temperature: f64,
}

/// The case's driver, then each of its receivers, at `corner`
pub fn placements(case: &StageCase, corner: &Corner) -> Result<Vec<Placement>> {
    let regions = case.profile.at(corner.temp).regions();
    let length = case.wire.length_um;
    let place = |instance: CellPin, position: f64| -> Result<Placement> {
        Ok(Placement { cell: instance.full_name()?, flavour: instance.flavour()?, temperature: regions[profile::region_at(position, length)], instance })
    };
    let mut result = vec![place(case.driver.instance(), 0.0)?];
    for receiver in &case.receivers {
        result.push(place(receiver.instance(), receiver.position_um)?);
    }
    Ok(result)
}

/// The corner that a case runs at. A `corner` profile runs at the corner named, tt_25c when none
/// is. A profile that sets its own temperatures runs on the TT models, with tt_25c's process and
/// supply, and any other corner is refused, because its report would carry that corner's name
/// over tt_25c's figures.
pub fn case_corner(profile: &ProfileSpec, named: Option<&str>, corners: &[Corner]) -> Result<Corner> {
    let name = named.unwrap_or(PROFILE_CORNER);
    let Some(corner) = corners.iter().find(|corner| corner.name == name).cloned() else {
        bail!("corner {name} is not in the limits file ({})", corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", "));
    };
    if !profile.runs_at(&corner.name) {
        let others: Vec<&str> = corners.iter().filter(|other| other.process != "tt").map(|other| other.name.as_str()).collect();
        bail!(
            "[profile]: the case's {} profile sets every temperature, so it runs on the TT models with the process and supply of {PROFILE_CORNER}, \
             and --corner {name} is refused; a profile of kind \"corner\" runs at the corner named, such as {}",
            profile.kind(),
            others.join(" or ")
        );
    }
    Ok(corner)
}

/// The error for models that are needed and not built: each file, the corners at which the `ci`
/// variant holds each cell, and the commands that build the files. `needs` starts the message
/// ("the case needs").
pub fn missing_models(build: &Path, missing: &[(&Placement, String, PathBuf)], ci: &Variant, needs: &str) -> String {
    let mut text = format!("{needs} {} cell model{} that {} not built:\n", missing.len(), if missing.len() == 1 { "" } else { "s" }, if missing.len() == 1 { "is" } else { "are" });
    for (placement, _, path) in missing {
        text.push_str(&format!("  {} (for {} at {} C)\n", path.display(), placement.cell, placement.temperature));
    }

    // Say where the ci variant holds each cell. `make` builds into build/ only, so another
    // build folder is given its own characterise command.
    let own_folder = build == Path::new("build");
    let variant = if own_folder { "The ci variant, which `make models` builds," } else { "The ci variant" };
    let mut cells: Vec<(&str, Flavour)> = Vec::new();
    for (placement, _, _) in missing {
        if !cells.contains(&(placement.instance.cell.as_str(), placement.flavour)) {
            cells.push((placement.instance.cell.as_str(), placement.flavour));
        }
    }
    for (kind, flavour) in &cells {
        let held: Vec<&str> = ci.corners.iter().filter(|(corner, _)| ci.builds(corner, kind, *flavour)).map(|(corner, _)| corner.as_str()).collect();
        let name = format!("{kind}_{}", flavour.name());
        text.push_str(&match held.len() {
            0 => format!("{variant} holds {name} at no corner.\n"),
            1 => format!("{variant} holds {name} at {} only.\n", held[0]),
            _ => format!("{variant} holds {name} at {}.\n", held.join(", ")),
        });
    }

    // Give one command a corner and cell kind
    let folder = if own_folder { String::new() } else { format!(" --build {}", build.display()) };
    text.push_str("Build the missing models with\n");
    let mut commands: Vec<String> = Vec::new();
    for (placement, corner, _) in missing {
        let kind = placement.instance.cell.as_str();
        let flavours: Vec<&str> = missing
            .iter()
            .filter(|(other, other_corner, _)| other.instance.cell == kind && other_corner == corner)
            .map(|(other, _, _)| other.flavour.name())
            .collect::<BTreeSet<_>>()
            .into_iter()
            .collect();
        let command = format!("  target/release/zephrc{folder} characterise --corner {corner} --cells {kind} --flavours {}\n", flavours.join(","));
        if !commands.contains(&command) {
            commands.push(command);
        }
    }
    text.push_str(&commands.concat());
    if own_folder {
        text.push_str("or every cell at every corner with `make models VARIANT=full`.");
    } else {
        text.push_str(&format!("or every cell at every corner with `target/release/zephrc{folder} characterise --variant full`."));
    }
    text
}

/// The Liberty files of `corner` that hold the case's cells, one a flavour; a missing one is an
/// error that names the command which writes it
pub fn libraries(build: &Path, case: &StageCase, corner: &str) -> Result<Vec<PathBuf>> {
    let instances: Vec<CellPin> = std::iter::once(case.driver.instance()).chain(case.receivers.iter().map(|receiver| receiver.instance())).collect();
    library_files(build, &instances, corner, &format!("OpenSTA needs it to time stage {}", case.name))
}

/// The Liberty files of `corner` that hold `instances`, one a flavour; a missing one is an error
/// that says what `needs` it and names the command which writes it
pub fn library_files(build: &Path, instances: &[CellPin], corner: &str, needs: &str) -> Result<Vec<PathBuf>> {
    let mut flavours: Vec<Flavour> = Vec::new();
    for instance in instances {
        let flavour = instance.flavour()?;
        if !flavours.contains(&flavour) {
            flavours.push(flavour);
        }
    }
    flavours.sort_by_key(|flavour| flavour.name());
    let mut paths = Vec::new();
    for flavour in flavours {
        let path = build.join("lib").join(corner).join(format!("zephrc_{}_{corner}.lib", flavour.name()));
        ensure!(path.exists(), "{} is not written; {needs} (`zephrc liberty --corner {corner} --flavours {}`)", path.display(), flavour.name());
        paths.push(path);
    }
    Ok(paths)
}

/// File name of a case's report at one corner
pub fn report_name(case: &str, corner: &str) -> String {
    format!("{case}.{corner}.report.md")
}

/// Several copies of one stage in parallel
struct Parallel<T> {
    tables: T,
    copies: f64,
}

impl StageModel for Parallel<StageTables> {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        let (current, by_input, by_output) = self.tables.current(vin, vout)?;
        Ok((self.copies * current, self.copies * by_input, self.copies * by_output))
    }

    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)> {
        let (miller, output) = self.tables.capacitances(vin, vout)?;
        Ok((self.copies * miller, self.copies * output))
    }

    fn input_row(&self, vin: f64, vout: f64) -> Result<Option<[f64; 2]>> {
        Ok(self.tables.input_row(vin, vout)?.map(|row| row.map(|value| self.copies * value)))
    }
}

impl NodeStageModel for Parallel<Arc<NodeTables>> {
    fn currents(&self, volts: [f64; 3]) -> Result<[(f64, [f64; 3]); 2]> {
        let scale = |(current, gradient): (f64, [f64; 3])| (self.copies * current, gradient.map(|value| self.copies * value));
        let [node, output] = self.tables.currents(volts)?;
        Ok([scale(node), scale(output)])
    }

    fn coupling(&self, volts: [f64; 3]) -> Result<[[f64; 3]; 2]> {
        Ok(self.tables.coupling(volts)?.map(|row| row.map(|value| self.copies * value)))
    }

    fn input_row(&self, volts: [f64; 3]) -> Result<Option<[f64; 3]>> {
        Ok(self.tables.input_row(volts)?.map(|row| row.map(|value| self.copies * value)))
    }

    fn node_range(&self) -> Option<(f64, f64)> {
        self.tables.node_range()
    }
}

/// One arc's stage scaled to its copies, ready to be placed in any number of circuits
#[derive(Clone)]
pub(crate) enum Placed {
    Single(Arc<dyn StageModel>),
    Node(Arc<dyn NodeStageModel>),
}

/// The stage of `pin`'s arc in its side state, scaled to `copies`
pub(crate) fn scaled(model: &CellModel, pin: &CellPin, copies: f64) -> Result<Placed> {
    let wanted: BTreeSet<_> = pin.side_state()?.into_iter().collect();
    let arc = model
        .arcs
        .iter()
        .find(|arc| arc.pin == pin.pin && arc.side.iter().cloned().collect::<BTreeSet<_>>() == wanted)
        .with_context(|| format!("{} has no arc from {} when '{}'", model.cell, pin.pin, pin.side))?;
    Ok(match &arc.stage {
        Stage::Single(tables) => Placed::Single(Arc::new(Parallel { tables: tables.clone(), copies })),
        Stage::Node(tables) => Placed::Node(Arc::new(Parallel { tables: tables.clone(), copies })),
    })
}

/// Places a scaled stage between `input` and `output`, with `name` for an internal node.
pub(crate) fn attach(circuit: &mut Circuit, placed: &Placed, input: NodeId, output: NodeId, name: &str) {
    match placed {
        Placed::Single(model) => circuit.driver(input, output, model.clone()),
        Placed::Node(model) => {
            let inner = circuit.node(name);
            circuit.node_driver(input, inner, output, model.clone());
        }
    }
}

/// Places `copies` of one arc's stage between `input` and `output`, with `name` for an internal node.
pub(crate) fn place(circuit: &mut Circuit, model: &CellModel, pin: &CellPin, input: NodeId, output: NodeId, copies: f64, name: &str) -> Result<()> {
    attach(circuit, &scaled(model, pin, copies)?, input, output, name);
    Ok(())
}

/// Delay (50 % to 50 %) and slew (10 to 90 %) in ps
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub slew: f64,
}

#[derive(Clone, Debug)]
pub struct ReceiverResult {
    pub name: String,
    pub cell: String,
    pub pin: String,
    pub position_um: f64,
    pub temperature: f64,
    pub timing: Timing,
}

#[derive(Clone, Debug)]
pub struct StageResult {
    pub case: String,
    pub title: String,
    pub corner: String,
    pub vdd: f64,
    /// The corner's own temperature
    pub corner_temperature: f64,
    pub tcr: f64,
    pub profile: Profile,
    pub layer: String,
    pub rc: LayerRc,
    pub length_um: f64,
    pub pieces: usize,
    pub network: WireNetwork,
    /// Wire resistance at its temperatures, and capacitance (kOhm, fF)
    pub wire_kohm: f64,
    pub wire_ff: f64,
    pub driver: String,
    pub copies: usize,
    pub driver_temperature: f64,
    pub input_rises: bool,
    pub output_rises: bool,
    pub input_slew: f64,
    pub driver_output: Timing,
    pub receivers: Vec<ReceiverResult>,
    /// Corners whose models were interpolated
    pub corners: Vec<String>,
    /// Integration time, models and netlist already built
    pub seconds: f64,
    pub steps: usize,
}

impl StageResult {
    /// Whether every device and wire of the stage sits at the corner's own temperature
    pub fn at_corner_temperature(&self) -> bool {
        self.profile.regions().iter().all(|&temperature| temperature == self.corner_temperature)
    }

    /// Every temperature of the stage above the kit's modelled range
    pub fn extrapolated(&self) -> Vec<f64> {
        let mut temperatures: Vec<f64> = self.profile.regions().to_vec();
        temperatures.push(self.driver_temperature);
        temperatures.extend(self.receivers.iter().map(|receiver| receiver.temperature));
        temperatures.retain(|&temperature| temperature > profile::HIGHEST_MODELLED);
        temperatures.sort_by(f64::total_cmp);
        temperatures.dedup();
        temperatures
    }
}

/// Node name of wire node `index`, 0 at the driver
pub fn wire_node(index: usize) -> String {
    format!("w{index}")
}

/// One stretch of the stage's wire between two nodes, as one pi section
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WirePiece {
    /// Resistance at the piece's temperature, and capacitance (kOhm, fF)
    pub kohm: f64,
    pub ff: f64,
    pub temperature: f64,
}

/// The stage's wire as the solver and the SPEF see it: piece `k` joins node `k` to node `k + 1`
#[derive(Clone, Debug, PartialEq)]
pub struct WireNetwork {
    /// Position of each node (um), the driver's first
    pub positions: Vec<f64>,
    pub pieces: Vec<WirePiece>,
    /// Node of each receiver, in the case's order
    pub receivers: Vec<usize>,
}

impl WireNetwork {
    /// Ground capacitance at each node (fF): half of each piece at either end
    pub fn node_capacitances(&self) -> Vec<f64> {
        let mut values = vec![0.0; self.positions.len()];
        for (index, piece) in self.pieces.iter().enumerate() {
            values[index] += 0.5 * piece.ff;
            values[index + 1] += 0.5 * piece.ff;
        }
        values
    }

    pub fn total_kohm(&self) -> f64 {
        self.pieces.iter().map(|piece| piece.kohm).sum()
    }

    pub fn total_ff(&self) -> f64 {
        self.pieces.iter().map(|piece| piece.ff).sum()
    }
}

/// Cuts the case's wire at section ends, region boundaries and receivers, each piece at the
/// temperature of its region at `corner`.
pub fn network(case: &StageCase, corner: &Corner, rc: LayerRc) -> Result<WireNetwork> {
    let regions = case.profile.at(corner.temp).regions();
    let wire = &case.wire;
    let mut cuts = wire.section_ends();
    cuts.extend(case.receivers.iter().map(|receiver| receiver.position_um));
    let cut = profile::pieces(wire.length_um, &cuts)?;
    let mut positions = vec![0.0];
    let mut pieces = Vec::new();
    for piece in &cut {
        let (r25, ff) = rc.of(piece.length());
        let temperature = regions[piece.region];
        pieces.push(WirePiece { kohm: profile::resistance_at(r25, case.tcr_per_k, temperature), ff, temperature });
        positions.push(piece.end);
    }
    let receivers = case
        .receivers
        .iter()
        .map(|receiver| {
            let distance = |index: &usize| (positions[*index] - receiver.position_um).abs();
            (0..positions.len()).min_by(|left, right| distance(left).total_cmp(&distance(right))).expect("wire nodes")
        })
        .collect();
    Ok(WireNetwork { positions, pieces, receivers })
}

/// Solves one stage at `corner` for the case's input edge.
pub fn solve(case: &StageCase, corner: &Corner, rc: LayerRc, models: &mut Models) -> Result<StageResult> {
    solve_edge(case, case.driver.input_edge, corner, rc, models)
}

/// Solves one stage at `corner` for both input edges, the case's own first.
pub fn solve_both(case: &StageCase, corner: &Corner, rc: LayerRc, models: &mut Models) -> Result<[StageResult; 2]> {
    let own = case.driver.input_edge;
    let other = if own.rises() { Edge::Fall } else { Edge::Rise };
    Ok([solve_edge(case, own, corner, rc, models)?, solve_edge(case, other, corner, rc, models)?])
}

/// Solves one stage at `corner` for `input_edge`, with the driver model and receiver C(V) at
/// their temperatures.
pub fn solve_edge(case: &StageCase, input_edge: Edge, corner: &Corner, rc: LayerRc, models: &mut Models) -> Result<StageResult> {
    let profile = case.profile.at(corner.temp);
    let wire = &case.wire;
    let vdd = corner.vdd;

    // Build the wire's ladder
    let network = network(case, corner, rc)?;
    let mut circuit = Circuit::new();
    let nodes: Vec<NodeId> = (0..network.positions.len()).map(|index| circuit.node(&wire_node(index))).collect();
    for (index, piece) in network.pieces.iter().enumerate() {
        circuit.resistor(nodes[index], nodes[index + 1], piece.kohm);
        circuit.capacitor(nodes[index], NodeId::GROUND, 0.5 * piece.ff);
        circuit.capacitor(nodes[index + 1], NodeId::GROUND, 0.5 * piece.ff);
    }
    let (wire_kohm, wire_ff) = (network.total_kohm(), network.total_ff());

    // Drive the near end
    let driver = &case.driver;
    let instance = driver.instance();
    let placed_cells = placements(case, corner)?;
    let driver_cell = placed_cells[0].cell.clone();
    let driver_temperature = placed_cells[0].temperature;
    let model = models.at(&driver_cell, driver_temperature)?;
    let input_rises = input_edge.rises();
    let output_rises = Expr::parse(&model.function)?.output_rises(&instance.pin, &instance.side_state()?)? == input_rises;
    let input = circuit.node("in");
    let ramp = driver.input_slew_ps / 0.8;
    let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
    circuit.source(input, Waveform::Ramp { start: INPUT_START_PS, duration: ramp, from, to });
    let copies = driver.copies as f64;
    let near = nodes[0];
    place(&mut circuit, &model, &instance, input, near, copies, "driver_node")?;

    // Load the wire with each receiver's own stage, its output on the nominal load
    let mut placed = Vec::new();
    for ((receiver, placement), &index) in case.receivers.iter().zip(&placed_cells[1..]).zip(&network.receivers) {
        let (instance, cell, temperature) = (&placement.instance, placement.cell.clone(), placement.temperature);
        let model = models.at(&cell, temperature)?;
        let node = nodes[index];
        let output = circuit.node(&format!("{}_out", receiver.name));
        circuit.capacitor(output, NodeId::GROUND, RECEIVER_LOAD_FF);
        place(&mut circuit, &model, instance, node, output, 1.0, &format!("{}_node", receiver.name))?;
        placed.push((receiver, cell, temperature, node));
    }

    // Integrate until every receiver has finished its edge, a bounded number of times
    let driver_kohm = 12.0 / copies;
    let loads = wire_ff + 3.0 * case.receivers.len() as f64;
    let mut stop = INPUT_START_PS + ramp + 300.0 + 3.0 * (driver_kohm * loads + wire_kohm * (0.5 * wire_ff + 3.0));
    let started = Instant::now();
    let measured = 'extend: {
        for _ in 0..6 {
            let waves = solver::transient(&circuit, &Settings::new(stop)).with_context(|| format!("stage case {}", case.name))?;
            let start = waves.crossing(input, 0.5 * vdd, input_rises, 0.0).context("the input never crosses 50 %")?;
            let timing = |node: NodeId| -> Option<Timing> {
                let (low, high) = if output_rises { (0.1, 0.9) } else { (0.9, 0.1) };
                let first = waves.crossing(node, low * vdd, output_rises, 0.0)?;
                let middle = waves.crossing(node, 0.5 * vdd, output_rises, 0.0)?;
                let last = waves.crossing(node, high * vdd, output_rises, first)?;
                Some(Timing { delay: middle - start, slew: last - first })
            };
            let all: Option<Vec<Timing>> = std::iter::once(near).chain(placed.iter().map(|placed| placed.3)).map(timing).collect();
            if let Some(all) = all {
                break 'extend (all, waves.stats().accepted);
            }
            stop *= 2.0;
        }
        bail!("stage case {}: a receiver never completes its edge within {stop} ps", case.name);
    };
    let (timings, steps) = measured;
    let receivers = placed
        .iter()
        .zip(&timings[1..])
        .map(|((receiver, cell, temperature, _), timing)| ReceiverResult {
            name: receiver.name.clone(),
            cell: cell.clone(),
            pin: receiver.pin.clone(),
            position_um: receiver.position_um,
            temperature: *temperature,
            timing: *timing,
        })
        .collect();
    Ok(StageResult {
        case: case.name.clone(),
        title: case.title.clone(),
        corner: corner.name.clone(),
        vdd,
        corner_temperature: corner.temp,
        tcr: case.tcr_per_k,
        profile,
        layer: wire.layer.clone(),
        rc,
        length_um: wire.length_um,
        pieces: network.pieces.len(),
        network: network.clone(),
        wire_kohm,
        wire_ff,
        driver: driver_cell,
        copies: driver.copies,
        driver_temperature,
        input_rises,
        output_rises,
        input_slew: driver.input_slew_ps,
        driver_output: timings[0],
        receivers,
        corners: models.used(),
        seconds: started.elapsed().as_secs_f64(),
        steps,
    })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::case::stage::tests::STAGE;
    use crate::model::driver::{ArcModel, InputPin, parse_when};
    use crate::model::table::Table;

    /// An inverter whose output current is a saturating conductance, so that its delay
    /// into a lumped load can be worked out
    fn inverter(cell: &str, temperature: f64, strength: f64) -> CellModel {
        conductance_inverter(cell, &corner(temperature), strength)
    }

    /// An inverter at `corner` whose output current is `strength` mA/V times its distance from
    /// the rail it drives to, so that its drive resistance is 1 / `strength` kOhm on both edges
    pub(crate) fn conductance_inverter(cell: &str, corner: &Corner, strength: f64) -> CellModel {
        let vdd = corner.vdd;
        let axis: Vec<f64> = (0..=28).map(|index| -0.5 * vdd + vdd * index as f64 / 14.0).collect();
        let mut values = Vec::new();
        for &vin in &axis {
            for &vout in &axis {
                let target = if vin > 0.5 * vdd { 0.0 } else { vdd };
                values.push(strength * (target - vout));
            }
        }
        let current = Table::new(vec![axis.clone(), axis.clone()], values).unwrap();
        let flat = |value: f64| Table::new(vec![axis.clone(), axis.clone()], vec![value; axis.len() * axis.len()]).unwrap();
        CellModel {
            cell: cell.into(),
            corner: corner.name.clone(),
            process: corner.process.clone(),
            voltage: vdd,
            temperature: corner.temp,
            area: 0.1,
            inputs: vec![InputPin::flat("A", 0.6, 0.6, vdd)],
            output: "Y".into(),
            function: "!A".into(),
            arcs: vec![ArcModel { pin: "A".into(), side: vec![], stage: Stage::Single(StageTables { current, miller: flat(0.0), output: flat(0.01), input: [flat(-0.6), flat(0.0)] }) }],
        }
    }

    fn corner(temperature: f64) -> Corner {
        Corner { name: format!("tt_{temperature}c"), process: "tt".into(), vdd: 0.7, temp: temperature, unlike_kit: None }
    }

    fn models(folder: &Path, temperatures: &[f64]) -> Vec<Corner> {
        let corners: Vec<Corner> = temperatures.iter().map(|&temperature| corner(temperature)).collect();
        for corner in &corners {
            std::fs::create_dir_all(folder.join("models").join(&corner.name)).unwrap();
            // strength falls with temperature, as a transistor's does
            let strength = 1.0 / (1.0 + 0.004 * (corner.temp - 25.0));
            inverter("INVx3_ASAP7_75t_R", corner.temp, strength).write(&model_path(folder, &corner.name, "INVx3_ASAP7_75t_R")).unwrap();
        }
        corners
    }

    fn inverter_case(profile: &str, length: f64) -> StageCase {
        let text = STAGE
            .replace("cell = \"NAND2xp5\"\nflavour = \"L\"\npin = \"A\"\nside = \"B\"", "cell = \"INVx3\"\nflavour = \"R\"\npin = \"A\"\nside = \"\"")
            .replace("cell = \"AOI21xp5\"\nflavour = \"R\"\npin = \"B\"\nside = \"!A1 & !A2\"", "cell = \"INVx3\"\nflavour = \"R\"\npin = \"A\"\nside = \"\"")
            .replace("flavour = \"SL\"", "flavour = \"R\"")
            .replace("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", profile)
            .replace("length_um = 400", &format!("length_um = {length}"))
            .replace("position_um = 400", &format!("position_um = {length}"))
            .replace("position_um = 130", &format!("position_um = {}", 0.325 * length));
        StageCase::parse("inverter", &text).unwrap()
    }

    #[test]
    fn models_interpolate_between_corners_and_refuse_beyond() {
        let folder = crate::scratch::Scratch::new("stage-models").unwrap();
        let corners = models(&folder, &[25.0, 75.0, 150.0]);
        let mut store = Models::new(&folder, &corners, &corners[0]);
        let at = |store: &mut Models, temperature: f64| {
            let model = store.at("INVx3_ASAP7_75t_R", temperature).unwrap();
            let Stage::Single(tables) = &model.arcs[0].stage else { panic!("single stage") };
            tables.current.at(&[0.0, 0.0]).unwrap()
        };
        // 0.7 mA at 25 C, 0.7/1.2 at 75 C, so 50 C lies halfway
        let expected = 0.5 * (0.7 + 0.7 / 1.2);
        let value = at(&mut store, 50.0);
        println!("current at 50 C: {value} mA, expected {expected}");
        assert!((value - expected).abs() < 1e-6);
        assert_eq!(store.used(), ["tt_25c", "tt_75c"]);
        assert!((at(&mut store, 150.0) - 0.7 / 1.5).abs() < 1e-6);

        // Halfway through the last interval, 75 to 150 C
        let expected = 0.5 * (0.7 / 1.2 + 0.7 / 1.5);
        let value = at(&mut store, 112.5);
        println!("current at 112.5 C: {value} mA, expected {expected}");
        assert!((value - expected).abs() < 1e-6);
        for outside in [24.0, 151.0] {
            let error = store.at("INVx3_ASAP7_75t_R", outside).unwrap_err().to_string();
            println!("{outside} C: {error}");
            assert!(error.contains("outside the characterised corners"), "{error}");
        }
        assert!(store.at("INVx3_ASAP7_75t_L", 25.0).is_err());
    }

    #[test]
    fn case_corner_follows_the_profile() {
        let slow = Corner { name: "ss_100c".into(), process: "ss".into(), vdd: 0.63, temp: 100.0, unlike_kit: None };
        let corners = [corner(25.0), corner(100.0), slow];
        let rising = inverter_case("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", 100.0);
        assert_eq!(case_corner(&rising.profile, None, &corners).unwrap().name, "tt_25c");
        assert_eq!(case_corner(&rising.profile, Some("tt_25c"), &corners).unwrap().name, "tt_25c");
        for refused in ["tt_100c", "ss_100c"] {
            let error = case_corner(&rising.profile, Some(refused), &corners).unwrap_err().to_string();
            println!("{refused}: {error}");
            assert!(error.contains("runs on the TT models"), "{error}");
            assert!(error.contains(&format!("--corner {refused} is refused")), "{error}");
            assert!(error.contains("such as ss_100c"), "{error}");
        }
        let at_corner = inverter_case("kind = \"corner\"", 100.0);
        assert_eq!(case_corner(&at_corner.profile, Some("ss_100c"), &corners).unwrap().name, "ss_100c");
        assert_eq!(case_corner(&at_corner.profile, None, &corners).unwrap().name, "tt_25c");
        assert!(case_corner(&at_corner.profile, Some("xx_1c"), &corners).unwrap_err().to_string().contains("not in the limits file"));
    }

    #[test]
    fn libraries_of_each_flavour_are_found_or_named() {
        // The test stage holds cells in L, R and SL
        let case = StageCase::parse("stage", STAGE).unwrap();
        let build = crate::scratch::Scratch::new("stage-libraries").unwrap();
        let folder = build.join("lib").join("tt_25c");
        std::fs::create_dir_all(&folder).unwrap();
        for flavour in ["L", "R"] {
            std::fs::write(folder.join(format!("zephrc_{flavour}_tt_25c.lib")), "").unwrap();
        }
        let error = libraries(&build, &case, "tt_25c").unwrap_err().to_string();
        assert!(error.contains("zephrc_SL_tt_25c.lib is not written") && error.contains("--flavours SL"), "{error}");
        std::fs::write(folder.join("zephrc_SL_tt_25c.lib"), "").unwrap();
        let found = libraries(&build, &case, "tt_25c").unwrap();
        let names: Vec<String> = found.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert_eq!(names, ["zephrc_L_tt_25c.lib", "zephrc_R_tt_25c.lib", "zephrc_SL_tt_25c.lib"]);
    }

    #[test]
    fn network_cuts_at_regions_and_receivers() {
        // 400 um in 8 sections with receivers at 130 and 400 um and boundaries at 133.3 and 266.7 um
        let case = StageCase::parse("stage", STAGE).unwrap();
        let rc = LayerRc { r_kohm_per_um: 0.02, c_ff_per_um: 0.2 };
        let corner = Corner { name: "tt_25c".into(), process: "tt".into(), vdd: 0.7, temp: 25.0, unlike_kit: None };
        let network = network(&case, &corner, rc).unwrap();
        assert_eq!(network.positions.len(), network.pieces.len() + 1);
        assert_eq!(network.positions[network.receivers[0]], 130.0);
        assert_eq!(network.positions[network.receivers[1]], 400.0);
        assert!((network.total_ff() - 80.0).abs() < 1e-9);
        assert!((network.node_capacitances().iter().sum::<f64>() - 80.0).abs() < 1e-9);

        // 133.3 um at 25 C, 133.3 um at 87.5 C and 133.3 um at 150 C with a TCR of 0.0039
        let expected = 0.02 * 400.0 / 3.0 * (1.0 + (1.0 + 0.0039 * 62.5) + (1.0 + 0.0039 * 125.0));
        assert!((network.total_kohm() - expected).abs() < 1e-9, "{} {expected}", network.total_kohm());
        let last = network.pieces.last().unwrap();
        assert_eq!(last.temperature, 150.0);
    }

    #[test]
    fn missing_models_are_named_with_the_commands_that_build_them() {
        let folder = crate::scratch::Scratch::new("stage-missing").unwrap();
        let corners = models(&folder, &[25.0, 75.0, 150.0]);
        std::fs::remove_file(model_path(&folder, "tt_75c", "INVx3_ASAP7_75t_R")).unwrap();
        let store = Models::new(&folder, &corners, &corners[0]);

        // The driver at 50 C needs tt_25c and tt_75c, the far receiver (L) at 150 C tt_150c
        let mut case = inverter_case("kind = \"rising\"\nlow_c = 50\nhigh_c = 150", 100.0);
        case.receivers[1].flavour = "L".into();
        let placements = placements(&case, &corner(25.0)).unwrap();
        let temperatures: Vec<f64> = placements.iter().map(|placement| placement.temperature).collect();
        assert_eq!(temperatures, [50.0, 50.0, 150.0]);
        let missing = store.missing(&placements).unwrap();
        let files: Vec<(&str, &str)> = missing.iter().map(|(placement, corner, _)| (placement.cell.as_str(), corner.as_str())).collect();
        assert_eq!(files, [("INVx3_ASAP7_75t_R", "tt_75c"), ("INVx3_ASAP7_75t_L", "tt_150c")]);

        let ci = crate::catalogue::variant::parse_variant("[ci]\ntt_25c = [\"INVx3\"]\ntt_150c = [\"INVx3_R\"]\n", "ci", &corners).unwrap();
        let text = missing_models(Path::new("build"), &missing, &ci, "the case needs");
        println!("{text}");
        let file = format!("{} (for INVx3_ASAP7_75t_R at 50 C)", model_path(&folder, "tt_75c", "INVx3_ASAP7_75t_R").display());
        for expected in [
            "the case needs 2 cell models that are not built:\n",
            file.as_str(),
            "holds INVx3_R at tt_25c, tt_150c.",
            "holds INVx3_L at tt_25c only.",
            "target/release/zephrc characterise --corner tt_75c --cells INVx3 --flavours R\n",
            "target/release/zephrc characterise --corner tt_150c --cells INVx3 --flavours L\n",
            "make models VARIANT=full",
        ] {
            assert!(text.contains(expected), "{expected}");
        }

        // Keep make, which builds into build/, out of another folder's commands
        let elsewhere = missing_models(Path::new("other_build"), &missing, &ci, "the case needs");
        println!("{elsewhere}");
        for expected in [
            "The ci variant holds INVx3_R at tt_25c, tt_150c.",
            "target/release/zephrc --build other_build characterise --corner tt_75c --cells INVx3 --flavours R\n",
            "or every cell at every corner with `target/release/zephrc --build other_build characterise --variant full`.",
        ] {
            assert!(elsewhere.contains(expected), "{expected}");
        }
        assert!(!elsewhere.contains("make"), "{elsewhere}");

        // Nothing is missing once the file is back
        std::fs::copy(model_path(&folder, "tt_25c", "INVx3_ASAP7_75t_R"), model_path(&folder, "tt_75c", "INVx3_ASAP7_75t_R")).unwrap();
        case.receivers[1].flavour = "R".into();
        assert!(store.missing(&super::placements(&case, &corner(25.0)).unwrap()).unwrap().is_empty());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn receiver_takes_the_arc_of_its_side_state() {
        // AOI21xp5 pin B, whose three side states differ only in their input's own coupling:
        // 0.6, 3 and 6 fF, so the driver's delay grows in that order
        let folder = crate::scratch::Scratch::new("stage-receiver-state").unwrap();
        let corners = models(&folder, &[25.0, 150.0]);
        let states = [("A1 & !A2", 3.0), ("!A1 & !A2", 0.6), ("!A1 & A2", 6.0)];
        for corner in &corners {
            let mut model = inverter("AOI21xp5_ASAP7_75t_R", corner.temp, 1.0);
            let Stage::Single(tables) = model.arcs[0].stage.clone() else { panic!("single stage") };
            let axes = tables.current.axes.clone();
            let count = axes[0].len() * axes[1].len();
            model.function = "!((A1 & A2) | B)".into();
            model.inputs = ["A1", "A2", "B"].iter().map(|pin| InputPin::flat(pin, 0.6, 0.6, 0.7)).collect();
            model.arcs = states
                .iter()
                .map(|(state, coupling)| {
                    let mut own = tables.clone();
                    own.input[0] = Table::new(axes.clone(), vec![-coupling; count]).unwrap();
                    ArcModel { pin: "B".into(), side: parse_when(state, "B").unwrap(), stage: Stage::Single(own) }
                })
                .collect();
            model.write(&model_path(&folder, &corner.name, "AOI21xp5_ASAP7_75t_R")).unwrap();
        }

        let mut case = inverter_case("kind = \"uniform\"\ntemperature_c = 25", 10.0);
        case.receivers.truncate(1);
        let receiver = &mut case.receivers[0];
        (receiver.cell, receiver.pin, receiver.position_um) = ("AOI21xp5".into(), "B".into(), 10.0);
        let rc = LayerRc { r_kohm_per_um: 0.0203083, c_ff_per_um: 0.189434 };
        let mut delays: Vec<(f64, f64)> = Vec::new();
        for (state, coupling) in states {
            case.receivers[0].side = state.into();
            let mut store = Models::new(&folder, &corners, &corners[0]);
            let result = solve(&case, &corner(25.0), rc, &mut store).unwrap();
            println!("receiver side '{state}', {coupling} fF: driver delay {:.3} ps", result.driver_output.delay);
            delays.push((coupling, result.driver_output.delay));
        }
        delays.sort_by(|left, right| left.0.total_cmp(&right.0));
        assert!(delays[0].1 < delays[1].1 && delays[1].1 < delays[2].1, "{delays:?}");

        // A state that the model does not hold is an error
        case.receivers[0].side = "A1 & A2".into();
        let error = format!("{:#}", solve(&case, &corner(25.0), rc, &mut Models::new(&folder, &corners, &corners[0])).unwrap_err());
        assert!(error.contains("has no arc from B when 'A1 & A2'"), "{error}");
    }

    #[test]
    fn stage_into_a_short_wire_has_its_lumped_delay() {
        // 1 um of M4 is nearly lumped: 0.19 fF of wire and two 0.6 fF pins, driven through
        // 1 kOhm, so the output falls with a time constant of 1.4 ps (with 0.01 fF of output
        // capacitance) and crosses 50 % ln 2 of it after a step
        let folder = crate::scratch::Scratch::new("stage-lumped").unwrap();
        let corners = models(&folder, &[25.0, 150.0]);
        let mut store = Models::new(&folder, &corners, &corners[0]);
        let mut case = inverter_case("kind = \"uniform\"\ntemperature_c = 25", 1.0);
        case.driver.input_slew_ps = 0.01;
        let rc = LayerRc { r_kohm_per_um: 0.0203083, c_ff_per_um: 0.189434 };
        let result = solve(&case, &corner(25.0), rc, &mut store).unwrap();
        let tau = 1.0 * (0.189434 + 1.2 + 0.01);
        let expected = tau * std::f64::consts::LN_2;
        println!("lumped: driver {:?}, receivers {:?}, expected delay {expected:.3} ps, slew {:.3} ps", result.driver_output, result.receivers, tau * 9f64.ln());
        assert!(!result.output_rises);
        for receiver in &result.receivers {
            assert!((receiver.timing.delay - expected).abs() < 0.05, "{receiver:?}");
            assert!((receiver.timing.slew - tau * 9f64.ln()).abs() < 0.05, "{receiver:?}");
        }
    }

    #[test]
    fn gradient_direction_moves_a_wire_dominated_stage() {
        // On a long wire the hot end nearer the driver costs more delay, because its resistance
        // drives the whole wire's capacitance
        let folder = crate::scratch::Scratch::new("stage-gradient").unwrap();
        let corners = models(&folder, &[25.0, 87.5, 150.0]);
        let rc = LayerRc { r_kohm_per_um: 0.0203083, c_ff_per_um: 0.189434 };
        let solve_profile = |profile: &str| {
            let mut store = Models::new(&folder, &corners, &corners[0]);
            let mut case = inverter_case(profile, 1000.0);
            case.driver.copies = 3;
            case.tcr_per_k = 0.0039;
            solve(&case, &corner(25.0), rc, &mut store).unwrap()
        };
        let rising = solve_profile("kind = \"rising\"\nlow_c = 25\nhigh_c = 150");
        let falling = solve_profile("kind = \"falling\"\nlow_c = 25\nhigh_c = 150");
        let (up, down) = (rising.receivers[1].timing.delay, falling.receivers[1].timing.delay);
        println!("far-end delay: rising {up:.1} ps, falling {down:.1} ps, {:.1} % apart", 100.0 * (down - up) / down);
        assert!(down > 1.08 * up);
        assert_eq!((rising.driver_temperature, falling.driver_temperature), (25.0, 150.0));
        assert_eq!((rising.receivers[0].temperature, rising.receivers[1].temperature), (25.0, 150.0));
        assert_eq!(rising.extrapolated(), [150.0]);

        // Both carry the same wire resistance in total
        assert!((rising.wire_kohm - falling.wire_kohm).abs() < 1e-9);
        let expected = 20.3083 * (1.0 + 0.0039 * (87.5 - 25.0));
        assert!((rising.wire_kohm - expected).abs() < 1e-6, "{}", rising.wire_kohm);
        assert!((rising.wire_ff - 189.434).abs() < 1e-6);
    }
}
