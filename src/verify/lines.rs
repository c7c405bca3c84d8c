//! Repeated lines against transistor-level ngspice

use anyhow::{Context, Result, bail, ensure};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::gates;
use super::bench::{BenchFiles, CaseBenchOptions, Signoff, signoff_corner};
use crate::analysis::line::{self, LineResult};
use crate::analysis::stage::Models;
use crate::case::line::{LineCase, read_folder};
use crate::kit::Kit;
use crate::kit::rc::RcSetup;
use crate::spice::line::{LineTiming, Repeaters, line_deck, read_line};
use crate::spice::{Job, Pool};
use crate::wire::profile::Profile;
use crate::write::plot;

/// Whole-line delay of one input edge of one case
#[derive(Clone, Debug, PartialEq)]
pub struct LineError {
    pub case: String,
    pub input_rises: bool,
    pub solver: f64,
    pub ngspice: f64,
    /// Error over the bound
    pub ratio: f64,
    /// Largest difference (ps) between the solver's and ngspice's arrival at a stage input
    pub worst_arrival: f64,
}

pub struct CaseResult {
    pub solved: [LineResult; 2],
    /// One timing for each edge that the reference ran
    pub ngspice: Vec<LineTiming>,
    pub errors: Vec<LineError>,
    pub ngspice_seconds: f64,
}

pub struct LinesSummary {
    pub corner: String,
    /// Run folder, which holds the pictures
    pub folder: PathBuf,
    pub percent: f64,
    pub cases: Vec<CaseResult>,
    pub skipped: Vec<String>,
}

impl LinesSummary {
    pub fn errors(&self) -> impl Iterator<Item = &LineError> {
        self.cases.iter().flat_map(|case| &case.errors)
    }
}

/// Error over a bound of `percent` of the reference
pub fn ratio(solver: f64, reference: f64, percent: f64) -> f64 {
    (solver - reference).abs() / (percent / 100.0 * reference.abs())
}

/// The error of largest ratio, the first of equal ones
pub fn worst<'a>(errors: impl IntoIterator<Item = &'a LineError>) -> Option<&'a LineError> {
    errors.into_iter().fold(None, |worst: Option<&LineError>, error| match worst {
        Some(known) if known.ratio >= error.ratio => Some(known),
        _ => Some(error),
    })
}

/// Compares both input edges of one case with its ngspice log
pub fn compare(case: &LineCase, solved: [LineResult; 2], log: &str, percent: f64, ngspice_seconds: f64) -> Result<CaseResult> {
    let repeaters = Repeaters { count: solved[0].bus.repeaters, copies: solved[0].bus.copies };
    ensure!(
        solved.iter().all(|result| result.stages.len() == repeaters.count),
        "line case {}: the solver's two edges hold different repeater counts",
        case.name
    );
    let ngspice = read_line(log, case, repeaters)?;
    let mut errors = Vec::new();
    for timing in &ngspice {
        let result = solved
            .iter()
            .find(|result| result.input_rises == timing.input_rises)
            .with_context(|| format!("line case {}: the solver has no {} input", case.name, if timing.input_rises { "rising" } else { "falling" }))?;
        let mut arrival = 0.0;
        let mut worst_arrival: f64 = 0.0;
        for (stage, reference) in result.stages.iter().zip(&timing.stage_arrivals) {
            arrival += stage.delay;
            worst_arrival = if (arrival - reference).abs() > worst_arrival.abs() { arrival - reference } else { worst_arrival };
        }
        errors.push(LineError {
            case: case.name.clone(),
            input_rises: timing.input_rises,
            solver: result.delay,
            ngspice: timing.delay_ps,
            ratio: ratio(result.delay, timing.delay_ps, percent),
            worst_arrival,
        });
    }
    Ok(CaseResult { solved, ngspice, errors, ngspice_seconds })
}

pub fn verify_lines(options: &CaseBenchOptions, signoff: &Signoff, kit: &Kit) -> Result<LinesSummary> {
    let percent = gates::bound(&options.gates, "lines", "delay_pct")?;
    let (corners, corner) = signoff_corner(&options.limits, signoff)?;

    // Choose the cases: those that set their own temperatures run at tt_25c only
    let mut cases = Vec::new();
    let mut skipped = Vec::new();
    for case in read_folder(&options.cases)? {
        if case.profile.runs_at(&corner.name) {
            cases.push(case);
        } else {
            skipped.push(case.name.clone());
        }
    }
    ensure!(!cases.is_empty(), "no line case of {} runs at {}", options.cases.display(), corner.name);

    // Copy the cells from signoff's netlist with dtemp
    let mut cells: Vec<String> = Vec::new();
    for case in &cases {
        cells.extend(case.cells()?);
    }
    let files = BenchFiles::write(&options.output, signoff, cells)?;
    let output = files.output.clone();
    let bench = files.bench(signoff);

    // Solve each case and write its deck for the bus placed at the sizing corner
    let setup = RcSetup::read(&kit.rc_setup()?)?;
    let mut models = Models::new(&options.build, &corners, &corner);
    let sizing_corner = line::sizing_corner(&corners)?;
    let mut typical = Models::new(&options.build, &corners, &sizing_corner);
    let mut solved = Vec::new();
    let mut jobs = Vec::new();
    let mut costs = Vec::new();
    for case in &cases {
        let rc = setup.layer(&case.wire.layer).with_context(|| format!("line case {}", case.name))?;
        let bus = line::size(case, &mut typical, &sizing_corner, rc).with_context(|| format!("line case {}", case.name))?;
        let both = line::solve_both(case, &bus, &corner, rc, &mut models)?;
        eprintln!(
            "  solver {}: {} repeaters of {} copies, {:.2} and {:.2} ps, {:.3} s",
            case.name,
            bus.repeaters,
            bus.copies,
            both[0].delay,
            both[1].delay,
            both[0].seconds + both[1].seconds
        );
        let repeaters = Repeaters { count: bus.repeaters, copies: bus.copies };
        costs.push(crate::spice::line::deck_lines(case).len() * repeaters.count * repeaters.count * repeaters.copies);
        jobs.push(Job { name: case.name.clone(), deck: line_deck(case, rc, &bench, repeaters)? });
        solved.push(both);
    }

    // Run ngspice and compare
    eprintln!("verify lines at {}: {} on {}", corner.name, crate::count(jobs.len(), "ngspice run"), crate::count(options.workers, "worker"));
    let pool = Pool::new(&output.join("runs"), &kit.osdi(), options.workers);
    let finished = run_longest_first(&pool, jobs, &costs)?;
    let mut results = Vec::new();
    for ((case, both), done) in cases.iter().zip(solved).zip(finished) {
        ensure!(done.name == case.name, "ngspice run {} came back for {}", done.name, case.name);
        let compared = compare(case, both, &done.log, percent, done.elapsed.as_secs_f64()).with_context(|| format!("in {}", done.folder.display()))?;
        for error in &compared.errors {
            eprintln!(
                "  {} {} input: {:.2} ps against {:.2} ps, {:.3} of the bound",
                case.name,
                if error.input_rises { "rising" } else { "falling" },
                error.solver,
                error.ngspice,
                error.ratio
            );
        }
        results.push(compared);
    }
    let summary = LinesSummary { corner: corner.name.clone(), folder: output.clone(), percent, cases: results, skipped };
    plot_errors(&output, &summary)?;
    Ok(summary)
}

/// Runs the decks dearest first, so that the longest lines do not start last, and returns the
/// runs in the order of `jobs`. A deck's cost grows with its devices times its stop time, so with
/// its lines times its repeater count squared times the copies.
fn run_longest_first(pool: &Pool, jobs: Vec<Job>, costs: &[usize]) -> Result<Vec<crate::spice::Finished>> {
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by_key(|&index| std::cmp::Reverse(costs[index]));
    let names: Vec<String> = jobs.iter().map(|job| job.name.clone()).collect();
    let mut slots: Vec<Option<Job>> = jobs.into_iter().map(Some).collect();
    let sorted: Vec<Job> = order.iter().map(|&index| slots[index].take().expect("each job once")).collect();
    let mut finished: Vec<Option<crate::spice::Finished>> = (0..names.len()).map(|_| None).collect();
    for done in pool.run("lines", sorted)? {
        let index = names.iter().position(|name| *name == done.name).with_context(|| format!("ngspice run {} was not asked for", done.name))?;
        finished[index] = Some(done);
    }
    finished.into_iter().zip(&names).map(|(done, name)| done.with_context(|| format!("ngspice run {name} did not come back"))).collect()
}

/// Draws each line's delay error as a share of its bound, both input edges.
fn plot_errors(folder: &Path, summary: &LinesSummary) -> Result<()> {
    let mut data = String::new();
    for case in &summary.cases {
        // A line whose reference ran one edge shows the other as missing
        let ratio = |rises: bool| -> String {
            case.errors
                .iter()
                .find(|error| error.input_rises == rises)
                .map_or("?".to_string(), |error| format!("{:.6}", (error.solver - error.ngspice).signum() * error.ratio))
        };
        writeln!(data, "{} {} {}", case.solved[0].case, ratio(true), ratio(false))?;
    }
    let stem = format!("lines_{}", summary.corner);
    std::fs::write(folder.join(format!("{stem}.dat")), data)?;
    let mut script = String::new();
    writeln!(script, "set terminal pngcairo size 900,480\nset output {}", plot::quoted(&format!("{stem}.png")))?;
    writeln!(script, "set title {}", plot::quoted(&format!("Whole-line delay, solver less ngspice, as a share of {} % at {}", summary.percent, summary.corner)))?;
    writeln!(script, "set datafile missing '?'\nset grid ytics\nset ylabel \"share of bound\"\nset yrange [-1.2:1.2]\nset xtics rotate by 30 right")?;
    writeln!(script, "set style data histogram\nset style histogram clustered gap 1\nset style fill solid 0.7")?;
    writeln!(script, "plot {} using 2:xtic(1) title \"rising input\", '' using 3 title \"falling input\", 1 with lines lc rgb \"red\" notitle, -1 with lines lc rgb \"red\" notitle", plot::quoted(&format!("{stem}.dat")))?;
    plot::gnuplot(folder, &format!("{stem}.gp"), &script)
}

/// Figures for signoff, one `name = value` per line
pub fn figures(summary: &LinesSummary) -> Result<String> {
    let worst = worst(summary.errors()).context("no line was compared")?;
    let mut text = String::new();
    writeln!(text, "lines = {:.6}", worst.ratio)?;
    let (solver, ngspice) = totals(summary);
    writeln!(text, "lines_solver_s = {solver:.4}")?;
    writeln!(text, "lines_ngspice_s = {ngspice:.3}")?;
    Ok(text)
}

fn totals(summary: &LinesSummary) -> (f64, f64) {
    let solver = summary.cases.iter().flat_map(|case| &case.solved).map(|result| result.seconds).sum();
    let ngspice = summary.cases.iter().map(|case| case.ngspice_seconds).sum();
    (solver, ngspice)
}

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

/// The run's report in Markdown
pub fn report(summary: &LinesSummary, header: &str) -> Result<String> {
    let mut text = format!("# Repeated lines against ngspice at {}\n\n{header}\n\n", summary.corner);
    writeln!(
        text,
        "Each line was solved stage by stage by zephrc and simulated whole at the transistor level in ngspice, both input edges in one deck, from the same case file and the same repeater count and size. \
         Errors are the solver's whole-line delay less ngspice's, and each ratio divides the error by {} % of ngspice's delay. \
         Far-end slews are printed beside them and are not gated, and neither is Sakurai's Delay_opt.\n",
        summary.percent
    )?;
    if !summary.skipped.is_empty() {
        writeln!(text, "Cases that set their own temperatures run at tt_25c only, so these were not run here: {}.\n", summary.skipped.join(", "))?;
    }
    text.push_str("| case | repeater | profile | h_opt / k_opt | copies x repeaters | input | solver (ps) | ngspice (ps) | error (%) | ratio | worst stage arrival (ps) | far-end slew solver / ngspice (ps) | Delay_opt at tt_25c (ps) | solver (s) | ngspice (s) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    for case in &summary.cases {
        for error in &case.errors {
            let result = case.solved.iter().find(|result| result.input_rises == error.input_rises).context("a solved edge")?;
            let (bus, sizing) = (&result.bus, &result.bus.sizing);
            let reference = case.ngspice.iter().find(|timing| timing.input_rises == error.input_rises).context("a reference edge")?;
            writeln!(
                text,
                "| {} | {} | {} | {:.3} / {:.3} | {} x {} | {} | {:.2} | {:.2} | {:+.2} | {:.3} | {:+.2} | {:.2} / {:.2} | {:.1} | {:.3} | {:.1} |",
                error.case,
                result.repeater,
                result.profile.describe(),
                sizing.h_opt,
                sizing.k_opt,
                bus.copies,
                bus.repeaters,
                edge(error.input_rises),
                error.solver,
                error.ngspice,
                100.0 * (error.solver - error.ngspice) / error.ngspice,
                error.ratio,
                error.worst_arrival,
                result.far_slew,
                reference.slew_ps,
                sizing.delay_opt,
                result.seconds,
                case.ngspice_seconds
            )?;
        }
    }
    let (solver, ngspice) = totals(summary);
    writeln!(text, "\nThe solver took {solver:.3} s over all lines and both edges, and ngspice {ngspice:.1} s for the decks.")?;
    if let Some(worst) = worst(summary.errors()) {
        writeln!(
            text,
            "\nThe worst line is {} with a {} input: {:.2} ps against {:.2} ps, {:.3} of the bound.",
            worst.case,
            if worst.input_rises { "rising" } else { "falling" },
            worst.solver,
            worst.ngspice,
            worst.ratio
        )?;
    }
    if lengths(summary).len() > 1 {
        text.push_str(&length_section(summary)?);
    }
    Ok(text)
}

/// A profile as a short label
pub fn profile_label(profile: &Profile) -> String {
    match *profile {
        Profile::Uniform(temperature) => format!("uniform {temperature} C"),
        Profile::Rising { low, high } => format!("rising {low} to {high} C"),
        Profile::Falling { low, high } => format!("falling {high} to {low} C"),
    }
}

/// Line lengths of the summary, shortest first
fn lengths(summary: &LinesSummary) -> Vec<f64> {
    let mut lengths: Vec<f64> = summary.cases.iter().map(|case| case.solved[0].length_um).collect();
    lengths.sort_by(f64::total_cmp);
    lengths.dedup();
    lengths
}

/// Labels of the summary's profiles in the order first met
fn labels(summary: &LinesSummary) -> Vec<String> {
    let mut labels: Vec<String> = Vec::new();
    for case in &summary.cases {
        let label = profile_label(&case.solved[0].profile);
        if !labels.contains(&label) {
            labels.push(label);
        }
    }
    labels
}

/// The case's own input edge at one length and profile: the solver's delay, ngspice's where it
/// ran that edge, and the solve time
fn own_edge<'a>(summary: &'a LinesSummary, length: f64, label: &str) -> Option<(&'a LineResult, Option<f64>)> {
    let case = summary.cases.iter().find(|case| case.solved[0].length_um == length && profile_label(&case.solved[0].profile) == label)?;
    let result = &case.solved[0];
    let reference = case.ngspice.iter().find(|timing| timing.input_rises == result.input_rises).map(|timing| timing.delay_ps);
    Some((result, reference))
}

/// The rising and falling lines of each length against each other and against the uniform lines
/// at their two end temperatures, from ngspice where it ran all four and from the solver otherwise
fn direction_table(summary: &LinesSummary) -> Result<String> {
    let mut rows = String::new();
    for length in lengths(summary) {
        let at_length: Vec<&CaseResult> = summary.cases.iter().filter(|case| case.solved[0].length_um == length).collect();
        let find = |wanted: &dyn Fn(&Profile) -> bool| at_length.iter().find(|case| wanted(&case.solved[0].profile)).copied();
        let Some(rising) = find(&|profile| matches!(profile, Profile::Rising { .. })) else { continue };
        let Profile::Rising { low, high } = rising.solved[0].profile else { continue };
        let falling = find(&|profile| *profile == Profile::Falling { low, high });
        let cool = find(&|profile| *profile == Profile::Uniform(low));
        let hot = find(&|profile| *profile == Profile::Uniform(high));
        let (Some(falling), Some(cool), Some(hot)) = (falling, cool, hot) else { continue };

        // Take every delay from one simulator
        let own = |case: &CaseResult| case.ngspice.iter().find(|timing| timing.input_rises == case.solved[0].input_rises).map(|timing| timing.delay_ps);
        let four = [rising, falling, cool, hot];
        let (source, delays) = match four.map(own) {
            [Some(a), Some(b), Some(c), Some(d)] => ("ngspice", [a, b, c, d]),
            _ => ("zephrc", four.map(|case| case.solved[0].delay)),
        };
        let [up, down, cold, warm] = delays;
        let place = |delay: f64| 100.0 * (delay - cold) / (warm - cold);
        writeln!(
            rows,
            "| {length} | {source} | {up:.1} | {down:.1} | {:+.2} | {cold:.1} | {warm:.1} | {:.1} | {:.1} |",
            100.0 * (up - down) / down,
            place(up),
            place(down)
        )?;
    }
    if rows.is_empty() {
        return Ok(String::new());
    }
    Ok(format!(
        "\nThe rising and falling lines against each other and against the uniform lines at their end temperatures. A place of 0 % is the cool uniform line's delay and 100 % the hot one's.\n\n\
         | length (um) | delays from | rising (ps) | falling (ps) | rising less falling (%) | uniform cool (ps) | uniform hot (ps) | rising's place (%) | falling's place (%) |\n|---|---|---|---|---|---|---|---|---|\n{rows}"
    ))
}

/// Delays by length and profile beside Sakurai's figures, and the same as a picture
fn length_section(summary: &LinesSummary) -> Result<String> {
    let labels = labels(summary);
    let mut text = String::from(
        "\n## Delay by length and profile\n\nEach entry is the whole-line delay of the case's own input edge, zephrc's first and ngspice's after the slash where ngspice ran that line. \
         Every line of one length has the same repeaters, sized at 25 C, so the profiles differ in temperature alone.\n\n| length (um) | copies x repeaters | h_opt / k_opt | Delay_opt (ps) |",
    );
    for label in &labels {
        write!(text, " {label} (ps) |")?;
    }
    text.push_str("\n|---|---|---|---|");
    text.push_str(&"---|".repeat(labels.len()));
    text.push('\n');
    let mut data = String::new();
    for length in lengths(summary) {
        let first = labels.iter().find_map(|label| own_edge(summary, length, label)).context("a line of this length")?.0;
        let (bus, sizing) = (&first.bus, &first.bus.sizing);
        write!(text, "| {length} | {} x {} | {:.3} / {:.3} | {:.1} |", bus.copies, bus.repeaters, sizing.h_opt, sizing.k_opt, sizing.delay_opt)?;
        write!(data, "{:.4} {:.4}", length / 1000.0, sizing.delay_opt)?;
        for label in &labels {
            match own_edge(summary, length, label) {
                Some((result, Some(reference))) => {
                    write!(text, " {:.1} / {reference:.1} |", result.delay)?;
                    write!(data, " {:.4} {reference:.4}", result.delay)?;
                }
                Some((result, None)) => {
                    write!(text, " {:.1} / not run |", result.delay)?;
                    write!(data, " {:.4} ?", result.delay)?;
                }
                None => {
                    text.push_str(" |");
                    data.push_str(" ? ?");
                }
            }
        }
        text.push('\n');
        data.push('\n');
    }

    text.push_str(&direction_table(summary)?);

    // Solve time of each line
    text.push_str("\n| length (um) | profile | stages | solver time points | solver (s) | ngspice (s) | ngspice edges |\n|---|---|---|---|---|---|---|\n");
    for case in &summary.cases {
        let result = &case.solved[0];
        let edges = match case.ngspice.len() {
            0 => "none".to_string(),
            1 => "own".to_string(),
            _ => "both".to_string(),
        };
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.3} | {:.1} | {edges} |",
            result.length_um,
            profile_label(&result.profile),
            result.stages.len(),
            result.steps,
            result.seconds,
            case.ngspice_seconds
        )?;
    }

    // Draw delay against length
    let stem = format!("line_delays_{}", summary.corner);
    std::fs::write(summary.folder.join(format!("{stem}.dat")), data)?;
    let mut script = String::new();
    writeln!(script, "set terminal pngcairo size 900,600 noenhanced\nset output {}", plot::quoted(&format!("{stem}.png")))?;
    writeln!(script, "set title {}", plot::quoted("Repeated lines: whole-line delay against length"))?;
    writeln!(script, "set datafile missing '?'\nset grid\nset key left top\nset xlabel \"length (mm)\"\nset ylabel \"delay (ps)\"")?;
    let mut plots = vec![format!("{} using 1:2 with linespoints dashtype 2 lc rgb \"black\" title \"Sakurai Delay_opt\"", plot::quoted(&format!("{stem}.dat")))];
    for (index, label) in labels.iter().enumerate() {
        let column = 3 + 2 * index;
        plots.push(format!("'' using 1:{column} with linespoints lc {} title {}", index + 1, plot::quoted(&format!("zephrc, {label}"))));
        plots.push(format!("'' using 1:{} with points pt 6 ps 2 lc {} title {}", column + 1, index + 1, plot::quoted(&format!("ngspice, {label}"))));
    }
    writeln!(script, "plot {}", plots.join(", "))?;
    plot::gnuplot(&summary.folder, &format!("{stem}.gp"), &script)?;
    writeln!(text, "\nThe run drew these delays against length as `{}`.", summary.folder.join(format!("{stem}.png")).display())?;
    Ok(text)
}

/// Fails unless every case of the folder appears in exactly one of the summary's lists
pub fn check_complete(summary: &LinesSummary, folder: &Path) -> Result<()> {
    for case in read_folder(folder)? {
        let run = summary.cases.iter().any(|result| result.solved[0].case == case.name);
        let left = summary.skipped.contains(&case.name);
        if run == left {
            bail!("line case {} was {} at {}", case.name, if run { "both run and skipped" } else { "neither run nor skipped" }, summary.corner);
        }
    }
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::analysis::line::{Bus, Chosen, Drive, StageTiming, layout};
    use crate::analysis::sakurai::sizing;
    use crate::case::line::tests::LINE;
    use crate::kit::rc::LayerRc;
    use crate::spice::line::tests::LOG;

    /// A solved two-repeater line of the test case, its stages given as delays
    pub(crate) fn solved(case: &LineCase, input_rises: bool, delays: [f64; 2]) -> LineResult {
        let rc = LayerRc { r_kohm_per_um: 0.0203083, c_ff_per_um: 0.189434 };
        let stage = |index: usize, delay: f64| StageTiming { position: 500.0 * index as f64, temperature: 25.0, input_rises: input_rises == (index == 0), delay, slew: 20.0, steps: 100 };
        LineResult {
            case: case.name.clone(),
            title: case.title.clone(),
            corner: "tt_25c".into(),
            vdd: 0.7,
            tcr: case.tcr_per_k,
            profile: case.profile.at(25.0),
            layer: "M4".into(),
            rc,
            length_um: 1000.0,
            repeater: "INVx3_ASAP7_75t_R".into(),
            receiver: "INVx3_ASAP7_75t_R".into(),
            bus: Bus {
                sizing: sizing(1.8, 1.7, 20.3, 189.4).unwrap(),
                drive: Drive { rise_kohm: 1.7, fall_kohm: 1.9 },
                repeaters: 2,
                copies: 1,
                repeaters_from: Chosen::Case,
                copies_from: Chosen::Case,
            },
            layout: layout(1000.0, 2, 5, [25.0, 87.5, 150.0], rc, 0.0039).unwrap(),
            input_rises,
            input_slew: case.input.slew_ps,
            far_rises: input_rises,
            stages: vec![stage(0, delays[0]), stage(1, delays[1])],
            delay: delays[0] + delays[1],
            far_slew: 40.0,
            seconds: 0.01,
            steps: 200,
        }
    }

    #[test]
    fn study_tables_compare_direction_and_gradient() {
        // Two lengths at four profiles; at 1 mm ngspice ran every line, at 2 mm only the uniform ones
        let case = LineCase::parse("line", LINE).unwrap();
        let profiles = [Profile::Uniform(25.0), Profile::Uniform(150.0), Profile::Rising { low: 25.0, high: 150.0 }, Profile::Falling { low: 25.0, high: 150.0 }];
        let mut cases = Vec::new();
        for (length, delays) in [(1000.0, [400.0, 500.0, 440.0, 460.0]), (2000.0, [800.0, 1000.0, 890.0, 910.0])] {
            for (profile, delay) in profiles.iter().zip(delays) {
                let mut result = solved(&case, true, [0.5 * delay, 0.5 * delay]);
                result.profile = *profile;
                result.length_um = length;
                let ngspice = if length == 1000.0 || matches!(profile, Profile::Uniform(_)) {
                    vec![LineTiming { input_rises: true, delay_ps: delay + 2.0, slew_ps: 40.0, stage_arrivals: vec![0.5 * delay, delay + 2.0] }]
                } else {
                    vec![]
                };
                let other = solved(&case, false, [0.5 * delay, 0.5 * delay]);
                cases.push(CaseResult { solved: [result, other], ngspice, errors: vec![], ngspice_seconds: 1.0 });
            }
        }
        let folder = crate::scratch::Scratch::new("line-study-test").unwrap();
        let summary = LinesSummary { corner: "tt_25c".into(), folder: folder.to_path_buf(), percent: 10.0, cases, skipped: vec![] };
        let text = length_section(&summary).unwrap();
        println!("{text}");

        // By hand at 1 mm from ngspice: 442 against 462 ps is -4.33 %, and 442 lies 40 % of the way
        // from 402 to 502 ps; at 2 mm from the solver: 890 against 910 is -2.20 %, at 45 % of 800 to 1000
        assert!(text.contains("| 1000 | ngspice | 442.0 | 462.0 | -4.33 | 402.0 | 502.0 | 40.0 | 60.0 |"), "{text}");
        assert!(text.contains("| 2000 | zephrc | 890.0 | 910.0 | -2.20 | 800.0 | 1000.0 | 45.0 | 55.0 |"), "{text}");
        assert!(text.contains("| 2000 | 3 x 52 |") || text.contains("| 2000 | 1 x 2 |"), "{text}");
        assert!(text.contains(" 890.0 / not run |"), "{text}");
        assert!(folder.join("line_delays_tt_25c.png").is_file());
    }

    fn error(case: &str, ratio: f64) -> LineError {
        LineError { case: case.into(), input_rises: true, solver: 1.0, ngspice: 1.0, ratio, worst_arrival: 0.0 }
    }

    #[test]
    fn bound_is_ten_percent_of_ngspice() {
        // 10 % of 100 ps is 10 ps, on either side
        for (solver, expected) in [(109.9, 0.99), (110.1, 1.01), (89.9, 1.01), (90.1, 0.99)] {
            let value = ratio(solver, 100.0, 10.0);
            println!("{solver} ps against 100 ps: {value:.4} of the bound");
            assert!((value - expected).abs() < 1e-9, "{value}");
        }
        assert!(ratio(110.1, 100.0, 10.0) > 1.0 && ratio(109.9, 100.0, 10.0) < 1.0);
    }

    #[test]
    fn worst_in_either_order() {
        for (first, second, expected) in [(0.3, 0.7, "b"), (0.7, 0.3, "a")] {
            assert_eq!(worst(&[error("a", first), error("b", second)]).unwrap().case, expected);
        }
        assert_eq!(worst(&[error("a", 0.5), error("b", 0.5)]).unwrap().case, "a");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn lines_compare_with_their_ngspice_log() {
        // ngspice: rising input 60 ps with the middle input at 30 ps, falling 55 ps with it at 25 ps
        let case = LineCase::parse("line", LINE).unwrap();
        let both = || [solved(&case, true, [31.0, 34.0]), solved(&case, false, [24.0, 30.5])];
        let result = compare(&case, both(), LOG, 10.0, 1.0).unwrap();
        for error in &result.errors {
            println!("{error:?}");
        }
        let [rising, falling] = result.errors.as_slice() else { panic!("two edges") };
        assert!(rising.input_rises && (rising.solver - 65.0).abs() < 1e-9 && (rising.ratio - 5.0 / 6.0).abs() < 1e-9);
        assert!((rising.worst_arrival - 5.0).abs() < 1e-9);
        assert!(!falling.input_rises && (falling.ratio - 0.5 / 5.5).abs() < 1e-9 && (falling.worst_arrival + 1.0).abs() < 1e-9);
        assert!(worst(&result.errors).unwrap().input_rises);

        // The solver's edges may come in either order
        let swapped = compare(&case, [solved(&case, false, [24.0, 30.5]), solved(&case, true, [31.0, 34.0])], LOG, 10.0, 1.0).unwrap();
        assert_eq!(swapped.errors, result.errors);

        // A missing or garbled log fails, and so do solver edges that disagree in repeaters
        for log in [LOG.replacen("a_far_high          =  1.000000e-10\n", "", 1), LOG.replacen("e-11\nb_far_low", "e-1l\nb_far_low", 1), String::new()] {
            let error = compare(&case, both(), &log, 10.0, 1.0).err().expect("a broken log fails");
            println!("{error:#}");
        }
        let mut uneven = both();
        uneven[1].stages.pop();
        assert!(compare(&case, uneven, LOG, 10.0, 1.0).is_err());

        // The report and figures carry the worst line
        let folder = crate::scratch::Scratch::new("lines-report-test").unwrap();
        let summary = LinesSummary { corner: "tt_25c".into(), folder: folder.to_path_buf(), percent: 10.0, cases: vec![result], skipped: vec![] };
        let text = report(&summary, "header").unwrap();
        println!("{text}");
        assert!(text.contains("| line | INVx3_ASAP7_75t_R | rising, regions at 25 C, 87.5 C and 150 C (extrapolated) |"));
        assert!(text.contains("| rise | 65.00 | 60.00 | +8.33 | 0.833 | +5.00 | 40.00 / 40.00 |"));
        assert!(text.contains("The worst line is line with a rising input: 65.00 ps against 60.00 ps, 0.833 of the bound."));
        assert!(figures(&summary).unwrap().starts_with("lines = 0.833333\n"));
        let empty = LinesSummary { cases: vec![], ..summary };
        assert!(figures(&empty).is_err());
    }
}

#[cfg(test)]
mod project {
    use super::*;
    use crate::analysis::line::{placements, sizing_corner, sizing_placement};
    use crate::catalogue::corner::{Corner, read_corners};
    use crate::catalogue::variant::read_variant;
    use std::collections::BTreeSet;

    /// The CI sample must hold every cell of the line cases at each corner of its process that
    /// its temperatures span, at every corner where the lines row runs the case, and the repeater
    /// at tt_25c, where every line is sized. The lines bench must name each cell, so that
    /// signoff's netlist has it.
    #[test]
    fn ci_sample_and_bench_hold_the_line_cells() {
        let corners = read_corners(Path::new("signoff/zephrc.limits.toml")).unwrap();
        let ci = read_variant(Path::new("variants.toml"), "ci", &corners).unwrap();
        let config: toml::Table = toml::from_str(&std::fs::read_to_string("signoff/zephrc.toml").unwrap()).unwrap();
        let bench = config["bench"].as_array().unwrap().iter().find(|bench| bench["name"].as_str() == Some("lines")).expect("a lines bench");
        let named: Vec<&str> = bench["cell"].as_array().unwrap().iter().map(|cell| cell.as_str().unwrap()).collect();
        let row = config["spec"].as_array().unwrap().iter().find(|row| row["name"].as_str() == Some("lines")).expect("a lines row");
        let row_corners: Vec<&str> = row["corners"].as_array().unwrap().iter().map(|corner| corner.as_str().unwrap()).collect();
        let typical = sizing_corner(&corners).unwrap();
        let mut run_at = BTreeSet::new();
        for case in read_folder(Path::new("tests/cases/lines")).unwrap() {
            for corner in corners.iter().filter(|corner| row_corners.contains(&corner.name.as_str()) && case.profile.runs_at(&corner.name)) {
                run_at.insert(corner.name.clone());
                let same: Vec<&Corner> = corners.iter().filter(|other| other.process == corner.process && other.vdd == corner.vdd).collect();
                let mut needs = placements(&case, corner).unwrap().into_iter().map(|placement| (placement, corner)).collect::<Vec<_>>();
                needs.push((sizing_placement(&case, &typical).unwrap(), &typical));
                for (placement, at) in needs {
                    let temperature = placement.temperature;
                    let same: Vec<&Corner> = if at.name == typical.name { corners.iter().filter(|other| other.process == typical.process && other.vdd == typical.vdd).collect() } else { same.clone() };
                    let below = same.iter().filter(|other| other.temp <= temperature).max_by(|left, right| left.temp.total_cmp(&right.temp)).unwrap();
                    let above = same.iter().filter(|other| other.temp >= temperature).min_by(|left, right| left.temp.total_cmp(&right.temp)).unwrap();
                    for needed in [below, above] {
                        println!("{} at {}: {} at {temperature} C needs {}", case.name, corner.name, placement.cell, needed.name);
                        assert!(ci.builds(&needed.name, &placement.instance.cell, placement.flavour), "{}: {} at {}", case.name, placement.cell, needed.name);
                    }
                    assert!(named.contains(&placement.cell.as_str()), "{}: the lines bench does not name {}", case.name, placement.cell);
                }
            }
        }

        // Every corner of the row runs at least one case
        for corner in &row_corners {
            println!("the lines row runs a case at {corner}: {}", run_at.contains(*corner));
            assert!(run_at.contains(*corner), "no line case runs at {corner}");
        }
    }
}
