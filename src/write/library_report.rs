//! Short report of a library sign-off run: verdict, checks, worst arc per corner, kit medians

use super::kit_error::{ArcItem, Entry, median_abs, worst_arcs};
use anyhow::{Context, Result, ensure};
use std::collections::BTreeMap;
use std::fmt::Write as _;

/// One corner of the limits file, as the report needs it
pub struct CornerInfo {
    pub name: String,
    pub temperature: f64,
    /// The kit ships tables here, so signoff's reference check must have a median
    pub kit_tables: bool,
}

/// The worst arc item of all cells at one corner
pub fn worst_at(report: &str, corner: &str) -> Result<(String, ArcItem)> {
    let mut worst: Option<(String, ArcItem)> = None;
    for (cell, item) in worst_arcs(report, corner)? {
        if worst.as_ref().is_none_or(|(_, known)| item.ratio > known.ratio) {
            worst = Some((cell, item));
        }
    }
    worst.with_context(|| format!("no arcs item at {corner}"))
}

/// The report text. `entries` holds signoff's reference entries of each corner with kit tables.
pub fn report(report: &str, corners: &[CornerInfo], entries: &BTreeMap<String, Vec<Entry>>, header: &str) -> Result<String> {
    let json: serde_json::Value = serde_json::from_str(report).context("signoff report is not JSON")?;
    let verdict = json.pointer("/verdict").and_then(|verdict| verdict.as_str()).context("signoff report has no verdict")?;
    let checks = json.pointer("/checks").and_then(|checks| checks.as_object()).context("signoff report has no checks")?;
    let mut text = String::new();
    writeln!(text, "# Library sign-off\n\n{header}\n\nsignoff's verdict: **{verdict}**.\n")?;
    writeln!(text, "## Checks\n\n| check | status | items passed |\n|---|---|---|")?;
    for (name, check) in checks {
        let status = check.get("status").and_then(|status| status.as_str()).with_context(|| format!("check {name} has no status"))?;
        let items = check.get("items").and_then(|items| items.as_array()).with_context(|| format!("check {name} has no items"))?;
        let passed = items.iter().filter(|item| item.get("status").and_then(|status| status.as_str()) == Some("pass")).count();
        writeln!(text, "| {name} | {status} | {passed} of {} |", items.len())?;
    }
    writeln!(
        text,
        "\n## Worst arc per corner\n\nThe delay or slew item of signoff's `arcs` check furthest from ngspice at each corner, over every cell, as a share of the arc bound (5 % or 2 ps), against the largest ngspice value over the side states.\n\n| corner | cell | item | table (ps) | ngspice (ps) | share of bound | note |\n|---|---|---|---|---|---|---|"
    )?;
    for corner in corners {
        let (cell, item) = worst_at(report, &corner.name)?;
        let short = item.name.splitn(3, '/').nth(2).unwrap_or(&item.name);
        let note = if corner.temperature > 125.0 { "extrapolated above 125 C" } else { "" };
        writeln!(text, "| {} | {cell} | {short} | {:.2} | {:.2} | {:.2} | {note} |", corner.name, item.table_ps, item.ngspice_ps, item.ratio)?;
    }
    writeln!(
        text,
        "\n## Kit median per flavour\n\nThe median of |zephrc - kit| / |kit| over the delay and slew entries that signoff's `reference` check compared, at the corners where the kit ships tables, beside signoff's own figure.\n\n| corner | signoff's median (%) | R (%) | L (%) | SL (%) | entries |\n|---|---|---|---|---|---|"
    )?;
    for corner in corners.iter().filter(|corner| corner.kit_tables) {
        let key = format!("kit_median_error_{}_plain_pct", corner.name);
        let median = json
            .pointer("/figures")
            .and_then(|figures| figures.get(&key))
            .and_then(|value| value.as_f64())
            .with_context(|| format!("signoff's report has no figure {key}"))?;
        let list = entries.get(&corner.name).with_context(|| format!("no reference entries for {}", corner.name))?;
        let mut by_flavour: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
        for entry in list {
            by_flavour.entry(entry.flavour()?).or_default().push(entry.error_pct());
        }
        let mut cells = Vec::new();
        for flavour in ["R", "L", "SL"] {
            let errors = by_flavour.get(flavour).with_context(|| format!("no {flavour} entries at {}", corner.name))?;
            cells.push(format!("{:.2}", median_abs(errors)?));
        }
        ensure!(median.is_finite(), "{key} is not finite");
        writeln!(text, "| {} | {median:.2} | {} | {} |", corner.name, cells.join(" | "), list.len())?;
    }
    Ok(text)
}

/// Worst playback error of one flavour at one corner, from the noise bench's report
#[derive(Clone, Debug, PartialEq)]
pub struct NoiseWorst {
    pub flavour: String,
    pub tables: usize,
    pub ratio: f64,
    pub table: String,
}

/// The worst table of each flavour in the table of the noise bench's `report.md`, R, L and SL in
/// that order, leaving out flavours without a table
pub fn noise_worst(report: &str) -> Result<Vec<NoiseWorst>> {
    let mut rows = report.lines().skip_while(|line| !line.starts_with("| table | points | worst error (bounds) |")).skip(2);
    let mut found: Vec<NoiseWorst> = Vec::new();
    for line in rows.by_ref().take_while(|line| line.starts_with('|')) {
        let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
        ensure!(cells.len() == 10, "noise report row '{line}' holds {} cells, not 10", cells.len());
        let table = cells[0].to_string();
        let cell = table.split_whitespace().next().context("noise report row without a table")?;
        let flavour = cell.rsplit('_').next().filter(|flavour| ["R", "L", "SL"].contains(flavour)).with_context(|| format!("cannot tell the flavour of {cell}"))?;
        let ratio: f64 = cells[2].parse().with_context(|| format!("worst error '{}' of {table} is not a number", cells[2]))?;
        ensure!(ratio.is_finite() && ratio >= 0.0, "worst error {ratio} of {table} is not a share of the bound");
        match found.iter_mut().find(|known| known.flavour == flavour) {
            Some(known) => {
                known.tables += 1;
                if ratio > known.ratio {
                    known.ratio = ratio;
                    known.table = table;
                }
            }
            None => found.push(NoiseWorst { flavour: flavour.to_string(), tables: 1, ratio, table }),
        }
    }
    ensure!(!found.is_empty(), "the noise report holds no table of played-back curves");
    found.sort_by_key(|worst| ["R", "L", "SL"].iter().position(|flavour| *flavour == worst.flavour));
    Ok(found)
}

/// Section of the report with the worst playback error per flavour at each corner
pub fn noise_section(reports: &[(String, String)]) -> Result<String> {
    let mut text = String::new();
    writeln!(
        text,
        "\n## Noise immunity\n\nThe worst distance between a flip height that `zephrc verify noise` found in ngspice and the immunity curve, over the played-back points of every table of the flavour, as a share of the `[noise]` bound (3 % of VDD).\n\n| corner | flavour | tables | worst error, share of the bound | table |\n|---|---|---|---|---|"
    )?;
    for (corner, report) in reports {
        for worst in noise_worst(report).with_context(|| format!("noise bench report at {corner}"))? {
            writeln!(text, "| {corner} | {} | {} | {:.3} | {} |", worst.flavour, worst.tables, worst.ratio, worst.table)?;
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::write::kit_error::read_entries;

    fn item(name: &str, table: f64, ngspice: f64) -> String {
        format!("{{\"name\": \"{name}\", \"status\": \"pass\", \"table_ps\": {table}, \"ngspice_ps\": [{ngspice}]}}")
    }

    fn json(items: &[String]) -> String {
        format!(
            "{{\"verdict\": \"PASS\", \"figures\": {{\"kit_median_error_tt_25c_plain_pct\": 2.5}}, \"checks\": {{\"arcs\": {{\"status\": \"pass\", \"items\": [{}]}}, \"liberty\": {{\"status\": \"pass\", \"items\": [{{\"name\": \"x\", \"status\": \"pass\"}}, {{\"name\": \"y\", \"status\": \"fail\"}}]}}}}}}",
            items.join(", ")
        )
    }

    const CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\nINVx3_ASAP7_75t_R,A-Y,combinational,cell_fall,0 1,4.4,4.0\nINVx3_ASAP7_75t_L,A-Y,combinational,cell_rise,0 1,3.9,4.0\nINVx3_ASAP7_75t_SL,A-Y,combinational,cell_rise,0 1,10.0,10.0\n";

    fn corners() -> Vec<CornerInfo> {
        vec![
            CornerInfo { name: "tt_25c".into(), temperature: 25.0, kit_tables: true },
            CornerInfo { name: "tt_150c".into(), temperature: 150.0, kit_tables: false },
        ]
    }

    #[test]
    fn worst_per_corner_in_either_order() {
        // 1 ps off at 10 ps is 0.5 of the bound; 3 ps off at 100 ps is 0.6
        let (small, large) = (item("A_75t_R/tt_25c/delay/A-Y/rise", 11.0, 10.0), item("B_75t_R/tt_25c/slew/A-Y/fall", 97.0, 100.0));
        let hot = item("A_75t_R/tt_150c/delay/A-Y/rise", 10.2, 10.0);
        for order in [[&small, &large], [&large, &small]] {
            let report = json(&[order[0].clone(), order[1].clone(), hot.clone()]);
            let (cell, worst) = worst_at(&report, "tt_25c").unwrap();
            assert_eq!((cell.as_str(), worst.ratio), ("B_75t_R", 0.6));
            assert_eq!(worst_at(&report, "tt_150c").unwrap().0, "A_75t_R");
        }
    }

    #[test]
    fn report_holds_verdict_checks_corners_and_medians() {
        let report_json = json(&[item("INVx3_ASAP7_75t_R/tt_25c/delay/A-Y/rise", 11.0, 10.0), item("INVx3_ASAP7_75t_R/tt_150c/delay/A-Y/rise", 10.2, 10.0)]);
        let mut entries = BTreeMap::new();
        entries.insert("tt_25c".to_string(), read_entries(CSV).unwrap());
        let text = report(&report_json, &corners(), &entries, "header").unwrap();
        println!("{text}");
        assert!(text.contains("**PASS**"));
        assert!(text.contains("| liberty | pass | 1 of 2 |"));
        assert!(text.contains("| tt_150c | INVx3_ASAP7_75t_R | delay/A-Y/rise | 10.20 | 10.00 | 0.10 | extrapolated above 125 C |"));
        assert!(text.contains("| tt_25c | 2.50 | 10.00 | 2.50 | 0.00 | 3 |"));

        // a corner with kit tables but no entries, no figure, or no arcs item fails
        assert!(report(&report_json, &corners(), &BTreeMap::new(), "header").is_err());
        let no_figure = report_json.replace("kit_median_error_tt_25c_plain_pct", "other");
        assert!(report(&no_figure, &corners(), &entries, "header").is_err());
        let no_hot = json(&[item("INVx3_ASAP7_75t_R/tt_25c/delay/A-Y/rise", 11.0, 10.0)]);
        assert!(report(&no_hot, &corners(), &entries, "header").is_err());
        assert!(report("{", &corners(), &entries, "header").is_err());
    }

    const NOISE: &str = "# Noise immunity playback at tt_25c\n\n| table | points | worst error (bounds) | width (ps) | load (fF) | model (mV) | flip (mV) | decks | glitches | ngspice (s) |\n|---|---|---|---|---|---|---|---|---|---|\n| AOI21xp5_ASAP7_75t_R B when !A1 & !A2, quiet low | 25 | 0.437 | 12.5 | 0.75 | 672.1 | 691.8 | 10 | 101 | 12.2 |\n| INVx3_ASAP7_75t_SL A, quiet high | 25 | 0.2 | 50 | 7 | 566.5 | 562.6 | 10 | 137 | 15.9 |\n| INVx3_ASAP7_75t_R A, quiet low | 25 | 0.688 | 50 | 7 | 541.5 | 537.6 | 10 | 144 | 17.5 |\n\nThe worst point is elsewhere.\n";

    #[test]
    fn noise_worst_per_flavour_in_either_order() {
        let worst = noise_worst(NOISE).unwrap();
        println!("{worst:?}");
        assert_eq!(worst.len(), 2);
        assert_eq!((worst[0].flavour.as_str(), worst[0].tables, worst[0].ratio), ("R", 2, 0.688));
        assert_eq!(worst[0].table, "INVx3_ASAP7_75t_R A, quiet low");
        assert_eq!((worst[1].flavour.as_str(), worst[1].ratio), ("SL", 0.2));

        // the larger of two unequal rows wins in both orders
        let swapped = NOISE.replace("0.437", "0.9");
        assert_eq!(noise_worst(&swapped).unwrap()[0].ratio, 0.9);
        let section = noise_section(&[("tt_25c".to_string(), NOISE.to_string())]).unwrap();
        assert!(section.contains("| tt_25c | R | 2 | 0.688 | INVx3_ASAP7_75t_R A, quiet low |"), "{section}");

        // a garbled number, a short row, an unknown flavour and no table fail
        for (bad, expected) in [
            (NOISE.replace("0.688", "0.6x8"), "not a number"),
            (NOISE.replace("| 25 | 0.2 |", "| 0.2 |"), "holds 9 cells"),
            (NOISE.replace("INVx3_ASAP7_75t_SL", "INVx3_ASAP7_75t_XL"), "flavour"),
            ("# Noise immunity playback\n".to_string(), "no table"),
        ] {
            let error = format!("{:#}", noise_worst(&bad).unwrap_err());
            println!("{error}");
            assert!(error.contains(expected), "{error}");
        }
    }
}
