//! Stages on the solver

use anyhow::{Context, Result, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::Arc;
use std::time::Instant;

use crate::case::stage::{CellPin, INPUT_START_PS, RECEIVER_LOAD_FF, StageCase};
use crate::catalogue::corner::Corner;
use crate::catalogue::logic::Expr;
use crate::characterise::model_path;
use crate::kit::rc::LayerRc;
use crate::model::driver::{CellModel, NodeTables, Stage, StageTables};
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

    /// A cell's model at `temperature`, interpolated linearly between the two characterised
    /// corners around it. A temperature beyond the coolest or hottest corner is an error.
    pub fn at(&mut self, cell: &str, temperature: f64) -> Result<CellModel> {
        let names = || self.corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", ");
        let upper = self.corners.partition_point(|corner| corner.temp < temperature);
        if let Some(corner) = self.corners.get(upper).filter(|corner| corner.temp == temperature).cloned() {
            return Ok(self.read(cell, &corner)?.clone());
        }
        if upper == 0 || upper == self.corners.len() {
            bail!("{cell} at {temperature} C lies outside the characterised corners ({})", names());
        }
        let (low, high) = (self.corners[upper - 1].clone(), self.corners[upper].clone());
        let lower = self.read(cell, &low)?.clone();
        let higher = self.read(cell, &high)?;
        CellModel::between(&lower, higher, temperature)
    }

    /// Corners whose models were read, coolest first
    pub fn used(&self) -> Vec<String> {
        let read: BTreeSet<&str> = self.loaded.keys().map(|(_, corner)| corner.as_str()).collect();
        self.corners.iter().filter(|corner| read.contains(corner.name.as_str())).map(|corner| corner.name.clone()).collect()
    }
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

/// Places `copies` of one arc's stage between `input` and `output`, with `name` for an internal node.
fn place(circuit: &mut Circuit, model: &CellModel, pin: &CellPin, input: NodeId, output: NodeId, copies: f64, name: &str) -> Result<()> {
    let wanted: BTreeSet<_> = pin.side_state()?.into_iter().collect();
    let arc = model
        .arcs
        .iter()
        .find(|arc| arc.pin == pin.pin && arc.side.iter().cloned().collect::<BTreeSet<_>>() == wanted)
        .with_context(|| format!("{} has no arc from {} when '{}'", model.cell, pin.pin, pin.side))?;
    match &arc.stage {
        Stage::Single(tables) => circuit.driver(input, output, Arc::new(Parallel { tables: tables.clone(), copies })),
        Stage::Node(tables) => {
            let inner = circuit.node(name);
            circuit.node_driver(input, inner, output, Arc::new(Parallel { tables: tables.clone(), copies }));
        }
    }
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
    pub tcr: f64,
    pub profile: Profile,
    pub layer: String,
    pub rc: LayerRc,
    pub length_um: f64,
    pub pieces: usize,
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

/// Solves one stage at `corner` with the driver model and receiver C(V) at their temperatures.
pub fn solve(case: &StageCase, corner: &Corner, rc: LayerRc, models: &mut Models) -> Result<StageResult> {
    let profile = case.profile.at(corner.temp);
    let regions = profile.regions();
    let wire = &case.wire;
    let vdd = corner.vdd;

    // Cut the wire at section ends, region boundaries and receivers
    let mut cuts = wire.section_ends();
    cuts.extend(case.receivers.iter().map(|receiver| receiver.position_um));
    let pieces = profile::pieces(wire.length_um, &cuts)?;
    let mut circuit = Circuit::new();
    let mut nodes = vec![(0.0, circuit.node(&wire_node(0)))];
    let (mut wire_kohm, mut wire_ff) = (0.0, 0.0);
    for (index, piece) in pieces.iter().enumerate() {
        let node = circuit.node(&wire_node(index + 1));
        let (r25, ff) = rc.of(piece.length());
        let kohm = profile::resistance_at(r25, case.tcr_per_k, regions[piece.region]);
        circuit.resistor(nodes[index].1, node, kohm);
        circuit.capacitor(nodes[index].1, NodeId::GROUND, 0.5 * ff);
        circuit.capacitor(node, NodeId::GROUND, 0.5 * ff);
        nodes.push((piece.end, node));
        wire_kohm += kohm;
        wire_ff += ff;
    }

    // Drive the near end
    let driver = &case.driver;
    let instance = driver.instance();
    let driver_cell = instance.full_name()?;
    let driver_temperature = regions[profile::region_at(0.0, wire.length_um)];
    let model = models.at(&driver_cell, driver_temperature)?;
    let input_rises = driver.input_edge.rises();
    let output_rises = Expr::parse(&model.function)?.output_rises(&instance.pin, &instance.side_state()?)? == input_rises;
    let input = circuit.node("in");
    let ramp = driver.input_slew_ps / 0.8;
    let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
    circuit.source(input, Waveform::Ramp { start: INPUT_START_PS, duration: ramp, from, to });
    let copies = driver.copies as f64;
    let near = nodes[0].1;
    place(&mut circuit, &model, &instance, input, near, copies, "driver_node")?;

    // Load the wire with each receiver's own stage, its output on the nominal load
    let mut placed = Vec::new();
    for receiver in &case.receivers {
        let instance = receiver.instance();
        let cell = instance.full_name()?;
        let temperature = regions[profile::region_at(receiver.position_um, wire.length_um)];
        let model = models.at(&cell, temperature)?;
        let (_, node) = *nodes
            .iter()
            .min_by(|left, right| (left.0 - receiver.position_um).abs().total_cmp(&(right.0 - receiver.position_um).abs()))
            .expect("wire nodes");
        let output = circuit.node(&format!("{}_out", receiver.name));
        circuit.capacitor(output, NodeId::GROUND, RECEIVER_LOAD_FF);
        place(&mut circuit, &model, &instance, node, output, 1.0, &format!("{}_node", receiver.name))?;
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
        tcr: case.tcr_per_k,
        profile,
        layer: wire.layer.clone(),
        rc,
        length_um: wire.length_um,
        pieces: pieces.len(),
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
mod tests {
    use super::*;
    use crate::case::stage::tests::STAGE;
    use crate::model::driver::{ArcModel, InputPin};
    use crate::model::table::Table;

    /// An inverter whose output current is a saturating conductance, so that its delay
    /// into a lumped load can be worked out
    fn inverter(cell: &str, temperature: f64, strength: f64) -> CellModel {
        let vdd = 0.7;
        let axis: Vec<f64> = (0..=28).map(|index| -0.35 + 0.05 * index as f64).collect();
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
            corner: format!("tt_{temperature}c"),
            process: "tt".into(),
            voltage: vdd,
            temperature,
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
        let folder = std::env::temp_dir().join("zephrc-stage-models");
        let _ = std::fs::remove_dir_all(&folder);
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
    fn stage_into_a_short_wire_has_its_lumped_delay() {
        // 1 um of M4 is nearly lumped: 0.19 fF of wire and two 0.6 fF pins, driven through
        // 1 kOhm, so the output falls with a time constant of 1.4 ps (with 0.01 fF of output
        // capacitance) and crosses 50 % ln 2 of it after a step
        let folder = std::env::temp_dir().join("zephrc-stage-lumped");
        let _ = std::fs::remove_dir_all(&folder);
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
        let folder = std::env::temp_dir().join("zephrc-stage-gradient");
        let _ = std::fs::remove_dir_all(&folder);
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
