//! Linear network and factor cache

use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap, HashMap};
use std::rc::Rc;

use anyhow::{Result, anyhow};
use nalgebra::{Cholesky, DMatrix, DVector, Dyn};
use nalgebra_sparse::factorization::{CscCholesky, CscSymbolicCholesky};
use nalgebra_sparse::pattern::SparsityPattern;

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

/// Solved node count from which the linear network is stored and factored sparse.
///
/// With dense and sparse runs alternated, `cargo bench --bench ladder -- 4 8 10 12 14 16 20 25 30`
/// ran the two even at 13 to 17 solved nodes, dense up to 10 % faster at 5 to 11, and sparse 1.1 to
/// 1.2 times faster at 21. An inverter stage on table models with two receivers ran even at 10
/// solved nodes and 3 to 6 % faster sparse at 14 and 16.
pub(crate) const SPARSE_NODES: usize = 16;

/// Matrix entries as (row, column, value), summed where they repeat.
type Entries = Vec<(usize, usize, f64)>;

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
    pub solved: Vec<NodeId>,
    pub matrices: Matrices,
    pub conductance_coupling: Vec<Coupling>,
    pub capacitance_coupling: Vec<Coupling>,
    /// Solved index of every driver port.
    pub ports: Vec<usize>,
    /// Port index of every node, if it is a port.
    pub port_of: Vec<Option<usize>>,
}

/// Conductance G and capacitance C of the solved rows.
pub(crate) enum Matrices {
    Dense {
        conductance: DMatrix<f64>,
        capacitance: DMatrix<f64>,
    },
    Sparse(Box<Sparse>),
}

/// G and C on one symmetric pattern, with rows and columns in elimination order.
pub(crate) struct Sparse {
    /// Solved row at each position of the elimination order.
    order: Rc<[usize]>,
    pattern: SparsityPattern,
    conductance: Vec<f64>,
    capacitance: Vec<f64>,
    pub symbolic: CscSymbolicCholesky,
}

impl Network {
    /// Assembles a circuit that has passed `Circuit::check`, sparse from `sparse_nodes` solved nodes on.
    pub fn build(circuit: &Circuit, sparse_nodes: usize) -> Network {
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
        let (mut conductance, mut capacitance) = (Entries::new(), Entries::new());
        let mut conductance_coupling = Vec::new();
        let mut capacitance_coupling = Vec::new();
        for resistor in &circuit.resistors {
            let (a, b) = (roles[resistor.a.0], roles[resistor.b.0]);
            stamp(
                &mut conductance,
                &mut conductance_coupling,
                (a, resistor.a),
                (b, resistor.b),
                1.0 / resistor.kohm,
            );
        }
        for capacitor in &circuit.capacitors {
            let (a, b) = (roles[capacitor.a.0], roles[capacitor.b.0]);
            stamp(
                &mut capacitance,
                &mut capacitance_coupling,
                (a, capacitor.a),
                (b, capacitor.b),
                capacitor.ff,
            );
        }

        // Collect driver ports
        let mut ports = Vec::new();
        let mut port_of = vec![None; count];
        let single = circuit.drivers.iter().map(|driver| vec![driver.output, driver.input]);
        let with_node = circuit.node_drivers.iter().map(|driver| vec![driver.output, driver.node, driver.input]);
        for nodes in single.chain(with_node) {
            for node in nodes {
                if let Role::Solved(row) = roles[node.0]
                    && port_of[node.0].is_none()
                {
                    port_of[node.0] = Some(ports.len());
                    ports.push(row);
                }
            }
        }
        conductance.extend(ports.iter().map(|&row| (row, row, PORT_SHUNT)));

        // Choose the storage
        let matrices = if size >= sparse_nodes {
            Matrices::Sparse(Box::new(Sparse::new(size, &conductance, &capacitance)))
        } else {
            Matrices::Dense {
                conductance: dense(size, &conductance),
                capacitance: dense(size, &capacitance),
            }
        };
        Network {
            solved,
            matrices,
            conductance_coupling,
            capacitance_coupling,
            ports,
            port_of,
        }
    }

    /// C v over the solved rows.
    pub fn capacitance_product(&self, volts: &DVector<f64>) -> DVector<f64> {
        match &self.matrices {
            Matrices::Dense { capacitance, .. } => capacitance * volts,
            Matrices::Sparse(sparse) => {
                let mut product = DVector::zeros(volts.len());
                let (offsets, indices) = (sparse.pattern.major_offsets(), sparse.pattern.minor_indices());
                for (column, window) in offsets.windows(2).enumerate() {
                    let value = volts[sparse.order[column]];
                    for entry in window[0]..window[1] {
                        product[sparse.order[indices[entry]]] += sparse.capacitance[entry] * value;
                    }
                }
                product
            }
        }
    }
}

fn dense(size: usize, entries: &Entries) -> DMatrix<f64> {
    let mut matrix = DMatrix::zeros(size, size);
    for &(row, column, value) in entries {
        matrix[(row, column)] += value;
    }
    matrix
}

impl Sparse {
    fn new(size: usize, conductance: &Entries, capacitance: &Entries) -> Sparse {
        // Order the rows by minimum degree
        let mut graph = vec![BTreeSet::new(); size];
        for &(row, column, _) in conductance.iter().chain(capacitance) {
            if row != column {
                graph[row].insert(column);
            }
        }
        let order = minimum_degree(graph.clone());
        let mut position = vec![0; size];
        for (index, &row) in order.iter().enumerate() {
            position[row] = index;
        }

        // Lay out one pattern for both matrices
        let mut columns: Vec<Vec<usize>> = (0..size).map(|index| vec![index]).collect();
        for (row, neighbours) in graph.iter().enumerate() {
            for &column in neighbours {
                columns[position[column]].push(position[row]);
            }
        }
        let mut offsets = vec![0];
        let mut indices = Vec::new();
        for mut rows in columns {
            rows.sort_unstable();
            indices.extend(rows);
            offsets.push(indices.len());
        }
        let pattern = SparsityPattern::try_from_offsets_and_indices(size, size, offsets, indices)
            .expect("columns are sorted and unique");

        // Sum the entries onto it
        let place = |entries: &Entries| {
            let mut values = vec![0.0; pattern.nnz()];
            for &(row, column, value) in entries {
                let (row, column) = (position[row], position[column]);
                let start = pattern.major_offsets()[column];
                let offset = pattern.lane(column).binary_search(&row).expect("entry is in the pattern");
                values[start + offset] += value;
            }
            values
        };
        let (conductance, capacitance) = (place(conductance), place(capacitance));

        Sparse {
            order: order.into(),
            symbolic: CscSymbolicCholesky::factor(pattern.clone()),
            pattern,
            conductance,
            capacitance,
        }
    }
}

/// Elimination order that takes the row of fewest neighbours first, ties to the lower row.
///
/// An RC tree then factors without fill whatever the order of its nodes, and coupled
/// lines with little, where their natural order would fill the band between them.
fn minimum_degree(mut graph: Vec<BTreeSet<usize>>) -> Vec<usize> {
    let mut queue: BinaryHeap<Reverse<(usize, usize)>> = graph
        .iter()
        .enumerate()
        .map(|(row, neighbours)| Reverse((neighbours.len(), row)))
        .collect();
    let mut order = Vec::with_capacity(graph.len());
    let mut eliminated = vec![false; graph.len()];
    while let Some(Reverse((degree, row))) = queue.pop() {
        if eliminated[row] || degree != graph[row].len() {
            continue;
        }
        eliminated[row] = true;
        order.push(row);

        // Join its neighbours to each other
        let neighbours = std::mem::take(&mut graph[row]);
        for &first in &neighbours {
            graph[first].remove(&row);
            graph[first].extend(neighbours.iter().filter(|&&second| second != first));
            queue.push(Reverse((graph[first].len(), first)));
        }
    }
    order
}

fn stamp(
    entries: &mut Entries,
    coupling: &mut Vec<Coupling>,
    a: (Role, NodeId),
    b: (Role, NodeId),
    value: f64,
) {
    match (a.0, b.0) {
        (Role::Solved(i), Role::Solved(j)) => {
            entries.extend([(i, i, value), (j, j, value), (i, j, -value), (j, i, -value)]);
        }
        (Role::Solved(row), other) | (other, Role::Solved(row)) => {
            entries.push((row, row, value));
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
    decomposition: Decomposition,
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
        let singular = || anyhow!("linear network matrix is singular at capacitance coefficient {coef} 1/ps");
        let decomposition = match &network.matrices {
            Matrices::Dense { conductance, capacitance } => {
                let matrix = conductance + capacitance * coef;
                Decomposition::Dense(Cholesky::new(matrix).ok_or_else(singular)?)
            }
            Matrices::Sparse(sparse) => {
                let values: Vec<f64> = sparse
                    .conductance
                    .iter()
                    .zip(&sparse.capacitance)
                    .map(|(conductance, capacitance)| conductance + capacitance * coef)
                    .collect();
                let cholesky = CscCholesky::factor_numerical(sparse.symbolic.clone(), &values)
                    .map_err(|_| singular())?;
                Decomposition::Sparse {
                    cholesky: Box::new(cholesky),
                    order: sparse.order.clone(),
                }
            }
        };
        self.factorisations += 1;

        // Solve for the port responses
        let (size, ports) = (network.solved.len(), network.ports.len());
        let incidence = DMatrix::from_fn(size, ports, |row, port| {
            f64::from(network.ports[port] == row)
        });
        let response = decomposition.solve(incidence);
        let impedance = DMatrix::from_fn(ports, ports, |row, port| {
            response[(network.ports[row], port)]
        });

        let factor = Rc::new(Factor {
            decomposition,
            response,
            impedance,
        });
        self.entries.insert(coef.to_bits(), factor.clone());
        Ok(factor)
    }
}

impl Factor {
    /// Solves (G + coef C) x = rhs.
    pub fn solve(&self, rhs: &DVector<f64>) -> DVector<f64> {
        match &self.decomposition {
            Decomposition::Dense(cholesky) => cholesky.solve(rhs),
            Decomposition::Sparse { cholesky, order } => {
                let mut solution = rhs.clone();
                solve_sparse(cholesky, order, solution.as_mut_slice());
                solution
            }
        }
    }
}

enum Decomposition {
    Dense(Cholesky<f64, Dyn>),
    Sparse {
        cholesky: Box<CscCholesky<f64>>,
        order: Rc<[usize]>,
    },
}

impl Decomposition {
    /// Solves for every column of `rhs`, with its rows in solved order.
    fn solve(&self, mut rhs: DMatrix<f64>) -> DMatrix<f64> {
        match self {
            Decomposition::Dense(cholesky) => cholesky.solve(&rhs),
            Decomposition::Sparse { cholesky, order } => {
                solve_sparse(cholesky, order, rhs.as_mut_slice());
                rhs
            }
        }
    }
}

/// Solves in place for each column of `columns`, stored one after another in solved order.
///
/// The substitutions are written out here because those of nalgebra-sparse search every column
/// for its diagonal. Under callgrind, a small ladder took fewer instructions sparse than dense
/// from 27 solved nodes with theirs and from 17 with these. The diagonal leads each column of L.
fn solve_sparse(cholesky: &CscCholesky<f64>, order: &[usize], columns: &mut [f64]) {
    let factor = cholesky.l();
    let (offsets, rows, values) = (factor.col_offsets(), factor.row_indices(), factor.values());
    let mut permuted = vec![0.0; order.len()];
    for column in columns.chunks_exact_mut(order.len().max(1)) {
        for (value, &row) in permuted.iter_mut().zip(order) {
            *value = column[row];
        }

        // Substitute forward through L, then back through its transpose
        for index in 0..order.len() {
            let (start, end) = (offsets[index], offsets[index + 1]);
            let value = permuted[index] / values[start];
            permuted[index] = value;
            for entry in start + 1..end {
                permuted[rows[entry]] -= values[entry] * value;
            }
        }
        for index in (0..order.len()).rev() {
            let (start, end) = (offsets[index], offsets[index + 1]);
            let mut value = permuted[index];
            for entry in start + 1..end {
                value -= values[entry] * permuted[rows[entry]];
            }
            permuted[index] = value / values[start];
        }

        for (value, &row) in permuted.iter().zip(order) {
            column[row] = *value;
        }
    }
}
