//! Linear network and factor cache

use std::collections::HashMap;
use std::rc::Rc;

use anyhow::{Result, anyhow};
use nalgebra::{Cholesky, DMatrix, Dyn};

use super::circuit::{Circuit, NodeId};

/// Conductance (mS) from every driver port to ground, added to the linear
/// matrix and subtracted again in the port currents.
///
/// A driver output loaded only by capacitance between solved nodes would
/// otherwise leave the matrix singular. The shunt cancels exactly, so it
/// changes no node voltage.
pub(crate) const PORT_SHUNT: f64 = 1.0;

/// Factored matrices kept before the cache is emptied.
const CACHE_LIMIT: usize = 64;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) enum Role {
    Ground,
    Source(usize),
    Solved(usize),
}

/// Matrix entry between a solved row and a source node.
#[derive(Debug, Clone, Copy)]
pub(crate) struct Coupling {
    pub row: usize,
    pub node: NodeId,
    pub value: f64,
}

/// Nodal matrices of the linear elements, with source nodes moved to the right-hand side.
pub(crate) struct Network {
    pub roles: Vec<Role>,
    pub solved: Vec<NodeId>,
    pub conductance: DMatrix<f64>,
    pub capacitance: DMatrix<f64>,
    pub conductance_coupling: Vec<Coupling>,
    pub capacitance_coupling: Vec<Coupling>,
    /// Solved index of every driver port.
    pub ports: Vec<usize>,
    /// Port index of every node, if it is a port.
    pub port_of: Vec<Option<usize>>,
}

impl Network {
    /// Assembles a circuit that has passed `Circuit::check`.
    pub fn build(circuit: &Circuit) -> Network {
        let count = circuit.node_count();

        // Classify nodes
        let mut roles = vec![Role::Ground; count];
        for (index, source) in circuit.sources.iter().enumerate() {
            roles[source.node.0] = Role::Source(index);
        }
        let mut solved = Vec::new();
        for (node, role) in roles.iter_mut().enumerate().skip(1) {
            if *role == Role::Ground {
                *role = Role::Solved(solved.len());
                solved.push(NodeId(node));
            }
        }

        // Stamp resistors and capacitors
        let size = solved.len();
        let mut network = Network {
            roles,
            solved,
            conductance: DMatrix::zeros(size, size),
            capacitance: DMatrix::zeros(size, size),
            conductance_coupling: Vec::new(),
            capacitance_coupling: Vec::new(),
            ports: Vec::new(),
            port_of: vec![None; count],
        };
        for resistor in &circuit.resistors {
            let (a, b) = (network.roles[resistor.a.0], network.roles[resistor.b.0]);
            stamp(
                &mut network.conductance,
                &mut network.conductance_coupling,
                (a, resistor.a),
                (b, resistor.b),
                1.0 / resistor.kohm,
            );
        }
        for capacitor in &circuit.capacitors {
            let (a, b) = (network.roles[capacitor.a.0], network.roles[capacitor.b.0]);
            stamp(
                &mut network.capacitance,
                &mut network.capacitance_coupling,
                (a, capacitor.a),
                (b, capacitor.b),
                capacitor.ff,
            );
        }

        // Collect driver ports
        let single = circuit.drivers.iter().map(|driver| vec![driver.output, driver.input]);
        let with_node = circuit.node_drivers.iter().map(|driver| vec![driver.output, driver.node, driver.input]);
        for nodes in single.chain(with_node) {
            for node in nodes {
                if let Role::Solved(row) = network.roles[node.0]
                    && network.port_of[node.0].is_none()
                {
                    network.port_of[node.0] = Some(network.ports.len());
                    network.ports.push(row);
                }
            }
        }
        for &row in &network.ports {
            network.conductance[(row, row)] += PORT_SHUNT;
        }
        network
    }
}

fn stamp(
    matrix: &mut DMatrix<f64>,
    coupling: &mut Vec<Coupling>,
    a: (Role, NodeId),
    b: (Role, NodeId),
    value: f64,
) {
    match (a.0, b.0) {
        (Role::Solved(i), Role::Solved(j)) => {
            matrix[(i, i)] += value;
            matrix[(j, j)] += value;
            matrix[(i, j)] -= value;
            matrix[(j, i)] -= value;
        }
        (Role::Solved(row), other) | (other, Role::Solved(row)) => {
            matrix[(row, row)] += value;
            if let Role::Source(_) = other {
                let node = if let Role::Solved(_) = a.0 { b.1 } else { a.1 };
                coupling.push(Coupling {
                    row,
                    node,
                    value: -value,
                });
            }
        }
        _ => {}
    }
}

/// Factored matrix G + coef C with its response at the driver ports.
pub(crate) struct Factor {
    pub cholesky: Cholesky<f64, Dyn>,
    /// Solved voltages per unit current injected at each port, A^-1 P.
    pub response: DMatrix<f64>,
    /// Port rows of `response`, P^T A^-1 P.
    pub impedance: DMatrix<f64>,
}

/// Factors keyed by the capacitance coefficient (1/ps).
///
/// Backward Euler at step h and trapezoidal at step 2h share one entry.
#[derive(Default)]
pub(crate) struct FactorCache {
    entries: HashMap<u64, Rc<Factor>>,
    pub factorisations: usize,
}

impl FactorCache {
    pub fn get(&mut self, network: &Network, coef: f64) -> Result<Rc<Factor>> {
        if let Some(factor) = self.entries.get(&coef.to_bits()) {
            return Ok(factor.clone());
        }
        if self.entries.len() >= CACHE_LIMIT {
            self.entries.clear();
        }

        // Factor the matrix
        let matrix = &network.conductance + &network.capacitance * coef;
        let cholesky = Cholesky::new(matrix).ok_or_else(|| {
            anyhow!("linear network matrix is singular at capacitance coefficient {coef} 1/ps")
        })?;
        self.factorisations += 1;

        // Solve for the port responses
        let (size, ports) = (network.solved.len(), network.ports.len());
        let incidence = DMatrix::from_fn(size, ports, |row, port| {
            f64::from(network.ports[port] == row)
        });
        let response = cholesky.solve(&incidence);
        let impedance = DMatrix::from_fn(ports, ports, |row, port| {
            response[(network.ports[row], port)]
        });

        let factor = Rc::new(Factor {
            cholesky,
            response,
            impedance,
        });
        self.entries.insert(coef.to_bits(), factor.clone());
        Ok(factor)
    }
}
