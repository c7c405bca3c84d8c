//! ngspice decks and runs

use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

pub mod ladder;
pub mod line;
pub mod output;
pub mod stage;

pub use output::{Raw, echo_values, read_raw, read_wrdata};

/// Deck templates, compiled into the binary from templates/
pub fn template(name: &str) -> Result<&'static str> {
    match name {
        "dc_current" => Ok(include_str!("../../templates/dc_current.sp")),
        "ac_capacitance" => Ok(include_str!("../../templates/ac_capacitance.sp")),
        "input_capacitance" => Ok(include_str!("../../templates/input_capacitance.sp")),
        "receiver_cv" => Ok(include_str!("../../templates/receiver_cv.sp")),
        "rc_ladder" => Ok(include_str!("../../templates/rc_ladder.sp")),
        "arc_transient" => Ok(include_str!("../../templates/arc_transient.sp")),
        "dc_node_current" => Ok(include_str!("../../templates/dc_node_current.sp")),
        "ac_node_capacitance" => Ok(include_str!("../../templates/ac_node_capacitance.sp")),
        "stage_transient" => Ok(include_str!("../../templates/stage_transient.sp")),
        "line_transient" => Ok(include_str!("../../templates/line_transient.sp")),
        "noise_playback" => Ok(include_str!("../../templates/noise_playback.sp")),
        "noise_immunity" => Ok(include_str!("../../templates/noise_immunity.sp")),
        _ => bail!("no deck template named '{name}'"),
    }
}

/// Deck from the named template for `subject` (a cell, a case); an error names both.
pub fn deck(name: &str, subject: &str, fields: &BTreeMap<&str, String>) -> Result<String> {
    fill(template(name)?, fields).with_context(|| format!("deck template templates/{name}.sp for {subject}"))
}

/// Fill {{key}} fields of a template; an unknown or unused field is an error.
pub fn fill(template: &str, fields: &BTreeMap<&str, String>) -> Result<String> {
    let mut output = String::with_capacity(template.len() * 2);
    let mut rest = template;
    let mut used = std::collections::BTreeSet::new();
    while let Some(start) = rest.find("{{") {
        output.push_str(&rest[..start]);
        let end = rest[start..]
            .find("}}")
            .with_context(|| format!("unclosed field in template near '{}'", &rest[start..(start + 20).min(rest.len())]))?;
        let key = &rest[start + 2..start + end];
        let value = fields
            .get(key)
            .with_context(|| format!("template field '{key}' has no value"))?;
        output.push_str(value);
        used.insert(key);
        rest = &rest[start + end + 2..];
    }
    output.push_str(rest);
    for key in fields.keys() {
        if !used.contains(key) {
            bail!("value for '{key}' has no field in the template");
        }
    }
    Ok(output)
}

/// One ngspice run in a folder of its own
#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub deck: String,
}

/// What a finished run left behind
#[derive(Clone, Debug)]
pub struct Finished {
    pub name: String,
    pub folder: PathBuf,
    pub log: String,
    /// Wall time of the ngspice process, start-up included.
    pub elapsed: std::time::Duration,
    /// The run found no operating point and was made again from its deck that starts from rest
    pub from_rest: bool,
}

/// Log text by which ngspice says that a transient found no operating point to start from
const NO_OPERATING_POINT: [&str; 2] = ["initial timepoint", "Transient op failed"];

/// Whether a transient's log says that ngspice found no operating point to start from
pub fn no_operating_point(log: &str) -> bool {
    NO_OPERATING_POINT.iter().any(|mark| log.contains(mark))
}

/// Shell command of one job in a batch's job list. A job with a twin that starts from rest
/// makes it again from `from_rest.sp` when its log says that no operating point was found,
/// keeping the first attempt as the pool does, and otherwise keeps the first run's exit status.
fn job_line(folder: &Path, program: &str, twin: bool) -> String {
    let run = format!("{program} -b -o run.log deck.sp");
    if !twin {
        return format!("cd {} && {run}\n", folder.display());
    }
    let marks: Vec<String> = NO_OPERATING_POINT.iter().map(|mark| format!("-e '{mark}'")).collect();
    format!(
        "cd {} && {{ {run}; status=$?; if grep -q -F {} run.log; then mv run.log first_attempt.log && mv deck.sp first_attempt.sp && cp from_rest.sp deck.sp && {run}; else (exit $status); fi; }}\n",
        folder.display(),
        marks.join(" ")
    )
}

/// Worker pool that runs ngspice decks
pub struct Pool {
    pub workers: usize,
    pub root: PathBuf,
    /// Device model library loaded by every run, none for linear decks.
    pub osdi: Option<PathBuf>,
    pub program: String,
}

impl Pool {
    pub fn new(root: &Path, osdi: &Path, workers: usize) -> Pool {
        Pool {
            workers: workers.max(1),
            root: root.to_path_buf(),
            osdi: Some(osdi.to_path_buf()),
            program: "ngspice".into(),
        }
    }

    /// Pool for decks that need no device models.
    pub fn linear(root: &Path, workers: usize) -> Pool {
        Pool { workers: workers.max(1), root: root.to_path_buf(), osdi: None, program: "ngspice".into() }
    }

    /// Folder in which the job `name` of `batch` runs
    pub fn run_folder(&self, batch: &str, name: &str) -> PathBuf {
        self.root.join(batch).join(name)
    }

    /// Run a batch; every run must finish cleanly or the batch fails naming the deck.
    pub fn run(&self, batch: &str, jobs: Vec<Job>) -> Result<Vec<Finished>> {
        self.run_with_fallbacks(batch, jobs, &BTreeMap::new())
    }

    /// Run a batch. A job named in `from_rest` whose transient finds no operating point is made
    /// again, once, from that deck, which starts from rest; its first log is kept as
    /// `first_attempt.log`. Any other failure, and a second one, fails the batch naming the deck.
    pub fn run_with_fallbacks(&self, batch: &str, jobs: Vec<Job>, from_rest: &BTreeMap<String, String>) -> Result<Vec<Finished>> {
        let folder = self.root.join(batch);
        std::fs::create_dir_all(&folder)?;

        // one folder per job, since two runs in one folder would overwrite each other's output
        let mut names = std::collections::BTreeSet::new();
        if let Some(twice) = jobs.iter().find(|job| !names.insert(job.name.as_str())) {
            bail!("batch {batch} holds two jobs named {}, which would share one run folder", twice.name);
        }

        // write decks and the job list
        let mut list = String::new();
        let mut prepared = Vec::new();
        for job in &jobs {
            let run_folder = self.run_folder(batch, &job.name);
            // Start from an empty folder, because decks that append to their output
            // would otherwise read the rows of an earlier run too
            if run_folder.exists() {
                std::fs::remove_dir_all(&run_folder)
                    .with_context(|| format!("cannot empty {}", run_folder.display()))?;
            }
            std::fs::create_dir_all(&run_folder)?;
            std::fs::write(run_folder.join("deck.sp"), &job.deck)?;
            let mut init = "set num_threads=1\n".to_string();
            if let Some(osdi) = &self.osdi {
                init.push_str(&format!("osdi {}\n", osdi.display()));
            }
            std::fs::write(run_folder.join(".spiceinit"), init)?;
            let twin = from_rest.get(&job.name);
            if let Some(deck) = twin {
                std::fs::write(run_folder.join("from_rest.sp"), deck)?;
            }
            list.push_str(&job_line(&run_folder, &self.program, twin.is_some()));
            prepared.push((job.name.clone(), run_folder));
        }
        std::fs::write(self.root.join(format!("{batch}.jobs")), list)?;

        // run them
        let done = AtomicUsize::new(0);
        let total = prepared.len();
        let results = crate::threads::map(&prepared, self.workers, |_, (name, run_folder)| {
            let mut result = self.run_one(name, run_folder);
            if result.is_err() && from_rest.contains_key(name) {
                let log = std::fs::read_to_string(run_folder.join("run.log")).unwrap_or_default();
                if no_operating_point(&log) {
                    result = self.again_from_rest(name, run_folder);
                }
            }
            let count = done.fetch_add(1, Ordering::SeqCst) + 1;
            match &result {
                Ok(run) if run.from_rest => eprintln!("  {batch}: {count}/{total} {name} {:.1} s, from rest", run.elapsed.as_secs_f64()),
                Ok(run) => eprintln!("  {batch}: {count}/{total} {name} {:.1} s", run.elapsed.as_secs_f64()),
                Err(_) => eprintln!("  {batch}: {count}/{total} {name} FAILED"),
            }
            result
        });
        let _ = std::io::stderr().flush();
        results.into_iter().collect()
    }

    /// The second attempt of a run whose operating point was not found, from the twin deck
    /// `from_rest.sp` that the run's line of the job list uses too
    fn again_from_rest(&self, name: &str, folder: &Path) -> Result<Finished> {
        std::fs::rename(folder.join("run.log"), folder.join("first_attempt.log"))?;
        std::fs::rename(folder.join("deck.sp"), folder.join("first_attempt.sp"))?;
        std::fs::copy(folder.join("from_rest.sp"), folder.join("deck.sp"))?;
        let mut finished = self.run_one(name, folder).context("the second attempt, from rest")?;
        finished.from_rest = true;
        Ok(finished)
    }

    fn run_one(&self, name: &str, folder: &Path) -> Result<Finished> {
        let deck = folder.join("deck.sp");
        let started = std::time::Instant::now();
        let status = Command::new(&self.program)
            .args(["-b", "-o", "run.log", "deck.sp"])
            .current_dir(folder)
            .stdin(std::process::Stdio::null())
            .stdout(std::process::Stdio::null())
            .stderr(std::process::Stdio::piped())
            .output()
            .with_context(|| format!("cannot start {} for {}", self.program, deck.display()))?;
        let stderr = String::from_utf8_lossy(&status.stderr).to_string();
        let log = match std::fs::read_to_string(folder.join("run.log")) {
            Ok(log) => log,
            Err(error) => bail!("ngspice left no log for {} ({}): {error}; {}", deck.display(), status.status, first_problem("", &stderr)),
        };
        if !status.status.success() {
            bail!("ngspice failed on {} ({}): {}", deck.display(), status.status, first_problem(&log, &stderr));
        }
        if let Some(problem) = find_problem(&log).or_else(|| find_problem(&stderr)) {
            bail!("ngspice reported a problem on {}: {problem}", deck.display());
        }
        Ok(Finished { name: name.to_string(), folder: folder.to_path_buf(), log, elapsed: started.elapsed(), from_rest: false })
    }
}

/// First line of a log that says a run went wrong.
///
/// ngspice falls back from one DC homotopy to the next (dynamic gmin, true gmin,
/// source stepping, a transient operating point) and warns at each failed attempt or
/// singular matrix on the way. Such warnings are a problem only when no later attempt
/// of the same point succeeds.
pub fn find_problem(log: &str) -> Option<String> {
    let mut pending: Option<String> = None;
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        let fallback = lower.starts_with("warning:")
            && (lower.contains("gmin stepping failed") || lower.contains("source stepping failed") || lower.contains("singular matrix"));
        if fallback {
            pending.get_or_insert_with(|| line.trim().to_string());
            continue;
        }
        if lower.contains("stepping completed") || lower.contains("transient op finished successfully") {
            pending = None;
            continue;
        }
        if lower.contains("error")
            || lower.contains("too small")
            || lower.contains("failed")
            || lower.contains("singular")
            || lower.contains("aborted")
            || lower.contains("no convergence")
        {
            return Some(line.trim().to_string());
        }
    }
    pending.map(|line| format!("{line}, and no later attempt succeeded"))
}

fn first_problem(log: &str, stderr: &str) -> String {
    find_problem(log)
        .or_else(|| find_problem(stderr))
        .or_else(|| stderr.lines().last().map(str::to_string))
        .unwrap_or_else(|| "no message".into())
}

/// Stop time (ps) of a transient run, as written in a deck: a little past `end` and off the
/// step grid. ngspice 45 aborted with "Timestep too small" exactly at a stop time of 900 ps and
/// of 1000 ps with `.tran 0.1p STOP 0 0.2p` (the input-capacitance runs of BUFx4f_SL at ff_0c
/// and BUFx4f_L at tt_75c), and finished at 1000.25, 1000.37 and 1000.5 ps.
pub fn run_stop(end: f64) -> String {
    format!("{:.2}", end.ceil() + 0.37)
}

/// Format a number for a deck with enough digits
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stop_times_fall_off_the_step_grid() {
        assert_eq!(run_stop(1000.0), "1000.37");
        assert_eq!(run_stop(899.2), "900.37");
        assert!(run_stop(0.0).parse::<f64>().unwrap() > 0.0);
    }

    #[test]
    fn fill_checks_fields() {
        let mut fields = BTreeMap::new();
        fields.insert("a", "1".to_string());
        assert_eq!(fill("x {{a}} y", &fields).unwrap(), "x 1 y");
        assert!(fill("x {{b}} y", &fields).unwrap_err().to_string().contains("'b'"));
        assert!(fill("x y", &fields).unwrap_err().to_string().contains("'a'"));
        assert!(fill("x {{a y", &fields).is_err());

        // a deck's error names its template and what it was for
        let error = format!("{:#}", deck("arc_transient", "INVx3_ASAP7_75t_R", &fields).unwrap_err());
        println!("{error}");
        assert!(error.contains("templates/arc_transient.sp for INVx3_ASAP7_75t_R"), "{error}");
        assert!(deck("no_such_template", "INVx3_ASAP7_75t_R", &fields).is_err());
    }

    #[test]
    fn problems_are_found() {
        assert!(find_problem("Note: fine\nReference value : 1\n").is_none());
        assert!(find_problem("doAnalyses: TRAN:  Timestep too small").is_some());
        assert!(find_problem("Error: no such vector").is_some());
        assert!(find_problem("tout  failed!").is_some());

        // a homotopy that recovers passes, one that gives up does not
        let recovered = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n";
        assert!(find_problem(recovered).is_none());
        let singular = "Warning: singular matrix:  check node x1.n_m3_g\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n";
        assert!(find_problem(singular).is_none());
        let given_up = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\n";
        assert!(find_problem(given_up).unwrap().contains("no later attempt"));
        assert!(find_problem("Warning: singular matrix:  check node x\n").is_some());
        let then_error = "Warning: source stepping failed\nNote: Transient op started\nError: op failed\n";
        assert!(find_problem(then_error).is_some());
    }

    #[test]
    fn failing_deck_is_named() {
        let root = crate::scratch::Scratch::new("pool-test").unwrap();
        let kit = crate::kit::Kit::open("asap7").unwrap();
        let pool = Pool::new(&root, &kit.osdi(), 2);
        let good = Job { name: "good".into(), deck: "good deck\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n".into() };
        let bad = Job { name: "bad".into(), deck: "bad deck\nr1 a 0 1k\nv1 a 0 1\nq9 x y\n.op\n.end\n".into() };
        let error = pool.run("batch", vec![good.clone(), bad]).unwrap_err().to_string();
        println!("bad deck: {error}");
        assert!(error.contains("bad/deck.sp"), "{error}");
        let list = std::fs::read_to_string(root.join("batch.jobs")).unwrap();
        assert_eq!(list.lines().count(), 2);

        // a rerun starts from an empty folder
        std::fs::write(root.join("batch/good/stale.txt"), "old rows\n").unwrap();
        pool.run("batch", vec![good.clone()]).unwrap();
        assert!(!root.join("batch/good/stale.txt").exists());

        // two jobs of one name would share a folder
        let error = pool.run("twice", vec![good.clone(), good.clone()]).unwrap_err().to_string();
        println!("repeated job: {error}");
        assert!(error.contains("two jobs named good"), "{error}");
        assert!(!root.join("twice.jobs").exists());

        // a simulator that exits cleanly but leaves no log also fails
        let mut silent = Pool::new(&root, &kit.osdi(), 1);
        silent.program = "true".into();
        let error = silent.run("silent", vec![good]).unwrap_err().to_string();
        println!("no log: {error}");
        assert!(error.contains("no log") && error.contains("good/deck.sp"), "{error}");
    }
}
