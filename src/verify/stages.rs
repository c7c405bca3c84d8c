//! Stages against transistor-level ngspice

use anyhow::{Context, Result, bail, ensure};
use std::fmt::Write as _;
use std::path::Path;

use super::bench::{BenchFiles, Bound, CaseBenchOptions, Signoff, signoff_corner};
use super::gates;
use crate::analysis::stage::{self, Models, StageResult};
use crate::case::stage::{PROFILE_CORNER, StageCase, read_folder};
use crate::catalogue::corner::Corner;
use crate::catalogue::variant::read_variant;
use crate::kit::Kit;
use crate::kit::rc::RcSetup;
use crate::spice::stage::{Measured, read_stage, stage_deck};
use crate::spice::{Job, Pool};
use crate::opensta::{self, CALCULATORS, StaReport};
use crate::write::plot;
use crate::write::stage_files::{self, Provenance};
use crate::write::stage_report::sta_arrival;

/// The two cases whose profiles are each other's reverse
pub const REVERSAL: [&str; 2] = ["reversal_rising", "reversal_falling"];

/// One delay or slew of one point of one case
#[derive(Clone, Debug, PartialEq)]
pub struct PointError {
    pub case: String,
    pub point: String,
    pub quantity: &'static str,
    pub solver: f64,
    pub ngspice: f64,
    pub ratio: f64,
}

pub struct CaseResult {
    pub solved: StageResult,
    pub ngspice: Measured,
    pub errors: Vec<PointError>,
    /// Wall time of the ngspice process
    pub ngspice_seconds: f64,
    /// OpenSTA's delay to each receiver by each of its calculators, for the case's input edge
    pub peer: Vec<PeerDelay>,
}

/// OpenSTA's delay from the input to one receiver pin (ps)
#[derive(Clone, Debug, PartialEq)]
pub struct PeerDelay {
    pub calculator: &'static str,
    pub point: String,
    pub delay: f64,
}

/// OpenSTA's delays to each receiver of a case by each calculator, for `input_rises`
pub fn peer_delays(case: &StageCase, report: &StaReport, input_rises: bool) -> Result<Vec<PeerDelay>> {
    let mut delays = Vec::new();
    for calculator in CALCULATORS {
        for (index, receiver) in case.receivers.iter().enumerate() {
            let path = report.path(calculator, &format!("{}/{}", receiver.name, receiver.pin), input_rises)?;
            delays.push(PeerDelay { calculator, point: receiver.name.clone(), delay: sta_arrival(path, case, Some(index))? });
        }
    }
    Ok(delays)
}

pub struct StagesSummary {
    pub corner: String,
    pub delay: Bound,
    pub slew: Bound,
    pub cases: Vec<CaseResult>,
    /// Cases left out at this corner, because they set their own temperatures
    pub skipped: Vec<String>,
}

/// The worst of `errors` by ratio, the first of equal ones
pub fn worst<'a>(errors: impl IntoIterator<Item = &'a PointError>) -> Option<&'a PointError> {
    errors.into_iter().fold(None, |worst: Option<&PointError>, error| match worst {
        Some(known) if known.ratio >= error.ratio => Some(known),
        _ => Some(error),
    })
}

impl StagesSummary {
    fn errors(&self) -> impl Iterator<Item = &PointError> {
        self.cases.iter().flat_map(|case| case.errors.iter())
    }

    pub fn worst(&self, quantity: Option<&str>) -> Option<&PointError> {
        worst(self.errors().filter(|error| quantity.is_none_or(|wanted| error.quantity == wanted)))
    }

    /// ngspice's far-end delays of the reversal pair and their difference as a share of the falling one
    pub fn separation(&self) -> Option<(f64, f64, f64)> {
        let far = |name: &str| {
            let case = self.cases.iter().find(|case| case.solved.case == name)?;
            case.ngspice.receivers.last().map(|(_, timing)| timing.delay_ps)
        };
        let (rising, falling) = (far(REVERSAL[0])?, far(REVERSAL[1])?);
        Some((rising, falling, (falling - rising).abs() / falling.abs()))
    }
}

/// Compares one solved case with the log of its ngspice run, point by point.
pub fn compare(case: &StageCase, solved: StageResult, log: &str, delay: Bound, slew: Bound, ngspice_seconds: f64) -> Result<CaseResult> {
    let ngspice = read_stage(log, case)?;
    ensure!(
        ngspice.receivers.len() == solved.receivers.len(),
        "stage case {}: ngspice measured {} receivers, the solver {}",
        case.name,
        ngspice.receivers.len(),
        solved.receivers.len()
    );
    let mut errors = Vec::new();
    for (receiver, (name, timing)) in solved.receivers.iter().zip(&ngspice.receivers) {
        ensure!(&receiver.name == name, "stage case {}: receiver {} faces ngspice's {name}", case.name, receiver.name);
        for (quantity, bound, mine, theirs) in [("delay", delay, receiver.timing.delay, timing.delay_ps), ("slew", slew, receiver.timing.slew, timing.slew_ps)] {
            ensure!(mine.is_finite() && theirs.is_finite(), "stage case {}: {name} {quantity} is not finite", case.name);
            errors.push(PointError {
                case: case.name.clone(),
                point: name.clone(),
                quantity,
                solver: mine,
                ngspice: theirs,
                ratio: bound.ratio(mine, theirs),
            });
        }
    }
    Ok(CaseResult { solved, ngspice, errors, ngspice_seconds, peer: Vec::new() })
}

/// Solves every case that runs at the signoff corner, runs its ngspice deck, and compares them.
pub fn verify_stages(options: &CaseBenchOptions, signoff: &Signoff, kit: &Kit, provenance: &str) -> Result<StagesSummary> {
    let bound = |quantity: &str| -> Result<Bound> {
        Ok(Bound {
            percent: gates::bound(&options.gates, "stages", &format!("{quantity}_pct"))?,
            floor: gates::bound(&options.gates, "stages", &format!("{quantity}_ps"))?,
        })
    };
    let (delay, slew) = (bound("delay")?, bound("slew")?);

    let (corners, corner) = signoff_corner(&options.limits, signoff)?;

    // Choose the cases: those that set their own temperatures run at tt_25c only
    let mut cases = Vec::new();
    let mut skipped = Vec::new();
    for case in read_folder(&options.cases)? {
        if !case.profile.runs_at(&corner.name) {
            skipped.push(case.name.clone());
        } else {
            cases.push(case);
        }
    }
    ensure!(!cases.is_empty(), "no stage case of {} runs at {}", options.cases.display(), corner.name);

    // Name every model the cases lack before solving any
    let mut models = Models::new(&options.build, &corners, &corner);
    check_models(&cases, &corner, &models, &options.build, Path::new("variants.toml"), &corners)?;

    // Copy the cells from signoff's netlist with dtemp
    let mut cells: Vec<String> = Vec::new();
    for case in &cases {
        cells.extend(case.cells()?);
    }
    let files = BenchFiles::write(&options.output, signoff, cells)?;
    let output = files.output.clone();
    let bench = files.bench(signoff);

    // Solve each case and write its deck
    let setup = RcSetup::read(&kit.rc_setup()?)?;
    let stamp = Provenance::new(provenance);
    let mut solved = Vec::new();
    let mut scripts = Vec::new();
    let mut jobs = Vec::new();
    for case in &cases {
        let rc = setup.layer(&case.wire.layer).with_context(|| format!("stage case {}", case.name))?;
        let [result, other] = stage::solve_both(case, &corner, rc, &mut models)?;
        eprintln!("  solver {}: {} pieces, {} points, {:.1} ms", case.name, result.pieces, result.steps, result.seconds * 1e3);
        jobs.push(Job { name: case.name.clone(), deck: stage_deck(case, rc, &bench)? });

        // Write the stage's files for OpenSTA
        let libraries = stage::libraries(&options.build, case, &corner.name)?;
        let both = [result, other];
        let files = stage_files::write_all(&output.join("cases").join(&case.name), case, &both, &corner, &libraries, &stamp)?;
        scripts.push(files.sta);
        let [result, _] = both;
        solved.push(result);
    }

    // Time each stage with OpenSTA's own calculators
    let timed = crate::threads::map(&scripts, options.workers, |_, script| opensta::run(script, Path::new(".")));

    // Run ngspice and compare
    eprintln!("verify stages at {}: {} on {}", corner.name, crate::count(jobs.len(), "ngspice run"), crate::count(options.workers, "worker"));
    let pool = Pool::new(&output.join("runs"), &kit.osdi(), options.workers);
    let finished = pool.run("stages", jobs)?;
    let mut results = Vec::new();
    for (((case, result), done), report) in cases.iter().zip(solved).zip(finished).zip(timed) {
        ensure!(done.name == case.name, "ngspice run {} came back for {}", done.name, case.name);
        let input_rises = result.input_rises;
        let mut compared = compare(case, result, &done.log, delay, slew, done.elapsed.as_secs_f64())
            .with_context(|| format!("in {}", done.folder.display()))?;
        compared.peer = peer_delays(case, &report.with_context(|| format!("stage case {}", case.name))?, input_rises)?;
        if let Some(worst) = worst(&compared.errors) {
            eprintln!("  {}: worst {} {} {:.2} ps against {:.2} ps, {:.3} of the bound", case.name, worst.point, worst.quantity, worst.solver, worst.ngspice, worst.ratio);
        }
        results.push(compared);
    }
    let summary = StagesSummary { corner: corner.name.clone(), delay, slew, cases: results, skipped };
    plot_errors(&output, &summary)?;
    Ok(summary)
}

/// Fails if the cases need models that are not built, naming each file, the cases that need
/// them and the commands that build them, as `zephrc run` does for one case
pub fn check_models(cases: &[StageCase], corner: &Corner, models: &Models, build: &Path, variants: &Path, corners: &[Corner]) -> Result<()> {
    let mut placements = Vec::new();
    let mut needing = Vec::new();
    for case in cases {
        let placed = stage::placements(case, corner).with_context(|| format!("stage case {}", case.name))?;
        if !models.missing(&placed).with_context(|| format!("stage case {}", case.name))?.is_empty() {
            needing.push(case.name.as_str());
        }
        placements.extend(placed);
    }
    let missing = models.missing(&placements)?;
    if missing.is_empty() {
        return Ok(());
    }
    let ci = read_variant(variants, "ci", corners)?;
    let needs = if needing.len() == 1 { "the case needs" } else { "the cases need" };
    bail!("stage {} {} at {}: {}", if needing.len() == 1 { "case" } else { "cases" }, needing.join(", "), corner.name, stage::missing_models(build, &missing, &ci, needs))
}

/// Draws every point's delay and slew error as a share of its bound.
fn plot_errors(folder: &Path, summary: &StagesSummary) -> Result<()> {
    let mut data = String::new();
    for (index, error) in summary.errors().filter(|error| error.quantity == "delay").enumerate() {
        let slew = summary.errors().find(|other| other.quantity == "slew" && other.case == error.case && other.point == error.point).context("slew of a point")?;
        let signed = |error: &PointError| (error.solver - error.ngspice).signum() * error.ratio;
        writeln!(data, "{index} {:.5} {:.5} \"{} {}\"", signed(error), signed(slew), error.case, error.point)?;
    }
    let stem = format!("stages_{}", summary.corner);
    std::fs::write(folder.join(format!("{stem}.dat")), data)?;
    let mut script = String::new();
    writeln!(script, "set terminal pngcairo size 1000,600 font \"sans,9\" noenhanced")?;
    writeln!(script, "set output {}", plot::quoted(&format!("{stem}.png")))?;
    writeln!(script, "set title {}", plot::quoted(&format!("Stage errors at {}, solver less ngspice, as a share of the bound", summary.corner)))?;
    writeln!(script, "set grid ytics\nset ylabel \"share of bound\"\nset yrange [-1.2:1.2]\nset xtics rotate by 60 right")?;
    writeln!(script, "set style data histogram\nset style histogram clustered gap 1\nset style fill solid 0.7")?;
    writeln!(script, "plot {} using 2:xtic(4) title \"delay\", '' using 3 title \"slew\", 1 with lines lc rgb \"red\" notitle, -1 with lines lc rgb \"red\" notitle", plot::quoted(&format!("{stem}.dat")))?;
    plot::gnuplot(folder, &format!("{stem}.gp"), &script)
}

/// Figures for signoff, one `name = value` per line
pub fn figures(summary: &StagesSummary) -> Result<String> {
    let worst = summary.worst(None).context("no stage point was compared")?;
    let mut text = String::new();
    writeln!(text, "stages = {:.6}", worst.ratio)?;
    for quantity in ["delay", "slew"] {
        let worst = summary.worst(Some(quantity)).with_context(|| format!("no stage {quantity} was compared"))?;
        writeln!(text, "stages_{quantity} = {:.6}", worst.ratio)?;
    }
    if let Some((_, _, separation)) = summary.separation() {
        writeln!(text, "reversal_separation_pct = {:.3}", 100.0 * separation)?;
    }
    let (solver, ngspice) = totals(summary);
    writeln!(text, "stages_solver_s = {solver:.4}")?;
    writeln!(text, "stages_ngspice_s = {ngspice:.3}")?;
    writeln!(text, "stages_ngspice_over_solver = {:.1}", ngspice / solver)?;
    Ok(text)
}

fn totals(summary: &StagesSummary) -> (f64, f64) {
    let solver = summary.cases.iter().map(|case| case.solved.seconds).sum();
    let ngspice = summary.cases.iter().map(|case| case.ngspice_seconds).sum();
    (solver, ngspice)
}

/// The run's report in Markdown
pub fn report(summary: &StagesSummary, header: &str) -> Result<String> {
    let mut text = format!("# Stages against ngspice at {}\n\n{header}\n\n", summary.corner);
    writeln!(
        text,
        "Each case was solved by zephrc and simulated at the transistor level in ngspice from the same case file. Errors are the solver's value less ngspice's, and each ratio divides the error by {} % of ngspice's value or {} ps, whichever is larger.\n",
        summary.delay.percent, summary.delay.floor
    )?;
    if !summary.skipped.is_empty() {
        writeln!(text, "Cases that set their own temperatures run at {PROFILE_CORNER} only, so these were not run here: {}.\n", summary.skipped.join(", "))?;
    }
    text.push_str("| case | profile | TCR (1/K) | point | temperature (C) | delay solver / ngspice (ps) | ratio | slew solver / ngspice (ps) | ratio | solver (ms) | ngspice (s) |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
    for case in &summary.cases {
        let solved = &case.solved;
        for receiver in &solved.receivers {
            let find = |quantity: &str| case.errors.iter().find(|error| error.point == receiver.name && error.quantity == quantity).context("a compared point");
            let (delay, slew) = (find("delay")?, find("slew")?);
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:.2} / {:.2} | {:.3} | {:.2} / {:.2} | {:.3} | {:.1} | {:.2} |",
                solved.case,
                solved.profile.describe(),
                solved.tcr,
                receiver.name,
                receiver.temperature,
                delay.solver,
                delay.ngspice,
                delay.ratio,
                slew.solver,
                slew.ngspice,
                slew.ratio,
                solved.seconds * 1e3,
                case.ngspice_seconds
            )?;
        }
    }
    let (solver, ngspice) = totals(summary);
    writeln!(text, "\nThe solver took {:.3} s over all cases and ngspice {:.1} s, {:.0} times as long.", solver, ngspice, ngspice / solver)?;
    if let Some((rising, falling, separation)) = summary.separation() {
        writeln!(
            text,
            "\nOn the reversal pair ngspice gives a far-end delay of {rising:.1} ps with the profile rising from the driver and {falling:.1} ps with it falling, {:.1} % of the falling value apart.",
            100.0 * separation
        )?;
    }
    for quantity in ["delay", "slew"] {
        if let Some(worst) = summary.worst(Some(quantity)) {
            writeln!(
                text,
                "\nThe worst {quantity} is at {} {}: {:.2} ps against {:.2} ps, {:.3} of the bound.",
                worst.case, worst.point, worst.solver, worst.ngspice, worst.ratio
            )?;
        }
    }
    text.push_str(&peer_section(summary)?);
    Ok(text)
}

/// The median of `values` and the one of largest magnitude, the first of equal ones
pub fn spread(values: &[f64]) -> Option<(f64, f64)> {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    let median = match sorted.len() {
        0 => return None,
        count if count % 2 == 1 => sorted[middle],
        _ => 0.5 * (sorted[middle - 1] + sorted[middle]),
    };
    let worst = values.iter().copied().fold(values[0], |worst, value| if value.abs() > worst.abs() { value } else { worst });
    Some((median, worst))
}

/// OpenSTA's delays beside zephrc's and ngspice's at every receiver, and the spread of each
/// one's difference from ngspice
pub fn peer_section(summary: &StagesSummary) -> Result<String> {
    let mut text = format!(
        "\n## OpenSTA's delay calculators at {}\n\nOpenSTA read the corner's Liberty, each case's Verilog and SPEF, and timed the case's input edge with each of its delay calculators. \
         Each difference is that delay less ngspice's. OpenSTA takes every cell at the corner's temperature, so on cases that set their own temperatures it differs from ngspice for that reason too.\n\n",
        summary.corner
    );
    text.push_str("| case | point | ngspice (ps) | zephrc (ps) | difference |");
    for calculator in CALCULATORS {
        write!(text, " {calculator} (ps) | difference |")?;
    }
    text.push_str("\n|---|---|---|---|---|");
    text.push_str(&"---|---|".repeat(CALCULATORS.len()));
    text.push('\n');
    let difference = |theirs: f64, reference: f64| format!("{:+.2} ps ({:+.2} %)", theirs - reference, 100.0 * (theirs - reference) / reference);
    let mut shares: Vec<(&str, bool, f64)> = Vec::new();
    for case in &summary.cases {
        let own = case.solved.at_corner_temperature();
        for (receiver, (_, timing)) in case.solved.receivers.iter().zip(&case.ngspice.receivers) {
            let reference = timing.delay_ps;
            write!(text, "| {} | {} | {reference:.2} | {:.2} | {} |", case.solved.case, receiver.name, receiver.timing.delay, difference(receiver.timing.delay, reference))?;
            shares.push(("zephrc", own, 100.0 * (receiver.timing.delay - reference) / reference));
            for calculator in CALCULATORS {
                let peer = case
                    .peer
                    .iter()
                    .find(|peer| peer.calculator == calculator && peer.point == receiver.name)
                    .with_context(|| format!("stage {}: OpenSTA's {calculator} gave no delay to {}", case.solved.case, receiver.name))?;
                write!(text, " {:.2} | {} |", peer.delay, difference(peer.delay, reference))?;
                shares.push((calculator, own, 100.0 * (peer.delay - reference) / reference));
            }
            text.push('\n');
        }
    }

    // Spread of each source's differences
    text.push_str("\n| source | cases | points | median difference (%) | worst difference (%) |\n|---|---|---|---|---|\n");
    for source in std::iter::once("zephrc").chain(CALCULATORS) {
        for (own, label) in [(true, "at the corner's temperature"), (false, "setting their own temperatures")] {
            let values: Vec<f64> = shares.iter().filter(|(name, kind, _)| *name == source && *kind == own).map(|(_, _, value)| *value).collect();
            if let Some((median, worst)) = spread(&values) {
                writeln!(text, "| {source} | {label} | {} | {median:+.2} | {worst:+.2} |", values.len())?;
            }
        }
    }
    Ok(text)
}

/// Fails unless every case of the folder appears in exactly one of the summary's lists
pub fn check_complete(summary: &StagesSummary, folder: &Path) -> Result<()> {
    let names: Vec<String> = read_folder(folder)?.into_iter().map(|case| case.name).collect();
    for name in &names {
        let run = summary.cases.iter().any(|case| &case.solved.case == name);
        let left = summary.skipped.contains(name);
        if run == left {
            bail!("stage case {name} was {} at {}", if run { "both run and skipped" } else { "neither run nor skipped" }, summary.corner);
        }
    }
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::catalogue::corner::read_corners;

    fn error(case: &str, quantity: &'static str, ratio: f64) -> PointError {
        PointError { case: case.into(), point: "far".into(), quantity, solver: 1.0, ngspice: 1.0, ratio }
    }

    use crate::spice::stage::tests::LOG;

    /// A result of the test stage with a two-piece wire, the near and far receivers' timings given
    pub(crate) fn solved(case: &StageCase, near: (f64, f64), far: (f64, f64)) -> StageResult {
        let receiver = |name: &str, (delay, slew): (f64, f64)| stage::ReceiverResult {
            name: name.into(),
            cell: "INVx3_ASAP7_75t_R".into(),
            pin: "A".into(),
            position_um: 0.0,
            temperature: 25.0,
            timing: stage::Timing { delay, slew },
        };
        StageResult {
            case: case.name.clone(),
            title: case.title.clone(),
            corner: "tt_25c".into(),
            vdd: 0.7,
            corner_temperature: 25.0,
            tcr: case.tcr_per_k,
            profile: case.profile.at(25.0),
            layer: "M4".into(),
            rc: crate::kit::rc::LayerRc { r_kohm_per_um: 0.02, c_ff_per_um: 0.19 },
            length_um: case.wire.length_um,
            pieces: 2,
            network: stage::WireNetwork {
                positions: vec![0.0, 130.0, 400.0],
                pieces: vec![stage::WirePiece { kohm: 2.6, ff: 24.7, temperature: 25.0 }, stage::WirePiece { kohm: 5.4, ff: 51.3, temperature: 25.0 }],
                receivers: vec![1, 2],
            },
            wire_kohm: 8.0,
            wire_ff: 76.0,
            driver: "NAND2xp5_ASAP7_75t_L".into(),
            copies: 1,
            driver_temperature: 25.0,
            input_rises: true,
            output_rises: false,
            input_slew: case.driver.input_slew_ps,
            driver_output: stage::Timing { delay: 15.0, slew: 23.0 },
            receivers: vec![receiver("near", near), receiver("far", far)],
            corners: vec!["tt_25c".into()],
            seconds: 0.01,
            steps: 100,
        }
    }

    #[test]
    fn spread_takes_the_median_and_the_largest_magnitude() {
        assert_eq!(spread(&[3.0, -1.0, 2.0]), Some((2.0, 3.0)));
        assert_eq!(spread(&[-4.0, 1.0, 2.0, 3.0]), Some((1.5, -4.0)));
        assert_eq!(spread(&[3.0, -4.0]), Some((-0.5, -4.0)));
        assert_eq!(spread(&[-4.0, 3.0]), Some((-0.5, -4.0)));
        assert_eq!(spread(&[4.0, -4.0]), Some((0.0, 4.0)));
        assert_eq!(spread(&[]), None);
    }

    #[test]
    fn peer_delays_are_read_for_the_case_edge() {
        let case = StageCase::parse("stage", crate::case::stage::tests::STAGE).unwrap();
        let far_only = StageCase { receivers: vec![case.receivers[1].clone()], ..case };
        let mut log = String::new();
        for calculator in CALCULATORS {
            let path = crate::opensta::tests::LOG.split("zephrc: path").nth(1).unwrap().split("zephrc: done").next().unwrap();
            log.push_str(&format!("zephrc: path{}", path.replacen(" annotated ", &format!(" {calculator} "), 1)));
        }
        let text = crate::opensta::tests::LOG.replacen("zephrc: done\n", &format!("{log}zephrc: done\n"), 1);
        let report = crate::opensta::parse(&text).unwrap();
        let delays = peer_delays(&far_only, &report, true).unwrap();
        assert_eq!(delays.len(), 3);
        assert!(delays.iter().all(|peer| peer.delay == 262.75 && peer.point == "far"));
        assert!(peer_delays(&far_only, &report, false).is_err());
    }

    #[test]
    fn cases_compare_with_their_ngspice_log() {
        // ngspice gives near 30 / 25 ps and far 70 / 60 ps; the bounds are 2 ps for the near
        // delay and slew, 3.5 ps for the far delay and 3 ps for the far slew
        let case = StageCase::parse("stage", crate::case::stage::tests::STAGE).unwrap();
        let bound = Bound { percent: 5.0, floor: 2.0 };
        let result = compare(&case, solved(&case, (31.9, 24.0), (73.6, 58.5)), LOG, bound, bound, 1.0).unwrap();
        for error in &result.errors {
            println!("{} {}: {:.2} against {:.2} ps, {:.4}", error.point, error.quantity, error.solver, error.ngspice, error.ratio);
        }
        let ratios: Vec<f64> = result.errors.iter().map(|error| error.ratio).collect();
        for (ratio, expected) in ratios.iter().zip([0.95, 0.5, 3.6 / 3.5, 0.5]) {
            assert!((ratio - expected).abs() < 1e-9, "{ratios:?}");
        }
        let worst = worst(&result.errors).unwrap();
        assert_eq!((worst.point.as_str(), worst.quantity), ("far", "delay"));

        // A missing, failed or garbled measure fails the case
        for (replace, by) in [("r1_high             =  7.000000e-11\n", ""), ("=  9.706250e-11", "=  9.7o6250e-11"), ("=  4.600000e-11", "=  failed")] {
            assert!(LOG.contains(replace));
            let error = compare(&case, solved(&case, (31.9, 24.0), (73.6, 58.5)), &LOG.replacen(replace, by, 1), bound, bound, 1.0).err().expect("a broken log fails");
            println!("{by:?}: {error:#}");
        }
        assert!(compare(&case, solved(&case, (31.9, 24.0), (73.6, 58.5)), "", bound, bound, 1.0).is_err());
    }

    #[test]
    fn missing_models_are_named_before_any_case_runs() {
        let build = crate::scratch::Scratch::new("stages-missing-models").unwrap();
        let corners = read_corners(Path::new("signoff/zephrc.limits.toml")).unwrap();
        let corner = corners.iter().find(|corner| corner.name == "tt_25c").unwrap().clone();
        let models = Models::new(&build, &corners, &corner);
        let stage = StageCase::parse("stage", crate::case::stage::tests::STAGE).unwrap();
        let uniform = StageCase::parse("uniform", &crate::case::stage::tests::STAGE.replace("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"uniform\"\ntemperature_c = 25")).unwrap();

        // One case, then two, on an empty build folder
        let error = check_models(std::slice::from_ref(&stage), &corner, &models, &build, Path::new("variants.toml"), &corners).unwrap_err().to_string();
        println!("{error}");
        assert!(error.starts_with("stage case stage at tt_25c: the case needs "), "{error}");
        let error = check_models(&[stage.clone(), uniform.clone()], &corner, &models, &build, Path::new("variants.toml"), &corners).unwrap_err().to_string();
        println!("{error}");
        assert!(error.starts_with("stage cases stage, uniform at tt_25c: the cases need "), "{error}");
        for expected in [
            format!("{} (for NAND2xp5_ASAP7_75t_L at 25 C)", crate::model::model_path(&build, "tt_25c", "NAND2xp5_ASAP7_75t_L").display()),
            format!("{} (for INVx3_ASAP7_75t_SL at 150 C)", crate::model::model_path(&build, "tt_150c", "INVx3_ASAP7_75t_SL").display()),
            "holds NAND2xp5_L at tt_25c, tt_50c, tt_75c, tt_100c, tt_125c, tt_150c, ss_100c, ff_0c.".to_string(),
            format!("target/release/zephrc --build {} characterise --corner tt_25c --cells NAND2xp5 --flavours L\n", build.display()),
            format!("or every cell at every corner with `target/release/zephrc --build {} characterise --variant full`.", build.display()),
        ] {
            assert!(error.contains(&expected), "{expected}");
        }

        // A missing variants file fails too
        let error = check_models(std::slice::from_ref(&stage), &corner, &models, &build, &build.join("none.toml"), &corners).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("none.toml is missing"), "{error}");

        // Nothing is missing once every file is there
        let cases = [stage, uniform];
        let mut placements = Vec::new();
        for case in &cases {
            placements.extend(stage::placements(case, &corner).unwrap());
        }
        for (_, _, path) in models.missing(&placements).unwrap() {
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, "").unwrap();
        }
        check_models(&cases, &corner, &models, &build, Path::new("variants.toml"), &corners).unwrap();
    }

    #[test]
    fn worst_in_either_order() {
        for (first, second, expected) in [(0.3, 0.7, "b"), (0.7, 0.3, "a")] {
            let errors = [error("a", "delay", first), error("b", "slew", second)];
            assert_eq!(worst(&errors).unwrap().case, expected);
        }
        assert_eq!(worst(&[error("a", "delay", 0.5), error("b", "delay", 0.5)]).unwrap().case, "a");
        assert!(worst(&[]).is_none());
    }
}
