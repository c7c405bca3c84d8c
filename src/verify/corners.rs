//! Corners without a library, and cells that the CI variant leaves out

use crate::catalogue::variant::Variant;
use crate::kit::Flavour;
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeSet;

/// Pending key under which a corner without a library stands.
pub fn row_key(corner: &str) -> String {
    format!("unbuilt:library:{corner}")
}

/// Pending key under which a cell kind, every flavour, stands at a corner where `variant` does not build it.
pub fn sample_key(variant: &str, kind: &str, corner: &str) -> String {
    format!("zephrc-{variant}:liberty:{kind}_ASAP7_75t_*/{corner}/present")
}

/// Pending key under which one flavour of a cell kind stands at a corner where `variant` builds other flavours.
pub fn flavour_key(variant: &str, kind: &str, flavour: Flavour, corner: &str) -> String {
    format!("zephrc-{variant}:liberty:{}/{corner}/present", flavour.cell_name(kind))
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

/// Keys of the pending rows that start with `prefix`
fn keys<'a>(pending: &'a str, prefix: &str) -> BTreeSet<&'a str> {
    pending
        .lines()
        .filter(|line| !line.trim().is_empty() && !line.trim_start().starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with(prefix))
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
    let rows = keys(pending, "unbuilt:library:");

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

/// Holds the `zephrc-VARIANT:liberty:` rows of the pending list to exactly the cells and corners
/// of the configuration's [library] that `variant` does not build: one row with `*` for a kind
/// that it builds in no flavour at a corner, and one row per flavour that it leaves out otherwise.
pub fn check_sample(variant: &Variant, corners: &[String], config: &str, pending: &str) -> Result<()> {
    let config: toml::Table = toml::from_str(config).context("cannot read the signoff configuration")?;
    let cells = config
        .get("library")
        .and_then(|library| library.get("cells"))
        .and_then(|cells| cells.as_array())
        .context("the configuration has no [library] cells")?;
    let mut kinds: Vec<(String, Vec<Flavour>)> = Vec::new();
    for cell in cells {
        let cell = cell.as_str().context("a [library] cell is not a string")?;
        let (kind, flavour) = cell.split_once("_ASAP7_75t_").with_context(|| format!("{cell} is not an ASAP7 cell name"))?;
        let flavour = Flavour::parse(flavour).with_context(|| format!("{cell} is not an ASAP7 cell name"))?;
        match kinds.iter_mut().find(|(known, _)| known == kind) {
            Some((_, flavours)) => flavours.push(flavour),
            None => kinds.push((kind.to_string(), vec![flavour])),
        }
    }
    let mut expected = BTreeSet::new();
    for corner in corners {
        for (kind, flavours) in &kinds {
            let missing: Vec<Flavour> = flavours.iter().copied().filter(|&flavour| !variant.builds(corner, kind, flavour)).collect();
            if missing.len() == flavours.len() {
                expected.insert(sample_key(&variant.name, kind, corner));
            } else {
                expected.extend(missing.into_iter().map(|flavour| flavour_key(&variant.name, kind, flavour, corner)));
            }
        }
    }
    let prefix = format!("zephrc-{}:liberty:", variant.name);
    let rows: BTreeSet<String> = keys(pending, &prefix).into_iter().map(str::to_string).collect();
    let mut problems = Vec::new();
    for missing in expected.difference(&rows) {
        problems.push(format!("variant {} leaves out what {missing} names, and no pending row stands for it", variant.name));
    }
    for extra in rows.difference(&expected) {
        problems.push(format!("the pending row {extra} names nothing that variant {} leaves out", variant.name));
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("; "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalogue::variant::Entry;

    const LIMITS: &str = "[[corner]]\nname = \"hot\"\n[[corner]]\nname = \"cold\"\n";
    const CONFIG: &str = "name = \"x\"\n[[corner]]\nname = \"hot\"\nlib = [\"a.lib\"]\n";

    #[test]
    fn project_files_agree() {
        let read = |path: &str| std::fs::read_to_string(path).unwrap();
        let (limits, config, pending) = (read("signoff/zephrc.limits.toml"), read("signoff/zephrc.toml"), read("signoff/pending"));
        check_rows(&limits, &config, &pending).unwrap();
        println!("every lib-less corner of signoff/zephrc.limits.toml stands in signoff/pending");
        let corners = crate::catalogue::corner::read_corners(std::path::Path::new("signoff/zephrc.limits.toml")).unwrap();
        let ci = crate::catalogue::variant::read_variant(std::path::Path::new("variants.toml"), "ci", &corners).unwrap();
        let names: Vec<String> = corners.iter().map(|corner| corner.name.clone()).collect();
        check_sample(&ci, &names, &config, &pending).unwrap();
        println!("every cell and corner that the ci variant leaves out stands in signoff/pending");
    }

    fn entry(kind: &str, flavours: &[Flavour]) -> Entry {
        Entry { kind: kind.into(), flavours: flavours.to_vec() }
    }

    #[test]
    fn sample_rows_follow_the_variant() {
        let all = Flavour::ALL;
        let variant = Variant {
            name: "ci".into(),
            corners: vec![("hot".into(), vec![entry("INVx3", &all), entry("NAND2xp5", &all)]), ("cold".into(), vec![entry("INVx3", &all)])],
        };
        let corners = vec!["hot".to_string(), "cold".to_string()];
        let config = "[library]\ncells = [\"INVx3_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_R\", \"NAND2xp5_ASAP7_75t_L\"]\n";
        let row = "zephrc-ci:liberty:NAND2xp5_ASAP7_75t_*/cold/present   left out\n";
        check_sample(&variant, &corners, config, row).unwrap();
        let cases = [
            (config, "", "no pending row"),
            (config, "zephrc-ci:liberty:NAND2xp5_ASAP7_75t_*/cold/present x\nzephrc-ci:liberty:INVx3_ASAP7_75t_*/hot/present x\n", "names nothing"),
            (config, "zephrc-ci:liberty:NAND2xp5_ASAP7_75t_R/cold/present x\nzephrc-ci:liberty:NAND2xp5_ASAP7_75t_L/cold/present x\n", "no pending row"),
            ("[library]\ncells = [\"INVx3\"]\n", row, "not an ASAP7 cell name"),
            ("[library]\ncells = [\"INVx3_ASAP7_75t_Q\"]\n", row, "not an ASAP7 cell name"),
            ("name = \"x\"\n", row, "no [library] cells"),
            ("[library\n", row, "cannot read"),
        ];
        for (config, pending, expected) in cases {
            let error = format!("{:#}", check_sample(&variant, &corners, config, pending).unwrap_err());
            println!("{expected}: {error}");
            assert!(error.contains(expected), "{expected}: {error}");
        }

        // a variant that builds the kind everywhere needs no row
        let whole = Variant {
            corners: vec![("hot".into(), vec![entry("INVx3", &all), entry("NAND2xp5", &all)]), ("cold".into(), vec![entry("NAND2xp5", &all), entry("INVx3", &all)])],
            ..variant.clone()
        };
        check_sample(&whole, &corners, config, "").unwrap();

        // a kind built in some flavours stands by each flavour left out, and not by *
        let partial = Variant {
            corners: vec![("hot".into(), vec![entry("INVx3", &all), entry("NAND2xp5", &all)]), ("cold".into(), vec![entry("INVx3", &all), entry("NAND2xp5", &[Flavour::R])])],
            ..variant
        };
        check_sample(&partial, &corners, config, "zephrc-ci:liberty:NAND2xp5_ASAP7_75t_L/cold/present x\n").unwrap();
        let error = check_sample(&partial, &corners, config, row).unwrap_err().to_string();
        println!("partial kind under *: {error}");
        assert!(error.contains("NAND2xp5_ASAP7_75t_L/cold") && error.contains("names nothing"), "{error}");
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
