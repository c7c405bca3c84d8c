//! Arc timing on the solver

use super::driver::{ArcModel, Stage};
use crate::solver::{self, Circuit, Settings, Waveform};
use anyhow::{Context, Result, bail};
use std::sync::Arc;

/// Delay and slew of one arc at one point
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub slew: f64,
}

/// Solve one arc with a straight-ramp input and a lumped load.
pub fn arc_timing(arc: &ArcModel, vdd: f64, input_rises: bool, output_rises: bool, slew: f64, load: f64) -> Result<Timing> {
    let ramp = slew / 0.8;
    let start = 10.0;
    let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
    let mut circuit = Circuit::new();
    let input = circuit.node("in");
    let output = circuit.node("out");
    let ground = circuit.node("0");
    circuit.source(input, Waveform::Ramp { start, duration: ramp, from, to });
    circuit.capacitor(output, ground, load);
    match &arc.stage {
        Stage::Single(tables) => circuit.driver(input, output, Arc::new(tables.clone())),
        Stage::Node(tables) => {
            let node = circuit.node("node");
            circuit.node_driver(input, node, output, tables.clone());
        }
    }

    // extend the run until the output has settled, a bounded number of times
    let mut stop = start + ramp + 100.0 + 6.0 * load;
    for _ in 0..6 {
        let waveforms = solver::transient(&circuit, &Settings::new(stop))
            .with_context(|| format!("arc {} at slew {slew} ps, load {load} fF", arc.pin))?;
        let crossing = |level: f64, rising: bool| waveforms.crossing(output, level * vdd, rising, 0.0);
        let input_middle = waveforms
            .crossing(input, 0.5 * vdd, input_rises, 0.0)
            .context("input never crosses 50 %")?;
        let (low, high) = if output_rises { (0.1, 0.9) } else { (0.9, 0.1) };
        if let (Some(middle), Some(first), Some(last)) =
            (crossing(0.5, output_rises), crossing(low, output_rises), crossing(high, output_rises))
        {
            return Ok(Timing { delay: middle - input_middle, slew: last - first });
        }
        stop *= 2.0;
    }
    bail!("arc {} at slew {slew} ps, load {load} fF: output never completes its edge", arc.pin)
}

/// Arc bound of the specification: 5 % or 2 ps, whichever is larger
pub fn bound(reference: f64) -> f64 {
    (0.05 * reference.abs()).max(2.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        assert_eq!(bound(10.0), 2.0);
        assert_eq!(bound(40.0), 2.0);
        assert!((bound(40.2) - 2.01).abs() < 1e-12);
        assert_eq!(bound(-100.0), 5.0);
    }
}
