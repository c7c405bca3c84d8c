//! Case files

pub mod rc;
pub mod draw;
pub mod stage;

use anyhow::{Result, ensure};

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
