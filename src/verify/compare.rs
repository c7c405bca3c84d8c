//! Waveform comparison on a common time grid

use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;

/// Node voltages (V) against time (ps) from one simulator.
#[derive(Debug, Clone, Default)]
pub struct Trace {
    pub time: Vec<f64>,
    pub nodes: BTreeMap<String, Vec<f64>>,
}

impl Trace {
    pub fn check(&self, label: &str) -> Result<()> {
        ensure!(self.time.len() >= 2, "{label}: fewer than two time points");
        ensure!(!self.nodes.is_empty(), "{label}: no node");
        ensure!(self.time.iter().all(|t| t.is_finite()), "{label}: a time is not finite");
        if let Some(pair) = self.time.windows(2).find(|pair| pair[1] <= pair[0]) {
            bail!("{label}: time {} ps is followed by {} ps", pair[0], pair[1]);
        }
        for (node, values) in &self.nodes {
            ensure!(
                values.len() == self.time.len(),
                "{label}: node {node} has {} values for {} time points",
                values.len(),
                self.time.len()
            );
            ensure!(values.iter().all(|v| v.is_finite()), "{label}: node {node} has a value that is not finite");
        }
        Ok(())
    }

    pub fn node(&self, name: &str) -> Result<&[f64]> {
        self.nodes.get(name).map(Vec::as_slice).with_context(|| format!("no node {name} in the trace"))
    }
}

/// Linear interpolation inside [time[0], time[last]]; outside it is an error.
pub fn interpolate(time: &[f64], values: &[f64], at: f64) -> Result<f64> {
    ensure!(!time.is_empty() && time.len() == values.len(), "interpolation needs matching, non-empty columns");
    let (first, last) = (time[0], time[time.len() - 1]);
    ensure!(at >= first && at <= last, "time {at} ps lies outside [{first}, {last}] ps");
    let after = time.partition_point(|&t| t <= at);
    if after == time.len() {
        return Ok(values[time.len() - 1]);
    }
    let (t0, t1) = (time[after - 1], time[after]);
    Ok(values[after - 1] + (values[after] - values[after - 1]) * (at - t0) / (t1 - t0))
}

/// Time points of both traces, merged, from 0 to the common stop time.
pub fn common_grid(first: &Trace, second: &Trace, stop: f64) -> Result<Vec<f64>> {
    let tolerance = 1e-6 * stop;
    for (label, trace) in [("first", first), ("second", second)] {
        let (start, end) = (trace.time[0], trace.time[trace.time.len() - 1]);
        ensure!(start.abs() <= tolerance, "the {label} trace starts at {start} ps, not 0");
        ensure!((end - stop).abs() <= tolerance, "the {label} trace ends at {end} ps, not at the stop time {stop} ps");
    }
    let start = first.time[0].max(second.time[0]);
    let end = first.time[first.time.len() - 1].min(second.time[second.time.len() - 1]);
    let mut grid: Vec<f64> = first.time.iter().chain(&second.time).copied().filter(|&t| t >= start && t <= end).collect();
    grid.sort_by(f64::total_cmp);
    grid.dedup_by(|a, b| (*a - *b).abs() <= 1e-9 * stop);
    Ok(grid)
}

/// Largest voltage difference between two traces at one node and time.
#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub node: String,
    pub time: f64,
    pub first: f64,
    pub second: f64,
}

impl Difference {
    pub fn volts(&self) -> f64 {
        (self.first - self.second).abs()
    }
}

/// Puts both traces on their merged time grid and finds the largest difference
/// over every node. Both must hold exactly the same nodes; the first of equal
/// differences is kept.
pub fn worst_difference(first: &Trace, second: &Trace, stop: f64) -> Result<Difference> {
    first.check("first trace")?;
    second.check("second trace")?;
    let only_first: Vec<&String> = first.nodes.keys().filter(|node| !second.nodes.contains_key(*node)).collect();
    let only_second: Vec<&String> = second.nodes.keys().filter(|node| !first.nodes.contains_key(*node)).collect();
    ensure!(
        only_first.is_empty() && only_second.is_empty(),
        "the traces hold different nodes (only in the first: {only_first:?}, only in the second: {only_second:?})"
    );

    let grid = common_grid(first, second, stop)?;
    let mut worst: Option<Difference> = None;
    for (node, values) in &first.nodes {
        let others = &second.nodes[node];
        for &at in &grid {
            let a = interpolate(&first.time, values, at)?;
            let b = interpolate(&second.time, others, at)?;
            if worst.as_ref().is_none_or(|known| (a - b).abs() > known.volts()) {
                worst = Some(Difference { node: node.clone(), time: at, first: a, second: b });
            }
        }
    }
    worst.context("no point to compare")
}

/// Difference as a multiple of a bound given in percent of VDD.
pub fn bound_ratio(volts: f64, vdd: f64, bound_pct_vdd: f64) -> Result<f64> {
    ensure!(vdd > 0.0 && bound_pct_vdd > 0.0, "VDD {vdd} V and bound {bound_pct_vdd} % must be positive");
    ensure!(volts.is_finite() && volts >= 0.0, "difference {volts} V is not a magnitude");
    Ok(volts / (bound_pct_vdd / 100.0 * vdd))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn trace(time: &[f64], nodes: &[(&str, &[f64])]) -> Trace {
        Trace {
            time: time.to_vec(),
            nodes: nodes.iter().map(|(name, values)| (name.to_string(), values.to_vec())).collect(),
        }
    }

    #[test]
    fn interpolation_off_grid_and_in_last_interval() {
        let time = [0.0, 1.0, 3.0, 7.0];
        let values = [0.5, 0.9, 0.1, 0.3];
        assert!((interpolate(&time, &values, 0.25).unwrap() - 0.6).abs() < 1e-12);
        assert!((interpolate(&time, &values, 2.0).unwrap() - 0.5).abs() < 1e-12);
        assert!((interpolate(&time, &values, 6.0).unwrap() - 0.25).abs() < 1e-12);
        assert_eq!(interpolate(&time, &values, 7.0).unwrap(), 0.3);
        assert_eq!(interpolate(&time, &values, 1.0).unwrap(), 0.9);
        assert!(interpolate(&time, &values, 7.5).is_err());
        assert!(interpolate(&time, &values, -0.1).is_err());
        assert!(interpolate(&time, &values[..3], 1.0).is_err());
    }

    #[test]
    fn difference_between_grids() {
        // The second trace has a corner at 1.5 ps that the first does not sample.
        let first = trace(&[0.0, 1.0, 2.0], &[("n", &[0.0, 0.5, 0.5])]);
        let second = trace(&[0.0, 1.5, 2.0], &[("n", &[0.0, 0.7, 0.5])]);
        let worst = worst_difference(&first, &second, 2.0).unwrap();
        assert_eq!(worst.time, 1.5);
        assert!((worst.volts() - 0.2).abs() < 1e-12, "{worst:?}");
    }

    #[test]
    fn worst_in_either_order() {
        let time = [0.0, 1.0, 2.0];
        let quiet: &[f64] = &[0.0, 0.0, 0.0];
        let big: &[f64] = &[0.0, 0.03, 0.0];
        let small: &[f64] = &[0.0, 0.0, 0.02];
        let reference = trace(&time, &[("a", quiet), ("b", quiet)]);

        // Largest at node a, then at node b
        let first = trace(&time, &[("a", big), ("b", small)]);
        let worst = worst_difference(&first, &reference, 2.0).unwrap();
        assert_eq!((worst.node.as_str(), worst.time), ("a", 1.0));
        let second = trace(&time, &[("a", small), ("b", big)]);
        let worst = worst_difference(&second, &reference, 2.0).unwrap();
        assert_eq!((worst.node.as_str(), worst.time), ("b", 1.0));

        // Largest late, then early, and with the traces swapped
        let late = trace(&time, &[("a", &[0.0, 0.01, 0.04]), ("b", quiet)]);
        let worst = worst_difference(&reference, &late, 2.0).unwrap();
        assert_eq!((worst.node.as_str(), worst.time, worst.second), ("a", 2.0, 0.04));
        let early = trace(&time, &[("a", &[0.0, 0.04, 0.01]), ("b", quiet)]);
        let worst = worst_difference(&reference, &early, 2.0).unwrap();
        assert_eq!((worst.node.as_str(), worst.time), ("a", 1.0));
        assert!((worst.volts() - 0.04).abs() < 1e-15);
    }

    #[test]
    fn ratio_either_side_of_the_bound() {
        // 1 % of 0.7 V is 7 mV.
        assert!(bound_ratio(0.00701, 0.7, 1.0).unwrap() > 1.0);
        assert!(bound_ratio(0.00699, 0.7, 1.0).unwrap() < 1.0);
        assert!((bound_ratio(0.0035, 0.7, 1.0).unwrap() - 0.5).abs() < 1e-12);
        assert!(bound_ratio(-0.001, 0.7, 1.0).is_err());
        assert!(bound_ratio(f64::NAN, 0.7, 1.0).is_err());
        assert!(bound_ratio(0.001, 0.0, 1.0).is_err());

        // The same check through whole traces: 7.01 mV fails, 6.99 mV passes
        let time = [0.0, 5.0, 10.0];
        let reference = trace(&time, &[("n", &[0.0, 0.35, 0.7])]);
        for (offset, over) in [(0.00701, true), (0.00699, false)] {
            let shifted = trace(&time, &[("n", &[0.0, 0.35 + offset, 0.7])]);
            let worst = worst_difference(&shifted, &reference, 10.0).unwrap();
            assert_eq!(bound_ratio(worst.volts(), 0.7, 1.0).unwrap() > 1.0, over, "{offset}");
        }
    }

    #[test]
    fn stop_time_and_merge_limits() {
        // Ends within 1e-6 of the stop time pass, and ends just past it fail
        let stop = 1000.0;
        let reference = trace(&[0.0, 500.0, stop], &[("n", &[0.0, 0.3, 0.7])]);
        for (end, good) in [(stop * (1.0 - 0.9e-6), true), (stop * (1.0 - 1.1e-6), false), (stop * (1.0 + 1.1e-6), false)] {
            let other = trace(&[0.0, 500.0, end], &[("n", &[0.0, 0.3, 0.7])]);
            assert_eq!(worst_difference(&other, &reference, stop).is_ok(), good, "{end}");
            assert_eq!(worst_difference(&reference, &other, stop).is_ok(), good, "{end}");
        }
        let late = trace(&[stop * 1.1e-6, 500.0, stop], &[("n", &[0.0, 0.3, 0.7])]);
        assert!(worst_difference(&late, &reference, stop).is_err());

        // A start just inside the tolerance is compared from that start on
        let shifted = trace(&[stop * 0.9e-6, 500.0, stop], &[("n", &[0.0, 0.3, 0.7])]);
        assert_eq!(common_grid(&reference, &shifted, stop).unwrap()[0], stop * 0.9e-6);
        assert!(worst_difference(&reference, &shifted, stop).is_ok());
        assert!(worst_difference(&shifted, &reference, stop).is_ok());

        // Points closer than 1e-9 of the stop time merge, and points further apart do not
        let close = trace(&[0.0, 500.0 + 0.5e-6, stop], &[("n", &[0.0, 0.3, 0.7])]);
        assert_eq!(common_grid(&reference, &close, stop).unwrap().len(), 3);
        let apart = trace(&[0.0, 500.0 + 2e-6, stop], &[("n", &[0.0, 0.3, 0.7])]);
        assert_eq!(common_grid(&reference, &apart, stop).unwrap().len(), 4);
    }

    #[test]
    fn mismatched_traces_fail() {
        let time = [0.0, 1.0, 2.0];
        let good = trace(&time, &[("a", &[0.0, 0.1, 0.2])]);
        let cases = [
            (trace(&time, &[("b", &[0.0, 0.1, 0.2])]), "different nodes"),
            (trace(&[0.0, 1.0], &[("a", &[0.0, 0.1])]), "ends at 1 ps"),
            (trace(&[0.5, 1.0, 2.0], &[("a", &[0.0, 0.1, 0.2])]), "starts at 0.5"),
            (trace(&time, &[("a", &[0.0, 0.1])]), "2 values for 3"),
            (trace(&[0.0, 1.0, 1.0], &[("a", &[0.0, 0.1, 0.2])]), "followed by"),
            (trace(&time, &[("a", &[0.0, f64::NAN, 0.2])]), "not finite"),
            (trace(&[0.0], &[("a", &[0.0])]), "fewer than two"),
            (Trace { time: time.to_vec(), nodes: BTreeMap::new() }, "no node"),
        ];
        for (bad, expected) in cases {
            for (first, second) in [(&good, &bad), (&bad, &good)] {
                let error = format!("{:#}", worst_difference(first, second, 2.0).unwrap_err());
                assert!(error.contains(expected), "{expected}: {error}");
            }
        }
    }
}
