//! Error against the kit's tables, from signoff's report

use super::plot;
use crate::model::arc::bound;
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Edges of the histogram bins (%), with one more bin below and above
pub const BIN_EDGES: [f64; 11] = [-10.0, -5.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 5.0, 10.0];

/// One table entry of signoff's reference comparison
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl Entry {
    /// Signed error of zephrc's value against the kit's (%), over the kit's magnitude
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps) / self.kit_ps.abs()
    }

    /// Flavour from the cell name's suffix
    pub fn flavour(&self) -> Result<&str> {
        match self.cell.rsplit_once("_75t_") {
            Some((_, flavour)) if ["R", "L", "SL"].contains(&flavour) => Ok(flavour),
            _ => bail!("cell {} has no flavour suffix", self.cell),
        }
    }
}

/// Read signoff's `reference.CORNER.csv`; a missing column or unreadable number fails.
pub fn read_entries(text: &str) -> Result<Vec<Entry>> {
    let mut lines = text.lines().enumerate();
    let (_, header) = lines.next().context("reference table is empty")?;
    let columns: Vec<&str> = header.split(',').collect();
    let column = |name: &str| columns.iter().position(|known| *known == name).with_context(|| format!("reference table has no column {name}"));
    let (cell, table, own, kit) = (column("cell")?, column("table")?, column("own_ps")?, column("kit_ps")?);
    let mut entries = Vec::new();
    for (number, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(fields.len() == columns.len(), "reference table line {}: {} fields for {} columns", number + 1, fields.len(), columns.len());
        let number_at = |index: usize| -> Result<f64> {
            let value: f64 = fields[index].trim().parse().with_context(|| format!("reference table line {}: cannot read '{}'", number + 1, fields[index]))?;
            ensure!(value.is_finite(), "reference table line {}: {value} ps is not finite", number + 1);
            Ok(value)
        };
        // A delay can be negative at a slow input and a light load, but never exactly zero in the kit
        let kit_ps = number_at(kit)?;
        ensure!(kit_ps != 0.0, "reference table line {}: the kit's value is zero, so no relative error exists", number + 1);
        entries.push(Entry { cell: fields[cell].to_string(), table: fields[table].to_string(), own_ps: number_at(own)?, kit_ps });
    }
    ensure!(!entries.is_empty(), "reference table has no entries");
    Ok(entries)
}

/// Median of absolute values
pub fn median_abs(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "no values for a median");
    let mut sorted: Vec<f64> = values.iter().map(|value| value.abs()).collect();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Counts per bin: below the first edge, between each pair, and from the last edge up
pub fn histogram(values: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; BIN_EDGES.len() + 1];
    for value in values {
        let bin = BIN_EDGES.iter().position(|edge| value < edge).unwrap_or(BIN_EDGES.len());
        counts[bin] += 1;
    }
    counts
}

fn bin_label(bin: usize) -> String {
    match bin {
        0 => format!("below {}", BIN_EDGES[0]),
        bin if bin == BIN_EDGES.len() => format!("{} and up", BIN_EDGES[BIN_EDGES.len() - 1]),
        bin => format!("{} to {}", BIN_EDGES[bin - 1], BIN_EDGES[bin]),
    }
}

/// Worst arc item of one cell in signoff's report, against the largest ngspice value over side states
#[derive(Clone, Debug, PartialEq)]
pub struct ArcItem {
    pub name: String,
    pub table_ps: f64,
    pub ngspice_ps: f64,
    pub ratio: f64,
}

/// Worst delay or slew item per cell from the `arcs` check of signoff's `report.json`
/// Worst arc item of each cell at one corner, from items named CELL/CORNER/...
pub fn worst_arcs(report: &str, corner: &str) -> Result<BTreeMap<String, ArcItem>> {
    let report: serde_json::Value = serde_json::from_str(report).context("signoff report is not JSON")?;
    let items = report
        .pointer("/checks/arcs/items")
        .and_then(|items| items.as_array())
        .context("signoff report has no arcs items")?;
    let mut worst: BTreeMap<String, ArcItem> = BTreeMap::new();
    for item in items {
        let name = item.get("name").and_then(|name| name.as_str()).context("arcs item without a name")?;
        if name.split('/').nth(1) != Some(corner) {
            continue;
        }
        let Some(table) = item.get("table_ps") else { continue };
        let table_ps = table.as_f64().with_context(|| format!("{name}: table_ps is not a number"))?;
        let range = item.get("ngspice_ps").and_then(|range| range.as_array()).with_context(|| format!("{name}: no ngspice_ps"))?;
        let values: Vec<f64> = range.iter().map(|value| value.as_f64()).collect::<Option<_>>().with_context(|| format!("{name}: ngspice_ps holds a non-number"))?;
        let ngspice_ps = values.iter().copied().fold(f64::NAN, f64::max);
        ensure!(ngspice_ps.is_finite(), "{name}: ngspice_ps is empty");
        let cell = name.split('/').next().unwrap_or(name).to_string();
        let ratio = (table_ps - ngspice_ps).abs() / bound(ngspice_ps);
        let candidate = ArcItem { name: name.to_string(), table_ps, ngspice_ps, ratio };
        match worst.get(&cell) {
            Some(known) if known.ratio >= ratio => {}
            _ => {
                worst.insert(cell, candidate);
            }
        }
    }
    ensure!(!worst.is_empty(), "signoff report holds no arcs item with table_ps at {corner}");
    Ok(worst)
}

/// Text report and one PNG per flavour
pub fn report(corner: &str, entries: &[Entry], arcs: &BTreeMap<String, ArcItem>, signoff_median: f64, header: &str, pictures: &Path) -> Result<String> {
    let mut by_flavour: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    let mut by_cell: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for entry in entries {
        by_flavour.entry(entry.flavour()?).or_default().push(entry.error_pct());
        by_cell.entry(&entry.cell).or_default().push(entry.error_pct());
    }
    let mut text = String::new();
    writeln!(text, "# Error against the kit's tables at {corner}\n\n{header}\n")?;
    writeln!(text, "signoff's own figure for the corner is a median error of {signoff_median:.2} % over {} entries.\n", entries.len())?;
    writeln!(text, "## Per flavour\n\nThe error of an entry is (zephrc - kit) / |kit|, over every delay and slew entry that signoff compared. A delay can be negative at a slow input and a light load, which is why the magnitude is taken.\n")?;
    writeln!(text, "| flavour | entries | median of the absolute error (%) | {} |", (0..=BIN_EDGES.len()).map(bin_label).collect::<Vec<_>>().join(" | "))?;
    writeln!(text, "|---|---|---|{}", "---|".repeat(BIN_EDGES.len() + 1))?;
    std::fs::create_dir_all(pictures)?;
    for (flavour, errors) in &by_flavour {
        let counts = histogram(errors);
        let shown: Vec<String> = counts.iter().map(usize::to_string).collect();
        writeln!(text, "| {flavour} | {} | {:.2} | {} |", errors.len(), median_abs(errors)?, shown.join(" | "))?;
        draw(pictures, corner, flavour, &counts)?;
    }
    writeln!(text, "\n## Per cell\n\nThe worst arc is the delay or slew item of signoff's `arcs` check that lies furthest from ngspice, as a share of the arc bound (5 % or 2 ps), against the largest ngspice value over the side states.\n")?;
    writeln!(text, "| cell | entries | median of the absolute error (%) | worst arc item | table (ps) | ngspice (ps) | share of bound |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for (cell, errors) in &by_cell {
        let arc = arcs.get(*cell).with_context(|| format!("signoff report has no arcs item for {cell}"))?;
        let item = arc.name.splitn(3, '/').nth(2).unwrap_or(&arc.name);
        writeln!(text, "| {cell} | {} | {:.2} | {item} | {:.2} | {:.2} | {:.2} |", errors.len(), median_abs(errors)?, arc.table_ps, arc.ngspice_ps, arc.ratio)?;
    }
    Ok(text)
}

fn draw(folder: &Path, corner: &str, flavour: &str, counts: &[usize]) -> Result<()> {
    let data: String = counts.iter().enumerate().map(|(bin, count)| format!("{bin} {count} {}\n", plot::quoted(&bin_label(bin)))).collect();
    let name = format!("kit_error_{corner}_{flavour}");
    std::fs::write(folder.join(format!("{name}.dat")), data)?;
    let script = format!(
        "set terminal pngcairo noenhanced size 900,420\nset output '{name}.png'\nset title {}\nset style fill solid 0.6\nset boxwidth 0.8\nset xtics rotate by -30\nset ylabel 'entries'\nset xlabel 'error against the kit (%)'\nplot '{name}.dat' using 1:2:xtic(3) with boxes notitle\n",
        plot::quoted(&format!("{corner}, flavour {flavour}: zephrc against the kit's tables"))
    );
    plot::gnuplot(folder, &format!("{name}.gp"), &script)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\nINVx3_ASAP7_75t_L,A-Y,combinational,cell_fall,0 1,4.4,4.0\nINVx3_ASAP7_75t_L,A-Y,combinational,cell_rise,0 1,3.9,4.0\nNAND2xp5_ASAP7_75t_SL,A-Y,combinational,cell_rise,0 1,10.0,10.0\n";

    #[test]
    fn entries_and_errors_read() {
        let entries = read_entries(CSV).unwrap();
        assert_eq!(entries.len(), 3);
        assert!((entries[0].error_pct() - 10.0).abs() < 1e-9);
        assert!((entries[1].error_pct() + 2.5).abs() < 1e-9);
        assert_eq!(entries[2].flavour().unwrap(), "SL");

        // a missing column, a garbled number and a flavourless cell fail
        assert!(read_entries(&CSV.replace("own_ps", "own")).is_err());
        assert!(read_entries(&CSV.replace("4.4", "4.x")).is_err());
        assert!(read_entries(&CSV.replace("3.9,4.0", "3.9,0")).is_err());
        let negative = read_entries(&CSV.replace("3.9,4.0", "1.0,-2.0")).unwrap();
        assert!((negative[1].error_pct() - 150.0).abs() < 1e-9);
        assert!(read_entries("cell,table,own_ps,kit_ps\n").is_err());
        let odd = Entry { cell: "INVx3".into(), table: "cell_rise".into(), own_ps: 1.0, kit_ps: 1.0 };
        assert!(odd.flavour().is_err());
    }

    #[test]
    fn median_and_bins_at_their_edges() {
        assert_eq!(median_abs(&[-3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median_abs(&[4.0, -1.0, 2.0, -3.0]).unwrap(), 2.5);
        assert!(median_abs(&[]).is_err());

        // an edge value goes to the bin above it; the outer bins take the rest
        let counts = histogram(&[-10.5, -10.0, -0.001, 0.0, 9.999, 10.0, 55.0]);
        assert_eq!(counts[0], 1);
        assert_eq!(counts[1], 1);
        assert_eq!(counts[5], 1);
        assert_eq!(counts[6], 1);
        assert_eq!(counts[10], 1);
        assert_eq!(counts[11], 2);
        assert_eq!(counts.iter().sum::<usize>(), 7);
    }

    #[test]
    fn worst_arc_in_either_order() {
        let item = |name: &str, table: f64, low: f64, high: f64| {
            format!("{{\"name\": \"{name}\", \"status\": \"pass\", \"table_ps\": {table}, \"ngspice_ps\": [{low}, {high}]}}")
        };
        let small = item("X_75t_R/tt_25c/delay/A-Y/rise", 10.5, 9.0, 10.0);
        let large = item("X_75t_R/tt_25c/slew/A-Y/rise", 41.0, 30.0, 44.0);
        let capacitance = "{\"name\": \"X_75t_R/tt_25c/capacitance/A\", \"status\": \"pass\"}";
        // an item of another corner, further off than both, belongs to that corner alone
        let other = item("X_75t_R/ss_100c/delay/A-Y/rise", 90.0, 10.0, 10.0);
        for order in [[&small, &large], [&large, &small]] {
            let report = format!("{{\"checks\": {{\"arcs\": {{\"items\": [{capacitance}, {other}, {}, {}]}}}}}}", order[0], order[1]);
            let worst = worst_arcs(&report, "tt_25c").unwrap();
            let found = &worst["X_75t_R"];
            assert_eq!(found.name, "X_75t_R/tt_25c/slew/A-Y/rise");
            assert!((found.ratio - 3.0 / 2.2).abs() < 1e-9, "{}", found.ratio);
            assert_eq!(worst_arcs(&report, "ss_100c").unwrap()["X_75t_R"].name, "X_75t_R/ss_100c/delay/A-Y/rise");
            assert!(worst_arcs(&report, "ff_0c").is_err());
        }

        // no arcs check, or an item without its ngspice range, fails
        assert!(worst_arcs("{\"checks\": {}}", "tt_25c").is_err());
        let broken = "{\"checks\": {\"arcs\": {\"items\": [{\"name\": \"X/tt_25c/delay\", \"table_ps\": 1.0}]}}}";
        assert!(worst_arcs(broken, "tt_25c").is_err());
    }

    #[test]
    fn report_draws_each_flavour() {
        let entries = read_entries(CSV).unwrap();
        let mut arcs = BTreeMap::new();
        for cell in ["INVx3_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_SL"] {
            arcs.insert(cell.to_string(), ArcItem { name: format!("{cell}/tt_25c/delay/A-Y/rise"), table_ps: 1.0, ngspice_ps: 1.0, ratio: 0.0 });
        }
        let scratch = crate::scratch::Scratch::new("kit-error-test").unwrap();
        let folder = scratch.join("pictures");
        let text = report("tt_25c", &entries, &arcs, 2.5, "header", &folder).unwrap();
        println!("{text}");
        assert!(text.contains("| L | 2 | 6.25 |"));
        assert!(folder.join("kit_error_tt_25c_SL.png").exists());
        arcs.remove("INVx3_ASAP7_75t_L");
        assert!(report("tt_25c", &entries, &arcs, 2.5, "header", &folder).is_err());
    }
}
