//! Layer RC from the platform's setRC.tcl

use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::path::Path;

/// Least capacitance (fF/um) taken as a real extraction rather than a placeholder
pub const LEAST_CAPACITANCE: f64 = 0.01;

/// Resistance and capacitance per um of one routing layer at 25 C
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LayerRc {
    pub r_kohm_per_um: f64,
    pub c_ff_per_um: f64,
}

impl LayerRc {
    /// Resistance (kOhm) and capacitance (fF) of `length` um
    pub fn of(&self, length: f64) -> (f64, f64) {
        (self.r_kohm_per_um * length, self.c_ff_per_um * length)
    }
}

/// Every layer of one setRC.tcl, with the comment lines that stand above each
#[derive(Clone, Debug)]
pub struct RcSetup {
    pub source: String,
    layers: BTreeMap<String, (LayerRc, Vec<String>)>,
}

impl RcSetup {
    pub fn read(path: &Path) -> Result<RcSetup> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("the platform RC setup {} is missing or unreadable", path.display()))?;
        RcSetup::parse(&text, &path.display().to_string())
    }

    /// Reads `set_layer_rc -layer` lines. Via, wire and comment lines are passed over; any other
    /// line, a repeated layer or a value that is not a positive number is an error.
    pub fn parse(text: &str, source: &str) -> Result<RcSetup> {
        let mut layers = BTreeMap::new();
        let mut comments: Vec<String> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            let place = || format!("{source}:{number}");

            // Keep comments for the layer below them
            match words.first() {
                None => continue,
                Some(word) if word.starts_with('#') => {
                    comments.push(line.trim().trim_start_matches('#').trim().to_string());
                    continue;
                }
                Some(&"set_wire_rc") => {
                    comments.clear();
                    continue;
                }
                Some(&"set_layer_rc") => {}
                Some(_) => bail!("{}: cannot parse '{}'", place(), line.trim()),
            }
            if words.get(1) == Some(&"-via") {
                comments.clear();
                continue;
            }

            // Read one layer
            let mut fields = BTreeMap::new();
            let mut rest = words[1..].iter();
            while let Some(&key) = rest.next() {
                let value = rest.next().with_context(|| format!("{}: {key} has no value in '{}'", place(), line.trim()))?;
                ensure!(key.starts_with('-'), "{}: cannot parse '{}' at '{key}'", place(), line.trim());
                fields.insert(key, *value);
            }
            let name = fields.get("-layer").with_context(|| format!("{}: no -layer in '{}'", place(), line.trim()))?.to_string();
            let number_of = |key: &str| -> Result<f64> {
                let text = fields.get(key).with_context(|| format!("{}: layer {name} has no {key}", place()))?;
                let value: f64 = text.parse().with_context(|| format!("{}: layer {name} {key} '{text}' is not a number", place()))?;
                ensure!(value.is_finite() && value > 0.0, "{}: layer {name} {key} {text} is not positive", place());
                Ok(value)
            };
            let rc = LayerRc { r_kohm_per_um: number_of("-resistance")?, c_ff_per_um: number_of("-capacitance")? };
            ensure!(fields.len() == 3, "{}: layer {name} has other fields than -resistance and -capacitance", place());
            ensure!(!layers.contains_key(&name), "{}: layer {name} is set twice", place());
            layers.insert(name, (rc, std::mem::take(&mut comments)));
        }
        ensure!(!layers.is_empty(), "{source} sets no layer with set_layer_rc -layer");
        Ok(RcSetup { source: source.to_string(), layers })
    }

    pub fn names(&self) -> Vec<&str> {
        self.layers.keys().map(String::as_str).collect()
    }

    /// One layer's RC. A layer whose capacitance is a placeholder is refused with the file's comment.
    pub fn layer(&self, name: &str) -> Result<LayerRc> {
        let Some((rc, comments)) = self.layers.get(name) else {
            bail!("layer {name} is not in {} ({})", self.source, self.names().join(", "));
        };
        if rc.c_ff_per_um < LEAST_CAPACITANCE {
            let note = if comments.is_empty() { "no comment".to_string() } else { comments.iter().map(|line| format!("\"{line}\"")).collect::<Vec<_>>().join(" ") };
            bail!(
                "layer {name} in {} has {} fF/um, below the {LEAST_CAPACITANCE} fF/um of a real extraction, so it is a placeholder; the file says {note}",
                self.source,
                rc.c_ff_per_um
            );
        }
        Ok(*rc)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SETUP: &str = "# correlation result (aes, cva6, ibex, riscv32i)
# M1 capacitance fixed up from -4.8e-02 to 1e-10 as a minuscule positive value
set_layer_rc -layer M1 -resistance 7.04175E-02 -capacitance 1e-10
set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01
set_layer_rc -layer M4 -resistance 2.03083E-02 -capacitance 1.89434E-01
set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01

set_layer_rc -via V1 -resistance 1.72E-02
";

    #[test]
    fn one_millimetre_of_m4() {
        let setup = RcSetup::parse(SETUP, "setRC.tcl").unwrap();
        let (kohm, ff) = setup.layer("M4").unwrap().of(1000.0);
        println!("1 mm of M4: {kohm} kOhm, {ff} fF");
        assert!((kohm - 20.31).abs() < 0.005 && (ff - 189.4).abs() < 0.05, "{kohm} {ff}");
        assert_eq!(setup.names(), ["M1", "M2", "M4"]);
    }

    #[test]
    fn placeholder_m1_is_refused_with_its_comment() {
        let setup = RcSetup::parse(SETUP, "setRC.tcl").unwrap();
        let error = setup.layer("M1").unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("fixed up from -4.8e-02 to 1e-10") && error.contains("placeholder"), "{error}");

        // Just above the least capacitance is taken
        let text = SETUP.replace("-capacitance 1e-10", "-capacitance 0.0101");
        assert!(RcSetup::parse(&text, "setRC.tcl").unwrap().layer("M1").is_ok());
        let text = SETUP.replace("-capacitance 1e-10", "-capacitance 0.0099");
        assert!(RcSetup::parse(&text, "setRC.tcl").unwrap().layer("M1").is_err());
    }

    #[test]
    fn missing_file_layer_and_garbled_lines_fail_by_name() {
        let error = RcSetup::read(Path::new("tests/fixtures/no_such_setRC.tcl")).unwrap_err().to_string();
        assert!(error.contains("no_such_setRC.tcl"), "{error}");
        let error = RcSetup::parse(SETUP, "setRC.tcl").unwrap().layer("M9").unwrap_err().to_string();
        assert!(error.contains("M9") && error.contains("setRC.tcl"), "{error}");
        for (garbled, expected) in [
            ("set_layer_rc -layer M3 -resistance 3.6E-02 -capacitance", "setRC.tcl:10"),
            ("set_layer_rc -layer M3 -resistance x -capacitance 0.15", "'x' is not a number"),
            ("set_layer_rc -layer M3 -resistance 0.036", "has no -capacitance"),
            ("set_layer_rc -layer M3 -resistance -0.036 -capacitance 0.15", "not positive"),
            ("set_layer_rc -layer M4 -resistance 0.02 -capacitance 0.19", "set twice"),
            ("source other.tcl", "cannot parse 'source other.tcl'"),
        ] {
            let text = format!("{SETUP}\n{garbled}\n");
            let error = RcSetup::parse(&text, "setRC.tcl").unwrap_err().to_string();
            println!("{garbled}: {error}");
            assert!(error.contains(expected) && error.contains("setRC.tcl:"), "{error}");
        }
        assert!(RcSetup::parse("# nothing\n", "setRC.tcl").is_err());
    }

    #[test]
    fn platform_file_reads() {
        let kit = crate::kit::Kit::open("asap7").unwrap();
        let setup = RcSetup::read(&kit.rc_setup().unwrap()).unwrap();
        let m4 = setup.layer("M4").unwrap();
        assert_eq!((m4.r_kohm_per_um, m4.c_ff_per_um), (2.03083e-2, 1.89434e-1));
        assert!(setup.layer("M1").is_err());
    }
}
