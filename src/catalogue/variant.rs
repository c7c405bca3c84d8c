//! Build variants: which cells each variant builds at each corner

use crate::catalogue::cells;
use crate::kit::Flavour;
use crate::catalogue::corner::Corner;
use anyhow::{Context, Result, bail, ensure};
use std::path::Path;

/// One cell kind that a variant builds at a corner, in the flavours it names
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub kind: String,
    pub flavours: Vec<Flavour>,
}

impl Entry {
    pub fn every_flavour(kind: &str) -> Entry {
        Entry { kind: kind.to_string(), flavours: Flavour::ALL.to_vec() }
    }

    /// Read "INVx3" (every flavour) or "BUFx4f_R" (one flavour)
    pub fn parse(text: &str) -> Result<Entry> {
        if cells::find(text).is_ok() {
            return Ok(Entry::every_flavour(text));
        }
        let (kind, flavour) = text
            .rsplit_once('_')
            .with_context(|| format!("{text} is neither a cell kind nor a kind with a flavour such as INVx3_R"))?;
        cells::find(kind)?;
        Ok(Entry { kind: kind.to_string(), flavours: vec![Flavour::parse(flavour)?] })
    }

    pub fn builds(&self, flavour: Flavour) -> bool {
        self.flavours.contains(&flavour)
    }
}

/// Cells of one variant at each corner, in the order of the limits file
#[derive(Clone, Debug, PartialEq)]
pub struct Variant {
    pub name: String,
    pub corners: Vec<(String, Vec<Entry>)>,
}

impl Variant {
    /// Cell kinds built at `corner` with their flavours, empty where the variant builds none
    pub fn cells(&self, corner: &str) -> &[Entry] {
        self.corners.iter().find(|(name, _)| name == corner).map(|(_, cells)| cells.as_slice()).unwrap_or(&[])
    }

    /// Whether the variant builds `kind` in `flavour` at `corner`
    pub fn builds(&self, corner: &str, kind: &str, flavour: Flavour) -> bool {
        self.cells(corner).iter().any(|entry| entry.kind == kind && entry.builds(flavour))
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
        let mut entries: Vec<Entry> = Vec::new();
        for item in list {
            let text = item.as_str().with_context(|| format!("variant '{name}' corner {}: {item} is not a cell name", corner.name))?;
            let entry = Entry::parse(text).with_context(|| format!("variant '{name}' corner {}", corner.name))?;

            // merge flavours of one kind listed apart, refusing any listed twice
            match entries.iter_mut().find(|known| known.kind == entry.kind) {
                Some(known) => {
                    for flavour in entry.flavours {
                        ensure!(!known.builds(flavour), "variant '{name}' lists {}_{flavour} twice at {}", entry.kind, corner.name);
                        known.flavours.push(flavour);
                    }
                    known.flavours.sort_by_key(|flavour| Flavour::ALL.iter().position(|known| known == flavour));
                }
                None => entries.push(entry),
            }
        }
        if entries.is_empty() {
            bail!("variant '{name}' lists no cell at {}", corner.name);
        }
        result.push((corner.name.clone(), entries));
    }
    ensure!(!result.is_empty(), "variant '{name}' builds no corner");
    Ok(Variant { name: name.to_string(), corners: result })
}

pub fn read_variant(path: &Path, name: &str, corners: &[Corner]) -> Result<Variant> {
    let text = std::fs::read_to_string(path).with_context(|| format!("variants file {} is missing", path.display()))?;
    parse_variant(&text, name, corners).with_context(|| format!("in {}", path.display()))
}

/// Sampled noise pins of `variant` at `corner` as (cell, pins), empty where it samples none.
///
/// Stand-in for the noise-sample reader of the characteriser's branch, which replaces it when
/// the two branches are merged. It checks the variant against the variants file and returns the
/// samples of ci and full as they are planned: INVx3_R A and AOI21xp5_R B at tt_25c and INVx3_R A
/// at ss_100c and ff_0c, with every input pin of every cell in every flavour added at tt_25c by
/// full.
pub fn noise_sample(path: &Path, variant: &str, corner: &str, corners: &[Corner]) -> Result<Vec<(String, Vec<String>)>> {
    read_variant(path, variant, corners)?;
    ensure!(corners.iter().any(|known| known.name == corner), "corner {corner} is not in the limits file");
    ensure!(["ci", "full"].contains(&variant), "the noise sample of variant '{variant}' is not known, only those of ci and full");
    let inverter = (Flavour::R.cell_name("INVx3"), vec!["A".to_string()]);
    let sample = match (variant, corner) {
        ("ci", "tt_25c") => vec![inverter, (Flavour::R.cell_name("AOI21xp5"), vec!["B".to_string()])],
        ("full", "tt_25c") => {
            let mut every = Vec::new();
            for kind in cells::CELLS {
                for flavour in Flavour::ALL {
                    every.push((flavour.cell_name(kind.base), kind.arcs.iter().map(|(pin, _)| pin.to_string()).collect()));
                }
            }
            every
        }
        (_, "ss_100c" | "ff_0c") => vec![inverter],
        _ => Vec::new(),
    };
    Ok(sample)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalogue::corner::read_corners;

    fn corners() -> Vec<Corner> {
        read_corners(Path::new("signoff/zephrc.limits.toml")).unwrap()
    }

    #[test]
    fn project_variants_read() {
        let ci = read_variant(Path::new("variants.toml"), "ci", &corners()).unwrap();
        let full = read_variant(Path::new("variants.toml"), "full", &corners()).unwrap();
        assert_eq!(full.corners.len(), 8);
        assert!(full.corners.iter().all(|(_, cells)| cells.len() == 6 && cells.iter().all(|entry| entry.flavours == Flavour::ALL)));
        assert_eq!(ci.corners.len(), 8);
        for (corner, _) in &ci.corners {
            for flavour in Flavour::ALL {
                assert!(ci.builds(corner, "INVx3", flavour), "INVx3_{flavour} at {corner}");
            }
        }
        for kind in ["INVx3", "BUFx4f", "NAND2xp5", "AOI21xp5"] {
            assert!(ci.builds("tt_25c", kind, Flavour::R), "{kind}_R at tt_25c");
        }
    }

    /// Yosys's ABC refuses a library with fewer than three cell functions, and CI maps with each.
    #[test]
    fn every_ci_library_holds_three_functions() {
        let ci = read_variant(Path::new("variants.toml"), "ci", &corners()).unwrap();
        for (corner, entries) in &ci.corners {
            for flavour in Flavour::ALL {
                let functions: std::collections::BTreeSet<&str> = entries
                    .iter()
                    .filter(|entry| entry.builds(flavour))
                    .map(|entry| cells::find(&entry.kind).unwrap().function)
                    .collect();
                println!("zephrc_{flavour}_{corner}: {} functions", functions.len());
                assert!(functions.len() >= 3, "zephrc_{flavour}_{corner} holds {} cell functions", functions.len());
            }
        }
    }

    #[test]
    fn flavours_per_cell() {
        let corners = corners();
        let variant = parse_variant("[a]\ntt_25c = [\"INVx3\", \"BUFx4f_R\", \"NAND2xp5_SL\", \"NAND2xp5_L\"]\n", "a", &corners).unwrap();
        let cells = variant.cells("tt_25c");
        assert_eq!(cells[0], Entry { kind: "INVx3".into(), flavours: Flavour::ALL.to_vec() });
        assert_eq!(cells[1], Entry { kind: "BUFx4f".into(), flavours: vec![Flavour::R] });
        assert_eq!(cells[2], Entry { kind: "NAND2xp5".into(), flavours: vec![Flavour::L, Flavour::SL] });
        assert!(variant.builds("tt_25c", "BUFx4f", Flavour::R) && !variant.builds("tt_25c", "BUFx4f", Flavour::L));
        assert!(!variant.builds("ff_0c", "INVx3", Flavour::R));
    }

    #[test]
    fn bad_variants_fail() {
        let corners = corners();
        assert_eq!(parse_variant("[a]\ntt_25c = [\"INVx3\"]\n", "a", &corners).unwrap().cells("tt_25c")[0].kind, "INVx3");
        assert!(parse_variant("[a]\ntt_25c = [\"INVx3\"]\n", "a", &corners).unwrap().cells("ff_0c").is_empty());
        let cases = [
            ("[a]\ntt_25c = [\"INVx3\"]\n", "b", "no variant 'b'"),
            ("[a]\ntt_99c = [\"INVx3\"]\n", "a", "tt_99c"),
            ("[a]\ntt_25c = [\"INVx9\"]\n", "a", "INVx9"),
            ("[a]\ntt_25c = [\"INVx3_Q\"]\n", "a", "unknown flavour 'Q'"),
            ("[a]\ntt_25c = [\"INVx9_R\"]\n", "a", "INVx9"),
            ("[a]\ntt_25c = [\"INVx3\", \"INVx3\"]\n", "a", "twice"),
            ("[a]\ntt_25c = [\"INVx3\", \"INVx3_L\"]\n", "a", "INVx3_L twice"),
            ("[a]\ntt_25c = [\"INVx3_R\", \"INVx3_R\"]\n", "a", "INVx3_R twice"),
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
