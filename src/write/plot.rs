//! Pictures through gnuplot

use anyhow::{Context, Result, bail};
use std::path::Path;
use std::process::Command;

/// Writes a script into a folder and runs gnuplot on it there.
pub fn gnuplot(folder: &Path, name: &str, script: &str) -> Result<()> {
    let path = folder.join(name);
    std::fs::write(&path, script).with_context(|| format!("cannot write {}", path.display()))?;
    let output = Command::new("gnuplot")
        .arg(name)
        .current_dir(folder)
        .stdin(std::process::Stdio::null())
        .output()
        .with_context(|| format!("cannot start gnuplot for {}; is it installed?", path.display()))?;
    if !output.status.success() {
        let message = String::from_utf8_lossy(&output.stderr);
        bail!("gnuplot failed on {} ({}): {}", path.display(), output.status, message.trim());
    }
    Ok(())
}

/// Quotes a string for a gnuplot script.
pub fn quoted(text: &str) -> String {
    format!("\"{}\"", text.replace('\\', "\\\\").replace('"', "\\\""))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn picture_is_drawn_and_failures_reported() {
        let folder = crate::scratch::Scratch::new("plot-test").unwrap();
        std::fs::write(folder.join("line.dat"), "0 0\n1 1\n").unwrap();
        let script = "set terminal pngcairo size 320,240\nset output 'line.png'\nplot 'line.dat' using 1:2 with lines\n";
        gnuplot(&folder, "line.gp", script).unwrap();
        let picture = std::fs::read(folder.join("line.png")).unwrap();
        assert_eq!(&picture[1..4], b"PNG");
        let error = gnuplot(&folder, "bad.gp", "plot 'missing.dat' using 1:2\n").unwrap_err();
        assert!(error.to_string().contains("bad.gp"), "{error}");
        assert_eq!(quoted("a \"b\""), "\"a \\\"b\\\"\"");
    }
}
