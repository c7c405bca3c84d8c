//! ngspice output parsing

use anyhow::{Context, Result, bail};
use std::path::Path;

/// Read a wrdata file of whitespace-separated numbers, checking the column count of every row.
pub fn read_wrdata(path: &Path, columns: usize) -> Result<Vec<Vec<f64>>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("ngspice output {} is missing", path.display()))?;
    parse_rows(&text, columns).with_context(|| format!("in {}", path.display()))
}

pub fn parse_rows(text: &str, columns: usize) -> Result<Vec<Vec<f64>>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .with_context(|| format!("line {}: cannot parse '{}'", number + 1, line.trim()))?;
        if row.len() != columns {
            bail!("line {}: {} columns where {columns} were expected", number + 1, row.len());
        }
        if row.iter().any(|value| !value.is_finite()) {
            bail!("line {}: value is not finite", number + 1);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("no data rows");
    }
    Ok(rows)
}

/// Values echoed by a deck on lines that start with `tag`, each line holding `count` numbers.
pub fn echo_values(log: &str, tag: &str, count: usize) -> Result<Vec<Vec<f64>>> {
    let mut rows = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let mut words = line.split_whitespace();
        if words.next() != Some(tag) {
            continue;
        }
        let row: Vec<f64> = words
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .with_context(|| format!("log line {}: cannot parse '{}'", number + 1, line.trim()))?;
        if row.len() != count {
            bail!("log line {}: {} values after '{tag}' where {count} were expected", number + 1, row.len());
        }
        rows.push(row);
    }
    Ok(rows)
}

/// A .meas result printed as `name = value`
pub fn measure(log: &str, name: &str) -> Result<f64> {
    for line in log.lines() {
        let mut parts = line.splitn(2, '=');
        let key = parts.next().unwrap_or("").trim();
        if key.eq_ignore_ascii_case(name) {
            let value = parts.next().unwrap_or("").split_whitespace().next().unwrap_or("");
            return value
                .parse::<f64>()
                .with_context(|| format!("measure {name} has no number: '{}'", line.trim()));
        }
    }
    bail!("measure {name} is not in the log")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_parse_and_fail() {
        let rows = parse_rows(" 1.0e-1  2\n3 4\n", 2).unwrap();
        assert_eq!(rows, vec![vec![0.1, 2.0], vec![3.0, 4.0]]);
        assert!(parse_rows("1 2\n3 x\n", 2).unwrap_err().to_string().contains("line 2"));
        assert!(parse_rows("1 2\n3\n", 2).unwrap_err().to_string().contains("line 2"));
        assert!(parse_rows("", 2).is_err());
        assert!(parse_rows("1 nan\n", 2).is_err());
        assert!(read_wrdata(Path::new("/nonexistent/out.txt"), 2).is_err());
    }

    #[test]
    fn echo_and_measure() {
        let log = "noise\nzc 0.1 0.2 3e-6\nzc 0.1 0.3 4e-6\n";
        assert_eq!(echo_values(log, "zc", 3).unwrap().len(), 2);
        assert!(echo_values("zc 0.1 0.2\n", "zc", 3).is_err());
        assert!(echo_values("zc 0.1 0.2 abc\n", "zc", 3).is_err());
        let log = "d                   =  1.62052e-11\nq = failed\n";
        assert!((measure(log, "d").unwrap() - 1.62052e-11).abs() < 1e-20);
        assert!(measure(log, "q").is_err());
        assert!(measure(log, "z").is_err());
    }
}
