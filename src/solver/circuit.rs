//! Circuit description

use std::collections::HashMap;
use std::sync::Arc;

use anyhow::{Context, Result, bail, ensure};

use super::waveform::Waveform;

/// Current-source model of one cell stage between an input and an output node.
pub trait StageModel: Send + Sync {
    /// Current out of the cell into its output node (mA) at (vin, vout), with d/dvin and d/dvout.
    fn current(&self, vin: f64, vout: f64) -> Result<(f64, f64, f64)>;
    /// Miller capacitance between input and output, and output capacitance to ground (fF).
    fn capacitances(&self, vin: f64, vout: f64) -> Result<(f64, f64)>;
    /// Coupling (fF) of the input row, over the input and the output, where the input is a solved
    /// node: the capacitive current into the input is their sum times dV/dt, so the first entry is
    /// negative. None loads the input with the Miller capacitance alone, as a two-terminal capacitor.
    fn input_row(&self, _vin: f64, _vout: f64) -> Result<Option<[f64; 2]>> {
        Ok(None)
    }
}

/// Current-source model of a stage with one internal node as a second port.
///
/// Voltages are ordered (input, node, output). Rows of the results are the node and the output.
pub trait NodeStageModel: Send + Sync {
    /// Currents out of the cell into the node and the output (mA), each with its gradient.
    fn currents(&self, volts: [f64; 3]) -> Result<[(f64, [f64; 3]); 2]>;
    /// Coupling (fF): the capacitive current into a row is the sum of coupling times dV/dt
    /// over the input, node and output, so the diagonal entries are negative.
    fn coupling(&self, volts: [f64; 3]) -> Result<[[f64; 3]; 2]>;
    /// Coupling (fF) of the input row, over the input, node and output, where the input is a
    /// solved node. None loads the input with the node's and output's coupling to it alone.
    fn input_row(&self, _volts: [f64; 3]) -> Result<Option<[f64; 3]>> {
        Ok(None)
    }
    /// Lowest and highest internal node voltage that the model holds, if it is bounded
    fn node_range(&self) -> Option<(f64, f64)> {
        None
    }
}

/// Handle to a node of one `Circuit`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct NodeId(pub(crate) usize);

impl NodeId {
    pub const GROUND: NodeId = NodeId(0);

    pub fn is_ground(self) -> bool {
        self.0 == 0
    }
}

#[derive(Debug, Clone)]
pub(crate) struct Resistor {
    pub a: NodeId,
    pub b: NodeId,
    pub kohm: f64,
}

#[derive(Debug, Clone)]
pub(crate) struct Capacitor {
    pub a: NodeId,
    pub b: NodeId,
    pub ff: f64,
}

#[derive(Debug, Clone)]
pub(crate) struct Source {
    pub node: NodeId,
    pub waveform: Waveform,
}

#[derive(Clone)]
pub(crate) struct Driver {
    pub input: NodeId,
    pub output: NodeId,
    pub model: Arc<dyn StageModel>,
}

#[derive(Clone)]
pub(crate) struct NodeDriver {
    pub input: NodeId,
    pub node: NodeId,
    pub output: NodeId,
    pub model: Arc<dyn NodeStageModel>,
}

/// Netlist of resistors, capacitors, grounded voltage sources and cell drivers.
///
/// Element values are checked when the circuit is simulated, so the adding
/// calls never fail.
#[derive(Clone)]
pub struct Circuit {
    names: Vec<String>,
    index: HashMap<String, NodeId>,
    pub(crate) resistors: Vec<Resistor>,
    pub(crate) capacitors: Vec<Capacitor>,
    pub(crate) sources: Vec<Source>,
    pub(crate) drivers: Vec<Driver>,
    pub(crate) node_drivers: Vec<NodeDriver>,
}

impl Default for Circuit {
    fn default() -> Self {
        Self::new()
    }
}

impl Circuit {
    pub fn new() -> Self {
        Circuit {
            names: vec!["0".to_string()],
            index: HashMap::new(),
            resistors: Vec::new(),
            capacitors: Vec::new(),
            sources: Vec::new(),
            drivers: Vec::new(),
            node_drivers: Vec::new(),
        }
    }

    /// Creates the node or returns the existing one. "0" and "gnd" (any case) are ground.
    pub fn node(&mut self, name: &str) -> NodeId {
        if name == "0" || name.eq_ignore_ascii_case("gnd") {
            return NodeId::GROUND;
        }
        if let Some(&node) = self.index.get(name) {
            return node;
        }
        let node = NodeId(self.names.len());
        self.names.push(name.to_string());
        self.index.insert(name.to_string(), node);
        node
    }

    /// Name of a node, or "?" for a handle from another circuit.
    pub fn name(&self, node: NodeId) -> &str {
        self.names.get(node.0).map_or("?", String::as_str)
    }

    /// Number of nodes including ground.
    pub fn node_count(&self) -> usize {
        self.names.len()
    }

    pub fn resistor(&mut self, a: NodeId, b: NodeId, kohm: f64) {
        self.resistors.push(Resistor { a, b, kohm });
    }

    pub fn capacitor(&mut self, a: NodeId, b: NodeId, ff: f64) {
        self.capacitors.push(Capacitor { a, b, ff });
    }

    /// Voltage source from `node` to ground.
    pub fn source(&mut self, node: NodeId, waveform: Waveform) {
        self.sources.push(Source { node, waveform });
    }

    pub fn driver(&mut self, input: NodeId, output: NodeId, model: Arc<dyn StageModel>) {
        self.drivers.push(Driver {
            input,
            output,
            model,
        });
    }

    /// Driver whose stage has an internal node as a second port.
    pub fn node_driver(&mut self, input: NodeId, node: NodeId, output: NodeId, model: Arc<dyn NodeStageModel>) {
        self.node_drivers.push(NodeDriver { input, node, output, model });
    }

    /// Rejects bad element values, misplaced sources and drivers, and nodes without a DC path to ground.
    pub fn check(&self) -> Result<()> {
        let count = self.names.len();
        let known = |node: NodeId| -> Result<()> {
            ensure!(
                node.0 < count,
                "node handle {} does not belong to this circuit",
                node.0
            );
            Ok(())
        };

        // Check passive elements
        for resistor in &self.resistors {
            known(resistor.a)?;
            known(resistor.b)?;
            let label = format!(
                "resistor {}-{}",
                self.name(resistor.a),
                self.name(resistor.b)
            );
            ensure!(
                resistor.kohm.is_finite() && resistor.kohm > 0.0,
                "{label} has the value {} kOhm, which is not positive and finite",
                resistor.kohm
            );
            ensure!(
                resistor.a != resistor.b,
                "{label} connects a node to itself"
            );
        }
        for capacitor in &self.capacitors {
            known(capacitor.a)?;
            known(capacitor.b)?;
            let label = format!(
                "capacitor {}-{}",
                self.name(capacitor.a),
                self.name(capacitor.b)
            );
            ensure!(
                capacitor.ff.is_finite() && capacitor.ff > 0.0,
                "{label} has the value {} fF, which is not positive and finite",
                capacitor.ff
            );
            ensure!(
                capacitor.a != capacitor.b,
                "{label} connects a node to itself"
            );
        }

        // Check sources
        let mut driven = vec![false; count];
        for source in &self.sources {
            known(source.node)?;
            let name = self.name(source.node);
            ensure!(
                !source.node.is_ground(),
                "a voltage source is placed on ground"
            );
            ensure!(
                !driven[source.node.0],
                "node {name} has two voltage sources"
            );
            driven[source.node.0] = true;
            source
                .waveform
                .check()
                .with_context(|| format!("source on node {name}"))?;
        }

        // Check drivers
        for driver in &self.drivers {
            known(driver.input)?;
            known(driver.output)?;
            let output = self.name(driver.output);
            ensure!(
                !driver.output.is_ground(),
                "a driver output is placed on ground"
            );
            ensure!(
                !driven[driver.output.0],
                "driver output {output} is also a voltage source node"
            );
            ensure!(
                driver.input != driver.output,
                "driver input and output are both node {output}"
            );
        }

        for driver in &self.node_drivers {
            for node in [driver.input, driver.node, driver.output] {
                known(node)?;
            }
            let (node, output) = (self.name(driver.node), self.name(driver.output));
            for (role, handle) in [("output", driver.output), ("internal node", driver.node)] {
                ensure!(!handle.is_ground(), "a driver {role} is placed on ground");
                ensure!(!driven[handle.0], "driver {role} {} is also a voltage source node", self.name(handle));
            }
            ensure!(
                driver.input != driver.output && driver.input != driver.node && driver.node != driver.output,
                "driver input, node and output must be three nodes, not {}, {node} and {output}",
                self.name(driver.input)
            );
        }

        // Find nodes without a DC path
        let mut parent: Vec<usize> = (0..count).collect();
        fn root(parent: &mut [usize], mut node: usize) -> usize {
            while parent[node] != node {
                parent[node] = parent[parent[node]];
                node = parent[node];
            }
            node
        }
        let anchored = self
            .sources
            .iter()
            .map(|source| source.node)
            .chain(self.drivers.iter().map(|driver| driver.output))
            .chain(self.node_drivers.iter().flat_map(|driver| [driver.node, driver.output]));
        for node in anchored {
            let top = root(&mut parent, node.0);
            let ground = root(&mut parent, 0);
            parent[top] = ground;
        }
        for resistor in &self.resistors {
            let a = root(&mut parent, resistor.a.0);
            let b = root(&mut parent, resistor.b.0);
            parent[a] = b;
        }
        let ground = root(&mut parent, 0);
        let floating: Vec<&str> = (1..count)
            .filter(|&node| root(&mut parent, node) != ground)
            .map(|node| self.names[node].as_str())
            .collect();
        if !floating.is_empty() {
            let shown: Vec<&str> = floating.iter().take(8).copied().collect();
            bail!(
                "{} node(s) have no DC path to ground, so the matrix would be singular: {}{}",
                floating.len(),
                shown.join(", "),
                if floating.len() > shown.len() {
                    ", ..."
                } else {
                    ""
                }
            );
        }
        Ok(())
    }
}
