//! Output folder of a case run

use anyhow::{Context, Result, ensure};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// File in each case folder that names the case file whose run wrote it
pub const RECORD: &str = "owner.toml";

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Stage,
    Line,
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::Stage => "stage",
            Kind::Line => "line",
        }
    }
}

#[derive(Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct Owner {
    kind: Kind,
    case: PathBuf,
}

/// What a claimed folder held before
#[derive(Debug, PartialEq, Eq)]
pub enum Claim {
    /// Nothing, or earlier runs of the same case file
    Own,
    /// Files of another case, or files that no readable record names, now removed
    Emptied { previous: String },
}

/// The record of `folder`, or None when it is missing or cannot be read as one
fn owner(folder: &Path) -> Option<Owner> {
    let text = std::fs::read_to_string(folder.join(RECORD)).ok()?;
    toml::from_str(&text).ok()
}

/// Removes every file and folder inside `folder`
fn empty(folder: &Path) -> Result<()> {
    let entries = std::fs::read_dir(folder).with_context(|| format!("cannot list {}", folder.display()))?;
    for entry in entries {
        let path = entry.with_context(|| format!("cannot list {}", folder.display()))?.path();
        let is_folder = std::fs::symlink_metadata(&path).with_context(|| format!("cannot read {}", path.display()))?.is_dir();
        let removed = if is_folder { std::fs::remove_dir_all(&path) } else { std::fs::remove_file(&path) };
        removed.with_context(|| format!("cannot remove {}", path.display()))?;
    }
    Ok(())
}

/// Makes `folder` the output folder of the case file `case`. A folder whose record names
/// another case file or kind, or that holds files beside a missing or unreadable record, is
/// emptied first; earlier runs of the same case file at other corners are kept.
pub fn claim(folder: &Path, case: &Path, kind: Kind) -> Result<Claim> {
    let case = std::fs::canonicalize(case).with_context(|| format!("case {} is missing", case.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;

    // Refuse a case file inside its own output folder, which emptying would delete
    let canonical = std::fs::canonicalize(folder).with_context(|| format!("cannot read {}", folder.display()))?;
    ensure!(!case.starts_with(&canonical), "case {} lies in its own output folder {}; move it elsewhere", case.display(), folder.display());

    // Keep the folder of the same case file, and empty any other
    let wanted = Owner { kind, case };
    let claim = match owner(folder) {
        Some(found) if found == wanted => Claim::Own,
        Some(found) => Claim::Emptied { previous: format!("{} case {}", found.kind.name(), found.case.display()) },
        None => {
            let held = std::fs::read_dir(folder).with_context(|| format!("cannot list {}", folder.display()))?.next().is_some();
            if held { Claim::Emptied { previous: format!("files without a readable {RECORD}") } } else { Claim::Own }
        }
    };
    if claim != Claim::Own {
        empty(folder)?;
    }

    // Record the owner
    let record = folder.join(RECORD);
    let text = toml::to_string(&wanted).context("cannot write a case folder's record")?;
    std::fs::write(&record, text).with_context(|| format!("cannot write {}", record.display()))?;
    Ok(claim)
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::scratch::Scratch;

    /// Two case files named `same.toml` in their own folders, and the output folder of both
    fn two_cases(scratch: &Scratch) -> (PathBuf, PathBuf, PathBuf) {
        let mut cases = Vec::new();
        for kind in ["stages", "lines"] {
            let folder = scratch.path().join(kind);
            std::fs::create_dir_all(&folder).unwrap();
            let path = folder.join("same.toml");
            std::fs::write(&path, "title = \"test\"\n").unwrap();
            cases.push(path);
        }
        (cases[0].clone(), cases[1].clone(), scratch.path().join("build/cases/same"))
    }

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
        names.sort();
        names
    }

    fn write(folder: &Path, files: &[&str]) {
        for file in files {
            std::fs::write(folder.join(file), "text\n").unwrap();
        }
    }

    #[test]
    fn another_case_file_or_kind_empties_the_folder() {
        let scratch = Scratch::new("case-folder-other").unwrap();
        let (stage, line, folder) = two_cases(&scratch);

        // a stage run, then a line case of the same file name
        println!("stage case {} into {}", stage.display(), folder.display());
        assert_eq!(claim(&folder, &stage, Kind::Stage).unwrap(), Claim::Own);
        write(&folder, &["same.v", "same.tt_25c.spef", "same.tt_25c.report.md"]);
        println!("line case {} into the same folder", line.display());
        let Claim::Emptied { previous } = claim(&folder, &line, Kind::Line).unwrap() else { panic!("the stage's files were kept") };
        assert!(previous.starts_with("stage case ") && previous.ends_with("stages/same.toml"), "{previous}");
        assert_eq!(names(&folder), [RECORD]);

        // the same file read as the other kind is another owner too
        write(&folder, &["same.tt_25c.report.md"]);
        println!("the line case's file as a stage case");
        assert!(matches!(claim(&folder, &line, Kind::Stage).unwrap(), Claim::Emptied { .. }));
        assert_eq!(names(&folder), [RECORD]);
    }

    #[test]
    fn the_same_case_keeps_its_other_corners() {
        let scratch = Scratch::new("case-folder-same").unwrap();
        let (stage, _, folder) = two_cases(&scratch);
        claim(&folder, &stage, Kind::Stage).unwrap();
        write(&folder, &["same.v", "same.tt_25c.spef", "same.tt_25c.report.md"]);

        // reached by another path to the same file
        let roundabout = stage.parent().unwrap().join("../stages/same.toml");
        println!("the stage case again as {}", roundabout.display());
        assert_eq!(claim(&folder, &roundabout, Kind::Stage).unwrap(), Claim::Own);
        assert_eq!(names(&folder), [RECORD, "same.tt_25c.report.md", "same.tt_25c.spef", "same.v"]);
    }

    #[test]
    fn a_missing_or_garbled_record_empties_the_folder() {
        let scratch = Scratch::new("case-folder-record").unwrap();
        let (stage, _, folder) = two_cases(&scratch);
        std::fs::create_dir_all(folder.join("runs")).unwrap();
        write(&folder, &["same.tt_25c.report.md"]);
        println!("files and a folder without a record");
        assert_eq!(claim(&folder, &stage, Kind::Stage).unwrap(), Claim::Emptied { previous: format!("files without a readable {RECORD}") });
        assert_eq!(names(&folder), [RECORD]);

        let record = std::fs::read_to_string(folder.join(RECORD)).unwrap();
        for garbled in ["kind = \"stage\"\n", "kind = \"wire\"\ncase = \"/x.toml\"\n", "kind = stage", "", &format!("{record}extra = 1\n")] {
            println!("record {garbled:?}");
            std::fs::write(folder.join(RECORD), garbled).unwrap();
            write(&folder, &["same.tt_25c.report.md"]);
            assert!(matches!(claim(&folder, &stage, Kind::Stage).unwrap(), Claim::Emptied { .. }), "{garbled}");
            assert_eq!(names(&folder), [RECORD]);
            assert_eq!(std::fs::read_to_string(folder.join(RECORD)).unwrap(), record);
        }
    }

    #[test]
    fn a_case_inside_its_folder_or_missing_is_refused() {
        let scratch = Scratch::new("case-folder-refused").unwrap();
        let (_, _, folder) = two_cases(&scratch);
        std::fs::create_dir_all(&folder).unwrap();
        let inside = folder.join("same.toml");
        std::fs::write(&inside, "title = \"test\"\n").unwrap();
        let error = claim(&folder, &inside, Kind::Stage).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("lies in its own output folder"), "{error}");
        assert!(inside.exists());

        let error = claim(&folder, &scratch.path().join("nothing.toml"), Kind::Stage).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("nothing.toml is missing"), "{error}");
    }
}
