//! Case files

pub mod rc;
pub mod draw;
pub mod line;
pub mod stage;
pub mod verilog_names;

use anyhow::{Context, Result, ensure};
use std::path::{Path, PathBuf};

/// Checks a name used for lines and runs, which also becomes part of ngspice node names.
pub fn check_name(what: &str, name: &str) -> Result<()> {
    let mut characters = name.chars();
    let first = characters.next();
    ensure!(
        first.is_some_and(|c| c.is_ascii_lowercase())
            && characters.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_'),
        "{what} name '{name}' must start with a lowercase letter and hold only lowercase letters, digits and '_'"
    );
    Ok(())
}

/// Checks the title and wire temperature coefficient that every stage and line case carries
pub fn check_title_and_tcr(title: &str, tcr: f64) -> Result<()> {
    ensure!(!title.trim().is_empty(), "the title is empty");
    ensure!(tcr.is_finite() && (0.0..=stage::LARGEST_TCR).contains(&tcr), "tcr_per_k {tcr} lies outside 0 to {} per K", stage::LARGEST_TCR);
    Ok(())
}

/// Checks a stage or line wire's length, which must be above 0 and at most `line::LONGEST_UM`
pub fn check_wire_length(length_um: f64) -> Result<()> {
    ensure!(
        length_um.is_finite() && length_um > 0.0 && length_um <= line::LONGEST_UM,
        "[wire] length_um {length_um} must be above 0 um and at most {} um",
        line::LONGEST_UM
    );
    Ok(())
}

/// A case file's name, its file stem, and its text
pub fn read_named(path: &Path, what: &str) -> Result<(String, String)> {
    ensure!(!path.is_dir(), "{what} {} is a folder; give one case file (NAME.toml) in it", path.display());
    let text = std::fs::read_to_string(path).with_context(|| format!("{what} {} is missing", path.display()))?;
    let name = path
        .file_stem()
        .and_then(|stem| stem.to_str())
        .with_context(|| format!("{what} {} has no usable name", path.display()))?;
    Ok((name.to_string(), text))
}

/// The `.toml` files of a folder, sorted by name; an empty or missing folder is an error.
pub fn case_paths(folder: &Path) -> Result<Vec<PathBuf>> {
    let entries = std::fs::read_dir(folder).with_context(|| format!("case folder {} is missing", folder.display()))?;
    let mut paths: Vec<PathBuf> = entries
        .map(|entry| entry.map(|entry| entry.path()))
        .collect::<std::io::Result<_>>()
        .with_context(|| format!("cannot list {}", folder.display()))?;
    paths.retain(|path| path.extension().is_some_and(|extension| extension == "toml"));
    paths.sort();
    ensure!(!paths.is_empty(), "case folder {} holds no .toml case", folder.display());
    Ok(paths)
}
