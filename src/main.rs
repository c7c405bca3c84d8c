//! zephrc command line

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use std::path::PathBuf;
use zephrc::catalogue::{cells, corner, grid, variant};
use zephrc::characterise::immunity::{self, ReceiverPins};
use zephrc::characterise::{self, Options, Request};
use zephrc::kit::{Flavour, Kit};
use zephrc::model::driver::CellModel;
use zephrc::model::model_path;
use zephrc::verify::rc;
use zephrc::write::design_rules::SlewLimits;
use zephrc::write::{kit_error, liberty};

#[derive(Parser)]
#[command(name = "zephrc", version, about = "Delay and noise calculator for driver-wire-receiver stages on ASAP7")]
struct Cli {
    /// Build folder
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    /// Locked file that defines the corners
    #[arg(long, default_value = "signoff/zephrc.limits.toml", global = true)]
    limits: PathBuf,
    /// Process kit
    #[arg(long, default_value = "asap7", global = true)]
    kit: String,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise cells with ngspice and write their models
    Characterise {
        #[command(flatten)]
        selection: Selection,
        /// ngspice workers (default: one per core)
        #[arg(short = 'j', long, value_parser = worker_count)]
        jobs: Option<usize>,
        /// Grid step of the capacitance tables (V)
        #[arg(long, default_value_t = 0.175)]
        capacitance_step: f64,
        /// Grid step of the current tables of stages with an internal node (V)
        #[arg(long, default_value_t = 0.035)]
        node_current_step: f64,
        /// Grid step of the coupling tables of stages with an internal node (V)
        #[arg(long, default_value_t = 0.175)]
        node_capacitance_step: f64,
        /// Model every arc with one node, ignoring the cell table's internal nodes, to measure what they gain
        #[arg(long)]
        single_node: bool,
        /// Characterise at this temperature (C) in place of the corner's, as corner PROCESS_TEMPc, to measure interpolation in temperature
        #[arg(long, conflicts_with = "variant", allow_negative_numbers = true)]
        temperature: Option<f64>,
    },
    /// Characterise the noise immunity of receiver pins with ngspice and write their noise models
    Noise {
        #[command(flatten)]
        selection: NoiseSelection,
        /// ngspice workers (default: one per core)
        #[arg(short = 'j', long, value_parser = worker_count)]
        jobs: Option<usize>,
        /// Glitch widths (ps), comma separated, in place of the tables' own axis, for studies
        #[arg(long, value_delimiter = ',')]
        widths: Option<Vec<f64>>,
        /// Output loads (fF), comma separated, in place of the tables' own axis, for studies
        #[arg(long, value_delimiter = ',')]
        loads: Option<Vec<f64>>,
        /// Largest transient step (ps) in place of the tables' own, for studies
        #[arg(long)]
        ceiling: Option<f64>,
    },
    /// Worst linear-interpolation error of coarse immunity axes, on and midway between their points, against dense noise models
    NoiseAxes {
        /// Dense noise models, whose axes hold every coarse point and every point midway between two
        #[arg(required = true)]
        dense: Vec<PathBuf>,
        /// Coarse glitch widths (ps), comma separated
        #[arg(long, value_delimiter = ',', required = true)]
        widths: Vec<f64>,
        /// Coarse output loads (fF), comma separated
        #[arg(long, value_delimiter = ',', required = true)]
        loads: Vec<f64>,
        /// Locked accuracy bounds, for the [noise] immunity bound
        #[arg(long, default_value = "signoff/gates.toml")]
        gates: PathBuf,
    },
    /// Largest difference of each immunity curve from a reference noise model on the same axes
    NoiseCompare {
        /// Noise model compared
        model: PathBuf,
        /// Noise model of the same cell and corner taken as the reference
        reference: PathBuf,
    },
    /// Write Liberty libraries from the cell models
    Liberty {
        #[command(flatten)]
        selection: Selection,
        /// Solver threads (default: one per core)
        #[arg(short = 'j', long, value_parser = worker_count)]
        jobs: Option<usize>,
    },
    /// Histograms of the error against the kit's tables, from a signoff run's report
    KitError {
        /// signoff's output folder of the run
        #[arg(long, default_value = "build/signoff/zephrc-ci")]
        signoff: PathBuf,
        /// Corner of the kit's tables, as named in the limits file (tt_25c, ss_100c or ff_0c)
        #[arg(long, default_value = "tt_25c")]
        corner: String,
        /// Folder of the pictures
        #[arg(long, default_value = "build/histograms")]
        pictures: PathBuf,
        /// Also write the report here
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Short report of a library sign-off run: verdict, checks, worst arc per corner, kit median per flavour
    LibraryReport {
        /// signoff's output folder of the run
        #[arg(long, default_value = "build/signoff/zephrc-full")]
        signoff: PathBuf,
        /// Also write the report here
        #[arg(long)]
        report: Option<PathBuf>,
        /// How the libraries were built, for the report's header
        #[arg(long)]
        built_by: String,
    },
    /// Compare the timing tables of two libraries, as a share of the arc bound
    CompareLibraries {
        /// Reference library, whose grid points are compared
        reference: PathBuf,
        /// Library interpolated at those points
        other: PathBuf,
    },
    /// Solve one stage or line case and write its report under the build folder's cases/CASE/
    Run {
        /// Stage or line case file (tests/cases/stages/NAME.toml, tests/cases/lines/NAME.toml)
        case: PathBuf,
        /// Corner of a `corner` profile (tt_25c by default); a profile that sets its own temperatures runs at tt_25c only
        #[arg(long)]
        corner: Option<String>,
    },
    /// Write the stage cases drawn with a fixed seed off every characterisation grid
    DrawStages {
        /// Seed of the draw; the committed cases are drawn with the default
        #[arg(long, default_value_t = zephrc::case::draw::SEED)]
        seed: u64,
        /// Folder that the case files are written into
        #[arg(long, default_value = "tests/cases/stages")]
        folder: PathBuf,
    },
    /// Compare zephrc with fresh ngspice runs and print figures for signoff
    Verify {
        #[command(subcommand)]
        what: Verify,
    },
}

#[derive(Subcommand)]
enum Verify {
    /// Each arc's model against transient runs of the kit netlist, side state by side state
    Arcs {
        #[command(flatten)]
        selection: Selection,
        /// Input slews (ps), comma separated
        #[arg(long, value_delimiter = ',', default_value = "5,20,80,240")]
        slews: Vec<f64>,
        /// Output loads (fF), comma separated
        #[arg(long, value_delimiter = ',', default_value = "0.72,2.88,11.52,46.08")]
        loads: Vec<f64>,
        /// Also write the table here
        #[arg(long)]
        report: Option<PathBuf>,
        /// ngspice workers (default: one per core)
        #[arg(short = 'j', long, value_parser = worker_count)]
        jobs: Option<usize>,
    },
    /// Models interpolated in temperature against models characterised directly at the same temperature
    Temperature {
        /// Corner whose process and supply the temperatures share
        #[arg(long, default_value = "tt_25c")]
        corner: String,
        /// Cells by kind, comma separated
        #[arg(long, value_delimiter = ',', default_value = "INVx3")]
        cells: Vec<String>,
        /// Flavours, comma separated
        #[arg(long, value_delimiter = ',', default_value = "R,L,SL")]
        flavours: Vec<String>,
        /// Temperatures (C) characterised directly with `characterise --temperature`
        #[arg(long, value_delimiter = ',', default_value = "37.5,87.5,137.5", allow_hyphen_values = true)]
        at: Vec<f64>,
        /// Locked accuracy bounds
        #[arg(long, default_value = "signoff/gates.toml")]
        gates: PathBuf,
        /// Fail when the worst share of the [stages] bound exceeds this
        #[arg(long)]
        limit: Option<f64>,
        /// Also write the report here
        #[arg(long)]
        report: Option<PathBuf>,
        /// Solver threads (default: one per core)
        #[arg(short = 'j', long, value_parser = worker_count)]
        jobs: Option<usize>,
    },
    /// The solver against ngspice on identical linear RC netlists
    Rc {
        /// Folder of RC case files
        #[arg(long, default_value = "tests/cases/rc")]
        cases: PathBuf,
        #[command(flatten)]
        bench: Bench,
    },
    /// Every stage's SPEF and SDF read by OpenSTA, its annotated values and Elmore delays read back, as a signoff bench
    Sta {
        #[command(flatten)]
        stages: StageCorners,
        #[command(flatten)]
        bench: Bench,
    },
    /// Every stage's SPEF capacitance as OpenSTA reads it against the wire model, as a signoff bench
    Spef {
        #[command(flatten)]
        stages: StageCorners,
        #[command(flatten)]
        bench: Bench,
    },
    /// Repeated line cases on the solver against transistor-level ngspice, as a signoff bench
    Lines {
        /// Folder of line case files
        #[arg(long, default_value = "tests/cases/lines")]
        cases: PathBuf,
        #[command(flatten)]
        bench: Bench,
    },
    /// Receiver immunity curves played back in ngspice against signoff's netlist, as a signoff bench
    Noise {
        /// Build variant whose noise sample is played back
        #[arg(long, default_value = "ci")]
        variant: String,
        /// Variants file
        #[arg(long, default_value = "variants.toml")]
        variants: PathBuf,
        #[command(flatten)]
        bench: Bench,
    },
    /// Stage cases on the solver against transistor-level ngspice, as a signoff bench
    Stages {
        /// Folder of stage case files
        #[arg(long, default_value = "tests/cases/stages")]
        cases: PathBuf,
        #[command(flatten)]
        bench: Bench,
    },
}

/// The stage cases of an OpenSTA bench and the corners it runs them at
#[derive(clap::Args)]
struct StageCorners {
    /// Folder of stage case files
    #[arg(long, default_value = "tests/cases/stages")]
    cases: PathBuf,
    /// Corners to run the cases at, comma separated
    #[arg(long, value_delimiter = ',', default_value = "tt_25c,ss_100c,ff_0c")]
    corners: Vec<String>,
}

/// Options of a verify command that signoff runs as a bench
#[derive(clap::Args)]
struct Bench {
    /// Locked accuracy bounds
    #[arg(long, default_value = "signoff/gates.toml")]
    gates: PathBuf,
    /// Run folder (default: $SIGNOFF_DIR/BENCH under signoff, else BUILD/verify/BENCH)
    #[arg(long)]
    output: Option<PathBuf>,
    /// Also write the report here
    #[arg(long)]
    report: Option<PathBuf>,
    /// ngspice workers (default: one per core)
    #[arg(short = 'j', long, value_parser = worker_count)]
    jobs: Option<usize>,
}

impl Bench {
    /// Run folder: the option, else NAME under signoff's folder, else `fallback`
    fn folder(&self, name: &str, fallback: PathBuf) -> PathBuf {
        self.output.clone().unwrap_or_else(|| match std::env::var_os("SIGNOFF_DIR") {
            Some(folder) => PathBuf::from(folder).join(name),
            None => fallback,
        })
    }

    /// Writes the report into the run folder, and where `--report` asks
    fn write(&self, folder: &std::path::Path, text: &str) -> Result<()> {
        for path in std::iter::once(folder.join("report.md")).chain(self.report.clone()) {
            std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
            eprintln!("wrote {}", path.display());
        }
        Ok(())
    }
}

/// Worker count of `-j`, at least one
/// Options of the OpenSTA bench `name`, whose run folder is NAME under signoff's or the build folder's
fn sta_options(build: &std::path::Path, limits: &std::path::Path, name: &str, stages: StageCorners, bench: &Bench) -> zephrc::verify::sta::StaOptions {
    let StageCorners { cases, corners } = stages;
    zephrc::verify::sta::StaOptions {
        cases,
        gates: bench.gates.clone(),
        limits: limits.to_path_buf(),
        build: build.to_path_buf(),
        output: bench.folder(name, build.join("verify").join(name)),
        workers: workers(bench.jobs),
        corners,
    }
}

fn worker_count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("the worker count must be at least 1".into()),
        Ok(count) => Ok(count),
        Err(_) => Err(format!("'{text}' is not a worker count (a whole number, at least 1)")),
    }
}

fn workers(jobs: Option<usize>) -> usize {
    jobs.unwrap_or_else(|| std::thread::available_parallelism().map(usize::from).unwrap_or(1))
}

/// Names the commit that a report comes from.
fn provenance(command: &str) -> String {
    let described = std::process::Command::new("git")
        .args(["describe", "--always", "--dirty", "--abbrev=7"])
        .output()
        .ok()
        .filter(|output| output.status.success())
        .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string());
    match described {
        Some(commit) => format!("Written by `{command}` on commit {commit}."),
        None => format!("Written by `{command}`; the commit could not be read from git."),
    }
}

#[derive(clap::Args)]
struct Selection {
    /// Corner, as named in the limits file (tt_25c by default); with --variant, that corner of the variant only
    #[arg(long)]
    corner: Option<String>,
    /// Build variant of the variants file, in place of --cells: its cells at each of its corners
    #[arg(long, conflicts_with = "cells")]
    variant: Option<String>,
    /// Variants file
    #[arg(long, default_value = "variants.toml")]
    variants: PathBuf,
    /// Cells by kind, comma separated
    #[arg(long, value_delimiter = ',', default_value = "INVx3,BUFx4f,NAND2xp5,AOI21xp5,XOR2xp5,MAJIxp5")]
    cells: Vec<String>,
    /// Flavours, comma separated; with --variant, those of its flavours that are named here
    #[arg(long, value_delimiter = ',', default_value = "R,L,SL")]
    flavours: Vec<String>,
}

impl Selection {
    fn corner_name(&self) -> &str {
        self.corner.as_deref().unwrap_or("tt_25c")
    }

    fn requests(&self) -> Result<Vec<Request<'static>>> {
        requests(&parse_flavours(&self.flavours)?, &every_flavour(&self.cells))
    }

    /// Corners and the requests at each: the variant's, or the one corner and the cells given
    fn plan(&self, limits: &std::path::Path) -> Result<Vec<(corner::Corner, Vec<Request<'static>>)>> {
        match &self.variant {
            None => Ok(vec![(corner::find_corner(limits, self.corner_name())?, self.requests()?)]),
            Some(name) => {
                let corners = corner::read_corners(limits)?;
                let variant = variant::read_variant(&self.variants, name, &corners)?;
                let flavours = parse_flavours(&self.flavours)?;
                if let Some(only) = &self.corner {
                    anyhow::ensure!(!variant.cells(only).is_empty(), "variant {name} builds nothing at corner {only}");
                }
                variant
                    .corners
                    .iter()
                    .filter(|(corner, _)| self.corner.as_ref().is_none_or(|only| only == corner))
                    .map(|(corner, entries)| Ok((corner::find_corner(limits, corner)?, requests(&flavours, entries)?)))
                    .collect()
            }
        }
    }
}

/// Receiver pins to characterise for noise: a variant's noise sample, or the cells given at one corner
#[derive(clap::Args)]
struct NoiseSelection {
    /// Corner, as named in the limits file (tt_25c by default); with --variant, that corner of the variant only
    #[arg(long)]
    corner: Option<String>,
    /// Build variant of the variants file whose noise sample is characterised at each of its corners
    #[arg(long)]
    variant: Option<String>,
    /// Variants file
    #[arg(long, default_value = "variants.toml")]
    variants: PathBuf,
    /// Cells by kind, comma separated (default: every kind); with --variant, those of its sample named here
    #[arg(long, value_delimiter = ',')]
    cells: Option<Vec<String>>,
    /// Flavours, comma separated (default: R, L and SL); with --variant, those of its sample named here
    #[arg(long, value_delimiter = ',')]
    flavours: Option<Vec<String>>,
    /// Input pins, comma separated (default: every input pin of each cell, or every pin of the sample)
    #[arg(long, value_delimiter = ',')]
    pins: Option<Vec<String>>,
}

impl NoiseSelection {
    fn plan(&self, limits: &std::path::Path) -> Result<Vec<(corner::Corner, Vec<ReceiverPins>)>> {
        let corners = corner::read_corners(limits)?;
        let kinds = match &self.cells {
            Some(names) => names.iter().map(|name| cells::find(name)).collect::<Result<Vec<_>>>()?,
            None => cells::CELLS.iter().collect(),
        };
        let flavours = match &self.flavours {
            Some(names) => parse_flavours(names)?,
            None => Flavour::ALL.to_vec(),
        };

        // the variant's sample, or every pin of the cells given
        let mut plan = Vec::new();
        match &self.variant {
            None => {
                let corner = corner::find_corner(limits, self.corner.as_deref().unwrap_or("tt_25c"))?;
                let mut receivers: Vec<ReceiverPins> = Vec::new();
                for &flavour in &flavours {
                    for &kind in &kinds {
                        if !receivers.iter().any(|known| known.flavour == flavour && known.kind.base == kind.base) {
                            receivers.push(ReceiverPins { flavour, kind, pins: kind.pins().iter().map(|pin| pin.to_string()).collect() });
                        }
                    }
                }
                plan.push((corner, receivers));
            }
            Some(name) => {
                if let Some(only) = &self.corner {
                    anyhow::ensure!(corners.iter().any(|known| &known.name == only), "corner '{only}' is not in {}", limits.display());
                }
                for corner in corners.iter().filter(|corner| self.corner.as_ref().is_none_or(|only| *only == corner.name)) {
                    let mut receivers = Vec::new();
                    for (cell, pins) in variant::noise_sample(&self.variants, name, &corner.name, &corners)? {
                        let (kind, flavour) = cells::by_name(&cell)?;
                        if kinds.iter().any(|known| known.base == kind.base) && flavours.contains(&flavour) {
                            receivers.push(ReceiverPins { flavour, kind, pins });
                        }
                    }
                    plan.push((corner.clone(), receivers));
                }
            }
        }

        // narrow to the pins given, each of which some cell must have
        if let Some(pins) = &self.pins {
            for pin in pins {
                let known = plan.iter().flat_map(|(_, receivers)| receivers).any(|receiver| receiver.kind.pins().contains(&pin.as_str()));
                anyhow::ensure!(known, "no selected cell has an input pin {pin}");
            }
            for (_, receivers) in plan.iter_mut() {
                for receiver in receivers.iter_mut() {
                    receiver.pins.retain(|pin| pins.contains(pin));
                }
            }
        }
        for (_, receivers) in plan.iter_mut() {
            receivers.retain(|receiver| !receiver.pins.is_empty());
        }
        plan.retain(|(_, receivers)| !receivers.is_empty());
        anyhow::ensure!(
            !plan.is_empty(),
            "the selection holds no receiver pin{}",
            self.variant.as_ref().map(|name| format!(" of variant {name}'s noise sample")).unwrap_or_default()
        );
        Ok(plan)
    }
}

fn parse_flavours(names: &[String]) -> Result<Vec<Flavour>> {
    names.iter().map(|name| Flavour::parse(name)).collect()
}

/// Entries that build each kind in every flavour
fn every_flavour(kinds: &[String]) -> Vec<variant::Entry> {
    kinds.iter().map(|kind| variant::Entry::every_flavour(kind)).collect()
}

/// Requests in flavour order, each cell kind in the flavours that both its entry and `flavours` name
fn requests(flavours: &[Flavour], entries: &[variant::Entry]) -> Result<Vec<Request<'static>>> {
    let mut requests = Vec::new();
    for &flavour in flavours {
        for entry in entries.iter().filter(|entry| entry.builds(flavour)) {
            let kind = cells::find(&entry.kind)?;
            if !requests.iter().any(|known: &Request| known.flavour == flavour && known.kind.base == kind.base) {
                requests.push(Request { flavour, kind });
            }
        }
    }
    Ok(requests)
}

/// Print a report, and write it to `path` as well when one is given
fn emit(text: &str, path: Option<PathBuf>) -> Result<()> {
    print!("{text}");
    if let Some(path) = path {
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        eprintln!("wrote {}", path.display());
    }
    Ok(())
}

/// Print a phase's wall time as `make check` does, and append it to the build's phase log
fn phase(build: &std::path::Path, name: &str, elapsed: std::time::Duration) -> Result<()> {
    use std::io::Write;
    let line = format!("phase {name}: {:.0} s", elapsed.as_secs_f64());
    eprintln!("{line}");
    std::fs::create_dir_all(build)?;
    let path = build.join("phases.log");
    let mut log = std::fs::OpenOptions::new().create(true).append(true).open(&path).with_context(|| format!("cannot write {}", path.display()))?;
    writeln!(log, "{line}")?;
    Ok(())
}

/// Solves a line case for both input edges and writes its report
fn run_line(paths: (&std::path::Path, &std::path::Path, &str), path: &std::path::Path, corner: Option<&str>) -> Result<()> {
    let (build, limits, kit) = paths;
    use zephrc::analysis::{line, stage};
    use zephrc::case::line::LineCase;
    let case = LineCase::read(path)?;
    let within = || format!("line case {}", path.display());
    let corners = corner::read_corners(limits)?;
    let corner = stage::case_corner(&case.profile, corner, &corners).with_context(within)?;
    let setup = zephrc::kit::rc::RcSetup::read(&Kit::open(kit)?.rc_setup()?)?;
    let rc = setup.layer(&case.wire.layer).with_context(|| format!("line case {}, [wire] layer", path.display()))?;

    // Name every model the case lacks before solving, the repeater at the sizing corner too
    let mut models = stage::Models::new(build, &corners, &corner);
    let sizing_corner = line::sizing_corner(&corners)?;
    let mut typical = stage::Models::new(build, &corners, &sizing_corner);
    let placements = line::placements(&case, &corner)?;
    let sizing = [line::sizing_placement(&case, &sizing_corner)?];
    let mut missing = models.missing(&placements).with_context(within)?;
    for lacking in typical.missing(&sizing).with_context(within)? {
        if !missing.iter().any(|(_, _, path)| *path == lacking.2) {
            missing.push(lacking);
        }
    }
    if !missing.is_empty() {
        let ci = variant::read_variant(std::path::Path::new("variants.toml"), "ci", &corners)?;
        anyhow::bail!("{}: {}", within(), stage::missing_models(build, &missing, &ci, "the case needs"));
    }

    let instances = [case.repeater.instance()?, case.receiver.instance()];
    let libraries = stage::library_files(build, &instances, &corner.name, &format!("the report of line {} takes its slew limits from it", case.name))?;

    let bus = line::size(&case, &mut typical, &sizing_corner, rc).with_context(within)?;
    eprintln!("  bus: {} repeaters of {} copies, {}", bus.repeaters, bus.copies, bus.describe());
    let results = line::solve_both(&case, &bus, &corner, rc, &mut models).with_context(within)?;
    for result in &results {
        eprintln!(
            "  {} input: {} stages, {:.2} ps to the far end, {} time points in {:.3} s",
            if result.input_rises { "rise" } else { "fall" },
            result.stages.len(),
            result.delay,
            result.steps,
            result.seconds
        );
    }
    let mut text = zephrc::write::line_report::report(&case, &results, &provenance(&command_line()));
    text.push_str(&zephrc::write::line_report::design_rules(&case, &results, &SlewLimits::read(&libraries)?)?);
    let folder = build.join("cases").join(&case.name);
    claim_folder(&folder, path, zephrc::write::case_folder::Kind::Line)?;
    emit(&text, Some(folder.join(stage::report_name(&case.name, &corner.name))))
}

/// Empties a case's output folder when another case file's run wrote it, and says so
fn claim_folder(folder: &std::path::Path, case: &std::path::Path, kind: zephrc::write::case_folder::Kind) -> Result<()> {
    use zephrc::write::case_folder::{Claim, claim};
    if let Claim::Emptied { previous } = claim(folder, case, kind)? {
        eprintln!("emptied {}, which held {previous}", folder.display());
    }
    Ok(())
}

/// signoff's corner and the options of a bench that runs a folder of cases against its netlist
fn case_bench(paths: (&std::path::Path, &std::path::Path), name: &str, cases: &std::path::Path, bench: &Bench) -> Result<(zephrc::verify::bench::Signoff, zephrc::verify::bench::CaseBenchOptions)> {
    let (build, limits) = paths;
    let signoff = zephrc::verify::bench::Signoff::from_env()?;
    let output = bench.folder(name, build.join("verify").join(name).join(&signoff.corner));
    let options = zephrc::verify::bench::CaseBenchOptions {
        cases: cases.to_path_buf(),
        gates: bench.gates.clone(),
        limits: limits.to_path_buf(),
        build: build.to_path_buf(),
        output,
        workers: workers(bench.jobs),
    };
    Ok((signoff, options))
}

/// The first line of a bench report: the command, the commit and the ngspice workers
fn bench_header(workers: usize) -> String {
    format!("{} The ngspice runs used {}.", provenance(&command_line()), zephrc::count(workers, "worker"))
}

/// This run's command line, starting with "zephrc"
fn command_line() -> String {
    std::iter::once("zephrc".to_string()).chain(std::env::args().skip(1)).collect::<Vec<_>>().join(" ")
}

fn main() {
    if let Err(error) = run(Cli::parse()) {
        eprintln!("zephrc: error: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Characterise { selection, jobs, capacitance_step, node_current_step, node_capacitance_step, single_node, temperature } => {
            let kit = Kit::open(&cli.kit)?;
            let workers = workers(jobs);
            let mut options = Options::new(&cli.build, workers);
            options.capacitance_step = capacitance_step;
            options.node_current_step = node_current_step;
            options.node_capacitance_step = node_capacitance_step;
            options.single_node = single_node;
            let started = std::time::Instant::now();
            let mut count = 0;
            for (mut corner, requests) in selection.plan(&cli.limits)? {
                if let Some(temperature) = temperature {
                    corner = corner.at_temperature(temperature)?;
                }
                let corner_started = std::time::Instant::now();
                let written = characterise::characterise(&kit, &corner, &requests, &options)?;
                eprintln!("characterised {} at {} in {:.1} s", zephrc::count(written.len(), "cell"), corner.label(), corner_started.elapsed().as_secs_f64());
                phase(&cli.build, &format!("characterise {}", corner.name), corner_started.elapsed())?;
                count += written.len();
            }
            eprintln!("characterised {} in {:.1} s", zephrc::count(count, "cell"), started.elapsed().as_secs_f64());
            Ok(())
        }
        Command::Noise { selection, jobs, widths, loads, ceiling } => {
            let kit = Kit::open(&cli.kit)?;
            let mut options = immunity::Options::new(&cli.build, workers(jobs));
            if let Some(widths) = widths {
                options.widths = widths;
            }
            if let Some(loads) = loads {
                options.loads = loads;
            }
            if let Some(ceiling) = ceiling {
                options.ceiling = ceiling;
            }
            let plan = selection.plan(&cli.limits)?;
            for (corner, receivers) in &plan {
                let named: Vec<String> = receivers.iter().map(|receiver| format!("{} {}", receiver.cell(), receiver.pins.join(" "))).collect();
                eprintln!("noise at {}: {}", corner.label(), named.join(", "));
            }
            let started = std::time::Instant::now();
            let written = immunity::characterise(&kit, &plan, &options)?;
            eprintln!("wrote {} in {:.1} s", zephrc::count(written.len(), "noise model"), started.elapsed().as_secs_f64());
            Ok(())
        }
        Command::NoiseAxes { dense, widths, loads, gates } => {
            use zephrc::model::noise::NoiseModel;
            let percent = zephrc::verify::gates::bound(&gates, "noise", "immunity_pct_vdd")?;
            println!("| cell | pin | side state | quiet | worst error (mV) | width (ps) | load (fF) | share of bound | points |");
            println!("|---|---|---|---|---|---|---|---|---|");
            let mut worst: f64 = 0.0;
            for path in &dense {
                let model = NoiseModel::read(path)?;
                let bound = percent / 100.0 * model.voltage;
                for error in immunity::axis_errors(&model, &widths, &loads).with_context(|| format!("dense model {}", path.display()))? {
                    println!(
                        "| {} | {} | {} | {} | {:+.2} | {} | {} | {:.3} | {} |",
                        model.cell,
                        error.pin,
                        error.when,
                        error.quiet.name(),
                        1e3 * error.error,
                        error.width,
                        error.load,
                        error.error.abs() / bound,
                        error.points
                    );
                    worst = worst.max(error.error.abs() / bound);
                }
            }
            println!("\nworst interpolation error = {worst:.3} of the [noise] immunity bound ({percent} % of VDD)");
            Ok(())
        }
        Command::NoiseCompare { model, reference } => {
            use zephrc::model::noise::NoiseModel;
            let (compared, known) = (NoiseModel::read(&model)?, NoiseModel::read(&reference)?);
            println!("| pin | side state | quiet | largest difference (mV) | width (ps) | load (fF) | immune in one only |");
            println!("|---|---|---|---|---|---|---|");
            for difference in immunity::differences(&compared, &known)? {
                println!(
                    "| {} | {} | {} | {:+.2} | {} | {} | {} |",
                    difference.pin,
                    difference.when,
                    difference.quiet.name(),
                    1e3 * difference.difference,
                    difference.width,
                    difference.load,
                    difference.immune_in_one
                );
            }
            Ok(())
        }
        Command::KitError { signoff, corner, pictures, report } => {
            let read = |path: PathBuf| std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()));
            let entries = kit_error::read_entries(&read(signoff.join("models").join(format!("reference.{corner}.csv")))?)?;
            let json = read(signoff.join("report.json"))?;
            let arcs = kit_error::worst_arcs(&json, &corner)?;
            let figures: serde_json::Value = serde_json::from_str(&json)?;
            let key = format!("kit_median_error_{corner}_plain_pct");
            let median = figures
                .pointer("/figures")
                .and_then(|all| all.get(&key))
                .and_then(|value| value.as_f64())
                .with_context(|| format!("signoff's report has no figure {key}"))?;
            let verdict = figures.pointer("/verdict").and_then(|verdict| verdict.as_str()).unwrap_or("not recorded");
            let command = command_line();
            let header = format!(
                "{} It reads `models/reference.{corner}.csv` and `report.json` of the signoff run in `{}`, whose verdict was {verdict}. The pictures are in `{}`.",
                provenance(&command),
                signoff.display(),
                pictures.display()
            );
            let text = kit_error::report(&corner, &entries, &arcs, median, &header, &pictures)?;
            eprintln!("kit median at {corner}: {median:.2} % over {} entries", entries.len());
            emit(&text, report)?;
            Ok(())
        }
        Command::LibraryReport { signoff, report, built_by } => {
            use zephrc::write::library_report;
            let read = |path: PathBuf| std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()));
            let json = read(signoff.join("report.json"))?;
            let mut corners = Vec::new();
            let mut entries = std::collections::BTreeMap::new();
            for corner in corner::read_corners(&cli.limits)? {
                let kit_tables = corner.unlike_kit.is_none();
                if kit_tables {
                    let csv = read(signoff.join("models").join(format!("reference.{}.csv", corner.name)))?;
                    entries.insert(corner.name.clone(), kit_error::read_entries(&csv)?);
                }
                corners.push(library_report::CornerInfo { name: corner.name, temperature: corner.temp, kit_tables });
            }
            let header = format!(
                "{} It reads `report.json` and the `models/reference.CORNER.csv` files of the signoff run in `{}`. The libraries were built by {built_by}.",
                provenance(&command_line()),
                signoff.display()
            );
            let mut text = library_report::report(&json, &corners, &entries, &header)?;

            // the noise bench's own report at each corner where it ran
            let mut noise = Vec::new();
            for corner in &corners {
                let path = signoff.join("spec").join("noise").join(&corner.name).join("noise").join("report.md");
                if path.exists() {
                    noise.push((corner.name.clone(), read(path)?));
                }
            }
            anyhow::ensure!(!noise.is_empty(), "the signoff run in {} holds no report of the noise bench", signoff.display());
            text.push_str(&library_report::noise_section(&noise)?);
            emit(&text, report)?;
            Ok(())
        }
        Command::CompareLibraries { reference, other } => {
            let read = |path: &PathBuf| std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()));
            let (reference_name, other_name) = (reference.display().to_string(), other.display().to_string());
            let compared = liberty::compare_libraries((&reference_name, &read(&reference)?), (&other_name, &read(&other)?))?;
            println!("| cell | entries compared | worst table | slew (ps) | load (fF) | reference (ps) | other (ps) | share of bound |");
            println!("|---|---|---|---|---|---|---|---|");
            for difference in &compared.cells {
                let worst = &difference.worst;
                let entries = format!("{} of {}", difference.compared, difference.compared + difference.outside);
                if difference.compared == 0 {
                    println!("| {} | {entries} | none within the other's slew and load range | | | | | |", difference.cell);
                    continue;
                }
                println!(
                    "| {} | {entries} | {} | {} | {} | {:.3} | {:.3} | {:.3} |",
                    difference.cell, difference.table, worst.slew, worst.load, worst.table_ps, worst.solver_ps, worst.ratio
                );
            }
            if compared.cells.iter().any(|difference| difference.outside > 0) {
                println!("\nEntries of the reference outside the other table's slew and load range are not compared.");
            }
            for (name, only) in [(&reference_name, &compared.only_reference), (&other_name, &compared.only_other)] {
                if !only.is_empty() {
                    println!("\nOnly in {name}, not compared: {}.", only.join(", "));
                }
            }
            Ok(())
        }
        Command::Liberty { selection, jobs } => {
            // every corner's cells are solved on one set of threads, then written corner by corner
            let plan = selection.plan(&cli.limits)?;
            let mut models = Vec::new();
            for (corner, requests) in &plan {
                for request in requests {
                    let cell = request.cell();
                    let model = CellModel::read(&model_path(&cli.build, &corner.name, &cell))?;
                    if model.corner != corner.name {
                        anyhow::bail!("model of {cell} is for corner {}, not {}", model.corner, corner.name);
                    }
                    models.push(model);
                }
            }
            let mut solved = liberty::cell_tables(models, workers(jobs))?.into_iter();
            for (corner, requests) in &plan {
                let mut cells: Vec<(Flavour, (CellModel, Vec<liberty::PinTables>))> =
                    requests.iter().map(|request| (request.flavour, solved.next().expect("one result per model"))).collect();
                for flavour in Flavour::ALL {
                    let (mine, rest): (Vec<_>, Vec<_>) = cells.into_iter().partition(|(known, _)| *known == flavour);
                    cells = rest;
                    let mine: Vec<(CellModel, Vec<liberty::PinTables>)> = mine.into_iter().map(|(_, cell)| cell).collect();
                    if mine.is_empty() {
                        continue;
                    }
                    let name = format!("zephrc_{}_{}", flavour.name(), corner.name);
                    let header = liberty::LibraryHeader {
                        name: &name,
                        corner: &corner.name,
                        process: &corner.process,
                        voltage: corner.vdd,
                        temperature: corner.temp,
                    };
                    let text = liberty::library(&header, &mine)?;
                    let folder = cli.build.join("lib").join(&corner.name);
                    std::fs::create_dir_all(&folder)?;
                    let path = folder.join(format!("{name}.lib"));
                    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
                    eprintln!("wrote {}", path.display());
                }
            }
            Ok(())
        }
        Command::Run { case: path, corner } => {
            use zephrc::analysis::stage;
            use zephrc::case::stage::StageCase;
            use zephrc::write::{stage_files, stage_report};
            let (_, text) = zephrc::case::read_named(&path, "case")?;
            if zephrc::case::line::is_line(&text).with_context(|| format!("case {}", path.display()))? {
                return run_line((&cli.build, &cli.limits, &cli.kit), &path, corner.as_deref());
            }
            let case = StageCase::read(&path)?;
            let within = || format!("stage case {}", path.display());
            let corners = corner::read_corners(&cli.limits)?;
            let corner = stage::case_corner(&case.profile, corner.as_deref(), &corners).with_context(within)?;
            let setup = zephrc::kit::rc::RcSetup::read(&Kit::open(&cli.kit)?.rc_setup()?)?;
            let rc = setup.layer(&case.wire.layer).with_context(|| format!("stage case {}, [wire] layer", path.display()))?;

            // Name every model the case lacks before solving
            let mut models = stage::Models::new(&cli.build, &corners, &corner);
            let placements = stage::placements(&case, &corner)?;
            let missing = models.missing(&placements).with_context(within)?;
            if !missing.is_empty() {
                let ci = variant::read_variant(std::path::Path::new("variants.toml"), "ci", &corners)?;
                anyhow::bail!("{}: {}", within(), stage::missing_models(&cli.build, &missing, &ci, "the case needs"));
            }

            let results = stage::solve_both(&case, &corner, rc, &mut models).with_context(within)?;
            let made = provenance(&command_line());
            let mut text = stage_report::report(&case, &results, &made);

            // Write the stage's files and time them in OpenSTA
            let folder = cli.build.join("cases").join(&case.name);
            let libraries = stage::libraries(&cli.build, &case, &corner.name)?;
            claim_folder(&folder, &path, zephrc::write::case_folder::Kind::Stage)?;
            text.push_str(&stage_report::design_rules(&case, &results, &SlewLimits::read(&libraries)?)?);
            let files_provenance = stage_files::Provenance::new(&made);
            let files = stage_files::write_all(&folder, &case, &results, &corner, &libraries, &files_provenance)?;
            let timed = zephrc::opensta::run(&files.sta, std::path::Path::new("."))?;
            text.push_str(&stage_report::opensta_section(&case, &results, &timed)?);
            let report = folder.join(stage::report_name(&case.name, &corner.name));
            emit(&text, Some(report))?;
            for path in [&files.verilog, &files.spef, &files.sdf, &files.slews, &files.sta] {
                eprintln!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::DrawStages { seed, folder } => {
            std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
            for (name, text) in zephrc::case::draw::stage_cases(seed)? {
                let path = folder.join(format!("{name}.toml"));
                std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
                eprintln!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Verify { what: Verify::Arcs { selection, slews, loads, report, jobs } } => {
            let kit = Kit::open(&cli.kit)?;
            let corner = corner::find_corner(&cli.limits, selection.corner_name())?;
            let mut models = Vec::new();
            for request in selection.requests()? {
                let cell = request.cell();
                models.push((request.flavour, CellModel::read(&model_path(&cli.build, &corner.name, &cell))?));
            }
            let options = Options::new(&cli.build, workers(jobs));
            let comparisons = characterise::measure::compare_arcs(&kit, &corner, &models, &slews, &loads, &options)?;
            let command = command_line();
            let text = format!(
                "{} Each arc's model was solved at input slews of {} ps and loads of {} fF and compared with an ngspice transient of the kit netlist at {}.\n\n{}",
                provenance(&command),
                slews.iter().map(f64::to_string).collect::<Vec<_>>().join(", "),
                loads.iter().map(f64::to_string).collect::<Vec<_>>().join(", "),
                corner.label(),
                characterise::measure::table(&comparisons)
            );
            emit(&text, report)?;
            Ok(())
        }
        Command::Verify { what: Verify::Temperature { corner, cells, flavours, at, gates, limit, report, jobs } } => {
            use zephrc::model::driver::TemperatureSet;
            use zephrc::verify::{gates::bound, temperature};
            let base = corner::find_corner(&cli.limits, &corner)?;
            let corners: Vec<corner::Corner> = corner::read_corners(&cli.limits)?
                .into_iter()
                .filter(|other| other.process == base.process && other.vdd == base.vdd)
                .collect();
            // delays and slews are held to the same stage bound, whichever is stricter
            let stage = |quantity: &str| -> Result<temperature::Bound> {
                Ok(temperature::Bound {
                    percent: bound(&gates, "stages", &format!("{quantity}_pct"))?,
                    floor_ps: bound(&gates, "stages", &format!("{quantity}_ps"))?,
                })
            };
            let (delay, slew) = (stage("delay")?, stage("slew")?);
            anyhow::ensure!(delay == slew, "the [stages] bounds of delay and slew differ, and this comparison holds both to one");
            let mut tasks = Vec::new();
            for request in requests(&parse_flavours(&flavours)?, &every_flavour(&cells))? {
                let cell = request.cell();
                let mut models = Vec::new();
                for known in &corners {
                    models.push(CellModel::read(&model_path(&cli.build, &known.name, &cell))?);
                }
                let set = TemperatureSet::new(models)?;
                for &temperature in &at {
                    let direct_corner = base.at_temperature(temperature)?;
                    let direct = CellModel::read(&model_path(&cli.build, &direct_corner.name, &cell))?;
                    anyhow::ensure!(direct.temperature == temperature, "{cell} at {} holds {} C", direct_corner.name, direct.temperature);
                    tasks.push((set.clone(), direct));
                }
            }
            let results = zephrc::threads::map(&tasks, workers(jobs), |_, (set, direct)| temperature::compare(set, direct, delay));
            let differences: Vec<temperature::Difference> = results.into_iter().collect::<Result<_>>()?;
            let command = command_line();
            let header = format!(
                "{} Each model was interpolated linearly in temperature between the characterised corners {} and compared with the model characterised directly at that temperature, over the Liberty grid of {} input slews and {} loads, every arc and edge, delays and slews, as a share of the [stages] bound ({} % or {} ps).",
                provenance(&command),
                corners.iter().map(|known| known.name.as_str()).collect::<Vec<_>>().join(", "),
                grid::liberty::SLEWS.len(),
                grid::liberty::LOADS.len(),
                delay.percent,
                delay.floor_ps
            );
            let text = temperature::report(&differences, &header)?;
            emit(&text, report)?;
            let worst = temperature::worst_difference(&differences)?;
            println!("temperature_interpolation = {:.4}", worst.ratio);
            if let Some(limit) = limit {
                anyhow::ensure!(worst.ratio <= limit, "{} at {} C is {:.3} of the bound, past the limit {limit}", worst.cell, worst.temperature, worst.ratio);
            }
            Ok(())
        }
        Command::Verify { what: Verify::Stages { cases, bench } } => {
            use zephrc::verify::stages;
            let (signoff, options) = case_bench((&cli.build, &cli.limits), "stages", &cases, &bench)?;
            let summary = stages::verify_stages(&options, &signoff, &Kit::open(&cli.kit)?, &provenance(&command_line()))?;
            stages::check_complete(&summary, &cases)?;
            bench.write(&options.output, &stages::report(&summary, &bench_header(options.workers))?)?;
            print!("{}", stages::figures(&summary)?);
            Ok(())
        }
        Command::Verify { what: Verify::Noise { variant, variants, bench } } => {
            use zephrc::verify::noise;
            let signoff = zephrc::verify::bench::Signoff::from_env()?;
            let options = noise::NoiseOptions {
                variant,
                variants,
                gates: bench.gates.clone(),
                limits: cli.limits.clone(),
                build: cli.build.clone(),
                output: bench.folder("noise", cli.build.join("verify").join("noise").join(&signoff.corner)),
                workers: workers(bench.jobs),
            };
            let summary = noise::verify_noise(&options, &signoff, &Kit::open(&cli.kit)?)?;
            bench.write(&options.output, &noise::report(&summary, &bench_header(options.workers))?)?;
            print!("{}", noise::figures(&summary)?);
            Ok(())
        }
        Command::Verify { what: Verify::Lines { cases, bench } } => {
            use zephrc::verify::lines;
            let (signoff, options) = case_bench((&cli.build, &cli.limits), "lines", &cases, &bench)?;
            let summary = lines::verify_lines(&options, &signoff, &Kit::open(&cli.kit)?)?;
            lines::check_complete(&summary, &cases)?;
            bench.write(&options.output, &lines::report(&summary, &bench_header(options.workers))?)?;
            print!("{}", lines::figures(&summary)?);
            Ok(())
        }
        Command::Verify { what: Verify::Sta { stages, bench } } => {
            use zephrc::verify::sta;
            let options = sta_options(&cli.build, &cli.limits, "sta", stages, &bench);
            let output = options.output.clone();
            let made = provenance(&command_line());
            let summary = sta::verify_sta(&options, &Kit::open(&cli.kit)?, &made)?;
            bench.write(&output, &sta::sta_report(&summary, &made)?)?;
            print!("{}", sta::sta_figures(&summary)?);
            Ok(())
        }
        Command::Verify { what: Verify::Spef { stages, bench } } => {
            use zephrc::verify::sta;
            let options = sta_options(&cli.build, &cli.limits, "spef", stages, &bench);
            let output = options.output.clone();
            let made = provenance(&command_line());
            let checks = sta::verify_spef(&options, &Kit::open(&cli.kit)?, &made)?;
            bench.write(&output, &sta::spef_report(&options.corners, &checks, &made)?)?;
            print!("{}", sta::spef_figures(&checks)?);
            Ok(())
        }
        Command::Verify { what: Verify::Rc { cases, bench } } => {
            let output = bench.folder("rc", cli.build.join("verify").join("rc"));
            let options = rc::RcOptions { cases, gates: bench.gates.clone(), output: output.clone(), workers: workers(bench.jobs) };
            let summary = rc::verify_rc(&options)?;
            let command = command_line();
            let cores = std::thread::available_parallelism().map(usize::from).unwrap_or(1);
            let header = format!(
                "{} The ngspice runs used {} on {} available.",
                provenance(&command),
                zephrc::count(options.workers, "worker"),
                zephrc::count(cores, "core")
            );
            bench.write(&output, &rc::report(&summary, &header)?)?;
            print!("{}", rc::figures(&summary)?);
            Ok(())
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parse(arguments: &[&str]) -> Result<Cli, clap::Error> {
        Cli::try_parse_from(std::iter::once("zephrc").chain(arguments.iter().copied()))
    }

    #[test]
    fn line_bench_takes_its_folder_and_workers() {
        let Command::Verify { what: Verify::Lines { cases, bench } } = parse(&["verify", "lines"]).unwrap().command else { panic!("not verify lines") };
        assert_eq!(cases, PathBuf::from("tests/cases/lines"));
        assert_eq!(bench.gates, PathBuf::from("signoff/gates.toml"));
        let Command::Verify { what: Verify::Lines { cases, bench } } = parse(&["verify", "lines", "--cases", "tests/cases/line_study", "-j", "4"]).unwrap().command else { panic!("not verify lines") };
        assert_eq!((cases, bench.jobs), (PathBuf::from("tests/cases/line_study"), Some(4)));
        assert!(parse(&["verify", "lines", "-j", "0"]).is_err());
    }

    #[test]
    fn noise_bench_takes_its_variant_and_workers() {
        let Command::Verify { what: Verify::Noise { variant, variants, bench } } = parse(&["verify", "noise"]).unwrap().command else { panic!("not verify noise") };
        assert_eq!((variant.as_str(), variants, bench.jobs), ("ci", PathBuf::from("variants.toml"), None));
        let Command::Verify { what: Verify::Noise { variant, bench, .. } } = parse(&["verify", "noise", "--variant", "full", "--report", "noise.md", "-j", "2"]).unwrap().command
        else {
            panic!("not verify noise")
        };
        assert_eq!((variant.as_str(), bench.report, bench.jobs), ("full", Some(PathBuf::from("noise.md")), Some(2)));
    }

    #[test]
    fn worker_count_is_at_least_one() {
        for command in [&["characterise"][..], &["noise"], &["liberty"], &["verify", "arcs"], &["verify", "temperature"], &["verify", "rc"], &["verify", "stages"], &["verify", "noise"]] {
            let mut arguments = command.to_vec();
            arguments.extend(["-j", "0"]);
            let error = parse(&arguments).err().expect("-j 0 is refused").to_string();
            println!("{}: {error}", command.join(" "));
            assert!(error.contains("at least 1"), "{error}");
        }
        assert!(parse(&["characterise", "-j", "two"]).is_err());
        assert!(parse(&["characterise", "-j", "-1"]).is_err());
        let Command::Characterise { jobs, .. } = parse(&["characterise", "-j", "1"]).unwrap().command else { panic!("not characterise") };
        assert_eq!(jobs, Some(1));
    }

    #[test]
    fn negative_temperatures_parse() {
        let Command::Characterise { temperature, .. } = parse(&["characterise", "--temperature", "-10"]).unwrap().command else {
            panic!("not characterise")
        };
        assert_eq!(temperature, Some(-10.0));
        let Command::Verify { what: Verify::Temperature { at, .. } } = parse(&["verify", "temperature", "--at", "-10,37.5"]).unwrap().command else {
            panic!("not verify temperature")
        };
        assert_eq!(at, vec![-10.0, 37.5]);
    }

    #[test]
    fn repeated_names_are_merged() {
        let Command::Characterise { selection, .. } = parse(&["characterise", "--cells", "INVx3,NAND2xp5,INVx3", "--flavours", "R,L,R"]).unwrap().command
        else {
            panic!("not characterise")
        };
        let cells: Vec<String> = selection.requests().unwrap().iter().map(|request| request.cell()).collect();
        assert_eq!(cells, ["INVx3_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "INVx3_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"]);
    }

    #[test]
    fn repeated_names_share_no_run_folder() {
        let scratch = zephrc::scratch::Scratch::new("repeated-names").unwrap();
        let build = scratch.to_str().unwrap();
        let mut counts = Vec::new();
        for (cells, flavours) in [("INVx3,MAJIxp5,INVx3", "R,R,L"), ("INVx3,MAJIxp5", "R,L")] {
            let cli = parse(&["--build", build, "characterise", "--cells", cells, "--flavours", flavours, "-j", "3"]).unwrap();
            let Command::Characterise { selection, jobs, .. } = cli.command else { panic!("not characterise") };
            let kit = Kit::open(&cli.kit).unwrap();
            let options = Options::new(&cli.build, workers(jobs));

            // gather every run folder of every corner of the plan
            let mut folders = std::collections::BTreeSet::new();
            for (corner, requests) in selection.plan(&cli.limits).unwrap() {
                let runs = characterise::plan_runs(&kit, &corner, &requests, &options).unwrap();
                for folder in runs.folders() {
                    assert!(folders.insert(folder.clone()), "two jobs run in {}", folder.display());
                }
            }
            println!("--cells {cells} --flavours {flavours}: {} run folders", folders.len());
            counts.push(folders.len());
        }
        assert_eq!(counts[0], counts[1]);
    }

    #[test]
    fn transients_start_first_and_ac_runs_end() {
        let build = zephrc::scratch::Scratch::new("job-order").unwrap();
        let cli = parse(&["--build", build.to_str().unwrap(), "characterise", "--cells", "INVx3,BUFx4f", "--flavours", "R", "-j", "2"]).unwrap();
        let Command::Characterise { selection, jobs, .. } = cli.command else { panic!("not characterise") };
        let kit = Kit::open(&cli.kit).unwrap();
        let (corner, requests) = selection.plan(&cli.limits).unwrap().remove(0);
        let runs = characterise::plan_runs(&kit, &corner, &requests, &Options::new(&cli.build, workers(jobs))).unwrap();
        let rank = |name: &str| match name.rsplit('_').next().unwrap().trim_end_matches(char::is_numeric) {
            "cin" | "cv" => 0,
            "dc" | "dcnode" => 1,
            "ac" | "acnode" => 2,
            other => panic!("unknown run {other}"),
        };
        let ranks: Vec<usize> = runs.jobs.iter().map(|job| rank(&job.name)).collect();
        println!("{:?}", runs.jobs.iter().map(|job| job.name.as_str()).collect::<Vec<_>>());
        assert!(ranks.windows(2).all(|pair| pair[0] <= pair[1]), "{ranks:?}");
        assert!(ranks.contains(&0) && ranks.contains(&1) && ranks.contains(&2));
    }

    #[test]
    fn noise_selection_narrows_the_sample() {
        let plan = |arguments: &[&str]| -> Result<Vec<(String, Vec<String>)>> {
            let cli = parse(arguments).unwrap();
            let Command::Noise { selection, .. } = cli.command else { panic!("not noise") };
            let plan = selection.plan(&cli.limits)?;
            Ok(plan
                .into_iter()
                .map(|(corner, receivers)| (corner.name, receivers.iter().map(|receiver| format!("{}:{}", receiver.cell(), receiver.pins.join("+"))).collect()))
                .collect())
        };
        let named = |corner: &str, pins: &[&str]| (corner.to_string(), pins.iter().map(|pin| pin.to_string()).collect::<Vec<_>>());

        // the CI sample at its three corners, then narrowed by cell, pin and corner
        let sample = plan(&["noise", "--variant", "ci"]).unwrap();
        println!("{sample:?}");
        assert_eq!(
            sample,
            [
                named("tt_25c", &["AOI21xp5_ASAP7_75t_R:B", "INVx3_ASAP7_75t_R:A"]),
                named("ss_100c", &["INVx3_ASAP7_75t_R:A"]),
                named("ff_0c", &["INVx3_ASAP7_75t_R:A"])
            ]
        );
        assert_eq!(plan(&["noise", "--variant", "ci", "--cells", "AOI21xp5"]).unwrap(), [named("tt_25c", &["AOI21xp5_ASAP7_75t_R:B"])]);
        assert_eq!(plan(&["noise", "--variant", "ci", "--corner", "ff_0c"]).unwrap(), [named("ff_0c", &["INVx3_ASAP7_75t_R:A"])]);
        assert_eq!(plan(&["noise", "--variant", "ci", "--pins", "A"]).unwrap().len(), 3);

        // without a variant, every pin of the cells given at one corner
        assert_eq!(plan(&["noise", "--cells", "AOI21xp5", "--flavours", "L,L"]).unwrap(), [named("tt_25c", &["AOI21xp5_ASAP7_75t_L:A1+A2+B"])]);
        assert_eq!(plan(&["noise", "--cells", "AOI21xp5,INVx3", "--flavours", "R", "--pins", "B"]).unwrap(), [named("tt_25c", &["AOI21xp5_ASAP7_75t_R:B"])]);

        // names that select nothing, or that nothing has, fail
        for (arguments, expected) in [
            (&["noise", "--variant", "ci", "--corner", "tt_75c"][..], "holds no receiver pin"),
            (&["noise", "--variant", "ci", "--flavours", "SL"], "holds no receiver pin"),
            (&["noise", "--variant", "ci", "--pins", "Q"], "no selected cell has an input pin Q"),
            (&["noise", "--variant", "ci", "--corner", "nokit_25c"], "nokit_25c"),
            (&["noise", "--variant", "nokit"], "no variant 'nokit'"),
            (&["noise", "--cells", "INVx9"], "INVx9"),
        ] {
            let error = format!("{:#}", plan(arguments).unwrap_err());
            println!("{}: {error}", arguments.join(" "));
            assert!(error.contains(expected), "{error}");
        }
        let Command::Noise { widths, loads, ceiling, .. } = parse(&["noise", "--widths", "5,10", "--loads", "0.5,64", "--ceiling", "2"]).unwrap().command else {
            panic!("not noise")
        };
        assert_eq!((widths, loads, ceiling), (Some(vec![5.0, 10.0]), Some(vec![0.5, 64.0]), Some(2.0)));
    }

    #[test]
    fn arc_comparison_points_are_chosen() {
        let Command::Verify { what: Verify::Arcs { slews, loads, .. } } = parse(&["verify", "arcs", "--slews", "20", "--loads", "2.88,11.52"]).unwrap().command
        else {
            panic!("not verify arcs")
        };
        assert_eq!((slews, loads), (vec![20.0], vec![2.88, 11.52]));
        let Command::Verify { what: Verify::Arcs { slews, loads, .. } } = parse(&["verify", "arcs"]).unwrap().command else { panic!("not verify arcs") };
        assert_eq!((slews.as_slice(), loads.as_slice()), (&grid::comparison::SLEWS[..], &grid::comparison::LOADS[..]));
    }

    /// Help text of one subcommand, such as ["verify", "arcs"]
    fn help(path: &[&str]) -> String {
        use clap::CommandFactory;
        let mut command = Cli::command();
        for name in path {
            command = command.find_subcommand(name).unwrap_or_else(|| panic!("no subcommand {name}")).clone();
        }
        command.render_help().to_string()
    }

    #[test]
    fn version_is_printed() {
        let error = parse(&["--version"]).err().expect("--version stops the parse");
        println!("--version: {error}");
        assert_eq!(error.kind(), clap::error::ErrorKind::DisplayVersion);
        assert_eq!(error.to_string().trim(), format!("zephrc {}", env!("CARGO_PKG_VERSION")));
    }

    #[test]
    fn help_shows_defaults_as_the_options_take_them() {
        let arcs = help(&["verify", "arcs"]);
        println!("{arcs}");
        assert!(arcs.contains("[default: 5,20,80,240]"), "{arcs}");
        assert!(arcs.contains("[default: 0.72,2.88,11.52,46.08]"), "{arcs}");

        // Describe every option of draw-stages
        let draw = help(&["draw-stages"]);
        println!("{draw}");
        for line in draw.lines().filter(|line| line.trim_start().starts_with("--")) {
            let described = line.split_once('>').map_or(line, |(_, rest)| rest).trim();
            assert!(!described.starts_with("[default") && !described.is_empty(), "{line}");
        }
        assert!(draw.contains("Seed of the draw") && draw.contains("Folder that the case files are written into"), "{draw}");
    }
}
