//! Build variants: which cells each variant builds at each corner

use super::cells;
use super::corner::Corner;
use anyhow::{Context, Result, bail, ensure};
use std::path::Path;

/// Cells of one variant at each corner, in the order of the limits file
#[derive(Clone, Debug, PartialEq)]
pub struct Variant {
    pub name: String,
    pub corners: Vec<(String, Vec<String>)>,
}

impl Variant {
    /// Cell kinds built at `corner`, empty where the variant builds none
    pub fn cells(&self, corner: &str) -> &[String] {
        self.corners.iter().find(|(name, _)| name == corner).map(|(_, cells)| cells.as_slice()).unwrap_or(&[])
    }
}

/// Read one variant from the variants file text, checking its corners and cells.
pub fn parse_variant(text: &str, name: &str, corners: &[Corner]) -> Result<Variant> {
    let table: toml::Table = toml::from_str(text).context("cannot read the variants file")?;
    let section = table
        .get(name)
        .with_context(|| format!("the variants file has no variant '{name}' ({})", table.keys().cloned().collect::<Vec<_>>().join(", ")))?
        .as_table()
        .with_context(|| format!("variant '{name}' is not a table"))?;
    for key in section.keys() {
        ensure!(corners.iter().any(|corner| &corner.name == key), "variant '{name}' names corner '{key}', which the limits file does not define");
    }
    let mut result = Vec::new();
    for corner in corners {
        let Some(list) = section.get(&corner.name) else { continue };
        let list = list.as_array().with_context(|| format!("variant '{name}' corner {} is not a list of cells", corner.name))?;
        let mut kinds = Vec::new();
        for entry in list {
            let kind = entry.as_str().with_context(|| format!("variant '{name}' corner {}: {entry} is not a cell name", corner.name))?;
            cells::find(kind).with_context(|| format!("variant '{name}' corner {}", corner.name))?;
            ensure!(!kinds.iter().any(|known| known == kind), "variant '{name}' lists {kind} twice at {}", corner.name);
            kinds.push(kind.to_string());
        }
        if kinds.is_empty() {
            bail!("variant '{name}' lists no cell at {}", corner.name);
        }
        result.push((corner.name.clone(), kinds));
    }
    ensure!(!result.is_empty(), "variant '{name}' builds no corner");
    Ok(Variant { name: name.to_string(), corners: result })
}

pub fn read_variant(path: &Path, name: &str, corners: &[Corner]) -> Result<Variant> {
    let text = std::fs::read_to_string(path).with_context(|| format!("variants file {} is missing", path.display()))?;
    parse_variant(&text, name, corners).with_context(|| format!("in {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::corner::read_corners;

    fn corners() -> Vec<Corner> {
        read_corners(Path::new("signoff/zephrc.limits.toml")).unwrap()
    }

    #[test]
    fn project_variants_read() {
        let ci = read_variant(Path::new("variants.toml"), "ci", &corners()).unwrap();
        let full = read_variant(Path::new("variants.toml"), "full", &corners()).unwrap();
        assert_eq!(ci.cells("tt_25c").len(), 6);
        assert_eq!(full.corners.len(), 8);
        assert!(full.corners.iter().all(|(_, cells)| cells.len() == 6));
        for (_, cells) in &ci.corners {
            assert!(cells.iter().any(|cell| cell == "INVx3") && cells.iter().any(|cell| cell == "BUFx4f"));
        }
    }

    #[test]
    fn bad_variants_fail() {
        let corners = corners();
        assert_eq!(parse_variant("[a]\ntt_25c = [\"INVx3\"]\n", "a", &corners).unwrap().cells("tt_25c"), ["INVx3".to_string()]);
        assert!(parse_variant("[a]\ntt_25c = [\"INVx3\"]\n", "a", &corners).unwrap().cells("ff_0c").is_empty());
        let cases = [
            ("[a]\ntt_25c = [\"INVx3\"]\n", "b", "no variant 'b'"),
            ("[a]\ntt_99c = [\"INVx3\"]\n", "a", "tt_99c"),
            ("[a]\ntt_25c = [\"INVx9\"]\n", "a", "INVx9"),
            ("[a]\ntt_25c = [\"INVx3\", \"INVx3\"]\n", "a", "twice"),
            ("[a]\ntt_25c = []\n", "a", "no cell"),
            ("[a]\ntt_25c = \"INVx3\"\n", "a", "not a list"),
            ("[a]\n", "a", "no corner"),
            ("[a\n", "a", "cannot read"),
        ];
        for (text, name, expected) in cases {
            let error = format!("{:#}", parse_variant(text, name, &corners).unwrap_err());
            println!("{expected}: {error}");
            assert!(error.contains(expected), "{expected}: {error}");
        }
        assert!(read_variant(Path::new("nothing.toml"), "ci", &corners).is_err());
    }
}
