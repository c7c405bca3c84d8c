//! Build variants: which cells each variant builds at each corner

use crate::catalogue::cells;
use crate::kit::Flavour;
use crate::catalogue::corner::Corner;
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::path::Path;

/// Sub-table of a variant that holds its noise sample, beside its corners
const NOISE: &str = "noise";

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
    for key in section.keys().filter(|key| *key != NOISE) {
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

/// Receiver pins that a variant characterises for noise at `corner`, as each full cell name with
/// its sampled input pins in the cell's pin order, sorted by cell name. The result is empty where
/// the variant samples nothing at that corner. Every corner of the sample is checked.
pub fn noise_sample(path: &Path, variant: &str, corner: &str, corners: &[Corner]) -> Result<Vec<(String, Vec<String>)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("variants file {} is missing", path.display()))?;
    parse_noise_sample(&text, variant, corner, corners).with_context(|| format!("in {}", path.display()))
}

pub fn parse_noise_sample(text: &str, variant: &str, corner: &str, corners: &[Corner]) -> Result<Vec<(String, Vec<String>)>> {
    ensure!(
        corners.iter().any(|known| known.name == corner),
        "corner '{corner}' is not one of the limits file ({})",
        corners.iter().map(|known| known.name.as_str()).collect::<Vec<_>>().join(", ")
    );
    let table: toml::Table = toml::from_str(text).context("cannot read the variants file")?;
    let section = table
        .get(variant)
        .with_context(|| format!("the variants file has no variant '{variant}' ({})", table.keys().cloned().collect::<Vec<_>>().join(", ")))?
        .as_table()
        .with_context(|| format!("variant '{variant}' is not a table"))?;
    let Some(noise) = section.get(NOISE) else {
        return Ok(Vec::new());
    };
    let noise = noise.as_table().with_context(|| format!("[{variant}.{NOISE}] is not a table of corners"))?;

    // check every corner, keep the one asked for
    let mut wanted = Vec::new();
    for (name, list) in noise {
        ensure!(corners.iter().any(|known| &known.name == name), "[{variant}.{NOISE}] names corner '{name}', which the limits file does not define");
        let sample = parse_noise_list(list).with_context(|| format!("[{variant}.{NOISE}] corner {name}"))?;
        if name == corner {
            wanted = sample;
        }
    }
    Ok(wanted)
}

/// Read a list such as ["INVx3_R:A", "AOI21xp5"]: a kind in every flavour or in one, and one of
/// its pins after a colon, or every input pin without one
fn parse_noise_list(list: &toml::Value) -> Result<Vec<(String, Vec<String>)>> {
    let list = list.as_array().context("not a list of cells and pins")?;
    ensure!(!list.is_empty(), "lists no pin");
    let mut sample: BTreeMap<String, Vec<&'static str>> = BTreeMap::new();
    for item in list {
        let text = item.as_str().with_context(|| format!("{item} is not a cell or pin name"))?;
        let (cell, pin) = match text.split_once(':') {
            Some((cell, pin)) => (cell, Some(pin)),
            None => (text, None),
        };
        let entry = Entry::parse(cell)?;
        let kind = cells::find(&entry.kind)?;
        let pins = match pin {
            Some(pin) => vec![
                *kind
                    .pins()
                    .iter()
                    .find(|known| **known == pin)
                    .with_context(|| format!("{text}: {} has no input pin {pin} ({})", kind.base, kind.pins().join(", ")))?,
            ],
            None => kind.pins(),
        };
        for flavour in entry.flavours {
            let known = sample.entry(flavour.cell_name(kind.base)).or_default();
            for pin in &pins {
                ensure!(!known.contains(pin), "{text}: pin {pin} of {} is listed twice", flavour.cell_name(kind.base));
                known.push(pin);
            }
        }
    }
    Ok(sample
        .into_iter()
        .map(|(cell, pins)| {
            let order = cells::by_name(&cell).map(|(kind, _)| kind.pins()).unwrap_or_default();
            let sorted = order.into_iter().filter(|pin| pins.contains(pin)).map(str::to_string).collect();
            (cell, sorted)
        })
        .collect())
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

    #[test]
    fn project_noise_samples_read() {
        let corners = corners();
        let variants = Path::new("variants.toml");
        let sample = |variant: &str, corner: &str| noise_sample(variants, variant, corner, &corners).unwrap();
        let pins = |list: &[&str]| list.iter().map(|pin| pin.to_string()).collect::<Vec<_>>();
        assert_eq!(
            sample("ci", "tt_25c"),
            vec![("AOI21xp5_ASAP7_75t_R".to_string(), pins(&["B"])), ("INVx3_ASAP7_75t_R".to_string(), pins(&["A"]))]
        );
        for corner in ["ss_100c", "ff_0c"] {
            assert_eq!(sample("ci", corner), vec![("INVx3_ASAP7_75t_R".to_string(), pins(&["A"]))], "{corner}");
        }
        assert!(sample("ci", "tt_75c").is_empty());

        // the full sample holds every pin of every cell in every flavour at tt_25c
        let full = sample("full", "tt_25c");
        println!("full at tt_25c: {} cells", full.len());
        assert_eq!(full.len(), 18);
        assert!(full.windows(2).all(|pair| pair[0].0 < pair[1].0));
        let maj = full.iter().find(|(cell, _)| cell == "MAJIxp5_ASAP7_75t_L").unwrap();
        assert_eq!(maj.1, pins(&["A", "B", "C"]));

        // the cell variants read past the noise tables
        assert_eq!(read_variant(variants, "ci", &corners).unwrap().corners.len(), 8);
    }

    #[test]
    fn noise_samples_keep_pin_order_and_refuse_bad_names() {
        let corners = corners();
        let read = |text: &str, corner: &str| parse_noise_sample(text, "a", corner, &corners);
        let cells = "[a]\ntt_25c = [\"INVx3\"]\n";

        // pins come in the cell's order whatever the list's, and a kind without a flavour takes all three
        let sample = read(&format!("{cells}[a.noise]\ntt_25c = [\"AOI21xp5_L:B\", \"AOI21xp5_L:A1\", \"INVx3:A\"]\n"), "tt_25c").unwrap();
        println!("{sample:?}");
        assert_eq!(sample[0], ("AOI21xp5_ASAP7_75t_L".to_string(), vec!["A1".to_string(), "B".to_string()]));
        assert_eq!(sample.iter().map(|(cell, _)| cell.as_str()).collect::<Vec<_>>()[1..], ["INVx3_ASAP7_75t_L", "INVx3_ASAP7_75t_R", "INVx3_ASAP7_75t_SL"]);
        assert!(read(cells, "tt_25c").unwrap().is_empty());

        let cases = [
            ("[a.noise]\ntt_25c = [\"INVx3_R:Q\"]\n", "no input pin Q"),
            ("[a.noise]\ntt_25c = [\"INVx9_R:A\"]\n", "INVx9"),
            ("[a.noise]\ntt_25c = [\"INVx3_Q:A\"]\n", "unknown flavour 'Q'"),
            ("[a.noise]\ntt_99c = [\"INVx3_R:A\"]\n", "tt_99c"),
            ("[a.noise]\nff_0c = [\"INVx3_R:B\"]\n", "no input pin B"),
            ("[a.noise]\ntt_25c = [\"INVx3_R:A\", \"INVx3:A\"]\n", "listed twice"),
            ("[a.noise]\ntt_25c = []\n", "lists no pin"),
            ("[a.noise]\ntt_25c = \"INVx3_R:A\"\n", "not a list"),
            ("[a.noise]\ntt_25c = [3]\n", "not a cell or pin name"),
            ("noise = 3\n", "not a table"),
        ];
        for (noise, expected) in cases {
            let text = if noise.starts_with('[') { format!("{cells}{noise}") } else { format!("[a]\n{noise}tt_25c = [\"INVx3\"]\n") };
            let error = format!("{:#}", read(&text, "tt_25c").unwrap_err());
            println!("{expected}: {error}");
            assert!(error.contains(expected), "{expected}: {error}");
        }
        assert!(read(cells, "nokit_25c").unwrap_err().to_string().contains("nokit_25c"));
        assert!(parse_noise_sample(cells, "b", "tt_25c", &corners).unwrap_err().to_string().contains("no variant 'b'"));
        assert!(noise_sample(Path::new("nothing.toml"), "ci", "tt_25c", &corners).is_err());
    }
}
