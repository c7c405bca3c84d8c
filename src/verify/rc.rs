//! Solver against ngspice on identical RC netlists

use anyhow::{Context, Result, ensure};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use super::compare::{Difference, Trace, bound_ratio, common_grid, interpolate, worst_difference};
use super::gates;
use crate::analysis::ladder;
use crate::analysis::sakurai::{self, LinearFit};
use crate::case::rc::{RcCase, Run, read_folder};
use crate::solver::{Settings, crossing, transient};
use crate::spice::{Job, Pool, ladder::rc_deck, output::measure, read_raw};
use crate::write::plot;

pub struct RcOptions {
    pub cases: PathBuf,
    pub gates: PathBuf,
    pub output: PathBuf,
    pub workers: usize,
}

/// 50 % delay of one switching line, source to far end.
#[derive(Debug, Clone)]
pub struct Delay {
    pub line: String,
    pub rising: bool,
    pub solver: Option<f64>,
    pub ngspice: Option<f64>,
}

/// Sakurai's coupled-line estimate for a symmetric pair.
#[derive(Debug, Clone)]
pub struct Estimate {
    pub eta: f64,
    pub rc_ps: f64,
    pub exact: f64,
    pub slide: f64,
    pub refit: f64,
}

pub struct RunResult {
    pub case: String,
    pub run: String,
    pub vdd: f64,
    pub worst: Difference,
    pub ratio: f64,
    pub nodes: usize,
    pub solver_seconds: f64,
    pub solver_points: usize,
    /// ngspice's own transient analysis time, from `rusage`.
    pub ngspice_seconds: f64,
    pub ngspice_points: usize,
    /// Wall time of the ngspice process.
    pub process_seconds: f64,
    pub delays: Vec<Delay>,
    pub estimate: Option<Estimate>,
}

pub struct RcSummary {
    pub bound_pct_vdd: f64,
    pub fit: LinearFit,
    pub runs: Vec<RunResult>,
}

impl RcSummary {
    /// Worst run, the first of equal ratios.
    pub fn worst(&self) -> Option<&RunResult> {
        self.runs.iter().fold(None, |worst: Option<&RunResult>, run| match worst {
            Some(known) if known.ratio >= run.ratio => Some(known),
            _ => Some(run),
        })
    }
}

fn solver_trace(ladders: &ladder::Ladders, settings: &Settings) -> Result<Trace> {
    let waves = transient(&ladders.circuit, settings)?;
    let circuit = &ladders.circuit;
    let mut trace = Trace { time: waves.time().to_vec(), ..Trace::default() };
    for index in 1..circuit.node_count() {
        let node = crate::solver::NodeId(index);
        trace.nodes.insert(circuit.name(node).to_string(), waves.voltage(node).to_vec());
    }
    Ok(trace)
}

fn ngspice_trace(folder: &Path, nodes: &[String]) -> Result<Trace> {
    let raw = read_raw(&folder.join("rc.raw"))?;
    ensure!(raw.plot == "Transient Analysis", "rc.raw in {} holds '{}', not a transient", folder.display(), raw.plot);
    let time = raw.column("time").with_context(|| format!("rc.raw in {} has no time", folder.display()))?;
    let mut trace = Trace { time: time.iter().map(|t| t * 1e12).collect(), ..Trace::default() };
    for node in nodes {
        let values = raw
            .column(&format!("v({node})"))
            .with_context(|| format!("rc.raw in {} has no v({node})", folder.display()))?;
        trace.nodes.insert(node.clone(), values.to_vec());
    }
    Ok(trace)
}

/// 50 % delays of every line whose source changes level.
fn delays(case: &RcCase, run: &Run, solver: &Trace, ngspice: &Trace) -> Result<Vec<Delay>> {
    let mut delays = Vec::new();
    for line in &case.lines {
        let (from, to) = run.drive[&line.name].levels();
        if from == to {
            continue;
        }
        let rising = to > from;
        let middle = 0.5 * (from + to);
        let source = if line.source_kohm > 0.0 { ladder::source_name(&line.name) } else { ladder::node_name(&line.name, 0) };
        let far = ladder::node_name(&line.name, line.sections);
        let measure = |trace: &Trace| -> Result<Option<f64>> {
            let Some(start) = crossing(&trace.time, trace.node(&source)?, middle, rising, 0.0) else {
                return Ok(None);
            };
            Ok(crossing(&trace.time, trace.node(&far)?, middle, rising, start).map(|end| end - start))
        };
        delays.push(Delay { line: line.name.clone(), rising, solver: measure(solver)?, ngspice: measure(ngspice)? });
    }
    Ok(delays)
}

/// The estimate for a case of two equal lines, one coupling and sources with no resistance.
fn estimate(case: &RcCase, fit: &LinearFit) -> Result<Option<Estimate>> {
    let ([first, second], [coupling]) = (case.lines.as_slice(), case.couplings.as_slice()) else {
        return Ok(None);
    };
    if first.r_kohm_per_um != second.r_kohm_per_um
        || first.c_ff_per_um != second.c_ff_per_um
        || first.source_kohm > 0.0
        || second.source_kohm > 0.0
    {
        return Ok(None);
    }
    let eta = coupling.c_ff_per_um / first.c_ff_per_um;
    Ok(Some(Estimate {
        eta,
        rc_ps: first.resistance_kohm() * first.capacitance_ff(),
        exact: sakurai::coupled_delay(eta)?,
        slide: sakurai::SLIDE_FIT.at(eta),
        refit: fit.at(eta),
    }))
}

/// Runs every case of the folder through the solver and through ngspice and compares them.
pub fn verify_rc(options: &RcOptions) -> Result<RcSummary> {
    let bound_pct_vdd = gates::bound(&options.gates, "rc_linear", "waveform_pct_vdd")?;
    let cases = read_folder(&options.cases)?;
    let fit = sakurai::coupled_delay_fit()?;
    std::fs::create_dir_all(&options.output)
        .with_context(|| format!("cannot make {}", options.output.display()))?;

    // Solve every run and write its deck
    let mut solved = Vec::new();
    let mut jobs = Vec::new();
    for case in &cases {
        for run in &case.runs {
            let label = format!("{}/{}", case.name, run.name);
            let ladders = ladder::build(case, run).with_context(|| label.clone())?;
            let started = Instant::now();
            let trace = solver_trace(&ladders, &Settings::new(case.stop_ps)).with_context(|| format!("solver on {label}"))?;
            let seconds = started.elapsed().as_secs_f64();
            eprintln!("  solver {label}: {} nodes, {} points, {:.1} ms", trace.nodes.len(), trace.time.len(), seconds * 1e3);
            let deck = rc_deck(case, run).with_context(|| label.clone())?;
            jobs.push(Job { name: format!("{}-{}", case.name, run.name), deck: deck.deck });
            solved.push((case, run, trace, seconds, deck.nodes));
        }
    }

    // Run ngspice on the same netlists
    eprintln!("verify rc: {} on {}", crate::count(jobs.len(), "ngspice run"), crate::count(options.workers, "worker"));
    let pool = Pool::linear(&options.output.join("runs"), options.workers);
    let finished = pool.run("rc", jobs)?;

    // Compare on a common grid
    let mut runs = Vec::new();
    for ((case, run, solver, solver_seconds, nodes), done) in solved.into_iter().zip(finished) {
        let label = format!("{}/{}", case.name, run.name);
        ensure!(done.name == format!("{}-{}", case.name, run.name), "ngspice run {} came back for {label}", done.name);
        let ngspice = ngspice_trace(&done.folder, &nodes).with_context(|| format!("ngspice on {label}"))?;
        let ngspice_seconds = measure(&done.log, "Transient analysis time").with_context(|| format!("ngspice log of {label}"))?;
        let worst = worst_difference(&solver, &ngspice, case.stop_ps).with_context(|| format!("comparing {label}"))?;
        let ratio = bound_ratio(worst.volts(), case.vdd, bound_pct_vdd)?;
        eprintln!(
            "  {label}: worst {:.3} mV ({:.4} % of VDD) at {} t = {:.2} ps",
            worst.volts() * 1e3,
            worst.volts() / case.vdd * 100.0,
            worst.node,
            worst.time
        );
        plot_run(&options.output, case, run, &solver, &ngspice, &worst)?;
        runs.push(RunResult {
            case: case.name.clone(),
            run: run.name.clone(),
            vdd: case.vdd,
            delays: delays(case, run, &solver, &ngspice)?,
            estimate: estimate(case, &fit)?,
            worst,
            ratio,
            nodes: nodes.len(),
            solver_seconds,
            solver_points: solver.time.len(),
            ngspice_seconds,
            ngspice_points: ngspice.time.len(),
            process_seconds: done.elapsed.as_secs_f64(),
        });
    }
    Ok(RcSummary { bound_pct_vdd, fit, runs })
}

/// Draws far-end waveforms of both simulators and the difference at the worst node.
fn plot_run(folder: &Path, case: &RcCase, run: &Run, solver: &Trace, ngspice: &Trace, worst: &Difference) -> Result<()> {
    let stem = format!("{}-{}", case.name, run.name);
    let grid = common_grid(solver, ngspice, case.stop_ps)?;
    let fars: Vec<String> = case.lines.iter().map(|line| ladder::node_name(&line.name, line.sections)).collect();
    let mut data = String::new();
    for &at in &grid {
        write!(data, "{at:.6}")?;
        for node in &fars {
            let a = interpolate(&solver.time, solver.node(node)?, at)?;
            let b = interpolate(&ngspice.time, ngspice.node(node)?, at)?;
            write!(data, " {a:.8} {b:.8}")?;
        }
        let a = interpolate(&solver.time, solver.node(&worst.node)?, at)?;
        let b = interpolate(&ngspice.time, ngspice.node(&worst.node)?, at)?;
        writeln!(data, " {:.6}", (a - b) * 1e3)?;
    }
    std::fs::write(folder.join(format!("{stem}.dat")), data)?;

    let mut script = String::new();
    writeln!(script, "set terminal pngcairo size 900,700 font \"sans,10\" noenhanced")?;
    writeln!(script, "set output {}", plot::quoted(&format!("{stem}.png")))?;
    writeln!(script, "set multiplot layout 2,1 title {}", plot::quoted(&format!("{} / {}: solver (lines) and ngspice (points)", case.name, run.name)))?;
    writeln!(script, "set grid\nset xlabel \"time (ps)\"\nset ylabel \"far-end voltage (V)\"\nset key inside right center")?;
    let mut curves = Vec::new();
    for (index, node) in fars.iter().enumerate() {
        let column = 2 + 2 * index;
        curves.push(format!("{} using 1:{column} with lines lw 2 title {}", plot::quoted(&format!("{stem}.dat")), plot::quoted(&format!("{node} solver"))));
        curves.push(format!("'' using 1:{} every 20 with points pt 6 title {}", column + 1, plot::quoted(&format!("{node} ngspice"))));
    }
    writeln!(script, "plot {}", curves.join(", \\\n     "))?;
    writeln!(script, "set ylabel \"solver - ngspice (mV)\"")?;
    writeln!(
        script,
        "plot {} using 1:{} with lines title {}",
        plot::quoted(&format!("{stem}.dat")),
        2 + 2 * fars.len(),
        plot::quoted(&format!("{} (worst node)", worst.node))
    )?;
    writeln!(script, "unset multiplot")?;
    plot::gnuplot(folder, &format!("{stem}.gp"), &script)
}

/// Solver, ngspice transient and ngspice process seconds over every run.
fn totals(summary: &RcSummary) -> (f64, f64, f64) {
    let sum = |field: fn(&RunResult) -> f64| summary.runs.iter().map(field).sum::<f64>();
    (sum(|run| run.solver_seconds), sum(|run| run.ngspice_seconds), sum(|run| run.process_seconds))
}

fn optional(value: Option<f64>) -> String {
    value.map_or("no crossing".to_string(), |value| format!("{value:.2}"))
}

/// The run's report in Markdown.
pub fn report(summary: &RcSummary, header: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# RC ladders against ngspice\n")?;
    writeln!(text, "{header}\n")?;
    writeln!(
        text,
        "Each run is solved by zephrc and by ngspice from the same case file. Both waveforms of every node are put on the merged time grid of the two runs, and the largest difference is held to {} % of VDD.\n",
        summary.bound_pct_vdd
    )?;
    writeln!(text, "| case | run | nodes | worst (mV) | % of VDD | of bound | node | time (ps) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for run in &summary.runs {
        writeln!(
            text,
            "| {} | {} | {} | {:.3} | {:.4} | {:.4} | {} | {:.2} |",
            run.case,
            run.run,
            run.nodes,
            run.worst.volts() * 1e3,
            run.worst.volts() / run.vdd * 100.0,
            run.ratio,
            run.worst.node,
            run.worst.time
        )?;
    }

    writeln!(text, "\n## Delays\n")?;
    writeln!(text, "Delays run from the 50 % crossing of a line's source to the 50 % crossing of its far end. They are reported and not gated.\n")?;
    writeln!(text, "| case | run | line | edge | solver (ps) | ngspice (ps) |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for run in &summary.runs {
        for delay in &run.delays {
            let edge = if delay.rising { "rise" } else { "fall" };
            writeln!(text, "| {} | {} | {} | {edge} | {} | {} |", run.case, run.run, delay.line, optional(delay.solver), optional(delay.ngspice))?;
        }
    }

    writeln!(text, "\n## Sakurai's coupled-line estimate\n")?;
    writeln!(
        text,
        "Interconnection from Design Perspective (the coupling slide) gives t_pd / RC as a function of eta = Cc / C and fits it by 1.63 eta + 0.37 for eta up to 2. A least-squares fit of the same expression over 0 <= eta <= 2, recomputed here, is {:.4} eta + {:.4}. R and C are one line's resistance and ground capacitance, without the load. The estimate is printed beside the delays of every run of a pair of equal lines with no source resistance, and it is not gated.\n",
        summary.fit.slope, summary.fit.intercept
    )?;
    writeln!(text, "| case | run | eta | RC (ps) | exact (ps) | slide fit (ps) | refit (ps) | line | solver (ps) | ngspice (ps) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    for run in &summary.runs {
        let Some(estimate) = &run.estimate else { continue };
        for delay in &run.delays {
            writeln!(
                text,
                "| {} | {} | {:.4} | {:.2} | {:.2} | {:.2} | {:.2} | {} {} | {} | {} |",
                run.case,
                run.run,
                estimate.eta,
                estimate.rc_ps,
                estimate.exact * estimate.rc_ps,
                estimate.slide * estimate.rc_ps,
                estimate.refit * estimate.rc_ps,
                delay.line,
                if delay.rising { "rise" } else { "fall" },
                optional(delay.solver),
                optional(delay.ngspice)
            )?;
        }
    }

    let (solver, ngspice, process) = totals(summary);
    writeln!(text, "\n## Run time\n")?;
    writeln!(
        text,
        "The solver time is its transient alone, on one thread. The ngspice time is its own transient analysis time from `rusage`, with a largest step of 1/2000 of the stop time. The process time adds ngspice's start-up and its ASCII output. The runs of ngspice share the pool's workers.\n"
    )?;
    writeln!(text, "| case | run | solver (ms) | solver points | ngspice (ms) | ngspice points | process (ms) | ngspice / solver |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for run in &summary.runs {
        writeln!(
            text,
            "| {} | {} | {:.1} | {} | {:.1} | {} | {:.1} | {:.1} |",
            run.case,
            run.run,
            run.solver_seconds * 1e3,
            run.solver_points,
            run.ngspice_seconds * 1e3,
            run.ngspice_points,
            run.process_seconds * 1e3,
            run.ngspice_seconds / run.solver_seconds
        )?;
    }
    writeln!(text, "| all | | {:.1} | | {:.1} | | {:.1} | {:.1} |", solver * 1e3, ngspice * 1e3, process * 1e3, ngspice / solver)?;
    Ok(text)
}

/// Figures for signoff, one `name = value` per line.
pub fn figures(summary: &RcSummary) -> Result<String> {
    let worst = summary.worst().context("no run was compared")?;
    let mut text = String::new();
    writeln!(text, "rc_linear = {:.6}", worst.ratio)?;
    writeln!(text, "rc_worst_mv = {:.4}", worst.worst.volts() * 1e3)?;
    let mut cases: Vec<&str> = summary.runs.iter().map(|run| run.case.as_str()).collect();
    cases.dedup();
    for case in cases {
        let ratio = summary.runs.iter().filter(|run| run.case == case).map(|run| run.ratio).fold(0.0, f64::max);
        writeln!(text, "rc_linear_{case} = {ratio:.6}")?;
    }
    let (solver, ngspice, _) = totals(summary);
    writeln!(text, "rc_solver_ms = {:.3}", solver * 1e3)?;
    writeln!(text, "rc_ngspice_ms = {:.3}", ngspice * 1e3)?;
    writeln!(text, "rc_ngspice_over_solver = {:.3}", ngspice / solver)?;
    writeln!(text, "coupled_fit_slope = {:.5}", summary.fit.slope)?;
    writeln!(text, "coupled_fit_intercept = {:.5}", summary.fit.intercept)?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn result(case: &str, run: &str, volts: f64) -> RunResult {
        RunResult {
            case: case.into(),
            run: run.into(),
            vdd: 0.7,
            worst: Difference { node: "n".into(), time: 1.0, first: volts, second: 0.0 },
            ratio: bound_ratio(volts, 0.7, 1.0).unwrap(),
            nodes: 3,
            solver_seconds: 0.001,
            solver_points: 10,
            ngspice_seconds: 0.02,
            ngspice_points: 40,
            process_seconds: 0.05,
            delays: Vec::new(),
            estimate: None,
        }
    }

    #[test]
    fn worst_run_in_either_order() {
        let fit = LinearFit { slope: 1.0, intercept: 0.0 };
        for (first, second, expected) in [(0.002, 0.005, "b"), (0.005, 0.002, "a")] {
            let summary = RcSummary {
                bound_pct_vdd: 1.0,
                fit,
                runs: vec![result("one", "a", first), result("two", "b", second)],
            };
            assert_eq!(summary.worst().unwrap().run, expected);
            let text = figures(&summary).unwrap();
            assert!(text.contains(&format!("rc_linear = {:.6}", 0.005 / 0.007)), "{text}");
            assert!(text.contains(&format!("rc_linear_one = {:.6}", first / 0.007)), "{text}");
            assert!(text.contains("rc_ngspice_over_solver = 20.000"), "{text}");
        }
        let empty = RcSummary { bound_pct_vdd: 1.0, fit, runs: Vec::new() };
        assert!(figures(&empty).is_err());
    }

    #[test]
    fn worst_case_figure_in_either_order() {
        let fit = LinearFit { slope: 1.0, intercept: 0.0 };
        for (first, second) in [(0.001, 0.004), (0.004, 0.001)] {
            let summary = RcSummary {
                bound_pct_vdd: 1.0,
                fit,
                runs: vec![result("one", "a", first), result("one", "b", second), result("two", "c", 0.002)],
            };
            let text = figures(&summary).unwrap();
            assert!(text.contains(&format!("rc_linear_one = {:.6}\n", 0.004 / 0.007)), "{text}");
            assert!(text.contains(&format!("rc_linear_two = {:.6}\n", 0.002 / 0.007)), "{text}");
        }
    }

    #[test]
    fn delays_follow_each_edge() {
        let case = RcCase::parse("pair", crate::case::rc::tests::PAIR).unwrap();
        let mut run = case.runs[0].clone();
        run.drive.insert("b".into(), crate::case::rc::Drive::Ramp { from: 0.7, to: 0.0, start_ps: 0.0, duration_ps: 20.0 });

        // a rises: source at 0.35 V by 10 ps, far end by 35 ps; b falls by 10 ps and 50 ps
        let time = vec![0.0, 10.0, 20.0, 30.0, 40.0, 60.0];
        let mut trace = Trace { time: time.clone(), ..Trace::default() };
        trace.nodes.insert("a_in".into(), vec![0.0, 0.35, 0.7, 0.7, 0.7, 0.7]);
        trace.nodes.insert("a_4".into(), vec![0.0, 0.0, 0.1, 0.3, 0.4, 0.6]);
        trace.nodes.insert("b_0".into(), vec![0.7, 0.35, 0.0, 0.0, 0.0, 0.0]);
        trace.nodes.insert("b_4".into(), vec![0.7, 0.7, 0.6, 0.5, 0.4, 0.3]);
        let mut other = trace.clone();
        other.nodes.insert("b_4".into(), vec![0.7, 0.7, 0.7, 0.7, 0.7, 0.7]);
        let found = delays(&case, &run, &trace, &other).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!((found[0].line.as_str(), found[0].rising), ("a", true));
        assert!((found[0].solver.unwrap() - 25.0).abs() < 1e-9, "{found:?}");
        assert_eq!((found[1].line.as_str(), found[1].rising), ("b", false));
        assert!((found[1].solver.unwrap() - 40.0).abs() < 1e-9, "{found:?}");
        assert_eq!(found[1].ngspice, None);

        // A quiet line has no delay
        let found = delays(&case, &case.runs[0], &trace, &trace).unwrap();
        assert_eq!(found.len(), 1);
    }

    #[test]
    fn ngspice_output_must_hold_every_node() {
        let folder = crate::scratch::Scratch::new("rc-raw-test").unwrap();
        let nodes = vec!["a_0".to_string(), "a_1".to_string()];
        assert!(format!("{:#}", ngspice_trace(&folder, &nodes).unwrap_err()).contains("missing"));
        let raw = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a_0)\tvoltage\nValues:\n 0\t0\n\t0.1\n 1\t2e-12\n\t0.2\n";
        std::fs::write(folder.join("rc.raw"), raw).unwrap();
        assert!(format!("{:#}", ngspice_trace(&folder, &nodes).unwrap_err()).contains("no v(a_1)"));
        let trace = ngspice_trace(&folder, &nodes[..1]).unwrap();
        assert_eq!(trace.time, vec![0.0, 2.0]);
        std::fs::write(folder.join("rc.raw"), raw.replace("Transient Analysis", "Operating Point")).unwrap();
        assert!(format!("{:#}", ngspice_trace(&folder, &nodes[..1]).unwrap_err()).contains("not a transient"));
    }

    #[test]
    fn estimate_only_for_equal_pairs() {
        let case = RcCase::parse("pair", crate::case::rc::tests::PAIR).unwrap();
        let fit = sakurai::coupled_delay_fit().unwrap();
        assert!(estimate(&case, &fit).unwrap().is_none());
        let equal = crate::case::rc::tests::PAIR.replace("r_kohm_per_um = 0.02\nc_ff_per_um = 0.05", "r_kohm_per_um = 0.01\nc_ff_per_um = 0.1");
        let case = RcCase::parse("pair", &equal).unwrap();
        assert!(estimate(&case, &fit).unwrap().is_none(), "line a has a source resistance");
        let case = RcCase::parse("pair", &equal.replace("source_kohm = 0.5", "source_kohm = 0")).unwrap();
        let found = estimate(&case, &fit).unwrap().unwrap();

        // 1 kOhm and 10 fF give 10 ps; eta = 0.08 / 0.1
        assert!((found.rc_ps - 10.0).abs() < 1e-9 && (found.eta - 0.8).abs() < 1e-12, "{found:?}");
        assert!((found.slide - (1.63 * 0.8 + 0.37)).abs() < 1e-12);
    }
}
