//! Accuracy bounds from the locked gates file

use anyhow::{Context, Result, ensure};
use std::path::Path;

/// One bound of `signoff/gates.toml`, by section and key.
pub fn bound(path: &Path, section: &str, key: &str) -> Result<f64> {
    let text = std::fs::read_to_string(path).with_context(|| format!("gates file {} is missing", path.display()))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("cannot read {}", path.display()))?;
    let value = table
        .get(section)
        .and_then(|group| group.get(key))
        .with_context(|| format!("{} has no [{section}] {key}", path.display()))?;
    let number = value
        .as_float()
        .or_else(|| value.as_integer().map(|integer| integer as f64))
        .with_context(|| format!("[{section}] {key} in {} is not a number", path.display()))?;
    ensure!(number.is_finite() && number > 0.0, "[{section}] {key} in {} is not positive", path.display());
    Ok(number)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn locked_bound_and_bad_files() {
        assert_eq!(bound(Path::new("signoff/gates.toml"), "rc_linear", "waveform_pct_vdd").unwrap(), 1.0);
        assert_eq!(bound(Path::new("signoff/gates.toml"), "stages", "delay_ps").unwrap(), 2.0);
        assert!(bound(Path::new("signoff/gates.toml"), "rc_linear", "delay_pct").is_err());
        assert!(bound(Path::new("signoff/none.toml"), "rc_linear", "waveform_pct_vdd").is_err());
        let folder = crate::scratch::Scratch::new("gates-test").unwrap();
        for text in ["[rc_linear]\nwaveform_pct_vdd = \"one\"\n", "[rc_linear]\nwaveform_pct_vdd = -1\n", "[rc_linear\n"] {
            let path = folder.join("gates.toml");
            std::fs::write(&path, text).unwrap();
            assert!(bound(&path, "rc_linear", "waveform_pct_vdd").is_err(), "{text}");
        }
        let path = folder.join("gates.toml");
        std::fs::write(&path, "[rc_linear]\nwaveform_pct_vdd = 2\n").unwrap();
        assert_eq!(bound(&path, "rc_linear", "waveform_pct_vdd").unwrap(), 2.0);
    }
}
