//! Cell models against transient runs of the kit netlist

use super::{DeckBase, Options, Start};
use crate::catalogue::{corner::Corner, logic::Expr};
use crate::kit::{Flavour, Kit};
use crate::model::arc::{Timing, arc_timing, bound};
use crate::model::driver::{CellModel, Stage};
use crate::spice::{self, Job, Pool, output::measure};
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;

/// Model and ngspice at one point of one arc
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ArcPoint {
    pub slew: f64,
    pub load: f64,
    pub model: Timing,
    pub ngspice: Timing,
}

impl ArcPoint {
    /// Larger of the delay and slew errors, each over its arc bound
    pub fn ratio(&self) -> f64 {
        let delay = (self.model.delay - self.ngspice.delay).abs() / bound(self.ngspice.delay);
        let slew = (self.model.slew - self.ngspice.slew).abs() / bound(self.ngspice.slew);
        delay.max(slew)
    }
}

/// One arc in one side state and one output edge
#[derive(Clone, Debug)]
pub struct ArcComparison {
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub output_rises: bool,
    /// Kit net of the internal node, empty for a single-node model
    pub node: String,
    pub points: Vec<ArcPoint>,
}

impl ArcComparison {
    /// Point with the largest error over the bound
    pub fn worst(&self) -> Option<&ArcPoint> {
        self.points.iter().fold(None, |worst: Option<&ArcPoint>, point| match worst {
            Some(known) if known.ratio() >= point.ratio() => Some(known),
            _ => Some(point),
        })
    }

    /// Least and greatest delay error (model less ngspice, ps)
    pub fn delay_range(&self) -> (f64, f64) {
        let errors = self.points.iter().map(|point| point.model.delay - point.ngspice.delay);
        errors.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), error| (low.min(error), high.max(error)))
    }
}

/// Compare every arc of the models with ngspice at each input slew (ps) and load (fF).
pub fn compare_arcs(
    kit: &Kit,
    corner: &Corner,
    models: &[(Flavour, CellModel)],
    slews: &[f64],
    loads: &[f64],
    options: &Options,
) -> Result<Vec<ArcComparison>> {
    ensure!(!slews.is_empty() && !loads.is_empty(), "the comparison needs at least one input slew and one load");
    if let Some(bad) = slews.iter().chain(loads).find(|value| !(value.is_finite() && **value > 0.0)) {
        bail!("input slews and loads must be positive, found {bad}");
    }
    let process = corner.process()?;
    let spice_models = kit.models(process)?;
    std::fs::create_dir_all(&options.build)?;
    let build = options.build.canonicalize()?;
    let kit_folder = build.join("kit");
    let middle = 0.5 * corner.vdd;

    // plan one run per point
    let mut comparisons = Vec::new();
    let mut jobs = Vec::new();
    let mut from_rest = BTreeMap::new();
    for (flavour, model) in models {
        ensure!(
            model.corner == corner.name,
            "{} was characterised at {}, not at {}",
            model.cell,
            model.corner,
            corner.name
        );
        let (netlist, netlist_path) = crate::kit::runtime_netlist(kit, *flavour, &model.cell, &kit_folder)?;
        let expr = Expr::parse(&model.function)?;
        let base = DeckBase {
            cell: &model.cell,
            netlist: &netlist,
            netlist_path: &netlist_path,
            models: &spice_models,
            corner,
            output: &model.output,
            node: None,
        };
        for (index, arc) in model.arcs.iter().enumerate() {
            for input_rises in [true, false] {
                let output_rises = expr.output_rises(&arc.pin, &arc.side)? == input_rises;
                let mut points = Vec::new();
                for &slew in slews {
                    for &load in loads {
                        let timing = arc_timing(arc, corner.vdd, input_rises, output_rises, slew, load)
                            .with_context(|| format!("{} {} {}", model.cell, arc.pin, arc.when()))?;
                        let ramp = slew / 0.8;
                        let start = 20.0;
                        let (from, to) = if input_rises { (0.0, corner.vdd) } else { (corner.vdd, 0.0) };
                        let mut fields = base.fields(&arc.pin, &arc.side)?;
                        fields.insert("arc", super::arc_label(&arc.pin, &arc.side));
                        fields.insert("from", format!("{from}"));
                        fields.insert("to", format!("{to}"));
                        fields.insert("start", format!("{start}"));
                        fields.insert("end", format!("{}", start + ramp));
                        fields.insert("load", format!("{load}"));
                        let stop = start + ramp + 4.0 * (timing.delay.abs() + timing.slew) + 200.0;
                        fields.insert("stop", spice::run_stop(stop));
                        fields.insert("middle", format!("{middle}"));
                        fields.insert("low", format!("{}", 0.1 * corner.vdd));
                        fields.insert("high", format!("{}", 0.9 * corner.vdd));
                        fields.insert("input_edge", if input_rises { "rise" } else { "fall" }.to_string());
                        fields.insert("output_edge", if output_rises { "rise" } else { "fall" }.to_string());
                        let name = format!(
                            "{}_{}{index}_{}_{}_{}",
                            model.cell,
                            arc.pin,
                            if input_rises { "r" } else { "f" },
                            slew,
                            load
                        );
                        let mut rest = fields.clone();
                        base.start_fields(&mut rest, Start::Rest);
                        base.start_fields(&mut fields, Start::OperatingPoint);
                        from_rest.insert(name.clone(), spice::deck("arc_transient", &model.cell, &rest)?);
                        jobs.push(Job { name: name.clone(), deck: spice::deck("arc_transient", &model.cell, &fields)? });
                        points.push((name, slew, load, timing));
                    }
                }
                let node = match &arc.stage {
                    Stage::Single(_) => String::new(),
                    Stage::Node(tables) => tables.node.clone(),
                };
                comparisons.push((model.cell.clone(), arc.pin.clone(), arc.when(), output_rises, node, points));
            }
        }
    }

    // run and read back
    eprintln!("compare arcs at {}: {} on {}", corner.name, crate::count(jobs.len(), "ngspice run"), crate::count(options.workers, "worker"));
    let pool = Pool::new(&options.build.join("runs"), &kit.osdi(), options.workers);
    let finished = pool.run_with_fallbacks(&format!("arcs_{}", corner.name), jobs, &from_rest)?;
    let by_name: BTreeMap<&str, &spice::Finished> = finished.iter().map(|run| (run.name.as_str(), run)).collect();
    let mut result = Vec::new();
    for (cell, pin, when, output_rises, node, points) in comparisons {
        let mut compared = Vec::new();
        for (name, slew, load, timing) in points {
            let run = by_name.get(name.as_str()).with_context(|| format!("run {name} is missing"))?;
            let ngspice = read_timing(&run.log, output_rises).with_context(|| format!("in {}", run.folder.display()))?;
            compared.push(ArcPoint { slew, load, model: timing, ngspice });
        }
        result.push(ArcComparison { cell, pin, when, output_rises, node, points: compared });
    }
    Ok(result)
}

/// Delay and slew of one run from its measures
pub fn read_timing(log: &str, output_rises: bool) -> Result<Timing> {
    let input = measure(log, "tin")?;
    let middle = measure(log, "tmiddle")?;
    let (low, high) = (measure(log, "tlow")?, measure(log, "thigh")?);
    let slew = if output_rises { high - low } else { low - high };
    ensure!(slew > 0.0, "the output's 10 % and 90 % crossings are out of order for its edge");
    Ok(Timing { delay: (middle - input) * 1e12, slew: slew * 1e12 })
}

/// Markdown table row of one arc: worst point, its errors, and the range of delay errors
pub fn row(comparison: &ArcComparison) -> String {
    let Some(worst) = comparison.worst() else {
        return format!("| {} | {} | {} | no point |", comparison.cell, comparison.pin, comparison.when);
    };
    let (low, high) = comparison.delay_range();
    format!(
        "| {} | {} | {} | {} | {} | {} / {} | {:+.2} | {:+.2} | {:+.2} to {:+.2} | {:.2} |",
        comparison.cell,
        comparison.pin,
        if comparison.when.is_empty() { "-" } else { &comparison.when },
        if comparison.output_rises { "rise" } else { "fall" },
        if comparison.node.is_empty() { "-" } else { &comparison.node },
        worst.slew,
        worst.load,
        worst.model.delay - worst.ngspice.delay,
        worst.model.slew - worst.ngspice.slew,
        low,
        high,
        worst.ratio()
    )
}

/// Header of the table that `row` fills
pub const HEADER: &str = "| cell | pin | side state | output | internal node | worst at slew (ps) / load (fF) | delay error (ps) | slew error (ps) | delay errors over all points (ps) | share of bound |\n|---|---|---|---|---|---|---|---|---|---|";

/// Markdown table of the comparisons, one row each under `HEADER`
pub fn table(comparisons: &[ArcComparison]) -> String {
    let mut text = format!("{HEADER}\n");
    for comparison in comparisons {
        text.push_str(&row(comparison));
        text.push('\n');
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(model: f64, ngspice: f64, slew_error: f64) -> ArcPoint {
        ArcPoint {
            slew: 5.0,
            load: model,
            model: Timing { delay: model, slew: 10.0 + slew_error },
            ngspice: Timing { delay: ngspice, slew: 10.0 },
        }
    }

    #[test]
    fn ratio_takes_the_larger_error_over_its_bound() {
        // 2.1 ps on a 10 ps delay is just past the 2 ps bound, 5.5 % of 100 ps past the 5 % one
        assert!((point(12.1, 10.0, 0.0).ratio() - 1.05).abs() < 1e-9);
        assert!((point(105.5, 100.0, 0.0).ratio() - 1.1).abs() < 1e-9);
        assert!((point(10.0, 10.0, -3.0).ratio() - 1.5).abs() < 1e-9);
        assert!(point(11.9, 10.0, 0.0).ratio() < 1.0);
    }

    #[test]
    fn worst_and_range_in_either_order() {
        let (small, large) = (point(11.0, 10.0, 0.0), point(7.0, 10.0, 0.0));
        for points in [vec![small, large], vec![large, small]] {
            let comparison = ArcComparison {
                cell: "X".into(),
                pin: "A".into(),
                when: String::new(),
                output_rises: true,
                node: String::new(),
                points,
            };
            assert_eq!(comparison.worst().unwrap().model.delay, 7.0);
            assert_eq!(comparison.delay_range(), (-3.0, 1.0));
        }
    }

    #[test]
    fn table_holds_each_comparison_once() {
        let arcs = [("INVx3_ASAP7_75t_R", "A", "", true), ("NAND2xp5_ASAP7_75t_R", "A", "B", false), ("NAND2xp5_ASAP7_75t_R", "B", "A", false)];
        let comparisons: Vec<ArcComparison> = arcs
            .into_iter()
            .map(|(cell, pin, when, output_rises)| ArcComparison {
                cell: cell.into(),
                pin: pin.into(),
                when: when.into(),
                output_rises,
                node: String::new(),
                points: vec![point(11.0, 10.0, 0.5)],
            })
            .collect();
        let text = table(&comparisons);
        print!("{text}");
        assert!(text.starts_with(HEADER));
        assert_eq!(text.lines().count(), 2 + comparisons.len());
        for comparison in &comparisons {
            let line = row(comparison);
            assert_eq!(text.lines().filter(|known| *known == line).count(), 1, "{line}");
        }
    }

    #[test]
    fn timing_reads_both_edges_and_fails_on_gaps() {
        let rising = "tin = 2.0e-11\ntmiddle = 3.5e-11\ntlow = 3.0e-11\nthigh = 4.2e-11\n";
        let timing = read_timing(rising, true).unwrap();
        assert!((timing.delay - 15.0).abs() < 1e-9 && (timing.slew - 12.0).abs() < 1e-9);
        let falling = "tin = 2.0e-11\ntmiddle = 3.5e-11\ntlow = 4.2e-11\nthigh = 3.0e-11\n";
        assert!((read_timing(falling, false).unwrap().slew - 12.0).abs() < 1e-9);

        // a swapped edge, a missing measure and a failed one are errors
        assert!(read_timing(rising, false).is_err());
        assert!(read_timing("tin = 2.0e-11\ntmiddle = 3.5e-11\ntlow = 3.0e-11\n", true).is_err());
        assert!(read_timing("tin = 2.0e-11\ntmiddle = failed\ntlow = 3.0e-11\nthigh = 4.2e-11\n", true).is_err());
    }
}
