//! Solver tests

use std::sync::Arc;

use anyhow::{Result, bail};

use super::mna::{FactorCache, Matrices, Network};
use super::*;

const VDD: f64 = 0.7;

/// Square-law inverter with tanh output conductance and voltage-dependent capacitances.
struct Inverter {
    gain: f64,
    threshold: f64,
    knee: f64,
}

impl Inverter {
    fn new() -> Self {
        Inverter {
            gain: 1.0,
            threshold: 0.2,
            knee: 0.15,
        }
    }

    fn drive(&self, overdrive: f64) -> (f64, f64) {
        if overdrive > 0.0 {
            (
                self.gain * overdrive * overdrive,
                2.0 * self.gain * overdrive,
            )
        } else {
            (0.0, 0.0)
        }
    }
}

impl StageModel for Inverter {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        let (pull_up, up_by_gate) = self.drive(VDD - vin - self.threshold);
        let (pull_down, down_by_gate) = self.drive(vin - self.threshold);
        let up_shape = ((VDD - vout) / self.knee).tanh();
        let down_shape = (vout / self.knee).tanh();
        let current = pull_up * up_shape - pull_down * down_shape;
        let by_input = -up_by_gate * up_shape - down_by_gate * down_shape;
        let by_output = -pull_up * (1.0 - up_shape * up_shape) / self.knee
            - pull_down * (1.0 - down_shape * down_shape) / self.knee;
        Ok((current, by_input, by_output))
    }

    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)> {
        Ok((0.3 + 0.1 * vout, 0.5 + 0.2 * vin))
    }
}

/// Inverter whose tables end at a given input voltage.
struct Bounded {
    inner: Inverter,
    current_limit: f64,
    capacitance_limit: f64,
}

impl StageModel for Bounded {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        if vin > self.current_limit {
            bail!("current query outside table: vin = {vin} V");
        }
        self.inner.current(vin, vout)
    }

    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)> {
        if vin > self.capacitance_limit {
            bail!("capacitance query outside table: vin = {vin} V");
        }
        self.inner.capacitances(vin, vout)
    }
}

/// Linear stage I = G (VDD - vin - vout) with constant capacitances.
struct Linear;

impl StageModel for Linear {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        let conductance = 0.4;
        Ok((conductance * (VDD - vin - vout), -conductance, -conductance))
    }

    fn capacitances(&self, _vin: f64, _vout: f64) -> Result<(f64, f64)> {
        Ok((0.2, 0.4))
    }
}

/// Ideal current source with no output conductance.
struct Stiff;

impl StageModel for Stiff {
    fn current(&self, _vin: f64, _vout: f64) -> Result<(f64, f64, f64)> {
        Ok((0.1, 0.0, 0.0))
    }

    fn capacitances(&self, _vin: f64, _vout: f64) -> Result<(f64, f64)> {
        Ok((0.0, 0.0))
    }
}

fn settings(stop: f64) -> Settings {
    Settings::new(stop)
}

fn rising_input(start: f64, duration: f64) -> Waveform {
    Waveform::Ramp {
        start,
        duration,
        from: 0.0,
        to: VDD,
    }
}

/// Integrates dy/dt = f(t, middle, y) with RK4 through the given times, at most `largest` per substep.
///
/// `middle` is the centre of the substep, for input slopes that jump at the given times.
fn reference<const N: usize>(
    times: &[f64],
    start: [f64; N],
    largest: f64,
    slope: impl Fn(f64, f64, [f64; N]) -> [f64; N],
) -> Vec<[f64; N]> {
    let shift = |y: [f64; N], k: [f64; N], scale: f64| {
        let mut out = y;
        for i in 0..N {
            out[i] += scale * k[i];
        }
        out
    };
    let mut state = start;
    let mut out = vec![state];
    for pair in times.windows(2) {
        let count = ((pair[1] - pair[0]) / largest).ceil().max(1.0) as usize;
        let step = (pair[1] - pair[0]) / count as f64;
        for index in 0..count {
            let t = pair[0] + index as f64 * step;
            let middle = t + step / 2.0;
            let k1 = slope(t, middle, state);
            let k2 = slope(middle, middle, shift(state, k1, step / 2.0));
            let k3 = slope(middle, middle, shift(state, k2, step / 2.0));
            let k4 = slope(t + step, middle, shift(state, k3, step));
            for i in 0..N {
                state[i] += step / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);
            }
        }
        out.push(state);
    }
    out
}

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

#[test]
fn rc_step_matches_exponential() {
    println!("RC step: 1 V through 2 kOhm into 5 fF against V (1 - exp(-t/RC))");
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("in"), circuit.node("out"));
    circuit.source(input, rising_input(0.0, 1e-4));
    circuit.resistor(input, output, 2.0);
    circuit.capacitor(output, NodeId::GROUND, 5.0);
    let waves = transient(&circuit, &settings(60.0)).unwrap();

    let tau = 10.0;
    for probe in [2.5, 5.0, 10.0, 20.0, 40.0] {
        let index = waves.time().iter().position(|&t| t >= probe).unwrap();
        let time = waves.time()[index];
        let expected = VDD * (1.0 - (-time / tau).exp());
        let got = waves.voltage(output)[index];
        println!("  t = {time:.4} ps: {got:.6} V, formula {expected:.6} V");
        assert!(
            close(got, expected, 0.002 * VDD),
            "RC step off at {time} ps"
        );
    }
    println!("  {:?}", waves.stats());
}

#[test]
fn ramp_into_rc_matches_closed_form() {
    println!("Ramp 5 ps to 25 ps into 1 kOhm and 4 fF against the closed form at every time point");
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("in"), circuit.node("out"));
    let (start, duration, tau) = (5.0, 20.0, 4.0);
    circuit.source(input, rising_input(start, duration));
    circuit.resistor(input, output, 1.0);
    circuit.capacitor(output, NodeId::GROUND, 4.0);
    let waves = transient(&circuit, &settings(60.0)).unwrap();

    let slope = VDD / duration;
    let exact = |t: f64| {
        let local = t - start;
        if local <= 0.0 {
            0.0
        } else if local <= duration {
            slope * (local - tau * (1.0 - (-local / tau).exp()))
        } else {
            let end = slope * (duration - tau * (1.0 - (-duration / tau).exp()));
            VDD + (end - VDD) * (-(local - duration) / tau).exp()
        }
    };
    let worst = waves
        .time()
        .iter()
        .zip(waves.voltage(output))
        .map(|(&t, &v)| (v - exact(t)).abs())
        .fold(0.0, f64::max);
    println!("  {} points, worst error {worst:.2e} V", waves.time().len());
    assert!(worst < 1e-4, "ramp response error {worst} V");

    let half = waves.crossing(output, VDD / 2.0, true, 0.0).unwrap();
    let miss = (exact(half) - VDD / 2.0).abs();
    println!("  50 % crossing {half:.5} ps, closed form differs by {miss:.2e} V there");
    assert!(miss < 1e-4);
}

#[test]
fn fastest_node_sets_step_in_either_order() {
    println!("A fast and a slow RC give the same time points whichever is built first");
    let run = |fast_first: bool| {
        let mut circuit = Circuit::new();
        let input = circuit.node("in");
        circuit.source(input, rising_input(2.0, 3.0));
        let names = if fast_first {
            ["fast", "slow"]
        } else {
            ["slow", "fast"]
        };
        let nodes = names.map(|name| circuit.node(name));
        for (name, node) in names.iter().zip(nodes) {
            let ff = if *name == "fast" { 0.5 } else { 20.0 };
            circuit.resistor(input, node, 1.0);
            circuit.capacitor(node, NodeId::GROUND, ff);
        }
        let waves = transient(&circuit, &settings(40.0)).unwrap();
        let fast = circuit.node("fast");
        (waves.time().to_vec(), waves.voltage(fast).to_vec())
    };
    let (first_time, first_fast) = run(true);
    let (second_time, second_fast) = run(false);
    println!("  {} and {} points", first_time.len(), second_time.len());
    assert_eq!(first_time, second_time);
    assert_eq!(first_fast, second_fast);

    let (start, duration, tau) = (2.0, 3.0, 0.5);
    let slope = VDD / duration;
    let worst = first_time
        .iter()
        .zip(&first_fast)
        .map(|(&t, &v)| {
            let local = (t - start).clamp(0.0, duration);
            let ramp = slope * (local - tau * (1.0 - (-local / tau).exp()));
            let exact = if t - start <= duration {
                ramp
            } else {
                VDD + (ramp - VDD) * (-(t - start - duration) / tau).exp()
            };
            (v - exact).abs()
        })
        .fold(0.0, f64::max);
    println!("  fast node worst error {worst:.2e} V");
    assert!(worst < 1e-4);
}

#[test]
fn driver_into_capacitor_matches_reference() {
    println!("Inverter driven by a 5 ps ramp into 2 fF against an RK4 reference");
    let model = Arc::new(Inverter::new());
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("a"), circuit.node("y"));
    circuit.source(input, rising_input(10.0, 5.0));
    circuit.capacitor(output, NodeId::GROUND, 2.0);
    circuit.driver(input, output, model.clone());
    let waves = transient(&circuit, &settings(40.0)).unwrap();

    let source = rising_input(10.0, 5.0);
    let slope = |t: f64, middle: f64, [vout]: [f64; 1]| {
        let vin = source.value(t);
        let ramp = if (10.0..15.0).contains(&middle) {
            VDD / 5.0
        } else {
            0.0
        };
        let (current, _, _) = model.current(vin, vout).unwrap();
        let (miller, own) = model.capacitances(vin, vout).unwrap();
        [(current + miller * ramp) / (2.0 + miller + own)]
    };
    let truth = reference(waves.time(), [VDD], 1e-3, slope);
    let worst = truth
        .iter()
        .zip(waves.voltage(output))
        .map(|(exact, &v)| (v - exact[0]).abs())
        .fold(0.0, f64::max);

    let grid: Vec<f64> = (0..=4000).map(|index| index as f64 * 0.01).collect();
    let fine = reference(&grid, [VDD], 1e-3, slope);
    let index = fine.iter().position(|v| v[0] <= VDD / 2.0).unwrap();
    let share = (fine[index - 1][0] - VDD / 2.0) / (fine[index - 1][0] - fine[index][0]);
    let expected = grid[index - 1] + 0.01 * share;
    let fall = waves.crossing(output, VDD / 2.0, false, 0.0).unwrap();
    println!(
        "  {} points, worst error {worst:.2e} V, falling 50 % at {fall:.4} ps against {expected:.4} ps, {:?}",
        waves.time().len(),
        waves.stats()
    );
    assert!(worst < 1e-3, "driver output error {worst} V");
    assert!(
        (fall - expected).abs() < 0.01,
        "crossing off by {} ps",
        fall - expected
    );
    assert!(waves.voltage(output).last().unwrap().abs() < 1e-3);
}

#[test]
fn driver_behind_resistor_matches_reference() {
    println!("Inverter whose input is a solved node behind 1 kOhm and 1 fF, against RK4");
    let model = Arc::new(Inverter::new());
    let mut circuit = Circuit::new();
    let (source, gate, output) = (circuit.node("s"), circuit.node("g"), circuit.node("y"));
    let input = rising_input(5.0, 5.0);
    circuit.source(source, input.clone());
    circuit.resistor(source, gate, 1.0);
    circuit.capacitor(gate, NodeId::GROUND, 1.0);
    circuit.capacitor(output, NodeId::GROUND, 1.5);
    circuit.driver(gate, output, model.clone());
    let waves = transient(&circuit, &settings(40.0)).unwrap();

    let truth = reference(waves.time(), [0.0, VDD], 1e-3, |t, _, [vg, vy]| {
        let (current, _, _) = model.current(vg, vy).unwrap();
        let (miller, own) = model.capacitances(vg, vy).unwrap();
        let feed = (input.value(t) - vg) / 1.0;
        let (a, b, c, d) = (1.0 + miller, -miller, -miller, 1.5 + miller + own);
        let determinant = a * d - b * c;
        [
            (feed * d - b * current) / determinant,
            (a * current - c * feed) / determinant,
        ]
    });
    let mut worst: f64 = 0.0;
    for (index, exact) in truth.iter().enumerate() {
        worst = worst.max((waves.voltage(gate)[index] - exact[0]).abs());
        worst = worst.max((waves.voltage(output)[index] - exact[1]).abs());
    }
    println!("  {} points, worst error {worst:.2e} V", waves.time().len());
    assert!(worst < 3e-4, "solved-input driver error {worst} V");
}

#[test]
fn driver_into_ladder_uses_few_factorisations() {
    println!("Inverter into a 40-section RC ladder: far end settles, factors are reused");
    let mut circuit = Circuit::new();
    let input = circuit.node("a");
    circuit.source(input, rising_input(5.0, 5.0));
    let mut near = circuit.node("w0");
    circuit.driver(input, near, Arc::new(Inverter::new()));
    for section in 1..=40 {
        let far = circuit.node(&format!("w{section}"));
        circuit.resistor(near, far, 0.01);
        circuit.capacitor(far, NodeId::GROUND, 0.05);
        near = far;
    }
    let waves = transient(&circuit, &settings(60.0)).unwrap();
    let stats = waves.stats();
    let fall = waves.crossing(near, VDD / 2.0, false, 0.0).unwrap();
    println!("  far end falls through 50 % at {fall:.3} ps, {stats:?}");
    assert!(waves.voltage(near).last().unwrap().abs() < 1e-3);
    assert!(stats.factorisations * 4 < stats.accepted);
}

#[test]
fn newton_limit_fails_with_message() {
    println!(
        "max_newton = 1 on the inverter fails, because convergence needs a confirming iteration"
    );
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("a"), circuit.node("y"));
    circuit.source(input, rising_input(10.0, 5.0));
    circuit.capacitor(output, NodeId::GROUND, 2.0);
    circuit.driver(input, output, Arc::new(Inverter::new()));

    let mut limited = settings(40.0);
    limited.max_newton = 1;
    let message = format!("{:#}", transient(&circuit, &limited).unwrap_err());
    println!("  error: {message}");
    assert!(message.contains("Newton did not converge within 1 iteration"));
    assert!(message.contains("below the minimum"));

    println!("dc_newton = 1 fails the operating point, which needs several damped updates");
    let mut limited = settings(40.0);
    limited.dc_newton = 1;
    let message = format!("{:#}", transient(&circuit, &limited).unwrap_err());
    println!("  error: {message}");
    assert!(message.contains("DC operating point") && message.contains("within 1 iteration"));

    println!("A linear stage converges in two iterations, so max_newton = 2 passes and 1 fails");
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("a"), circuit.node("y"));
    circuit.source(input, rising_input(10.0, 5.0));
    circuit.capacitor(output, NodeId::GROUND, 2.0);
    circuit.driver(input, output, Arc::new(Linear));
    let mut limited = settings(40.0);
    limited.max_newton = 2;
    let waves = transient(&circuit, &limited).unwrap();
    println!("  max_newton = 2: {:?}", waves.stats());
    assert_eq!(waves.stats().newton_failures, 0);
    limited.max_newton = 1;
    let message = format!("{:#}", transient(&circuit, &limited).unwrap_err());
    println!("  max_newton = 1: {message}");
    assert!(message.contains("Newton did not converge within 1 iteration"));
}

#[test]
fn step_count_limit_is_exact() {
    println!("A run passes at exactly its attempt count and fails one below");
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("in"), circuit.node("out"));
    circuit.source(input, rising_input(5.0, 5.0));
    circuit.resistor(input, output, 1.0);
    circuit.capacitor(output, NodeId::GROUND, 2.0);
    let attempts = transient(&circuit, &settings(30.0))
        .unwrap()
        .stats()
        .attempts;

    let mut exact = settings(30.0);
    exact.max_steps = attempts;
    let waves = transient(&circuit, &exact).unwrap();
    println!(
        "  {attempts} attempts pass, last time {} ps",
        waves.time().last().unwrap()
    );
    assert_eq!(*waves.time().last().unwrap(), 30.0);

    exact.max_steps = attempts - 1;
    let message = format!("{:#}", transient(&circuit, &exact).unwrap_err());
    println!("  {} attempts: {message}", attempts - 1);
    assert!(message.contains("step count exhausted"));
}

#[test]
fn smallest_step_limit_fails_with_message() {
    println!("A tolerance the largest step cannot meet fails when no halving is allowed");
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("in"), circuit.node("out"));
    circuit.source(input, rising_input(5.0, 5.0));
    circuit.resistor(input, output, 1.0);
    circuit.capacitor(output, NodeId::GROUND, 2.0);
    let mut strict = settings(30.0);
    strict.min_steps = 3;
    strict.max_halvings = 0;
    let message = format!("{:#}", transient(&circuit, &strict).unwrap_err());
    println!("  error: {message}");
    assert!(message.contains("below the minimum") && message.contains("truncation error"));

    strict.max_halvings = 30;
    let waves = transient(&circuit, &strict).unwrap();
    println!("  with 30 halvings: {:?}", waves.stats());
}

#[test]
fn model_errors_reach_caller() {
    println!("A current query past the table edge mid-run is returned as an error");
    let build = |current_limit: f64, capacitance_limit: f64, input: Waveform| {
        let mut circuit = Circuit::new();
        let (a, y) = (circuit.node("a"), circuit.node("y"));
        circuit.source(a, input);
        circuit.capacitor(y, NodeId::GROUND, 2.0);
        let model = Bounded {
            inner: Inverter::new(),
            current_limit,
            capacitance_limit,
        };
        circuit.driver(a, y, Arc::new(model));
        circuit
    };

    let circuit = build(0.4, 1.0, rising_input(10.0, 5.0));
    let message = format!("{:#}", transient(&circuit, &settings(40.0)).unwrap_err());
    println!("  error: {message}");
    assert!(message.contains("current query outside table") && message.contains("driver a -> y"));
    assert!(!message.contains("DC operating point"));

    println!("A capacitance query past the table edge mid-run is returned as an error");
    let circuit = build(1.0, 0.4, rising_input(10.0, 5.0));
    let message = format!("{:#}", transient(&circuit, &settings(40.0)).unwrap_err());
    println!("  error: {message}");
    assert!(message.contains("capacitance query outside table"));

    println!("A query past the table edge at the operating point is returned as an error");
    let circuit = build(0.4, 1.0, Waveform::Dc(0.6));
    let message = format!("{:#}", transient(&circuit, &settings(40.0)).unwrap_err());
    println!("  error: {message}");
    assert!(message.contains("DC operating point") && message.contains("outside table"));
}

#[test]
fn bad_elements_fail() {
    let rc = |kohm: f64, ff: f64| {
        let mut circuit = Circuit::new();
        let (a, b) = (circuit.node("a"), circuit.node("b"));
        circuit.source(a, Waveform::Dc(0.7));
        circuit.resistor(a, b, kohm);
        circuit.capacitor(b, NodeId::GROUND, ff);
        circuit
    };
    let run = |circuit: &Circuit| transient(circuit, &settings(10.0)).map(|_| ());

    println!("Resistor and capacitor values that are zero, negative or not finite fail");
    for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        let message = format!("{:#}", run(&rc(bad, 1.0)).unwrap_err());
        println!("  R = {bad}: {message}");
        assert!(message.contains("resistor a-b"));
        let message = format!("{:#}", run(&rc(1.0, bad)).unwrap_err());
        println!("  C = {bad}: {message}");
        assert!(message.contains("capacitor b-0"));
    }
    println!("  R = 1e-9 and C = 1e-9 pass");
    run(&rc(1e-9, 1e-9)).unwrap();

    println!("A node held only by a capacitor fails");
    let mut circuit = rc(1.0, 1.0);
    let (b, c) = (circuit.node("b"), circuit.node("c"));
    circuit.capacitor(b, c, 1.0);
    let message = format!("{:#}", run(&circuit).unwrap_err());
    println!("  {message}");
    assert!(message.contains("no DC path") && message.contains(": c"));

    println!("Two sources on one node, a source on ground and a misplaced driver fail");
    let mut circuit = rc(1.0, 1.0);
    let a = circuit.node("a");
    circuit.source(a, Waveform::Dc(0.0));
    let message = format!("{:#}", run(&circuit).unwrap_err());
    println!("  {message}");
    assert!(message.contains("two voltage sources"));

    let mut circuit = rc(1.0, 1.0);
    circuit.source(NodeId::GROUND, Waveform::Dc(0.0));
    assert!(format!("{:#}", run(&circuit).unwrap_err()).contains("on ground"));

    for (input, output, expected) in [
        ("b", "a", "also a voltage source"),
        ("a", "0", "on ground"),
        ("b", "b", "both node b"),
    ] {
        let mut circuit = rc(1.0, 1.0);
        let (input, output) = (circuit.node(input), circuit.node(output));
        circuit.driver(input, output, Arc::new(Inverter::new()));
        let message = format!("{:#}", run(&circuit).unwrap_err());
        println!("  {message}");
        assert!(message.contains(expected));
    }

    println!("A driver output with no conductance at all leaves the operating point singular");
    let mut circuit = rc(1.0, 1.0);
    let (a, y) = (circuit.node("a"), circuit.node("y"));
    circuit.capacitor(y, NodeId::GROUND, 1.0);
    circuit.driver(a, y, Arc::new(Stiff));
    let message = format!("{:#}", run(&circuit).unwrap_err());
    println!("  {message}");
    assert!(message.contains("DC operating point") && message.contains("singular"));

    println!("Ground is \"0\" or \"gnd\" in any case");
    let mut circuit = Circuit::new();
    for name in ["0", "gnd", "GND", "Gnd"] {
        assert_eq!(circuit.node(name), NodeId::GROUND);
    }
    assert_eq!(circuit.node("vdd"), circuit.node("vdd"));
    assert_ne!(circuit.node("vdd"), circuit.node("VDD"));

    println!("A node handle from another circuit fails");
    let mut larger = Circuit::new();
    larger.node("x");
    larger.node("y");
    let stranger = larger.node("z");
    let mut circuit = rc(1.0, 1.0);
    let a = circuit.node("a");
    circuit.resistor(a, stranger, 1.0);
    assert!(format!("{:#}", run(&circuit).unwrap_err()).contains("does not belong"));
}

#[test]
fn bad_waveforms_and_settings_fail() {
    println!("Garbled waveforms fail before any solve");
    let cases = [
        (Waveform::Dc(f64::NAN), "not finite"),
        (Waveform::Pwl(vec![]), "no points"),
        (
            Waveform::Pwl(vec![(1.0, 0.0), (1.0, 0.7)]),
            "strictly increasing",
        ),
        (
            Waveform::Pwl(vec![(2.0, 0.0), (1.0, 0.7)]),
            "strictly increasing",
        ),
        (
            Waveform::Pwl(vec![(0.0, 0.0), (1.0, f64::INFINITY)]),
            "not finite",
        ),
        (rising_input(1.0, 0.0), "not positive"),
        (rising_input(f64::NAN, 1.0), "non-finite"),
        (
            Waveform::Triangle {
                start: 1.0,
                width_at_base: -2.0,
                base: 0.0,
                height: 0.7,
            },
            "not positive",
        ),
    ];
    for (waveform, expected) in cases {
        let mut circuit = Circuit::new();
        let a = circuit.node("a");
        circuit.source(a, waveform.clone());
        let message = format!("{:#}", transient(&circuit, &settings(10.0)).unwrap_err());
        println!("  {waveform:?}: {message}");
        assert!(message.contains(expected) && message.contains("source on node a"));
    }

    println!("Bad settings fail");
    let mut circuit = Circuit::new();
    let a = circuit.node("a");
    circuit.source(a, Waveform::Dc(0.7));
    let mut cases: Vec<(Settings, &str)> = Vec::new();
    for stop in [0.0, -1.0, f64::NAN] {
        cases.push((Settings::new(stop), "stop time"));
    }
    let mut bad = settings(10.0);
    bad.min_steps = 0;
    cases.push((bad, "min_steps"));
    let mut bad = settings(10.0);
    bad.abstol = 0.0;
    cases.push((bad, "abstol"));
    let mut bad = settings(10.0);
    bad.max_newton = 0;
    cases.push((bad, "max_newton"));
    for (bad, expected) in cases {
        let message = format!("{:#}", transient(&circuit, &bad).unwrap_err());
        println!("  {message}");
        assert!(message.contains(expected));
    }
}

#[test]
fn breakpoints_are_time_points() {
    println!("PWL and ramp corners off the step grid appear exactly in the time vector");
    let mut circuit = Circuit::new();
    let (a, b, y) = (circuit.node("a"), circuit.node("b"), circuit.node("y"));
    let corners = [
        (0.0, 0.0),
        (3.3, 0.2),
        (7.77, 0.65),
        (12.345, 0.1),
        (45.0, 0.3),
    ];
    circuit.source(a, Waveform::Pwl(corners.to_vec()));
    circuit.source(b, rising_input(2.2, 4.123));
    circuit.resistor(a, y, 1.0);
    circuit.resistor(b, y, 3.0);
    circuit.capacitor(y, NodeId::GROUND, 1.0);
    let waves = transient(&circuit, &settings(20.0)).unwrap();

    for corner in [2.2, 3.3, 2.2 + 4.123, 7.77, 12.345, 20.0] {
        let index = waves.time().iter().position(|&t| t == corner);
        println!("  {corner} ps at index {index:?}");
        let index = index.unwrap();
        if corner == 3.3 || corner == 7.77 || corner == 12.345 {
            let value = corners.iter().find(|c| c.0 == corner).unwrap().1;
            assert_eq!(waves.voltage(a)[index], value);
        }
    }
    assert_eq!(*waves.time().last().unwrap(), 20.0);
    assert!(waves.time().windows(2).all(|pair| pair[1] > pair[0]));
}

#[test]
fn waveform_values_and_corners() {
    println!("PWL interpolation inside, in the last interval and beyond both ends");
    let pwl = Waveform::Pwl(vec![(1.0, 0.2), (3.0, 0.9), (4.0, 0.3)]);
    for (t, expected) in [
        (0.0, 0.2),
        (1.0, 0.2),
        (2.0, 0.55),
        (3.0, 0.9),
        (3.5, 0.6),
        (4.0, 0.3),
        (9.0, 0.3),
    ] {
        let value = pwl.value(t);
        println!("  PWL at {t} ps: {value}");
        assert!(close(value, expected, 1e-12));
    }
    assert_eq!(pwl.breakpoints(), vec![1.0, 3.0, 4.0]);

    println!("Ramp and triangle before, during and after");
    let ramp = Waveform::Ramp {
        start: 2.0,
        duration: 4.0,
        from: 0.6,
        to: 0.1,
    };
    for (t, expected) in [(0.0, 0.6), (2.0, 0.6), (3.0, 0.475), (6.0, 0.1), (8.0, 0.1)] {
        assert!(close(ramp.value(t), expected, 1e-12), "ramp at {t}");
    }
    assert_eq!(ramp.breakpoints(), vec![2.0, 6.0]);
    let triangle = Waveform::Triangle {
        start: 2.0,
        width_at_base: 4.0,
        base: 0.1,
        height: 0.5,
    };
    for (t, expected) in [
        (1.0, 0.1),
        (2.0, 0.1),
        (3.0, 0.35),
        (4.0, 0.6),
        (5.5, 0.225),
        (6.0, 0.1),
        (7.0, 0.1),
    ] {
        assert!(close(triangle.value(t), expected, 1e-12), "triangle at {t}");
    }
    assert_eq!(triangle.breakpoints(), vec![2.0, 4.0, 6.0]);
    assert_eq!(Waveform::Dc(0.3).value(5.0), 0.3);
}

#[test]
fn crossing_interpolates_and_respects_after() {
    println!("Crossings on a handmade waveform, rising and falling, around `after`");
    let node = NodeId(1);
    let mut waves = Waveforms::new(2);
    for (t, v) in [(0.0, 0.1), (1.0, 0.9), (3.0, 0.2), (4.0, 0.7), (6.0, 0.4)] {
        waves.push(t, &[0.0, v]);
    }
    let cases = [
        (0.5, true, 0.0, Some(0.5)),
        (0.5, true, 0.5, Some(0.5)),
        (0.5, true, 0.6, Some(3.6)),
        (0.5, false, 0.0, Some(1.0 + 2.0 * 0.4 / 0.7)),
        (0.5, false, 2.5, Some(4.0 + 2.0 * 0.2 / 0.3)),
        (0.5, true, 3.7, None),
        (0.9, true, 0.0, Some(1.0)),
        (1.0, true, 0.0, None),
        (0.05, false, 0.0, None),
    ];
    for (level, rising, after, expected) in cases {
        let got = waves.crossing(node, level, rising, after);
        println!("  level {level}, rising {rising}, after {after}: {got:?}");
        match (got, expected) {
            (Some(got), Some(expected)) => assert!(close(got, expected, 1e-12)),
            (None, None) => {}
            _ => panic!("crossing {got:?}, expected {expected:?}"),
        }
    }

    println!("Crossings of a simulated triangle source node");
    let mut circuit = Circuit::new();
    let a = circuit.node("a");
    circuit.source(
        a,
        Waveform::Triangle {
            start: 2.0,
            width_at_base: 6.0,
            base: 0.0,
            height: 0.7,
        },
    );
    let waves = transient(&circuit, &settings(10.0)).unwrap();
    let rise = waves.crossing(a, 0.35, true, 0.0).unwrap();
    let fall = waves.crossing(a, 0.35, false, rise).unwrap();
    println!("  rise {rise} ps, fall {fall} ps");
    assert!(close(rise, 3.5, 1e-9) && close(fall, 6.5, 1e-9));
    assert_eq!(waves.crossing(a, 0.35, true, 3.6), None);
}

/// Two inverters in series, seen as one stage with the middle node as its second port.
struct Cascade {
    first: Inverter,
    second: Inverter,
}

impl NodeStageModel for Cascade {
    fn currents(&self, [vin, node, vout]: [f64; 3]) -> Result<[(f64, [f64; 3]); 2]> {
        let (first, first_in, first_out) = self.first.current(vin, node)?;
        let (second, second_in, second_out) = self.second.current(node, vout)?;
        Ok([(first, [first_in, first_out, 0.0]), (second, [0.0, second_in, second_out])])
    }

    fn coupling(&self, [vin, node, vout]: [f64; 3]) -> Result<[[f64; 3]; 2]> {
        let (first_miller, first_own) = self.first.capacitances(vin, node)?;
        let (second_miller, second_own) = self.second.capacitances(node, vout)?;
        Ok([
            [first_miller, -(first_miller + first_own + second_miller), second_miller],
            [0.0, second_miller, -(second_miller + second_own)],
        ])
    }
}

fn cascade_pair(behind: Option<f64>, as_node: bool) -> (Waveforms, NodeId) {
    let mut circuit = Circuit::new();
    let (source, gate, middle, output) = (circuit.node("s"), circuit.node("a"), circuit.node("x"), circuit.node("y"));
    circuit.source(source, Waveform::Ramp { start: 10.0, duration: 8.0, from: VDD, to: 0.0 });
    match behind {
        Some(kohm) => circuit.resistor(source, gate, kohm),
        None => circuit.resistor(source, gate, 1e-3),
    }
    circuit.capacitor(gate, NodeId::GROUND, 0.5);
    circuit.capacitor(output, NodeId::GROUND, 3.0);
    // Soft knees keep some output conductance everywhere, which the DC Newton from rest needs
    let first = Inverter { gain: 1.0, threshold: 0.2, knee: 0.6 };
    let second = Inverter { gain: 2.0, threshold: 0.25, knee: 0.8 };
    if as_node {
        circuit.node_driver(gate, middle, output, Arc::new(Cascade { first, second }));
    } else {
        circuit.driver(gate, middle, Arc::new(first));
        circuit.driver(middle, output, Arc::new(second));
    }
    let waves = transient(&circuit, &settings(80.0)).unwrap_or_else(|error| panic!("as one stage {as_node}: {error:#}"));
    (waves, output)
}

#[test]
fn node_driver_matches_two_drivers() {
    for behind in [None, Some(5.0)] {
        let (pair, output) = cascade_pair(behind, false);
        let (node, _) = cascade_pair(behind, true);
        let rise = |waves: &Waveforms| waves.crossing(output, VDD / 2.0, false, 0.0).unwrap();
        let (by_node, by_pair) = (rise(&node), rise(&pair));
        println!("  input resistor {behind:?} kOhm: output 50 % at {by_node:.4} ps as one stage, {by_pair:.4} ps as two drivers");
        assert!(by_node > 15.0 && (by_node - by_pair).abs() < 0.01, "{by_node} against {by_pair}");
    }
}

#[test]
fn node_driver_nodes_are_checked() {
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("a"), circuit.node("y"));
    circuit.source(input, rising_input(1.0, 1.0));
    circuit.node_driver(input, output, output, Arc::new(Cascade { first: Inverter::new(), second: Inverter::new() }));
    let error = transient(&circuit, &settings(10.0)).unwrap_err().to_string();
    println!("  node on the output: {error}");
    assert!(error.contains("three nodes"));

    let mut circuit = Circuit::new();
    let (input, middle, output) = (circuit.node("a"), circuit.node("x"), circuit.node("y"));
    circuit.source(input, rising_input(1.0, 1.0));
    circuit.source(middle, rising_input(1.0, 1.0));
    circuit.node_driver(input, middle, output, Arc::new(Cascade { first: Inverter::new(), second: Inverter::new() }));
    assert!(transient(&circuit, &settings(10.0)).is_err());
}

/// Inverter whose tables end at a given output voltage.
struct Topped {
    inner: Inverter,
    top: f64,
}

impl StageModel for Topped {
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        if vout > self.top {
            bail!("current query outside table: vout = {vout} V");
        }
        self.inner.current(vin, vout)
    }

    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)> {
        self.inner.capacitances(vin, vout)
    }
}

#[test]
fn newton_update_off_the_table_is_halved() {
    println!("An input held low and a 2.74 kOhm load put the output near 0.66 V. The limited Newton");
    println!("steps of 0.1 V reach 0.6 V, and the next update goes past the table's top at 0.68 V.");
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("a"), circuit.node("y"));
    circuit.source(input, Waveform::Dc(0.0));
    circuit.capacitor(output, NodeId::GROUND, 1.0);
    circuit.resistor(output, NodeId::GROUND, 2.74);
    let model = Topped { inner: Inverter { gain: 1.0, threshold: 0.2, knee: 0.02 }, top: 0.68 };
    circuit.driver(input, output, Arc::new(model));
    let waves = transient(&circuit, &settings(1.0)).unwrap();
    let level = waves.voltage(output)[0];
    // by hand: 0.25 tanh((0.7 - v) / 0.02) = v / 2.74 near v = 0.66
    let balance = 0.25 * ((0.7 - level) / 0.02).tanh() - level / 2.74;
    println!("  operating point {level:.5} V, current balance {balance:e} mA");
    assert!((level - 0.66).abs() < 0.01 && balance.abs() < 1e-6);

    println!("A table that ends below the operating point still fails, naming the query");
    let mut circuit = Circuit::new();
    let (input, output) = (circuit.node("a"), circuit.node("y"));
    circuit.source(input, Waveform::Dc(0.0));
    circuit.capacitor(output, NodeId::GROUND, 1.0);
    circuit.resistor(output, NodeId::GROUND, 2.74);
    circuit.driver(input, output, Arc::new(Topped { inner: Inverter { gain: 1.0, threshold: 0.2, knee: 0.02 }, top: 0.62 }));
    let message = format!("{:#}", transient(&circuit, &settings(1.0)).unwrap_err());
    println!("  error: {message}");
    assert!(message.contains("outside table"));
}

/// A pin whose outputs are held at ground by 0.1 mS, and whose input row is a 3 fF capacitor to ground
struct Pin;

impl StageModel for Pin {
    fn current(&self, _vin: f64, vout: f64) -> Result<(f64, f64, f64)> {
        Ok((-0.1 * vout, 0.0, -0.1))
    }

    fn capacitances(&self, _vin: f64, _vout: f64) -> Result<(f64, f64)> {
        Ok((0.0, 0.1))
    }

    fn input_row(&self, _vin: f64, _vout: f64) -> Result<Option<[f64; 2]>> {
        Ok(Some([-3.0, 0.0]))
    }
}

impl NodeStageModel for Pin {
    fn currents(&self, volts: [f64; 3]) -> Result<[(f64, [f64; 3]); 2]> {
        Ok([(-0.1 * volts[1], [0.0, -0.1, 0.0]), (-0.1 * volts[2], [0.0, 0.0, -0.1])])
    }

    fn coupling(&self, _volts: [f64; 3]) -> Result<[[f64; 3]; 2]> {
        Ok([[0.0, -0.1, 0.0], [0.0, 0.0, -0.1]])
    }

    fn input_row(&self, _volts: [f64; 3]) -> Result<Option<[f64; 3]>> {
        Ok(Some([-3.0, 0.0, 0.0]))
    }
}

#[test]
fn input_rows_load_a_solved_input() {
    // 2 kOhm into the pin's 3 fF gives a 6 ps time constant, with either kind of model
    for node in [false, true] {
        let mut circuit = Circuit::new();
        let (source, pin, output) = (circuit.node("in"), circuit.node("pin"), circuit.node("out"));
        circuit.source(source, rising_input(0.0, 1e-4));
        circuit.resistor(source, pin, 2.0);
        if node {
            let inner = circuit.node("inner");
            circuit.node_driver(pin, inner, output, Arc::new(Pin));
        } else {
            circuit.driver(pin, output, Arc::new(Pin));
        }
        let waves = transient(&circuit, &settings(40.0)).unwrap();
        let rise = waves.crossing(pin, 0.5 * VDD, true, 0.0).unwrap();
        let expected = 6.0 * std::f64::consts::LN_2;
        println!("  {} model: 50 % at {rise:.4} ps, expected {expected:.4} ps", if node { "node" } else { "single" });
        assert!(close(rise, expected, 0.02), "{rise}");
    }
}

/// A stage whose internal node settles at 0.65 V through a current that flattens below that
/// level, so a Newton step from 0.6 V lands near 0.686 V, past the top of an axis that ends at 0.68 V
struct Overshoot {
    axis: Option<(f64, f64)>,
    queried: std::sync::Mutex<Vec<f64>>,
}

impl Overshoot {
    const LEVEL: f64 = 0.65;
    const KNEE: f64 = 0.05;

    fn new(axis: Option<(f64, f64)>) -> Self {
        Overshoot { axis, queried: std::sync::Mutex::new(Vec::new()) }
    }
}

impl NodeStageModel for Overshoot {
    fn currents(&self, [_, node, output]: [f64; 3]) -> Result<[(f64, [f64; 3]); 2]> {
        self.queried.lock().unwrap().push(node);
        if let Some((low, high)) = self.axis
            && !(low..=high).contains(&node)
        {
            bail!("current query outside table: node = {node} V");
        }
        let shape = ((node - Self::LEVEL) / Self::KNEE).exp();
        Ok([(0.1 * (1.0 - shape), [0.0, -0.1 * shape / Self::KNEE, 0.0]), (0.1 * (node - output), [0.0, 0.1, -0.1])])
    }

    fn coupling(&self, _volts: [f64; 3]) -> Result<[[f64; 3]; 2]> {
        Ok([[0.0, -0.1, 0.0], [0.0, 0.0, -0.1]])
    }

    fn node_range(&self) -> Option<(f64, f64)> {
        self.axis
    }
}

fn overshoot_run(model: Arc<Overshoot>) -> (Result<Waveforms>, NodeId, NodeId) {
    let mut circuit = Circuit::new();
    let (input, node, output) = (circuit.node("a"), circuit.node("x"), circuit.node("y"));
    circuit.source(input, Waveform::Dc(0.0));
    circuit.capacitor(output, NodeId::GROUND, 1.0);
    circuit.node_driver(input, node, output, model);
    (transient(&circuit, &settings(2.0)), node, output)
}

#[test]
fn newton_holds_the_internal_node_on_its_axis() {
    let top = 0.68;

    println!("Without an axis, the operating point's Newton steps the node past {top} V");
    let free = Arc::new(Overshoot::new(None));
    let (waves, _, _) = overshoot_run(free.clone());
    waves.unwrap();
    let highest = free.queried.lock().unwrap().iter().copied().fold(f64::NEG_INFINITY, f64::max);
    println!("  highest node iterate {highest:.4} V");
    assert!(highest > top, "{highest}");

    println!("With the axis -0.175 to {top} V, the iterate is clamped onto its top and the solve converges");
    let held = Arc::new(Overshoot::new(Some((-0.175, top))));
    let (waves, node, output) = overshoot_run(held.clone());
    let waves = waves.unwrap_or_else(|error| panic!("{error:#}"));
    let queried = held.queried.lock().unwrap().clone();
    let highest = queried.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let level = (waves.voltage(node)[0], waves.voltage(output)[0]);
    println!("  highest node iterate {highest:.4} V, {} queries, operating point node {:.6} V, output {:.6} V", queried.len(), level.0, level.1);
    assert_eq!(highest, top);
    assert!(queried.iter().all(|&volts| (-0.175..=top).contains(&volts)));
    assert!((level.0 - Overshoot::LEVEL).abs() < 1e-6 && (level.1 - Overshoot::LEVEL).abs() < 1e-6, "{level:?}");
    let last = waves.voltage(node).last().copied().unwrap();
    assert!((last - Overshoot::LEVEL).abs() < 1e-6, "{last}");
}

/// Inverter into a ladder coupled to a quiet line, with a two-inverter receiver at the far end.
fn coupled_ladder(sections: usize) -> (Circuit, Vec<NodeId>) {
    let mut circuit = Circuit::new();
    let input = circuit.node("a");
    circuit.source(input, rising_input(5.0, 5.0));
    let aggressor: Vec<NodeId> = (0..=sections).map(|index| circuit.node(&format!("w{index}"))).collect();
    let victim: Vec<NodeId> = (0..=sections).map(|index| circuit.node(&format!("v{index}"))).collect();
    circuit.driver(input, aggressor[0], Arc::new(Inverter::new()));
    circuit.resistor(victim[0], NodeId::GROUND, 2.0);
    for line in [&aggressor, &victim] {
        for pair in line.windows(2) {
            circuit.resistor(pair[0], pair[1], 0.01);
            circuit.capacitor(pair[1], NodeId::GROUND, 0.03);
        }
    }
    for (&near, &far) in aggressor.iter().zip(&victim).skip(1) {
        circuit.capacitor(near, far, 0.02);
    }

    // Load the far end with a stage of its own
    let (middle, output) = (circuit.node("x"), circuit.node("y"));
    circuit.capacitor(output, NodeId::GROUND, 1.0);
    let cascade = Cascade { first: Inverter { gain: 1.0, threshold: 0.2, knee: 0.6 }, second: Inverter { gain: 2.0, threshold: 0.25, knee: 0.8 } };
    circuit.node_driver(aggressor[sections], middle, output, Arc::new(cascade));
    let probes = [aggressor.clone(), victim, vec![middle, output]].concat();
    (circuit, probes)
}

#[test]
fn dense_and_sparse_storage_agree() {
    println!("Inverter into 120 coupled sections with a receiver, solved dense and sparse");
    let (circuit, probes) = coupled_ladder(120);
    let solve = |sparse_nodes: usize| {
        let mut settings = settings(80.0);
        settings.sparse_nodes = sparse_nodes;
        transient(&circuit, &settings).unwrap_or_else(|error| panic!("sparse from {sparse_nodes} nodes: {error:#}"))
    };
    let (dense, sparse) = (solve(usize::MAX), solve(0));
    println!("  dense {:?}", dense.stats());
    println!("  sparse {:?}", sparse.stats());
    assert_eq!(dense.time(), sparse.time());

    let mut largest: f64 = 0.0;
    for &node in &probes {
        for (a, b) in dense.voltage(node).iter().zip(sparse.voltage(node)) {
            largest = largest.max((a - b).abs());
        }
    }
    let output = probes[probes.len() - 1];
    let fall = sparse.crossing(output, VDD / 2.0, false, 0.0).unwrap();
    println!("  receiver output falls through 50 % at {fall:.3} ps, largest difference {largest:.2e} V over {} nodes", probes.len());
    assert!(largest < 1e-9, "{largest} V apart");
}

#[test]
fn sparse_ordering_keeps_the_factor_narrow() {
    println!("Coupled lines of 400 sections factor with little fill");
    let (circuit, _) = coupled_ladder(400);
    let network = Network::build(&circuit, 0);
    let Matrices::Sparse(sparse) = &network.matrices else { panic!("storage is dense") };
    let (size, entries) = (network.solved.len(), sparse.symbolic.l_pattern().nnz());
    println!("  {size} solved nodes, {entries} entries in the factor");
    assert!(entries < 4 * size, "{entries} entries");
}

#[test]
fn singular_sparse_matrix_fails() {
    let rc = || {
        let mut circuit = Circuit::new();
        let (a, b) = (circuit.node("a"), circuit.node("b"));
        circuit.source(a, Waveform::Dc(VDD));
        circuit.resistor(a, b, 1.0);
        circuit.capacitor(b, NodeId::GROUND, 1.0);
        circuit
    };
    let mut sparse = settings(10.0);
    sparse.sparse_nodes = 0;

    println!("A node held only by a capacitor fails the check on the sparse path too");
    let mut circuit = rc();
    let (b, c) = (circuit.node("b"), circuit.node("c"));
    circuit.capacitor(b, c, 1.0);
    let message = format!("{:#}", transient(&circuit, &sparse).unwrap_err());
    println!("  {message}");
    assert!(message.contains("no DC path") && message.contains(": c"));

    println!("Past the check, its matrix fails to factor at DC, and a node without elements at every step");
    let network = Network::build(&circuit, 0);
    assert!(matches!(network.matrices, Matrices::Sparse(_)));
    let mut cache = FactorCache::default();
    let message = format!("{:#}", cache.get(&network, 0.0).err().unwrap());
    println!("  DC: {message}");
    assert!(message.contains("singular"));
    cache.get(&network, 1.0).unwrap();

    let mut circuit = rc();
    circuit.node("d");
    let network = Network::build(&circuit, 0);
    let message = format!("{:#}", FactorCache::default().get(&network, 1.0).err().unwrap());
    println!("  empty node: {message}");
    assert!(message.contains("singular"));
    assert_eq!(cache.factorisations, 1);
}
