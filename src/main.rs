//! zephrc command line

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use std::path::PathBuf;
use zephrc::characterise::{self, Options, Request, cells, corner};
use zephrc::kit::{Flavour, Kit};
use zephrc::model::driver::CellModel;
use zephrc::verify::rc;
use zephrc::write::liberty;

#[derive(Parser)]
#[command(name = "zephrc", about = "Delay and noise calculator for driver-wire-receiver stages on ASAP7")]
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
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
        /// Grid step of the capacitance tables (V)
        #[arg(long, default_value_t = 0.1)]
        capacitance_step: f64,
    },
    /// Write Liberty libraries from the cell models
    Liberty {
        #[command(flatten)]
        selection: Selection,
    },
    /// Compare zephrc with fresh ngspice runs and print figures for signoff
    Verify {
        #[command(subcommand)]
        what: Verify,
    },
}

#[derive(Subcommand)]
enum Verify {
    /// The solver against ngspice on identical linear RC netlists
    Rc {
        /// Folder of RC case files
        #[arg(long, default_value = "tests/cases/rc")]
        cases: PathBuf,
        /// Locked accuracy bounds
        #[arg(long, default_value = "signoff/gates.toml")]
        gates: PathBuf,
        /// Run folder (default: $SIGNOFF_DIR/rc under signoff, else BUILD/verify/rc)
        #[arg(long)]
        output: Option<PathBuf>,
        /// Also write the report here
        #[arg(long)]
        report: Option<PathBuf>,
        /// ngspice workers (default: one per core)
        #[arg(short = 'j', long)]
        jobs: Option<usize>,
    },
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
    /// Corner, as named in the limits file
    #[arg(long, default_value = "tt_25c")]
    corner: String,
    /// Cells by kind, comma separated
    #[arg(long, value_delimiter = ',', default_value = "INVx3")]
    cells: Vec<String>,
    /// Flavours, comma separated
    #[arg(long, value_delimiter = ',', default_value = "R,L,SL")]
    flavours: Vec<String>,
}

impl Selection {
    fn requests(&self) -> Result<Vec<Request<'static>>> {
        let mut requests = Vec::new();
        for flavour in &self.flavours {
            let flavour = Flavour::parse(flavour)?;
            for cell in &self.cells {
                requests.push(Request { flavour, kind: cells::find(cell)? });
            }
        }
        Ok(requests)
    }
}

fn main() {
    if let Err(error) = run(Cli::parse()) {
        eprintln!("zephrc: error: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Characterise { selection, jobs, capacitance_step } => {
            let kit = Kit::open(&cli.kit)?;
            let corner = corner::find_corner(&cli.limits, &selection.corner)?;
            let workers = workers(jobs);
            let mut options = Options::new(&cli.build, workers);
            options.capacitance_step = capacitance_step;
            let started = std::time::Instant::now();
            let written = characterise::characterise(&kit, &corner, &selection.requests()?, &options)?;
            eprintln!("characterised {} cells in {:.1} s", written.len(), started.elapsed().as_secs_f64());
            Ok(())
        }
        Command::Liberty { selection } => {
            let corner = corner::find_corner(&cli.limits, &selection.corner)?;
            for flavour in &selection.flavours {
                let flavour = Flavour::parse(flavour)?;
                let mut cells = Vec::new();
                for kind in &selection.cells {
                    let kind = cells::find(kind)?;
                    let cell = flavour.cell_name(kind.base);
                    let model = CellModel::read(&characterise::model_path(&cli.build, &corner.name, &cell))?;
                    if model.corner != corner.name {
                        anyhow::bail!("model of {cell} is for corner {}, not {}", model.corner, corner.name);
                    }
                    let (slews, loads, _) =
                        liberty::refine_grid(&model, &liberty::SLEWS, &liberty::LOADS, liberty::REFINE_SHARE, liberty::REFINE_PASSES)?;
                    let tables = liberty::pin_tables(&model, &slews, &loads)?;
                    cells.push((model, tables));
                }
                let name = format!("zephrc_{}_{}", flavour.name(), corner.name);
                let header = liberty::LibraryHeader {
                    name: &name,
                    corner: &corner.name,
                    process: &corner.process,
                    voltage: corner.vdd,
                    temperature: corner.temp,
                };
                let text = liberty::library(&header, &cells)?;
                let folder = cli.build.join("lib").join(&corner.name);
                std::fs::create_dir_all(&folder)?;
                let path = folder.join(format!("{name}.lib"));
                std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
                eprintln!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Verify { what: Verify::Rc { cases, gates, output, report, jobs } } => {
            let output = output.unwrap_or_else(|| match std::env::var_os("SIGNOFF_DIR") {
                Some(folder) => PathBuf::from(folder).join("rc"),
                None => cli.build.join("verify").join("rc"),
            });
            let options = rc::RcOptions { cases, gates, output: output.clone(), workers: workers(jobs) };
            let summary = rc::verify_rc(&options)?;
            let command: Vec<String> = std::iter::once("zephrc".to_string()).chain(std::env::args().skip(1)).collect();
            let cores = std::thread::available_parallelism().map(usize::from).unwrap_or(1);
            let header = format!("{} The ngspice runs used {} workers on {cores} available cores.", provenance(&command.join(" ")), options.workers);
            let text = rc::report(&summary, &header)?;
            for path in std::iter::once(output.join("report.md")).chain(report) {
                std::fs::write(&path, &text).with_context(|| format!("cannot write {}", path.display()))?;
                eprintln!("wrote {}", path.display());
            }
            print!("{}", rc::figures(&summary)?);
            Ok(())
        }
    }
}
