//! ngspice output parsing

use anyhow::{Context, Result, bail, ensure};
use std::path::Path;

/// Vectors of one plot of an ngspice ASCII raw file.
#[derive(Debug, Clone)]
pub struct Raw {
    pub plot: String,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Raw {
    pub fn column(&self, name: &str) -> Option<&[f64]> {
        self.names.iter().position(|known| known == name).map(|index| self.columns[index].as_slice())
    }
}

/// Read an ASCII raw file written by `write` with `filetype=ascii`.
pub fn read_raw(path: &Path) -> Result<Raw> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("ngspice output {} is missing", path.display()))?;
    parse_raw(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse_raw(text: &str) -> Result<Raw> {
    let mut lines = text.lines().enumerate();
    let header = |key: &str, line: Option<(usize, &str)>| -> Result<String> {
        let (number, line) = line.with_context(|| format!("file ends before '{key}'"))?;
        let value = line
            .strip_prefix(key)
            .with_context(|| format!("line {}: '{}' where '{key}' was expected", number + 1, line.trim()))?;
        Ok(value.trim().to_string())
    };

    // Read the header
    let (mut plot, mut flags, mut count, mut points) = (None, None, None, None);
    loop {
        let (number, line) = lines.next().context("file ends before 'Variables:'")?;
        if line.trim() == "Variables:" {
            break;
        }
        let (key, value) = line
            .split_once(':')
            .with_context(|| format!("line {}: cannot parse header line '{}'", number + 1, line.trim()))?;
        let parse_count = |value: &str| -> Result<usize> {
            value.trim().parse().with_context(|| format!("line {}: bad count '{}'", number + 1, value.trim()))
        };
        match key.trim() {
            "Plotname" => plot = Some(value.trim().to_string()),
            "Flags" => flags = Some(value.trim().to_string()),
            "No. Variables" => count = Some(parse_count(value)?),
            "No. Points" => points = Some(parse_count(value)?),
            _ => {}
        }
    }
    let plot = plot.context("header has no Plotname")?;
    let flags = flags.context("header has no Flags")?;
    ensure!(flags == "real", "flags '{flags}': only real vectors are read");
    let count = count.context("header has no 'No. Variables'")?;
    let points = points.context("header has no 'No. Points'")?;
    ensure!(count > 0 && points > 0, "the file holds {count} vectors of {points} points");

    // Read the vector names
    let mut names = Vec::with_capacity(count);
    for index in 0..count {
        let (number, line) = lines.next().context("file ends inside the variable list")?;
        let words: Vec<&str> = line.split_whitespace().collect();
        ensure!(
            words.len() >= 3 && words[0] == index.to_string(),
            "line {}: '{}' is not variable {index}",
            number + 1,
            line.trim()
        );
        names.push(words[1].to_string());
    }
    header("Values:", lines.next())?;

    // Read the points
    let mut columns = vec![Vec::with_capacity(points); count];
    let mut words = lines.flat_map(|(number, line)| line.split_whitespace().map(move |word| (number, word)));
    for point in 0..points {
        let (number, word) = words.next().with_context(|| format!("file ends at point {point} of {points}"))?;
        ensure!(word == point.to_string(), "line {}: '{word}' where point {point} was expected", number + 1);
        for column in columns.iter_mut() {
            let (number, word) = words.next().with_context(|| format!("file ends inside point {point}"))?;
            let value: f64 = word.parse().with_context(|| format!("line {}: cannot parse '{word}'", number + 1))?;
            ensure!(value.is_finite(), "line {}: value is not finite", number + 1);
            column.push(value);
        }
    }
    if let Some((number, word)) = words.next() {
        bail!("line {}: '{word}' follows the last of {points} points", number + 1);
    }
    Ok(Raw { plot, names, columns })
}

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

    const RAW: &str = "Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nValues:\n 0\t0.0e+00\n\t1.0e-01\n\t2.0e-01\n\n 1\t1.0e-12\n\t3.0e-01\n\t4.0e-01\n\n";

    #[test]
    fn raw_parses() {
        let raw = parse_raw(RAW).unwrap();
        assert_eq!(raw.plot, "Transient Analysis");
        assert_eq!(raw.names, vec!["time", "v(a)", "v(b)"]);
        assert_eq!(raw.column("v(b)").unwrap(), &[0.2, 0.4]);
        assert_eq!(raw.column("time").unwrap(), &[0.0, 1e-12]);
        assert!(raw.column("v(c)").is_none());
    }

    #[test]
    fn bad_raw_fails() {
        let cases = [
            ("No. Points: 2", "No. Points: 3", "ends at point 2"),
            ("No. Points: 2", "No. Points: 1", "follows the last"),
            ("\t3.0e-01", "\t3.0e-0x", "cannot parse"),
            ("\t3.0e-01", "\tnan", "not finite"),
            ("Flags: real", "Flags: complex", "only real"),
            ("\t2\tv(b)\tvoltage\n", "", "not variable 2"),
            (" 1\t1.0e-12", " 7\t1.0e-12", "point 1"),
            ("Values:", "Data:", "Values:"),
            ("Plotname: Transient Analysis\n", "", "Plotname"),
        ];
        for (replace, by, expected) in cases {
            assert!(RAW.contains(replace), "{replace}");
            let error = format!("{:#}", parse_raw(&RAW.replacen(replace, by, 1)).unwrap_err());
            assert!(error.contains(expected), "{by}: {error}");
        }
        assert!(parse_raw(&RAW[..RAW.len() / 2]).is_err());
        assert!(parse_raw("").is_err());
        assert!(read_raw(Path::new("/nonexistent/rc.raw")).unwrap_err().to_string().contains("missing"));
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
