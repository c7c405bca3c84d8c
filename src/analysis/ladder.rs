//! RC ladders for the solver

use anyhow::Result;
use std::collections::BTreeMap;

use crate::case::rc::{Line, RcCase, Run, Section};
use crate::solver::{Circuit, NodeId};

/// Ends of one line in a built circuit.
#[derive(Debug, Clone, Copy)]
pub struct Ends {
    /// Source node, the near end itself when the line has no source resistance.
    pub source: NodeId,
    pub near: NodeId,
    pub far: NodeId,
}

/// The solver's netlist of one run of a case.
pub struct Ladders {
    pub circuit: Circuit,
    pub ends: BTreeMap<String, Ends>,
}

/// Node name of section node `index` of a line, 0 at the near end.
pub fn node_name(line: &str, index: usize) -> String {
    format!("{line}_{index}")
}

/// Node name of a line's source behind its source resistance.
pub fn source_name(line: &str) -> String {
    format!("{line}_in")
}

/// Share of a line's per-section capacitance that lands on each node, near end first.
fn node_shares(line: &Line) -> Vec<f64> {
    let count = line.sections;
    let mut shares = vec![0.0; count + 1];
    for section in 1..=count {
        match line.section {
            Section::Gamma => shares[section] += 1.0,
            Section::Pi => {
                shares[section - 1] += 0.5;
                shares[section] += 0.5;
            }
        }
    }
    shares
}

/// Builds every line, coupling and source of one run into a circuit.
pub fn build(case: &RcCase, run: &Run) -> Result<Ladders> {
    let mut circuit = Circuit::new();
    let mut ends = BTreeMap::new();

    // Build each line
    for line in &case.lines {
        let count = line.sections;
        let nodes: Vec<NodeId> = (0..=count).map(|index| circuit.node(&node_name(&line.name, index))).collect();
        let section_kohm = line.resistance_kohm() / count as f64;
        let section_ff = line.capacitance_ff() / count as f64;
        for section in 1..=count {
            circuit.resistor(nodes[section - 1], nodes[section], section_kohm);
        }
        for (node, share) in nodes.iter().zip(node_shares(line)) {
            if share > 0.0 {
                circuit.capacitor(*node, NodeId::GROUND, share * section_ff);
            }
        }
        if line.load_ff > 0.0 {
            circuit.capacitor(nodes[count], NodeId::GROUND, line.load_ff);
        }

        // Drive the near end
        let source = if line.source_kohm > 0.0 {
            let source = circuit.node(&source_name(&line.name));
            circuit.resistor(source, nodes[0], line.source_kohm);
            source
        } else {
            nodes[0]
        };
        circuit.source(source, run.drive[&line.name].waveform());
        ends.insert(line.name.clone(), Ends { source, near: nodes[0], far: nodes[count] });
    }

    // Couple matching nodes
    for coupling in &case.couplings {
        let [first, second] = &coupling.between;
        let line = case.line(first).expect("checked case");
        let section_ff = coupling.c_ff_per_um * line.length_um / line.sections as f64;
        for (index, share) in node_shares(line).into_iter().enumerate() {
            if share > 0.0 {
                let a = circuit.node(&node_name(first, index));
                let b = circuit.node(&node_name(second, index));
                circuit.capacitor(a, b, share * section_ff);
            }
        }
    }
    Ok(Ladders { circuit, ends })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::solver::{Settings, transient};

    const LINE: &str = r#"
title = "one line"
vdd = 0.7
stop_ps = 2000

[[line]]
name = "w"
length_um = 1000
sections = 40
section = "pi"
r_kohm_per_um = 0.001
c_ff_per_um = 0.2
source_kohm = 0
load_ff = 0

[[run]]
name = "step"
drive.w = { kind = "ramp", from = 0.0, to = 0.7, start_ps = 0, duration_ps = 0.01 }
"#;

    #[test]
    fn shares_add_up() {
        let case = RcCase::parse("line", LINE).unwrap();
        let mut line = case.lines[0].clone();
        line.sections = 3;
        assert_eq!(node_shares(&line), vec![0.5, 1.0, 1.0, 0.5]);
        line.section = Section::Gamma;
        assert_eq!(node_shares(&line), vec![0.0, 1.0, 1.0, 1.0]);
    }

    #[test]
    fn distributed_line_has_its_step_delay() {
        // A step into an open distributed RC line reaches 50 % at its far end after 0.377 RC.
        let case = RcCase::parse("line", LINE).unwrap();
        let ladders = build(&case, &case.runs[0]).unwrap();
        let waves = transient(&ladders.circuit, &Settings::new(case.stop_ps)).unwrap();
        let far = ladders.ends["w"].far;
        let delay = waves.crossing(far, 0.35, true, 0.0).unwrap() - 0.005;
        let rc = case.lines[0].resistance_kohm() * case.lines[0].capacitance_ff();
        println!("50 % far-end delay {delay:.3} ps = {:.4} RC", delay / rc);
        assert!((delay / rc - 0.377).abs() < 0.005, "{}", delay / rc);
    }

    #[test]
    fn ten_sections_of_m2_hold_a_hundred() {
        // M2 of the platform's setRC.tcl (kOhm/um, fF/um), 20 mm long, the longest wire that a
        // stage or line case takes, so that the wire's own RC dominates the 1 kOhm source
        let length = 20_000.0;
        let (r_per_um, c_per_um) = (4.62311e-2, 1.84542e-1);
        let rc = r_per_um * c_per_um * length * length;
        let solve = |sections: usize| -> (f64, f64) {
            let text = format!(
                "title = \"20 mm of M2\"\nvdd = 0.7\nstop_ps = {stop}\n\n\
                 [[line]]\nname = \"w\"\nlength_um = {length}\nsections = {sections}\nsection = \"pi\"\n\
                 r_kohm_per_um = {r_per_um}\nc_ff_per_um = {c_per_um}\nsource_kohm = 1\nload_ff = 1\n\n\
                 [[run]]\nname = \"rise\"\n\
                 drive.w = {{ kind = \"ramp\", from = 0.0, to = 0.7, start_ps = 10, duration_ps = 25 }}\n",
                stop = 3.0 * rc
            );
            let case = RcCase::parse("m2", &text).unwrap();
            let ladders = build(&case, &case.runs[0]).unwrap();
            let waves = transient(&ladders.circuit, &Settings::new(case.stop_ps)).unwrap();
            let far = ladders.ends["w"].far;
            let at = |share: f64| waves.crossing(far, share * 0.7, true, 0.0).expect("far end crosses");
            (at(0.5) - 22.5, at(0.9) - at(0.1))
        };

        // Compare the delay and 10-90 % slew at the far end
        let (delay, slew) = solve(10);
        let (fine_delay, fine_slew) = solve(100);
        let delay_share = (delay / fine_delay - 1.0).abs();
        let slew_share = (slew / fine_slew - 1.0).abs();
        println!("20 mm of M2, 10 sections: delay {delay:.0} ps, slew {slew:.0} ps");
        println!("20 mm of M2, 100 sections: delay {fine_delay:.0} ps, slew {fine_slew:.0} ps");
        println!("differences: delay {:.4} %, slew {:.4} %", 100.0 * delay_share, 100.0 * slew_share);
        assert!(delay_share < 0.001, "delay differs by {:.4} %", 100.0 * delay_share);
        assert!(slew_share < 0.005, "slew differs by {:.4} %", 100.0 * slew_share);
    }

    #[test]
    fn coupling_ties_matching_nodes() {
        let case = RcCase::parse("pair", crate::case::rc::tests::PAIR).unwrap();
        let ladders = build(&case, &case.runs[0]).unwrap();
        let circuit = &ladders.circuit;
        let a = circuit.name(ladders.ends["a"].far).to_string();
        let b = circuit.name(ladders.ends["b"].far).to_string();
        assert_eq!((a.as_str(), b.as_str()), ("a_4", "b_4"));
        assert_eq!(circuit.name(ladders.ends["a"].source), "a_in");
        assert_eq!(ladders.ends["b"].source, ladders.ends["b"].near);

        // Sum capacitance to ground and between the lines
        let (mut ground, mut between) = (0.0, 0.0);
        for capacitor in &circuit.capacitors {
            let names = (circuit.name(capacitor.a), circuit.name(capacitor.b));
            if capacitor.b.is_ground() {
                ground += capacitor.ff;
            } else {
                assert_eq!(names.0.split('_').nth(1), names.1.split('_').nth(1), "{names:?}");
                between += capacitor.ff;
            }
        }
        assert!((ground - (10.0 + 2.0 + 5.0)).abs() < 1e-9, "{ground}");
        assert!((between - 8.0).abs() < 1e-9, "{between}");
    }
}
