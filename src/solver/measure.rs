//! Simulated waveforms and crossings

use super::circuit::NodeId;

/// Step counts of one transient run.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Stats {
    /// Steps attempted, counted against `Settings::max_steps`.
    pub attempts: usize,
    /// Time points kept, after the operating point.
    pub accepted: usize,
    /// Steps refused on local truncation error.
    pub rejected: usize,
    /// Steps whose Newton iteration did not converge.
    pub newton_failures: usize,
    /// Linear matrices factored, one per distinct step coefficient.
    pub factorisations: usize,
}

/// Node voltages (V) at every accepted time point (ps), the operating point first.
#[derive(Debug, Clone)]
pub struct Waveforms {
    time: Vec<f64>,
    volts: Vec<Vec<f64>>,
    pub(crate) stats: Stats,
}

impl Waveforms {
    pub(crate) fn new(nodes: usize) -> Self {
        Waveforms {
            time: Vec::new(),
            volts: vec![Vec::new(); nodes],
            stats: Stats::default(),
        }
    }

    pub(crate) fn push(&mut self, time: f64, volts: &[f64]) {
        self.time.push(time);
        for (column, &value) in self.volts.iter_mut().zip(volts) {
            column.push(value);
        }
    }

    pub fn time(&self) -> &[f64] {
        &self.time
    }

    /// Voltage of a node at every time point. Panics on a handle from another circuit.
    pub fn voltage(&self, node: NodeId) -> &[f64] {
        &self.volts[node.0]
    }

    pub fn stats(&self) -> Stats {
        self.stats
    }

    /// First time at or after `after` (ps) at which the node crosses `level` (V)
    /// in the given direction, linearly interpolated between time points.
    pub fn crossing(&self, node: NodeId, level: f64, rising: bool, after: f64) -> Option<f64> {
        crossing(&self.time, self.voltage(node), level, rising, after)
    }
}

/// First time at or after `after` at which `volts` crosses `level` in the given
/// direction, linearly interpolated between time points.
///
/// A rising crossing starts strictly below the level and ends at or above it,
/// and a falling crossing the reverse.
pub fn crossing(time: &[f64], volts: &[f64], level: f64, rising: bool, after: f64) -> Option<f64> {
    for index in 1..time.len().min(volts.len()) {
        if time[index] < after {
            continue;
        }
        let (v0, v1) = (volts[index - 1], volts[index]);
        let crosses = if rising {
            v0 < level && v1 >= level
        } else {
            v0 > level && v1 <= level
        };
        if !crosses {
            continue;
        }
        let (t0, t1) = (time[index - 1], time[index]);
        let at = t0 + (t1 - t0) * (level - v0) / (v1 - v0);
        if at >= after {
            return Some(at);
        }
    }
    None
}
