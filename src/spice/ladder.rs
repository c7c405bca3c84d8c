//! RC ladder decks

use anyhow::Result;
use std::collections::BTreeMap;

use crate::case::rc::{Drive, RcCase, Run, Section};

/// Largest ngspice step as a share of the stop time.
const STEPS_PER_RUN: f64 = 2000.0;

/// An ngspice deck of one run and the nodes that it writes.
pub struct RcDeck {
    pub deck: String,
    pub nodes: Vec<String>,
}

fn si(value: f64) -> String {
    format!("{value:.9e}")
}

fn seconds(ps: f64) -> String {
    si(ps * 1e-12)
}

fn source(name: &str, node: &str, drive: &Drive) -> String {
    let value = match drive {
        Drive::Dc { level } => format!("dc {}", si(*level)),
        Drive::Ramp { from, to, start_ps, duration_ps } => {
            let mut corners = Vec::new();
            if *start_ps > 0.0 {
                corners.push(format!("0 {}", si(*from)));
            }
            corners.push(format!("{} {}", seconds(*start_ps), si(*from)));
            corners.push(format!("{} {}", seconds(start_ps + duration_ps), si(*to)));
            format!("pwl({})", corners.join(" "))
        }
        Drive::Pwl { points } => {
            let corners: Vec<String> = points.iter().map(|point| format!("{} {}", seconds(point[0]), si(point[1]))).collect();
            format!("pwl({})", corners.join(" "))
        }
    };
    format!("v{name} {node} 0 {value}")
}

/// Writes the deck of one run from the case file through the `rc_ladder` template.
pub fn rc_deck(case: &RcCase, run: &Run) -> Result<RcDeck> {
    let mut sources = Vec::new();
    let mut lines = Vec::new();
    let mut couplings = Vec::new();
    let mut nodes = Vec::new();

    // Write sources and sections
    for line in &case.lines {
        let name = &line.name;
        let near = format!("{name}_0");
        if line.source_kohm > 0.0 {
            let input = format!("{name}_in");
            sources.push(source(name, &input, &run.drive[name]));
            sources.push(format!("rs_{name} {input} {near} {}", si(line.source_kohm * 1e3)));
            nodes.push(input);
        } else {
            sources.push(source(name, &near, &run.drive[name]));
        }
        let ohms = line.r_kohm_per_um * line.length_um / line.sections as f64 * 1e3;
        let farads = line.c_ff_per_um * line.length_um / line.sections as f64 * 1e-15;
        let shape = match line.section {
            Section::Gamma => "gamma",
            Section::Pi => "pi",
        };
        nodes.push(near);
        for section in 1..=line.sections {
            lines.push(format!(
                "x{name}_{section} {name}_{} {name}_{section} {shape} r={} c={}",
                section - 1,
                si(ohms),
                si(farads)
            ));
            nodes.push(format!("{name}_{section}"));
        }
        if line.load_ff > 0.0 {
            lines.push(format!("cl_{name} {name}_{} 0 {}", line.sections, si(line.load_ff * 1e-15)));
        }
    }

    // Write coupling capacitors section by section
    for (index, coupling) in case.couplings.iter().enumerate() {
        let [first, second] = &coupling.between;
        let line = case.line(first).expect("checked case");
        let farads = coupling.c_ff_per_um * line.length_um / line.sections as f64 * 1e-15;
        for section in 1..=line.sections {
            let element = format!("cc{index}_{section}");
            match line.section {
                Section::Gamma => couplings.push(format!("{element} {first}_{section} {second}_{section} {}", si(farads))),
                Section::Pi => {
                    let near = section - 1;
                    couplings.push(format!("{element}n {first}_{near} {second}_{near} {}", si(farads / 2.0)));
                    couplings.push(format!("{element}f {first}_{section} {second}_{section} {}", si(farads / 2.0)));
                }
            }
        }
    }

    let max_step = case.stop_ps / STEPS_PER_RUN;
    let vectors: Vec<String> = nodes.iter().map(|node| format!("v({node})")).collect();
    let mut fields = BTreeMap::new();
    fields.insert("case", case.name.clone());
    fields.insert("run", run.name.clone());
    fields.insert("sources", sources.join("\n"));
    fields.insert("lines", lines.join("\n"));
    fields.insert("couplings", if couplings.is_empty() { "* none".to_string() } else { couplings.join("\n") });
    fields.insert("step", format!("{max_step:.6}"));
    fields.insert("stop", format!("{:.6}", case.stop_ps));
    fields.insert("max_step", format!("{max_step:.6}"));
    fields.insert("vectors", vectors.join(" "));
    let deck = super::deck("rc_ladder", &format!("case {} run {}", case.name, run.name), &fields)?;
    Ok(RcDeck { deck, nodes })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pair_deck_holds_every_element() {
        let case = RcCase::parse("pair", crate::case::rc::tests::PAIR).unwrap();
        let written = rc_deck(&case, &case.runs[0]).unwrap();
        let deck = &written.deck;
        println!("{deck}");
        assert!(deck.starts_with("zephrc rc ladder pair run quiet\n"));

        // Line a: 1 kOhm and 10 fF over four gamma sections behind 500 Ohm
        assert!(deck.contains("xa_4 a_3 a_4 gamma r=2.500000000e2 c=2.500000000e-15"));
        assert!(deck.contains("rs_a a_in a_0 5.000000000e2"));
        assert!(deck.contains("va a_in 0 pwl(0 0.000000000e0 1.000000000e-11 0.000000000e0 3.000000000e-11 7.000000000e-1)"));
        assert!(deck.contains("cl_a a_4 0 2.000000000e-15"));

        // Line b has its source on the near end and no load
        assert!(deck.contains("vb b_0 0 dc 0.000000000e0"));
        assert!(!deck.contains("cl_b"));
        assert!(deck.contains("cc0_1 a_1 b_1 2.000000000e-15"));
        assert_eq!(deck.matches("\ncc0_").count(), 4);
        assert_eq!(written.nodes.len(), 1 + 5 + 5);
        assert!(deck.contains("write rc.raw v(a_in) v(a_0)"));
    }

    #[test]
    fn couplings_have_their_own_names() {
        let third = "\n[[line]]\nname = \"b_c\"\nlength_um = 100\nsections = 4\nsection = \"gamma\"\nr_kohm_per_um = 0.01\nc_ff_per_um = 0.1\nsource_kohm = 0\nload_ff = 0\n";
        let text = crate::case::rc::tests::PAIR
            .replace("[[coupling]]", &format!("{third}\n[[coupling]]\nbetween = [\"a\", \"b_c\"]\nc_ff_per_um = 0.01\n\n[[coupling]]"))
            .replace("drive.b = { kind = \"dc\", level = 0.0 }", "drive.b = { kind = \"dc\", level = 0.0 }\ndrive.b_c = { kind = \"dc\", level = 0.0 }");
        let case = RcCase::parse("three", &text).unwrap();
        let deck = rc_deck(&case, &case.runs[0]).unwrap().deck;
        assert_eq!(deck.matches("\ncc0_").count(), 4);
        assert_eq!(deck.matches("\ncc1_").count(), 4);
        assert!(deck.contains("cc0_1 a_1 b_c_1 "), "{deck}");
        assert!(deck.contains("cc1_1 a_1 b_1 "), "{deck}");
    }

    #[test]
    fn pi_sections_split_coupling() {
        let text = crate::case::rc::tests::PAIR.replace("\"gamma\"", "\"pi\"");
        let case = RcCase::parse("pair", &text).unwrap();
        let deck = rc_deck(&case, &case.runs[0]).unwrap().deck;
        assert!(deck.contains("cc0_1n a_0 b_0 1.000000000e-15"));
        assert!(deck.contains("cc0_4f a_4 b_4 1.000000000e-15"));
        assert_eq!(deck.matches("\ncc0_").count(), 8);
        assert!(deck.contains("xb_1 b_0 b_1 pi r=5.000000000e2 c=1.250000000e-15"));
    }
}
