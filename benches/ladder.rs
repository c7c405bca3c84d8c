//! Dense and sparse solves of an RC ladder

use std::sync::Arc;
use std::time::Instant;

use anyhow::Result;
use zephrc::solver::{Circuit, NodeId, Settings, StageModel, Waveform, Waveforms, transient};

const VDD: f64 = 0.7;

/// M4 resistance (kOhm/um) and capacitance (fF/um)
const R_PER_UM: f64 = 0.0203083;
const C_PER_UM: f64 = 0.189434;
const LENGTH_UM: f64 = 10_000.0;

/// Square-law inverter with tanh output conductance, as in the solver tests
struct Inverter;

impl StageModel for Inverter {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        let (threshold, knee) = (0.2, 0.15);
        let drive = |overdrive: f64| if overdrive > 0.0 { (overdrive * overdrive, 2.0 * overdrive) } else { (0.0, 0.0) };
        let (pull_up, up_by_gate) = drive(VDD - vin - threshold);
        let (pull_down, down_by_gate) = drive(vin - threshold);
        let up_shape = ((VDD - vout) / knee).tanh();
        let down_shape = (vout / knee).tanh();
        let current = pull_up * up_shape - pull_down * down_shape;
        let by_input = -up_by_gate * up_shape - down_by_gate * down_shape;
        let by_output = -pull_up * (1.0 - up_shape * up_shape) / knee - pull_down * (1.0 - down_shape * down_shape) / knee;
        Ok((current, by_input, by_output))
    }

    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)> {
        Ok((0.3 + 0.1 * vout, 0.5 + 0.2 * vin))
    }
}

/// Inverter driving 10 mm of M4 in pi sections, with the wire's nodes from the near end
fn ladder(sections: usize) -> (Circuit, Vec<NodeId>) {
    let mut circuit = Circuit::new();
    let input = circuit.node("in");
    circuit.source(input, Waveform::Ramp { start: 10.0, duration: 20.0, from: 0.0, to: VDD });
    let (kohm, ff) = (R_PER_UM * LENGTH_UM / sections as f64, C_PER_UM * LENGTH_UM / sections as f64);
    let nodes: Vec<NodeId> = (0..=sections).map(|index| circuit.node(&format!("w{index}"))).collect();
    circuit.driver(input, nodes[0], Arc::new(Inverter));
    for pair in nodes.windows(2) {
        circuit.resistor(pair[0], pair[1], kohm);
        circuit.capacitor(pair[0], NodeId::GROUND, 0.5 * ff);
        circuit.capacitor(pair[1], NodeId::GROUND, 0.5 * ff);
    }
    (circuit, nodes)
}

fn solve(circuit: &Circuit, sparse: bool) -> (Waveforms, f64) {
    let mut settings = Settings::new(1.5e6);
    settings.sparse_nodes = if sparse { 0 } else { usize::MAX };
    let started = Instant::now();
    let waves = transient(circuit, &settings).expect("ladder solves");
    (waves, started.elapsed().as_secs_f64())
}

/// Median time (s) of the dense and the sparse solve, alternated for about two seconds
fn timed(circuit: &Circuit) -> [(Waveforms, f64); 2] {
    let (dense, dense_first) = solve(circuit, false);
    let (sparse, sparse_first) = solve(circuit, true);
    let rounds = (2.0 / (dense_first + sparse_first)).floor().min(100.0) as usize;
    if rounds < 3 {
        return [(dense, dense_first), (sparse, sparse_first)];
    }
    let (mut dense_times, mut sparse_times) = (Vec::new(), Vec::new());
    for _ in 0..rounds {
        dense_times.push(solve(circuit, false).1);
        sparse_times.push(solve(circuit, true).1);
    }
    let median = |mut times: Vec<f64>| {
        times.sort_by(f64::total_cmp);
        times[times.len() / 2]
    };
    [(dense, median(dense_times)), (sparse, median(sparse_times))]
}

fn main() {
    let mut sizes: Vec<usize> = std::env::args().skip(1).filter_map(|argument| argument.parse().ok()).collect();
    if sizes.is_empty() {
        sizes = vec![200, 500, 1000, 2000];
    }
    println!("Inverter into 10 mm of M4 (0.0203083 kOhm/um, 0.189434 fF/um), solved dense and sparse");
    println!("| sections | solved nodes | steps | rejected | factorisations | dense (s) | sparse (s) | dense/sparse | largest difference (V) |");
    println!("| --- | --- | --- | --- | --- | --- | --- | --- | --- |");
    for sections in sizes {
        let (circuit, nodes) = ladder(sections);
        let [(dense, dense_seconds), (sparse, sparse_seconds)] = timed(&circuit);

        // Compare every wire node point by point
        let same_grid = dense.time() == sparse.time();
        let difference = nodes
            .iter()
            .flat_map(|&node| dense.voltage(node).iter().zip(sparse.voltage(node)).map(|(a, b)| (a - b).abs()))
            .fold(0.0, f64::max);
        let stats = sparse.stats();
        let far = *nodes.last().expect("at least one section");
        let fall = sparse.crossing(far, 0.5 * VDD, false, 0.0).unwrap_or(f64::NAN);
        println!(
            "| {sections} | {} | {} | {} | {} | {dense_seconds:.4} | {sparse_seconds:.4} | {:.1} | {}{difference:.1e} |",
            sections + 1,
            stats.accepted,
            stats.rejected,
            stats.factorisations,
            dense_seconds / sparse_seconds,
            if same_grid { "" } else { "grids differ, " },
        );
        eprintln!("  {sections} sections: far end falls through 50 % at {fall:.0} ps, {stats:?}, dense {:?}", dense.stats());
    }
}
