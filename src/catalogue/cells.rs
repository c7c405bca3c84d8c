//! The specification's cells

use crate::kit::Flavour;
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

    /// Input pins in the order of the cell's arcs
    pub fn pins(&self) -> Vec<&'static str> {
        let mut pins: Vec<&'static str> = Vec::new();
        for (pin, _) in self.arcs {
            if !pins.contains(pin) {
                pins.push(pin);
            }
        }
        pins
    }

    /// Side states of one input pin, as `when` texts
    pub fn states(&self, pin: &str) -> &'static [&'static str] {
        self.arcs.iter().find(|(known, _)| *known == pin).map_or(&[], |(_, states)| *states)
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

/// Kind and flavour of a full cell name such as INVx3_ASAP7_75t_R
pub fn by_name(cell: &str) -> Result<(&'static CellKind, Flavour)> {
    for kind in &CELLS {
        for flavour in Flavour::ALL {
            if flavour.cell_name(kind.base) == cell {
                return Ok((kind, flavour));
            }
        }
    }
    bail!("{cell} is not one of zephrc's cells ({} in flavours R, L and SL)", names().join(", "))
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

    #[test]
    fn pins_and_full_names() {
        let aoi = find("AOI21xp5").unwrap();
        assert_eq!(aoi.pins(), ["A1", "A2", "B"]);
        assert_eq!(aoi.states("B").len(), 3);
        assert!(aoi.states("C").is_empty());
        let (kind, flavour) = by_name("MAJIxp5_ASAP7_75t_SL").unwrap();
        assert_eq!((kind.base, flavour), ("MAJIxp5", Flavour::SL));
        for wrong in ["MAJIxp5", "INVx3_ASAP7_75t_Q", "nokit_ASAP7_75t_R"] {
            println!("{wrong}: {}", by_name(wrong).unwrap_err());
            assert!(by_name(wrong).is_err());
        }
    }
}
