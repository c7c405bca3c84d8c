//! The specification's cells

use anyhow::{Result, bail};

/// One cell kind, in every flavour
#[derive(Clone, Copy, Debug)]
pub struct CellKind {
    pub base: &'static str,
    pub output: &'static str,
    pub function: &'static str,
    /// Arcs as (pin, side states), each side state written as a `when` expression
    pub arcs: &'static [(&'static str, &'static [&'static str])],
    /// Arcs modelled with an internal node as (pin, side state or "*" for every state, kit net)
    pub nodes: &'static [(&'static str, &'static str, &'static str)],
}

impl CellKind {
    /// Kit net of the internal node of one arc, if it has one
    pub fn node(&self, pin: &str, state: &str) -> Option<&'static str> {
        self.nodes
            .iter()
            .find(|(known, when, _)| *known == pin && (*when == "*" || *when == state))
            .map(|(_, _, node)| *node)
    }
}

pub const CELLS: [CellKind; 6] = [
    CellKind { base: "INVx3", output: "Y", function: "!A", arcs: &[("A", &[""])], nodes: &[] },
    // the first stage's output, at the first-stage NMOS drain
    CellKind { base: "BUFx4f", output: "Y", function: "A", arcs: &[("A", &[""])], nodes: &[("A", "*", "N_M0_d")] },
    CellKind {
        base: "NAND2xp5",
        output: "Y",
        function: "!(A & B)",
        arcs: &[("A", &["B"]), ("B", &["A"])],
        nodes: &[],
    },
    CellKind {
        base: "AOI21xp5",
        output: "Y",
        function: "!((A1 & A2) | B)",
        arcs: &[
            ("A1", &["A2 & !B"]),
            ("A2", &["A1 & !B"]),
            ("B", &["!A1 & !A2", "!A1 & A2", "A1 & !A2"]),
        ],
        nodes: &[],
    },
    CellKind {
        base: "XOR2xp5",
        output: "Y",
        function: "(A ^ B)",
        arcs: &[("A", &["!B", "B"]), ("B", &["!A", "A"])],
        // the NOR2 stage's output, which also drives the last stage
        nodes: &[("A", "*", "N_M0_d"), ("B", "*", "N_M0_d")],
    },
    CellKind {
        base: "MAJIxp5",
        output: "Y",
        function: "!((A & B) | (B & C) | (A & C))",
        arcs: &[("A", &["!B & C", "B & !C"]), ("B", &["!A & C", "A & !C"]), ("C", &["!A & B", "A & !B"])],
        // the NMOS stack node below A's transistor, and the PMOS one above it
        nodes: &[("B", "A & !C", "N_M0_d"), ("B", "!A & C", "N_M5_d"), ("C", "A & !B", "N_M0_d"), ("C", "!A & B", "N_M5_d")],
    },
];

pub fn find(base: &str) -> Result<&'static CellKind> {
    match CELLS.iter().find(|kind| kind.base == base) {
        Some(kind) => Ok(kind),
        None => bail!("cell '{base}' is not one of zephrc's cells ({})", names().join(", ")),
    }
}

pub fn names() -> Vec<&'static str> {
    CELLS.iter().map(|kind| kind.base).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::catalogue::logic::Expr;
    use crate::model::driver::parse_when;

    #[test]
    fn every_side_state_sensitises_its_arc() {
        for kind in CELLS {
            let expr = Expr::parse(kind.function).unwrap();
            for (pin, states) in kind.arcs {
                for state in *states {
                    let side = parse_when(state, pin).unwrap();
                    assert_eq!(side.len() + 1, expr.pins().len(), "{} {pin} {state}", kind.base);
                    expr.output_rises(pin, &side).unwrap();
                }
            }
            println!("{}: {} arcs", kind.base, kind.arcs.len());
            for (pin, state, _) in kind.nodes {
                let known = kind.arcs.iter().any(|(arc_pin, states)| arc_pin == pin && (*state == "*" || states.contains(state)));
                assert!(known, "{} node entry {pin} '{state}' names no arc", kind.base);
            }
        }
        assert!(find("NOR2xp33").is_err());
    }
}
