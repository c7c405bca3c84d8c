//! Corners without a library

use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeSet;

/// Pending key under which a corner without a library stands.
pub fn row_key(corner: &str) -> String {
    format!("unbuilt:library:{corner}")
}

fn corner_names(table: &toml::Table, file: &str) -> Result<Vec<(String, bool)>> {
    let Some(corners) = table.get("corner") else {
        return Ok(Vec::new());
    };
    let corners = corners.as_array().with_context(|| format!("{file}: corner is not an array of tables"))?;
    corners
        .iter()
        .map(|corner| {
            let name = corner
                .get("name")
                .and_then(|name| name.as_str())
                .with_context(|| format!("{file}: a [[corner]] has no name"))?;
            let has_lib = corner.get("lib").and_then(|lib| lib.as_array()).is_some_and(|lib| !lib.is_empty());
            Ok((name.to_string(), has_lib))
        })
        .collect()
}

/// Holds every corner of the limits file that the configuration gives no `lib` to a
/// pending row of its own, and every such row to a corner that still lacks one.
///
/// signoff stops judging lib-less corners of a models configuration once it holds a
/// [[spec]] row, so this check stands in for its `CORNER/present` items.
pub fn check_rows(limits: &str, config: &str, pending: &str) -> Result<()> {
    let limits: toml::Table = toml::from_str(limits).context("cannot read the limits file")?;
    let config: toml::Table = toml::from_str(config).context("cannot read the signoff configuration")?;
    let corners = corner_names(&limits, "limits file")?;
    ensure!(!corners.is_empty(), "the limits file defines no corner");
    let with_lib: BTreeSet<String> =
        corner_names(&config, "configuration")?.into_iter().filter(|(_, has_lib)| *has_lib).map(|(name, _)| name).collect();

    let rows: BTreeSet<&str> = pending
        .lines()
        .filter(|line| !line.trim().is_empty() && !line.trim_start().starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with("unbuilt:library:"))
        .collect();

    let mut problems = Vec::new();
    for (corner, _) in &corners {
        let key = row_key(corner);
        match (with_lib.contains(corner), rows.contains(key.as_str())) {
            (false, false) => problems.push(format!("corner {corner} has no lib and no pending row {key}")),
            (true, true) => problems.push(format!("corner {corner} has a lib, so the pending row {key} must go")),
            _ => {}
        }
    }
    for row in &rows {
        let corner = &row["unbuilt:library:".len()..];
        if !corners.iter().any(|(name, _)| name == corner) {
            problems.push(format!("pending row {row} names no corner of the limits file"));
        }
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("; "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "[[corner]]\nname = \"hot\"\n[[corner]]\nname = \"cold\"\n";
    const CONFIG: &str = "name = \"x\"\n[[corner]]\nname = \"hot\"\nlib = [\"a.lib\"]\n";

    #[test]
    fn project_files_agree() {
        let read = |path: &str| std::fs::read_to_string(path).unwrap();
        let (limits, config, pending) = (read("signoff/zephrc.limits.toml"), read("signoff/zephrc.toml"), read("signoff/pending"));
        check_rows(&limits, &config, &pending).unwrap();
        println!("every lib-less corner of signoff/zephrc.limits.toml stands in signoff/pending");
    }

    #[test]
    fn rows_follow_libraries() {
        assert!(check_rows(LIMITS, CONFIG, "unbuilt:library:cold   not built\n").is_ok());
        let cases = [
            (CONFIG, "", "corner cold has no lib"),
            (CONFIG, "unbuilt:library:cold x\nunbuilt:library:hot x\n", "row unbuilt:library:hot must go"),
            (CONFIG, "unbuilt:library:cold x\nunbuilt:library:warm x\n", "names no corner"),
            ("[[corner]]\nname = \"hot\"\nlib = []\n", "unbuilt:library:cold x\n", "corner hot has no lib"),
            ("[[corner]]\nlib = [\"a.lib\"]\n", "unbuilt:library:cold x\n", "has no name"),
            ("[[corner\n", "unbuilt:library:cold x\n", "configuration"),
        ];
        for (config, pending, expected) in cases {
            let error = format!("{:#}", check_rows(LIMITS, config, pending).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
        assert!(format!("{:#}", check_rows("kind = \"models\"\n", CONFIG, "").unwrap_err()).contains("no corner"));
        assert!(check_rows("[[corner]\n", CONFIG, "").is_err());
        assert!(check_rows(LIMITS, CONFIG, "# unbuilt:library:cold x\n").is_err());
    }
}
