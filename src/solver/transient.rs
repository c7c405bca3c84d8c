//! Operating point and time stepping

use anyhow::{Context, Result, bail, ensure};
use nalgebra::{DMatrix, DVector};

use super::circuit::Circuit;
use super::measure::Waveforms;
use super::mna::{FactorCache, Network, PORT_SHUNT, SPARSE_NODES};

/// Largest change (V) of a port voltage in one Newton iteration.
const NEWTON_LIMIT: f64 = 0.1;

/// Newton stops once its update is below this share of `abstol`.
const NEWTON_SHARE: f64 = 1e-3;

/// Halvings of a Newton update that took a port off a model's tables, per solve
const NEWTON_HALVINGS: usize = 40;

/// Limits and tolerances of a transient run.
#[derive(Debug, Clone, PartialEq)]
pub struct Settings {
    /// End time (ps).
    pub stop: f64,
    /// Fewest steps, so the largest step is `stop / min_steps`.
    pub min_steps: usize,
    /// Steps attempted, rejected ones included, before the run fails.
    pub max_steps: usize,
    /// Halvings of the largest step allowed, so the smallest step is `stop / min_steps / 2^max_halvings`.
    pub max_halvings: u32,
    /// Newton iterations per time point. Convergence needs two, the second confirming the first.
    pub max_newton: usize,
    /// Newton iterations for the operating point.
    pub dc_newton: usize,
    /// Absolute tolerance (V) on the local truncation error of every node.
    pub abstol: f64,
    /// Relative tolerance on the local truncation error of every node.
    pub reltol: f64,
    /// Solved node count from which the linear network is stored and factored as sparse
    /// matrices. Either storage gives the same waveforms to rounding.
    pub sparse_nodes: usize,
}

impl Settings {
    /// Defaults for a run to `stop` ps.
    ///
    /// With these tolerances (10 uV and 1e-5) the 50 % crossing of an inverter
    /// driven by a 5 ps ramp lands within 0.002 ps of a fine RK4 reference.
    pub fn new(stop: f64) -> Self {
        Settings {
            stop,
            min_steps: 100,
            max_steps: 200_000,
            max_halvings: 30,
            max_newton: 30,
            dc_newton: 300,
            abstol: 1e-5,
            reltol: 1e-5,
            sparse_nodes: SPARSE_NODES,
        }
    }

    pub fn check(&self) -> Result<()> {
        ensure!(
            self.stop.is_finite() && self.stop > 0.0,
            "stop time {} ps is not positive and finite",
            self.stop
        );
        ensure!(self.min_steps > 0, "min_steps must be at least 1");
        ensure!(
            self.max_halvings <= 60,
            "max_halvings {} exceeds 60",
            self.max_halvings
        );
        ensure!(self.max_newton > 0, "max_newton must be at least 1");
        ensure!(self.dc_newton > 0, "dc_newton must be at least 1");
        ensure!(
            self.abstol.is_finite() && self.abstol > 0.0,
            "abstol {} V is not positive and finite",
            self.abstol
        );
        ensure!(
            self.reltol.is_finite() && self.reltol >= 0.0,
            "reltol {} is negative or not finite",
            self.reltol
        );
        Ok(())
    }
}

/// Solution at one time point.
#[derive(Clone)]
struct State {
    time: f64,
    /// Every node, ground and sources included.
    volts: Vec<f64>,
    /// Linear capacitor current leaving each solved node (mA).
    cap_current: DVector<f64>,
    /// Miller current from input to output of each driver (mA).
    miller: Vec<f64>,
    /// Output capacitance current of each driver to ground (mA).
    output_cap: Vec<f64>,
    /// Capacitive current into the input of each driver with a row of its own (mA).
    input_cap: Vec<f64>,
    /// Capacitive currents of each driver with an internal node (mA).
    node_caps: Vec<NodeCaps>,
}

/// Capacitive current terms of one driver with an internal node: into the node and the
/// output from each of the three voltages, then the input's share with the node and the output,
/// then the input's own row where the model has one.
type NodeCaps = [f64; 9];

/// Integration rule: capacitor current = coef C dv - history * previous current.
#[derive(Clone, Copy)]
struct Method {
    coef: f64,
    history: f64,
}

impl Method {
    const DC: Method = Method {
        coef: 0.0,
        history: 0.0,
    };

    fn euler(step: f64) -> Method {
        Method {
            coef: 1.0 / step,
            history: 0.0,
        }
    }

    fn trapezoid(step: f64) -> Method {
        Method {
            coef: 2.0 / step,
            history: 1.0,
        }
    }
}

enum Outcome {
    Solved(State),
    Diverged(String),
}

/// Port currents and their derivatives at one Newton iterate.
struct PortLoad {
    current: DVector<f64>,
    jacobian: DMatrix<f64>,
    miller: Vec<f64>,
    output_cap: Vec<f64>,
    input_cap: Vec<f64>,
    node_caps: Vec<NodeCaps>,
}

/// Runs the operating point at t = 0 and integrates to `settings.stop`.
pub fn transient(circuit: &Circuit, settings: &Settings) -> Result<Waveforms> {
    settings.check()?;
    circuit.check()?;
    let network = Network::build(circuit, settings.sparse_nodes);
    let largest = settings.stop / settings.min_steps as f64;
    let mut engine = Engine {
        circuit,
        network,
        settings,
        largest,
        smallest: largest / 2f64.powi(settings.max_halvings as i32),
        cache: FactorCache::default(),
        waves: Waveforms::new(circuit.node_count()),
        attempts: 0,
    };
    engine.run()?;
    let mut waves = engine.waves;
    waves.stats.factorisations = engine.cache.factorisations;
    waves.stats.attempts = engine.attempts;
    Ok(waves)
}

struct Engine<'a> {
    circuit: &'a Circuit,
    network: Network,
    settings: &'a Settings,
    /// Step grid top (ps).
    largest: f64,
    /// Step grid bottom (ps).
    smallest: f64,
    cache: FactorCache,
    waves: Waveforms,
    attempts: usize,
}

impl Engine<'_> {
    fn run(&mut self) -> Result<()> {
        let targets = self.breakpoints();

        // Solve the operating point
        let rest = State {
            time: 0.0,
            volts: vec![0.0; self.circuit.node_count()],
            cap_current: DVector::zeros(self.network.solved.len()),
            miller: vec![0.0; self.circuit.drivers.len()],
            output_cap: vec![0.0; self.circuit.drivers.len()],
            input_cap: vec![0.0; self.circuit.drivers.len()],
            node_caps: vec![[0.0; 9]; self.circuit.node_drivers.len()],
        };
        let mut state = match self
            .solve(&rest, 0.0, Method::DC, self.settings.dc_newton)
            .context("DC operating point")?
        {
            Outcome::Solved(state) => state,
            Outcome::Diverged(reason) => bail!("DC operating point: {reason}"),
        };
        self.waves.push(state.time, &state.volts);

        // Step from breakpoint to breakpoint
        let mut level = 0u32;
        for &target in &targets {
            let mut history = vec![(state.time, self.solved(&state))];
            while state.time < target {
                let grid = self.largest / 2f64.powi(level as i32);
                let gap = target - state.time;

                // Restart with two backward-Euler steps
                if history.len() == 1 {
                    let (step, middle, end) = if 2.0 * grid >= gap {
                        (gap / 2.0, state.time + gap / 2.0, target)
                    } else {
                        (grid, state.time + grid, state.time + 2.0 * grid)
                    };
                    let first = match self.attempt(&state, middle, Method::euler(step))? {
                        Outcome::Solved(first) => first,
                        Outcome::Diverged(reason) => {
                            level = self.shrink(level, step, state.time, &reason)?;
                            continue;
                        }
                    };
                    let second = match self.attempt(&first, end, Method::euler(end - middle))? {
                        Outcome::Solved(second) => second,
                        Outcome::Diverged(reason) => {
                            level = self.shrink(level, step, state.time, &reason)?;
                            continue;
                        }
                    };

                    let points = [
                        history[0].clone(),
                        (first.time, self.solved(&first)),
                        (second.time, self.solved(&second)),
                    ];
                    let ratio = self.euler_error(&points);
                    if ratio > 1.0 {
                        self.waves.stats.rejected += 1;
                        let reason = truncation(ratio);
                        level = self.shrink(level, step, state.time, &reason)?;
                        continue;
                    }

                    self.accept(&first);
                    self.accept(&second);
                    history = points.to_vec();
                    state = second;
                    if ratio < 0.125 && level > 0 {
                        level -= 1;
                    }
                    continue;
                }

                // Take one trapezoidal step
                let (step, end) = if grid >= gap {
                    (gap, target)
                } else if 2.0 * grid > gap {
                    (gap / 2.0, state.time + gap / 2.0)
                } else {
                    (grid, state.time + grid)
                };
                let next = match self.attempt(&state, end, Method::trapezoid(step))? {
                    Outcome::Solved(next) => next,
                    Outcome::Diverged(reason) => {
                        level = self.shrink(level, step, state.time, &reason)?;
                        continue;
                    }
                };

                let point = (next.time, self.solved(&next));
                let points = [
                    history[0].clone(),
                    history[1].clone(),
                    history[2].clone(),
                    point.clone(),
                ];
                let ratio = self.trapezoid_error(&points);
                if ratio > 1.0 {
                    self.waves.stats.rejected += 1;
                    let reason = truncation(ratio);
                    level = self.shrink(level, step, state.time, &reason)?;
                    continue;
                }

                self.accept(&next);
                history.remove(0);
                history.push(point);
                state = next;
                if ratio < 0.0625 && level > 0 {
                    level -= 1;
                }
            }
        }
        Ok(())
    }

    /// Source corners inside (0, stop], closer ones merged, ending at stop.
    fn breakpoints(&self) -> Vec<f64> {
        let (stop, smallest) = (self.settings.stop, self.smallest);
        let mut corners: Vec<f64> = self
            .circuit
            .sources
            .iter()
            .flat_map(|source| source.waveform.breakpoints())
            .filter(|&time| time > 0.0 && time < stop)
            .collect();
        corners.sort_by(f64::total_cmp);

        let mut targets: Vec<f64> = Vec::new();
        for time in corners {
            if time - targets.last().copied().unwrap_or(0.0) > smallest {
                targets.push(time);
            }
        }
        if targets.last().is_some_and(|&last| stop - last <= smallest) {
            targets.pop();
        }
        targets.push(stop);
        targets
    }

    fn solved(&self, state: &State) -> DVector<f64> {
        DVector::from_iterator(
            self.network.solved.len(),
            self.network.solved.iter().map(|node| state.volts[node.0]),
        )
    }

    fn accept(&mut self, state: &State) {
        self.waves.push(state.time, &state.volts);
        self.waves.stats.accepted += 1;
    }

    /// Counts one step against `max_steps` and solves it.
    fn attempt(&mut self, previous: &State, time: f64, method: Method) -> Result<Outcome> {
        if self.attempts >= self.settings.max_steps {
            bail!(
                "step count exhausted: {} steps attempted, stopped at t = {} ps of {} ps",
                self.settings.max_steps,
                previous.time,
                self.settings.stop
            );
        }
        self.attempts += 1;
        let outcome = self.solve(previous, time, method, self.settings.max_newton)?;
        if let Outcome::Diverged(_) = outcome {
            self.waves.stats.newton_failures += 1;
        }
        Ok(outcome)
    }

    /// Drops the grid level below the failed step, or fails under the smallest step.
    fn shrink(&self, level: u32, step: f64, time: f64, reason: &str) -> Result<u32> {
        let mut level = level;
        while level <= self.settings.max_halvings && self.largest / 2f64.powi(level as i32) >= step
        {
            level += 1;
        }
        if level > self.settings.max_halvings {
            bail!(
                "step size fell below the minimum of {:.3e} ps at t = {time} ps: {reason}",
                self.smallest
            );
        }
        Ok(level)
    }

    /// Largest ratio of local truncation error to tolerance over a backward-Euler pair.
    fn euler_error(&self, points: &[(f64, DVector<f64>); 3]) -> f64 {
        let step = points[2].0 - points[1].0;
        let mut ratio: f64 = 0.0;
        for row in 0..points[0].1.len() {
            let values = [points[0].1[row], points[1].1[row], points[2].1[row]];
            let times = [points[0].0, points[1].0, points[2].0];
            let second = divided_second(&times, &values);
            let error = step * step * second.abs();
            ratio = ratio.max(error / self.tolerance(values[1], values[2]));
        }
        ratio
    }

    /// Largest ratio of local truncation error to tolerance for a trapezoidal step.
    fn trapezoid_error(&self, points: &[(f64, DVector<f64>); 4]) -> f64 {
        let step = points[3].0 - points[2].0;
        let times = [points[0].0, points[1].0, points[2].0, points[3].0];
        let mut ratio: f64 = 0.0;
        for row in 0..points[0].1.len() {
            let values = [
                points[0].1[row],
                points[1].1[row],
                points[2].1[row],
                points[3].1[row],
            ];
            let late = divided_second(&times[1..], &values[1..]);
            let early = divided_second(&times[..3], &values[..3]);
            let third = (late - early) / (times[3] - times[0]);
            let error = 0.5 * step.powi(3) * third.abs();
            ratio = ratio.max(error / self.tolerance(values[2], values[3]));
        }
        ratio
    }

    fn tolerance(&self, previous: f64, next: f64) -> f64 {
        self.settings.abstol + self.settings.reltol * previous.abs().max(next.abs())
    }

    /// Solves the circuit at `time` from the previous point, Newton on the driver ports.
    fn solve(
        &mut self,
        previous: &State,
        time: f64,
        method: Method,
        iterations: usize,
    ) -> Result<Outcome> {
        let factor = self.cache.get(&self.network, method.coef)?;
        let network = &self.network;

        // Set source nodes
        let mut volts = previous.volts.clone();
        for source in &self.circuit.sources {
            volts[source.node.0] = source.waveform.value(time);
        }

        // Build the right-hand side
        let size = network.solved.len();
        let mut rhs = DVector::zeros(size);
        for coupling in &network.conductance_coupling {
            rhs[coupling.row] -= coupling.value * volts[coupling.node.0];
        }
        let before = self.solved(previous);
        if method.coef > 0.0 {
            for coupling in &network.capacitance_coupling {
                let change = volts[coupling.node.0] - previous.volts[coupling.node.0];
                rhs[coupling.row] -= method.coef * coupling.value * change;
            }
            rhs += network.capacitance_product(&before) * method.coef
                + &previous.cap_current * method.history;
        }
        let open = factor.solve(&rhs);

        // Iterate on the port voltages
        let mut ports = DVector::from_iterator(
            network.ports.len(),
            network
                .ports
                .iter()
                .map(|&row| previous.volts[network.solved[row].0]),
        );
        let open_ports = DVector::from_iterator(
            network.ports.len(),
            network.ports.iter().map(|&row| open[row]),
        );
        let tolerance = NEWTON_SHARE * self.settings.abstol;
        let mut load = None;
        if !network.ports.is_empty() {
            let identity = DMatrix::<f64>::identity(ports.len(), ports.len());
            // the last ports at which every model could be read, and the halvings taken back to them
            let mut readable = ports.clone();
            let mut halvings = 0;
            for iteration in 0..iterations {
                let current = match self.port_load(&ports, &volts, previous, method, time) {
                    Ok(current) => current,
                    // an update that left a model's tables is halved, a bounded number of times
                    Err(_) if iteration > 0 && halvings < NEWTON_HALVINGS => {
                        halvings += 1;
                        ports = (&readable + &ports) * 0.5;
                        continue;
                    }
                    Err(error) => return Err(error),
                };
                readable.copy_from(&ports);
                let residual = &ports - &open_ports - &factor.impedance * &current.current;
                let jacobian = &identity - &factor.impedance * &current.jacobian;
                let Some(mut update) = jacobian.lu().solve(&(-residual)) else {
                    return Ok(Outcome::Diverged(format!(
                        "Newton met a singular port Jacobian at t = {time} ps"
                    )));
                };
                let change = update.amax();
                if !change.is_finite() {
                    return Ok(Outcome::Diverged(format!(
                        "Newton produced a non-finite update at t = {time} ps"
                    )));
                }

                // Require a confirming second iteration, because the first
                // update from the previous point is tiny at any short step
                if iteration > 0 && change <= tolerance {
                    load = Some(current);
                    break;
                }
                // Limit each port on its own, so that one port with little conductance
                // cannot hold back the others, as a stage behind another would
                update.iter_mut().for_each(|value| *value = value.clamp(-NEWTON_LIMIT, NEWTON_LIMIT));
                ports += update;

                // Keep each internal node on its model's axis, since a Newton step that crosses
                // it would otherwise halve every port back and stall the others with it
                for driver in &self.circuit.node_drivers {
                    if let (Some((low, high)), Some(port)) = (driver.model.node_range(), network.port_of[driver.node.0]) {
                        ports[port] = ports[port].clamp(low, high);
                    }
                }
            }
            if load.is_none() {
                return Ok(Outcome::Diverged(format!(
                    "Newton did not converge within {iterations} iteration(s) at t = {time} ps"
                )));
            }
        }

        // Recover every solved node
        let load = match load {
            Some(load) => load,
            None => self.port_load(&ports, &volts, previous, method, time)?,
        };
        let after = &open + &factor.response * &load.current;
        ensure!(
            after.iter().all(|value| value.is_finite()),
            "node voltages are not finite at t = {time} ps, so the linear network is ill-conditioned"
        );
        for (row, node) in network.solved.iter().enumerate() {
            volts[node.0] = after[row];
        }
        let cap_current = if method.coef > 0.0 {
            let mut current = network.capacitance_product(&(&after - &before)) * method.coef
                - &previous.cap_current * method.history;
            for coupling in &network.capacitance_coupling {
                let change = volts[coupling.node.0] - previous.volts[coupling.node.0];
                current[coupling.row] += method.coef * coupling.value * change;
            }
            current
        } else {
            DVector::zeros(size)
        };

        Ok(Outcome::Solved(State {
            time,
            volts,
            cap_current,
            miller: load.miller,
            output_cap: load.output_cap,
            input_cap: load.input_cap,
            node_caps: load.node_caps,
        }))
    }

    /// Driver currents into the ports at the port voltages, with the shunt taken back out.
    fn port_load(
        &self,
        ports: &DVector<f64>,
        volts: &[f64],
        previous: &State,
        method: Method,
        time: f64,
    ) -> Result<PortLoad> {
        let count = ports.len();
        let mut load = PortLoad {
            current: ports * PORT_SHUNT,
            jacobian: DMatrix::identity(count, count) * PORT_SHUNT,
            miller: Vec::with_capacity(self.circuit.drivers.len()),
            output_cap: Vec::with_capacity(self.circuit.drivers.len()),
            input_cap: Vec::with_capacity(self.circuit.drivers.len()),
            node_caps: Vec::with_capacity(self.circuit.node_drivers.len()),
        };

        for (index, driver) in self.circuit.drivers.iter().enumerate() {
            let label = || {
                format!(
                    "driver {} -> {} at t = {time} ps",
                    self.circuit.name(driver.input),
                    self.circuit.name(driver.output)
                )
            };
            let output =
                self.network.port_of[driver.output.0].context("driver output is not a port")?;
            let input = self.network.port_of[driver.input.0];
            let vin = match input {
                Some(port) => ports[port],
                None => volts[driver.input.0],
            };
            let vout = ports[output];

            // Evaluate the static current
            let (current, by_input, by_output) =
                driver.model.current(vin, vout).with_context(label)?;
            ensure!(
                current.is_finite() && by_input.is_finite() && by_output.is_finite(),
                "{}: model current ({current}, {by_input}, {by_output}) is not finite at vin = {vin} V, vout = {vout} V",
                label()
            );

            // Evaluate the capacitances at the step midpoint
            let (mut miller_cap, mut output_cap) = (0.0, 0.0);
            let (mut miller, mut to_ground) = (0.0, 0.0);
            if method.coef > 0.0 {
                let vin_before = previous.volts[driver.input.0];
                let vout_before = previous.volts[driver.output.0];
                (miller_cap, output_cap) = driver
                    .model
                    .capacitances(0.5 * (vin + vin_before), 0.5 * (vout + vout_before))
                    .with_context(label)?;
                ensure!(
                    miller_cap.is_finite() && output_cap.is_finite(),
                    "{}: model capacitances ({miller_cap}, {output_cap}) are not finite",
                    label()
                );
                miller = method.coef * miller_cap * ((vin - vin_before) - (vout - vout_before))
                    - method.history * previous.miller[index];
                to_ground = method.coef * output_cap * (vout - vout_before)
                    - method.history * previous.output_cap[index];
            }

            // Stamp into the port vectors
            let miller_coef = method.coef * miller_cap;
            load.current[output] += current + miller - to_ground;
            load.jacobian[(output, output)] += by_output - miller_coef - method.coef * output_cap;
            let mut input_term = 0.0;
            if let Some(port) = input {
                load.jacobian[(output, port)] += by_input + miller_coef;
                let row = if method.coef > 0.0 {
                    let vin_before = previous.volts[driver.input.0];
                    let vout_before = previous.volts[driver.output.0];
                    driver.model.input_row(0.5 * (vin + vin_before), 0.5 * (vout + vout_before)).with_context(label)?
                } else {
                    None
                };
                match row {
                    // Load a solved input with its own row, as a receiver's pin
                    Some([own, from_output]) => {
                        ensure!(own.is_finite() && from_output.is_finite(), "{}: model input row ({own}, {from_output}) is not finite", label());
                        let changes = [vin - previous.volts[driver.input.0], vout - previous.volts[driver.output.0]];
                        input_term = method.coef * (own * changes[0] + from_output * changes[1]) - method.history * previous.input_cap[index];
                        load.current[port] += input_term;
                        load.jacobian[(port, port)] += method.coef * own;
                        load.jacobian[(port, output)] += method.coef * from_output;
                    }
                    None => {
                        load.current[port] -= miller;
                        load.jacobian[(port, port)] -= miller_coef;
                        load.jacobian[(port, output)] += miller_coef;
                    }
                }
            }
            load.miller.push(miller);
            load.output_cap.push(to_ground);
            load.input_cap.push(input_term);
        }

        for (index, driver) in self.circuit.node_drivers.iter().enumerate() {
            let label = || {
                format!(
                    "driver {} -> {} -> {} at t = {time} ps",
                    self.circuit.name(driver.input),
                    self.circuit.name(driver.node),
                    self.circuit.name(driver.output)
                )
            };
            let nodes = [driver.input, driver.node, driver.output];
            let port: Vec<Option<usize>> = nodes.iter().map(|node| self.network.port_of[node.0]).collect();
            let volts_now: Vec<f64> = nodes
                .iter()
                .zip(&port)
                .map(|(node, port)| match port {
                    Some(port) => ports[*port],
                    None => volts[node.0],
                })
                .collect();
            let volts_now = [volts_now[0], volts_now[1], volts_now[2]];

            // Evaluate the static currents into the node and the output
            let currents = driver.model.currents(volts_now).with_context(label)?;
            for (row, (current, gradient)) in currents.iter().enumerate() {
                ensure!(
                    current.is_finite() && gradient.iter().all(|value| value.is_finite()),
                    "{}: model current {current} or its gradient is not finite at {volts_now:?} V",
                    label()
                );
                let target = port[row + 1].context("driver port is not solved")?;
                load.current[target] += current;
                for column in 0..3 {
                    if let Some(source) = port[column] {
                        load.jacobian[(target, source)] += gradient[column];
                    }
                }
            }

            // Integrate each capacitive term at the step midpoint
            let mut terms = [0.0; 9];
            if method.coef > 0.0 {
                let before: Vec<f64> = nodes.iter().map(|node| previous.volts[node.0]).collect();
                let middle = [
                    0.5 * (volts_now[0] + before[0]),
                    0.5 * (volts_now[1] + before[1]),
                    0.5 * (volts_now[2] + before[2]),
                ];
                let coupling = driver.model.coupling(middle).with_context(label)?;
                ensure!(
                    coupling.iter().flatten().all(|value| value.is_finite()),
                    "{}: model coupling {coupling:?} is not finite",
                    label()
                );
                let change: Vec<f64> = (0..3).map(|column| volts_now[column] - before[column]).collect();
                let history = &previous.node_caps[index];
                let own_row = match port[0] {
                    Some(_) => driver.model.input_row(middle).with_context(label)?,
                    None => None,
                };
                for row in 0..2 {
                    let target = port[row + 1].context("driver port is not solved")?;
                    for column in 0..3 {
                        let term = row * 3 + column;
                        let value = coupling[row][column];
                        terms[term] = method.coef * value * change[column] - method.history * history[term];
                        load.current[target] += terms[term];
                        if let Some(source) = port[column] {
                            load.jacobian[(target, source)] += method.coef * value;
                        }
                    }

                    // Without a row of its own, the input gives the charge that its coupling takes, as a two-terminal capacitor would
                    if let (Some(input), None) = (port[0], own_row) {
                        let value = coupling[row][0];
                        let term = 6 + row;
                        terms[term] = method.coef * value * (change[0] - change[row + 1]) - method.history * history[term];
                        load.current[input] -= terms[term];
                        load.jacobian[(input, input)] -= method.coef * value;
                        load.jacobian[(input, target)] += method.coef * value;
                    }
                }

                // Load a solved input with its own row, as a receiver's pin
                if let (Some(input), Some(own)) = (port[0], own_row) {
                    ensure!(own.iter().all(|value| value.is_finite()), "{}: model input row {own:?} is not finite", label());
                    terms[8] = method.coef * (0..3).map(|column| own[column] * change[column]).sum::<f64>() - method.history * history[8];
                    load.current[input] += terms[8];
                    for column in 0..3 {
                        if let Some(source) = port[column] {
                            load.jacobian[(input, source)] += method.coef * own[column];
                        }
                    }
                }
            }
            load.node_caps.push(terms);
        }
        Ok(load)
    }
}

/// Second divided difference of three points.
fn divided_second(times: &[f64], values: &[f64]) -> f64 {
    let late = (values[2] - values[1]) / (times[2] - times[1]);
    let early = (values[1] - values[0]) / (times[1] - times[0]);
    (late - early) / (times[2] - times[0])
}

fn truncation(ratio: f64) -> String {
    format!("local truncation error is {ratio:.3} times the tolerance")
}
