//! Stage files read back from OpenSTA

use anyhow::{Context, Result, bail, ensure};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::gates;
use super::bench::Bound;
use crate::analysis::stage::{self, Models, StageResult};
use crate::case::stage::{StageCase, read_folder};
use crate::catalogue::corner::{Corner, read_corners};
use crate::kit::Kit;
use crate::kit::rc::{LayerRc, RcSetup};
use crate::model::syntax;
use crate::opensta::{self, ANNOTATED, StaReport};
use crate::wire::profile;
use crate::write::stage_files::{self, Provenance, StageFiles};
use crate::write::stage_report::driver_row;

/// The stage whose rise and fall delays differ clearly, so that swapped edges show in its readback
pub const READBACK_CASE: &str = "corner_r";

/// How far OpenSTA's Elmore delay may lie from the hand calculation (%), as the architecture's
/// Verification section sets it
pub const ELMORE_PCT: f64 = 1.0;

pub struct StaOptions {
    pub cases: PathBuf,
    pub gates: PathBuf,
    pub limits: PathBuf,
    pub build: PathBuf,
    pub output: PathBuf,
    pub workers: usize,
    /// Corners to run the cases at, as the limits file names them
    pub corners: Vec<String>,
}

/// The corners of `options`, read from the limits file with every other corner
fn chosen_corners(options: &StaOptions) -> Result<(Vec<Corner>, Vec<Corner>)> {
    let all = read_corners(&options.limits)?;
    let mut chosen = Vec::new();
    for name in &options.corners {
        let corner = all
            .iter()
            .find(|corner| &corner.name == name)
            .with_context(|| format!("corner {name} is not in {}", options.limits.display()))?;
        chosen.push(corner.clone());
    }
    ensure!(!chosen.is_empty(), "no corner is chosen");
    Ok((all, chosen))
}

/// One case solved for both input edges, its files, and what OpenSTA reported on them
pub struct TimedCase {
    pub case: StageCase,
    pub rc: LayerRc,
    pub results: [StageResult; 2],
    pub files: StageFiles,
    pub libraries: Vec<PathBuf>,
    pub report: StaReport,
}

/// Solves every case that runs at `corner`, writes its files into the run folder, and times
/// them in OpenSTA. Any warning or error of OpenSTA fails.
pub fn time_cases(options: &StaOptions, corners: &[Corner], corner: &Corner, kit: &Kit, provenance: &str) -> Result<Vec<TimedCase>> {
    let cases: Vec<StageCase> = read_folder(&options.cases)?.into_iter().filter(|case| case.profile.runs_at(&corner.name)).collect();
    ensure!(!cases.is_empty(), "no stage case of {} runs at {}", options.cases.display(), corner.name);

    // Solve each case and write its files
    let setup = RcSetup::read(&kit.rc_setup()?)?;
    let mut models = Models::new(&options.build, corners, corner);
    let stamp = Provenance::new(provenance);
    let mut prepared = Vec::new();
    for case in cases {
        let rc = setup.layer(&case.wire.layer).with_context(|| format!("stage case {}", case.name))?;
        let results = stage::solve_both(&case, corner, rc, &mut models).with_context(|| format!("stage case {}", case.name))?;
        let libraries = stage::libraries(&options.build, &case, &corner.name)?;
        let folder = options.output.join(&corner.name).join(&case.name);
        let files = stage_files::write_all(&folder, &case, &results, corner, &libraries, &stamp)?;
        prepared.push((case, rc, results, files, libraries));
    }

    // Time them in OpenSTA
    eprintln!("OpenSTA at {}: {} on {}", corner.name, crate::count(prepared.len(), "stage"), crate::count(options.workers, "worker"));
    let reports = crate::threads::map(&prepared, options.workers, |_, (case, _, _, files, _)| {
        let report = opensta::run(&files.sta, Path::new(".")).with_context(|| format!("stage case {}", case.name));
        eprintln!("  {}: {}", case.name, if report.is_ok() { "read" } else { "failed" });
        report
    });
    let mut timed = Vec::new();
    for ((case, rc, results, files, libraries), report) in prepared.into_iter().zip(reports) {
        timed.push(TimedCase { case, rc, results, files, libraries, report: report? });
    }
    Ok(timed)
}

/// A figure that zephrc wrote and OpenSTA reported back
#[derive(Clone, Debug, PartialEq)]
pub struct Readback {
    pub corner: String,
    pub case: String,
    pub pin: String,
    pub input_rises: bool,
    pub quantity: &'static str,
    pub zephrc: f64,
    pub opensta: f64,
    pub ratio: f64,
}

/// The first of the largest ratios
fn worst<T>(items: &[T], ratio: impl Fn(&T) -> f64) -> Option<&T> {
    items.iter().fold(None, |worst: Option<&T>, item| match worst {
        Some(known) if ratio(known) >= ratio(item) => Some(known),
        _ => Some(item),
    })
}

/// Every annotated delay and slew of a case against the solver's, for both input edges: the
/// driver output's and each receiver pin's
pub fn readback(timed: &TimedCase, delay: Bound, slew: Bound) -> Result<Vec<Readback>> {
    let corner = &timed.results[0].corner;
    let case = &timed.case;
    let mut values = Vec::new();
    for result in &timed.results {
        for (index, receiver) in case.receivers.iter().enumerate() {
            let pin = format!("{}/{}", receiver.name, receiver.pin);
            let path = timed.report.path(ANNOTATED, &pin, result.input_rises)?;
            let driver_row = driver_row(path, case)?;
            let receiver_row = path.row(&pin)?;
            for row in [driver_row, receiver_row] {
                ensure!(
                    row.rises == result.output_rises,
                    "stage {}: OpenSTA has {} {} for a {} input, zephrc {}",
                    case.name,
                    row.pin,
                    if row.rises { "rising" } else { "falling" },
                    if result.input_rises { "rising" } else { "falling" },
                    if result.output_rises { "rising" } else { "falling" }
                );
            }
            let timing = result.receivers[index].timing;
            let mut compare = |pin: &str, quantity: &'static str, bound: Bound, mine: f64, theirs: f64| {
                values.push(Readback {
                    corner: corner.clone(),
                    case: case.name.clone(),
                    pin: pin.to_string(),
                    input_rises: result.input_rises,
                    quantity,
                    zephrc: mine,
                    opensta: theirs,
                    ratio: bound.ratio(theirs, mine),
                })
            };
            if index == 0 {
                compare(&driver_row.pin, "delay", delay, result.driver_output.delay, driver_row.arrival);
                compare(&driver_row.pin, "slew", slew, result.driver_output.slew, driver_row.slew);
            }
            compare(&pin, "delay", delay, timing.delay, receiver_row.arrival);
            compare(&pin, "slew", slew, timing.slew, receiver_row.slew);
        }
    }
    Ok(values)
}

/// Fails unless every annotated delay of the stage differs between its rising and falling output
/// by more than twice the bound, so that swapped edges cannot pass the readback.
pub fn check_unequal(timed: &TimedCase, bound: Bound) -> Result<()> {
    let [first, second] = &timed.results;
    let mut pairs = vec![("driver output".to_string(), first.driver_output.delay, second.driver_output.delay)];
    for (one, other) in first.receivers.iter().zip(&second.receivers) {
        pairs.push((one.name.clone(), one.timing.delay, other.timing.delay));
    }
    for (point, one, other) in pairs {
        let ratio = bound.ratio(one, other).min(bound.ratio(other, one));
        ensure!(
            ratio > 2.0,
            "stage {}: the {point} delays of the two edges, {one:.2} and {other:.2} ps, differ by only {ratio:.2} bounds, so swapped edges would pass",
            timed.case.name
        );
    }
    Ok(())
}

/// A pin's rising or falling input capacitance (fF) from the first Liberty file that holds its cell
pub fn pin_capacitance(libraries: &[PathBuf], cell: &str, pin: &str, rises: bool) -> Result<f64> {
    let attribute = if rises { "rise_capacitance" } else { "fall_capacitance" };
    for path in libraries {
        let text = std::fs::read_to_string(path).with_context(|| format!("{} is missing", path.display()))?;
        let library = syntax::parse(&text, &path.display().to_string())?;
        if let Some(group) = library.group("cell", cell) {
            let pin_group = group.require_group("pin", pin).map_err(|error| syntax::located(&path.display().to_string(), &error))?;
            return pin_group.float(attribute).map_err(|error| syntax::located(&path.display().to_string(), &error));
        }
    }
    bail!("no library of {} holds {cell}", libraries.iter().map(|path| path.display().to_string()).collect::<Vec<_>>().join(", "))
}

/// The Elmore delay (ps) from the driver to receiver `target` of the distributed wire, with
/// each receiver's pin capacitance `pins` (fF) at its place. Over each stretch [a, b] of one
/// temperature and no receiver inside, the integral of r (c (L - s) + P) ds is
/// r ((c (L - a) + P) (b - a) - c (b - a)^2 / 2), where P is the pin capacitance beyond b.
pub fn hand_elmore(case: &StageCase, temperatures: [f64; 3], rc: LayerRc, pins: &[f64], target: usize) -> f64 {
    let length = case.wire.length_um;
    let end = case.receivers[target].position_um;
    let mut points: Vec<f64> = profile::boundaries(length).into_iter().chain(case.receivers.iter().map(|receiver| receiver.position_um)).collect();
    points.extend([0.0, end]);
    points.retain(|point| *point <= end);
    points.sort_by(f64::total_cmp);
    points.dedup();
    let mut elmore = 0.0;
    for pair in points.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        let temperature = temperatures[profile::region_at(0.5 * (a + b), length)];
        let r = profile::resistance_at(rc.r_kohm_per_um, case.tcr_per_k, temperature);
        let beyond: f64 = case.receivers.iter().zip(pins).filter(|(receiver, _)| receiver.position_um >= b).map(|(_, pin)| pin).sum();
        let c = rc.c_ff_per_um;
        elmore += r * ((c * (length - a) + beyond) * (b - a) - 0.5 * c * (b - a) * (b - a));
    }
    elmore
}

/// OpenSTA's Elmore delay of one receiver and edge against the hand calculation
#[derive(Clone, Debug, PartialEq)]
pub struct ElmoreCheck {
    pub corner: String,
    pub case: String,
    pub receiver: String,
    pub rises: bool,
    pub opensta: f64,
    pub hand: f64,
    /// Difference as a share of ELMORE_PCT
    pub ratio: f64,
}

/// Every Elmore delay that OpenSTA reported for a case, against the hand calculation
pub fn elmore_checks(timed: &TimedCase, corner: &Corner) -> Result<Vec<ElmoreCheck>> {
    let case = &timed.case;
    let temperatures = case.profile.at(corner.temp).regions();
    let mut checks = Vec::new();
    for rises in [true, false] {
        let mut pins = Vec::new();
        for receiver in &case.receivers {
            pins.push(pin_capacitance(&timed.libraries, &receiver.instance().full_name()?, &receiver.pin, rises)?);
        }
        for (index, receiver) in case.receivers.iter().enumerate() {
            let pin = format!("{}/{}", receiver.name, receiver.pin);
            let reported = timed
                .report
                .elmore
                .iter()
                .find(|elmore| elmore.receiver == pin && elmore.rises == rises)
                .with_context(|| format!("stage {}: OpenSTA gave no Elmore delay to {pin}", case.name))?;
            let hand = hand_elmore(case, temperatures, timed.rc, &pins, index);
            checks.push(ElmoreCheck {
                corner: corner.name.clone(),
                case: case.name.clone(),
                receiver: pin,
                rises,
                opensta: reported.ps,
                hand,
                ratio: 100.0 * (reported.ps - hand).abs() / hand / ELMORE_PCT,
            });
        }
    }
    Ok(checks)
}

pub struct StaSummary {
    pub corners: Vec<String>,
    pub files: usize,
    pub readback: Vec<Readback>,
    pub elmore: Vec<ElmoreCheck>,
}

impl StaSummary {
    pub fn worst_readback(&self) -> Option<&Readback> {
        worst(&self.readback, |value| value.ratio)
    }

    pub fn worst_elmore(&self) -> Option<&ElmoreCheck> {
        worst(&self.elmore, |check| check.ratio)
    }
}

/// `verify sta`: OpenSTA reads every case's SPEF and SDF cleanly, reports back the delays and
/// slews that they annotate, and finds the wire's Elmore delay that the hand calculation gives.
pub fn verify_sta(options: &StaOptions, kit: &Kit, provenance: &str) -> Result<StaSummary> {
    let bound = |quantity: &str| -> Result<Bound> {
        Ok(Bound {
            percent: gates::bound(&options.gates, "stages", &format!("{quantity}_pct"))?,
            floor: gates::bound(&options.gates, "stages", &format!("{quantity}_ps"))?,
        })
    };
    let (delay, slew) = (bound("delay")?, bound("slew")?);
    let (all, chosen) = chosen_corners(options)?;
    let mut summary = StaSummary { corners: options.corners.clone(), files: 0, readback: Vec::new(), elmore: Vec::new() };
    for corner in &chosen {
        let timed = time_cases(options, &all, corner, kit, provenance)?;
        let unequal = timed
            .iter()
            .find(|timed| timed.case.name == READBACK_CASE)
            .with_context(|| format!("the readback stage {READBACK_CASE} is not among the cases of {} at {}", options.cases.display(), corner.name))?;
        check_unequal(unequal, delay)?;
        summary.files += 2 * timed.len();
        for one in &timed {
            summary.readback.extend(readback(one, delay, slew)?);
            summary.elmore.extend(elmore_checks(one, corner)?);
        }
    }
    Ok(summary)
}

pub fn sta_figures(summary: &StaSummary) -> Result<String> {
    let readback = summary.worst_readback().context("nothing was read back")?;
    let elmore = summary.worst_elmore().context("no Elmore delay was compared")?;
    let mut text = String::new();
    writeln!(text, "sta = {:.6}", readback.ratio.max(elmore.ratio))?;
    writeln!(text, "sta_readback = {:.6}", readback.ratio)?;
    writeln!(text, "sta_elmore = {:.6}", elmore.ratio)?;
    writeln!(text, "sta_files_read = {}", summary.files)?;
    Ok(text)
}

fn edge(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

pub fn sta_report(summary: &StaSummary, header: &str) -> Result<String> {
    let mut text = format!("# Stage files read back from OpenSTA at {}\n\n{header}\n\n", summary.corners.join(", "));
    writeln!(
        text,
        "OpenSTA read {} SPEF and SDF files of the stage cases with no warning and no error. With the SDF and slews read, it timed every path again, and each delay and slew that it reported is compared with the solver's. \
         Each ratio divides the difference by the stage bound. Stage {READBACK_CASE} has rise and fall delays more than twice the bound apart at every point, so swapped edges would fail.\n",
        summary.files
    )?;
    text.push_str("| corner | case | pin | input | quantity | zephrc (ps) | OpenSTA (ps) | ratio |\n|---|---|---|---|---|---|---|---|\n");
    for value in &summary.readback {
        writeln!(text, "| {} | {} | {} | {} | {} | {:.4} | {:.4} | {:.6} |", value.corner, value.case, value.pin, edge(value.input_rises), value.quantity, value.zephrc, value.opensta, value.ratio)?;
    }
    writeln!(
        text,
        "\nOpenSTA's Elmore delay of each SPEF wire (`sta::find_elmore`) against a hand calculation over the distributed wire of the case file with each receiver's pin capacitance from the Liberty. The ratio divides the difference by {ELMORE_PCT} %.\n"
    )?;
    text.push_str("| corner | case | receiver | edge | OpenSTA (ps) | hand (ps) | ratio |\n|---|---|---|---|---|---|---|\n");
    for check in &summary.elmore {
        writeln!(text, "| {} | {} | {} | {} | {:.4} | {:.4} | {:.4} |", check.corner, check.case, check.receiver, edge(check.rises), check.opensta, check.hand, check.ratio)?;
    }
    Ok(text)
}

/// OpenSTA's wire capacitance of one case against the wire model's
#[derive(Clone, Debug, PartialEq)]
pub struct SpefCheck {
    pub corner: String,
    pub case: String,
    pub opensta: f64,
    pub model: f64,
    /// Difference as a share of the [spef] bound
    pub ratio: f64,
}

/// `verify spef`: the wire capacitance that OpenSTA reads from each case's SPEF against the wire
/// model's total, the layer's capacitance per um times the length
pub fn verify_spef(options: &StaOptions, kit: &Kit, provenance: &str) -> Result<Vec<SpefCheck>> {
    let percent = gates::bound(&options.gates, "spef", "capacitance_pct")?;
    let (all, chosen) = chosen_corners(options)?;
    let mut checks = Vec::new();
    for corner in &chosen {
        for one in time_cases(options, &all, corner, kit, provenance)? {
            let model = one.case.wire.length_um * one.rc.c_ff_per_um;
            checks.push(spef_check(&corner.name, &one.case.name, one.report.wire_ff, model, percent));
        }
    }
    Ok(checks)
}

fn spef_check(corner: &str, case: &str, opensta: f64, model: f64, percent: f64) -> SpefCheck {
    SpefCheck { corner: corner.to_string(), case: case.to_string(), opensta, model, ratio: 100.0 * (opensta - model).abs() / model / percent }
}

pub fn spef_figures(checks: &[SpefCheck]) -> Result<String> {
    let worst = worst(checks, |check| check.ratio).context("no SPEF was read")?;
    Ok(format!("spef = {:.6}\nspef_cases = {}\n", worst.ratio, checks.len()))
}

pub fn spef_report(corners: &[String], checks: &[SpefCheck], header: &str) -> Result<String> {
    let mut text = format!("# SPEF capacitance read back from OpenSTA at {}\n\n{header}\n\n", corners.join(", "));
    writeln!(text, "Each ratio divides the difference between OpenSTA's wire capacitance after `read_spef` and the wire model's total by the [spef] bound.\n")?;
    text.push_str("| corner | case | OpenSTA (fF) | wire model (fF) | ratio |\n|---|---|---|---|---|\n");
    for check in checks {
        writeln!(text, "| {} | {} | {:.4} | {:.4} | {:.6} |", check.corner, check.case, check.opensta, check.model, check.ratio)?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::write::stage_files::tests::{both, corner};

    const RC: LayerRc = LayerRc { r_kohm_per_um: 0.01, c_ff_per_um: 0.2 };

    fn case(text: &str) -> StageCase {
        StageCase::parse("stage", text).unwrap()
    }

    /// A 100 um wire at 25 C with receivers at 50 and 100 um
    fn uniform() -> StageCase {
        case(
            &crate::case::stage::tests::STAGE
                .replace("length_um = 400", "length_um = 100")
                .replace("position_um = 130", "position_um = 50")
                .replace("position_um = 400", "position_um = 100")
                .replace("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"uniform\"\ntemperature_c = 25"),
        )
    }

    #[test]
    fn elmore_by_hand() {
        // 0.01 kOhm/um and 0.2 fF/um, 1 fF at 50 um and 2 fF at 100 um:
        // far end 0.01 (0.2 * 100^2 / 2 + 1 * 50 + 2 * 100) = 12.5 ps,
        // near one 0.01 (0.2 (100 * 50 - 50^2 / 2) + 3 * 50) = 9 ps
        let case = uniform();
        assert!((hand_elmore(&case, [25.0; 3], RC, &[1.0, 2.0], 1) - 12.5).abs() < 1e-12);
        assert!((hand_elmore(&case, [25.0; 3], RC, &[1.0, 2.0], 0) - 9.0).abs() < 1e-12);

        // 300 um in regions at 25, 87.5 and 150 C with a TCR of 0.004, 2 fF at the end:
        // 0.01 * 5200 + 0.0125 * 3200 + 0.015 * 1200 = 110 ps
        let mut hot = uniform();
        hot.wire.length_um = 300.0;
        hot.tcr_per_k = 0.004;
        hot.receivers.remove(0);
        hot.receivers[0].position_um = 300.0;
        assert!((hand_elmore(&hot, [25.0, 87.5, 150.0], RC, &[2.0], 0) - 110.0).abs() < 1e-9);
    }

    #[test]
    fn elmore_matches_the_solver_ladder() {
        // A second calculation: the pi sections of the solver's network, piece by piece
        let case = case(crate::case::stage::tests::STAGE);
        let network = stage::network(&case, &corner(), RC).unwrap();
        let pins = [0.7, 1.3];
        let capacitances = network.node_capacitances();
        for (target, &node) in network.receivers.iter().enumerate() {
            let mut ladder = 0.0;
            for (index, piece) in network.pieces.iter().enumerate().take(node) {
                let beyond: f64 = capacitances[index + 1..].iter().sum::<f64>()
                    + network.receivers.iter().zip(&pins).filter(|(other, _)| **other > index).map(|(_, pin)| pin).sum::<f64>();
                ladder += piece.kohm * beyond;
            }
            let hand = hand_elmore(&case, case.profile.at(25.0).regions(), RC, &pins, target);
            assert!((ladder - hand).abs() < 1e-9 * hand, "{ladder} against {hand}");
        }
    }

    #[test]
    fn unequal_edges_are_required() {
        // Driver 15 against 18 ps is 1.5 bounds of 2 ps apart, too close
        let bound = Bound { percent: 5.0, floor: 2.0 };
        let case = case(crate::case::stage::tests::STAGE);
        let mut results = both(&case);
        results[1].receivers[0].timing.delay = 40.0;
        results[1].receivers[1].timing.delay = 90.0;
        let timed = |results: [StageResult; 2]| TimedCase {
            case: case.clone(),
            rc: RC,
            results,
            files: StageFiles::new(Path::new("unused"), "stage", "tt_25c"),
            libraries: Vec::new(),
            report: opensta::parse(crate::opensta::tests::LOG).unwrap(),
        };
        let error = check_unequal(&timed(results.clone()), bound).unwrap_err().to_string();
        assert!(error.contains("driver output") && error.contains("1.50 bounds"), "{error}");

        // 19 against 15 ps is 2.0 bounds, still not past; 19.1 is just past
        results[1].driver_output.delay = 19.0;
        assert!(check_unequal(&timed(results.clone()), bound).is_err());
        results[1].driver_output.delay = 19.1;
        check_unequal(&timed(results.clone()), bound).unwrap();
        results.swap(0, 1);
        check_unequal(&timed(results.clone()), bound).unwrap();
        results[0].receivers[1].timing.delay = 75.0;
        assert!(check_unequal(&timed(results), bound).unwrap_err().to_string().contains("far"));
    }

    #[test]
    fn spef_capacitance_against_its_bound() {
        // 1 % of 80 fF is 0.8 fF
        let inside = spef_check("tt_25c", "inside", 80.79, 80.0, 1.0);
        let past = spef_check("tt_25c", "past", 79.19, 80.0, 1.0);
        assert!(inside.ratio < 1.0 && past.ratio > 1.0, "{} {}", inside.ratio, past.ratio);
        let thousand = spef_check("tt_25c", "scaled", 80_000.0, 80.0, 1.0);
        assert!((thousand.ratio - 99_900.0).abs() < 1e-6);
        for checks in [vec![inside.clone(), past.clone()], vec![past.clone(), inside.clone()]] {
            assert!(spef_figures(&checks).unwrap().starts_with(&format!("spef = {:.6}\n", past.ratio)));
        }
        assert!(spef_figures(&[]).is_err());
    }

    #[test]
    fn sta_figure_is_the_larger_share() {
        let value = |ratio: f64| Readback { corner: "tt_25c".into(), case: "stage".into(), pin: "far/A".into(), input_rises: true, quantity: "delay", zephrc: 1.0, opensta: 1.0, ratio };
        let check = |ratio: f64| ElmoreCheck { corner: "tt_25c".into(), case: "stage".into(), receiver: "far/A".into(), rises: true, opensta: 1.0, hand: 1.0, ratio };
        let summary = |readback: Vec<Readback>, elmore: Vec<ElmoreCheck>| StaSummary { corners: vec!["tt_25c".into()], files: 2, readback, elmore };
        let text = sta_figures(&summary(vec![value(0.2), value(0.5)], vec![check(0.9), check(0.1)])).unwrap();
        assert!(text.starts_with("sta = 0.900000\nsta_readback = 0.500000\nsta_elmore = 0.900000\n"), "{text}");
        let text = sta_figures(&summary(vec![value(1.2)], vec![check(0.3)])).unwrap();
        assert!(text.starts_with("sta = 1.200000\n"), "{text}");
        assert!(sta_figures(&summary(Vec::new(), vec![check(0.3)])).is_err());
        assert!(sta_figures(&summary(vec![value(0.1)], Vec::new())).is_err());
    }

    #[test]
    fn worst_is_the_first_largest_in_either_order() {
        let values = [1.0, 3.0, 2.0, 3.0];
        assert!(std::ptr::eq(worst(&values, |value| *value).unwrap(), &values[1]));
        let reversed = [3.0, 1.0];
        assert!(std::ptr::eq(worst(&reversed, |value| *value).unwrap(), &reversed[0]));
        let empty: [f64; 0] = [];
        assert!(worst(&empty, |value| *value).is_none());
    }

    #[test]
    fn pin_capacitance_is_read_from_the_liberty() {
        let sample = PathBuf::from("lib/ci/zephrc_R_tt_25c.lib");
        let rise = pin_capacitance(std::slice::from_ref(&sample), "INVx3_ASAP7_75t_R", "A", true).unwrap();
        let fall = pin_capacitance(std::slice::from_ref(&sample), "INVx3_ASAP7_75t_R", "A", false).unwrap();
        assert!(rise > 0.5 && rise < 5.0 && fall > 0.5 && fall < 5.0 && rise != fall, "{rise} {fall}");
        assert!(pin_capacitance(std::slice::from_ref(&sample), "INVx3_ASAP7_75t_L", "A", true).unwrap_err().to_string().contains("no library"));
        assert!(pin_capacitance(std::slice::from_ref(&sample), "INVx3_ASAP7_75t_R", "B", true).is_err());
        assert!(pin_capacitance(&[PathBuf::from("lib/ci/none.lib")], "INVx3_ASAP7_75t_R", "A", true).is_err());
        let folder = crate::scratch::Scratch::new("pin-capacitance-test").unwrap();
        let garbled = folder.join("garbled.lib");
        let text = std::fs::read_to_string(&sample).unwrap();
        std::fs::write(&garbled, text.replacen("rise_capacitance : ", "rise_capacitance : x", 1)).unwrap();
        assert!(pin_capacitance(&[garbled], "INVx3_ASAP7_75t_R", "A", true).is_err());
    }

    /// The test stage in R cells, its wire from the solver's network at 0.01 kOhm and 0.2 fF per um
    fn timed_in_opensta(folder: &Path, edit: Option<(&str, &str, &str)>) -> Result<TimedCase> {
        let case = case(&crate::case::stage::tests::STAGE.replace("flavour = \"L\"", "flavour = \"R\"").replace("flavour = \"SL\"", "flavour = \"R\""));
        let network = stage::network(&case, &corner(), RC)?;
        let mut results = both(&case);
        for result in &mut results {
            result.network = network.clone();
        }
        let libraries = vec![std::fs::canonicalize("lib/ci/zephrc_R_tt_25c.lib")?];
        let made = Provenance { text: "test".into(), date: "2026-12-21".into(), version: "zephrc".into() };
        let files = stage_files::write_all(folder, &case, &results, &corner(), &libraries, &made)?;
        if let Some((kind, from, to)) = edit {
            let path = if kind == "sdf" { &files.sdf } else { &files.spef };
            let text = std::fs::read_to_string(path)?;
            assert!(text.contains(from), "{from}");
            std::fs::write(path, text.replace(from, to))?;
        }
        let report = opensta::run(&files.sta, Path::new("."))?;
        Ok(TimedCase { case, rc: RC, results, files, libraries, report })
    }

    #[test]
    fn opensta_reads_back_what_was_written() {
        let bound = Bound { percent: 5.0, floor: 2.0 };
        let scratch = crate::scratch::Scratch::new("opensta-readback-test").unwrap();
        let folder = scratch.join("stage");
        let timed = timed_in_opensta(&folder, None).unwrap();
        let values = readback(&timed, bound, bound).unwrap();
        assert_eq!(values.len(), 2 * (2 + 2 * 2));
        for value in &values {
            assert!(value.ratio < 1e-3, "{value:?}");
        }
        let far = values.iter().find(|value| value.pin == "far/A" && !value.input_rises && value.quantity == "delay").unwrap();
        assert_eq!((far.zephrc, far.opensta), (80.0, 80.0));
        for check in elmore_checks(&timed, &corner()).unwrap() {
            assert!(check.ratio < 1e-2, "{check:?}");
        }
        assert!((timed.report.wire_ff - 400.0 * 0.2).abs() < 1e-4, "{}", timed.report.wire_ff);

        // An Elmore delay 1.01 % off the hand calculation is past the bound, and 0.99 % is inside it
        let hand = elmore_checks(&timed, &corner()).unwrap()[0].hand;
        for (share, past) in [(1.0101, true), (0.9901, false)] {
            let mut shifted = timed_in_opensta(&folder, None).unwrap();
            shifted.report.elmore.iter_mut().filter(|elmore| elmore.rises).take(1).for_each(|elmore| elmore.ps = share * hand);
            let ratio = elmore_checks(&shifted, &corner()).unwrap()[0].ratio;
            assert_eq!(ratio > 1.0, past, "{share}: {ratio}");
        }

        // A wrong timescale and swapped edges fail the readback
        let _ = std::fs::remove_dir_all(&folder);
        let slow = timed_in_opensta(&folder, Some(("sdf", "(TIMESCALE 1ps)", "(TIMESCALE 1ns)"))).unwrap();
        let worst_slow = readback(&slow, bound, bound).unwrap().into_iter().map(|value| value.ratio).fold(0.0, f64::max);
        assert!(worst_slow > 100.0, "{worst_slow}");
        let _ = std::fs::remove_dir_all(&folder);
        let swapped = timed_in_opensta(&folder, Some(("sdf", "(IOPATH A Y (18.0000:18.0000:18.0000) (15.0000:15.0000:15.0000))", "(IOPATH A Y (15.0000:15.0000:15.0000) (18.0000:18.0000:18.0000))"))).unwrap();
        let worst_swapped = readback(&swapped, bound, bound).unwrap().into_iter().map(|value| value.ratio).fold(0.0, f64::max);
        assert!(worst_swapped >= 1.5, "{worst_swapped}");

        // So does a SPEF resistance unit off by 1000
        let _ = std::fs::remove_dir_all(&folder);
        let ohms = timed_in_opensta(&folder, Some(("spef", "*R_UNIT 1 KOHM", "*R_UNIT 1 OHM"))).unwrap();
        let worst_elmore = elmore_checks(&ohms, &corner()).unwrap().into_iter().map(|check| check.ratio).fold(0.0, f64::max);
        assert!(worst_elmore > 90.0, "{worst_elmore}");
    }
}
