//! Corners from the locked limits file

use crate::kit::Process;
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// Why the kit's tables do not bear on this corner, where they do not
    #[serde(default)]
    pub unlike_kit: Option<String>,
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Corner>,
}

/// Temperatures (C) at which zephrc characterises and reads models
pub const TEMPERATURES: std::ops::RangeInclusive<f64> = -40.0..=150.0;

impl Corner {
    pub fn process(&self) -> Result<Process> {
        Process::parse(&self.process)
    }

    /// Temperatures above 125 C lie past the kit's models and tables
    pub fn extrapolated(&self) -> bool {
        self.temp > 125.0
    }

    /// The corner's name, with a flag where its temperature is extrapolated
    pub fn label(&self) -> String {
        if self.extrapolated() { format!("{} (extrapolated above 125 C)", self.name) } else { self.name.clone() }
    }

    /// The same process and supply at another temperature, named PROCESS_TEMPc
    pub fn at_temperature(&self, temp: f64) -> Result<Corner> {
        if !(temp.is_finite() && TEMPERATURES.contains(&temp)) {
            bail!("{temp} C lies outside the -40 to 150 C that zephrc characterises");
        }
        Ok(Corner {
            name: format!("{}_{}c", self.process, temp),
            process: self.process.clone(),
            vdd: self.vdd,
            temp,
            unlike_kit: Some("a temperature of its own, which no kit table has".into()),
        })
    }
}

pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("corner file {} is missing", path.display()))?;
    let limits: Limits = toml::from_str(&text).with_context(|| format!("cannot read {}", path.display()))?;
    if limits.corner.is_empty() {
        bail!("{} defines no corner", path.display());
    }
    for corner in &limits.corner {
        corner.process()?;
        if !(corner.vdd > 0.0 && corner.vdd < 2.0) {
            bail!("corner {} has an unusable vdd {}", corner.name, corner.vdd);
        }
    }
    Ok(limits.corner)
}

pub fn find_corner(path: &Path, name: &str) -> Result<Corner> {
    let corners = read_corners(path)?;
    match corners.iter().find(|corner| corner.name == name) {
        Some(corner) => Ok(corner.clone()),
        None => bail!(
            "corner '{name}' is not in {} ({})",
            path.display(),
            corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>().join(", ")
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_locked_corners() {
        let corners = read_corners(Path::new("signoff/zephrc.limits.toml")).unwrap();
        assert_eq!(corners.len(), 8);
        let hot = find_corner(Path::new("signoff/zephrc.limits.toml"), "tt_150c").unwrap();
        assert!(hot.extrapolated());
        assert!(!corners[0].extrapolated());
        assert_eq!(hot.label(), "tt_150c (extrapolated above 125 C)");
        assert_eq!(find_corner(Path::new("signoff/zephrc.limits.toml"), "tt_125c").unwrap().label(), "tt_125c");
        assert!(find_corner(Path::new("signoff/zephrc.limits.toml"), "tt_99c").is_err());
        let between = corners[0].at_temperature(37.5).unwrap();
        assert_eq!((between.name.as_str(), between.temp, between.vdd), ("tt_37.5c", 37.5, 0.7));
        assert!(corners[0].at_temperature(151.0).is_err() && corners[0].at_temperature(f64::NAN).is_err());
        assert!(read_corners(Path::new("signoff/none.toml")).is_err());
        let folder = crate::scratch::Scratch::new("corner-test").unwrap();
        let garbled = folder.join("garbled.toml");
        std::fs::write(&garbled, "[[corner]]\nname = \"x\"\nprocess = \"zz\"\nvdd = 0.7\ntemp = 25\n").unwrap();
        assert!(read_corners(&garbled).is_err());
    }
}
