//! SPEF

use anyhow::{Result, ensure};
use std::fmt::Write as _;

use crate::model::syntax::format_number;

/// A pin of a net, at one of its nodes
#[derive(Clone, Debug, PartialEq)]
pub struct SpefPin {
    pub instance: String,
    pub pin: String,
    /// Whether the pin drives the net
    pub output: bool,
    pub node: usize,
}

/// One net's parasitics over nodes numbered from 0. Capacitances in fF, resistances in kOhm.
#[derive(Clone, Debug, PartialEq)]
pub struct SpefNet {
    pub name: String,
    pub nodes: usize,
    pub pins: Vec<SpefPin>,
    pub grounded: Vec<(usize, f64)>,
    /// Coupling capacitors to another net's node, named as `node_names` names it
    pub coupled: Vec<(usize, String, f64)>,
    pub resistors: Vec<(usize, usize, f64)>,
}

impl SpefNet {
    /// Name of every node: the first pin at it, else NET:INDEX
    pub fn node_names(&self) -> Vec<String> {
        (0..self.nodes)
            .map(|node| match self.pins.iter().find(|pin| pin.node == node) {
                Some(pin) => format!("{}:{}", pin.instance, pin.pin),
                None => format!("{}:{}", self.name, node),
            })
            .collect()
    }

    pub fn total_ff(&self) -> f64 {
        self.grounded.iter().map(|(_, value)| value).sum::<f64>() + self.coupled.iter().map(|(_, _, value)| value).sum::<f64>()
    }

    fn check(&self) -> Result<()> {
        let node = |index: usize, what: &str| -> Result<()> {
            ensure!(index < self.nodes, "net {}: {what} names node {index} of {}", self.name, self.nodes);
            Ok(())
        };
        for pin in &self.pins {
            node(pin.node, &format!("pin {}:{}", pin.instance, pin.pin))?;
        }
        for &(index, value) in &self.grounded {
            node(index, "a capacitor")?;
            ensure!(value.is_finite() && value >= 0.0, "net {}: capacitance {value} fF at node {index}", self.name);
        }
        for (index, _, value) in &self.coupled {
            node(*index, "a coupling capacitor")?;
            ensure!(value.is_finite() && *value >= 0.0, "net {}: coupling capacitance {value} fF at node {index}", self.name);
        }
        for &(from, to, value) in &self.resistors {
            node(from, "a resistor")?;
            node(to, "a resistor")?;
            ensure!(value.is_finite() && value >= 0.0 && from != to, "net {}: resistor of {value} kOhm from node {from} to {to}", self.name);
        }
        Ok(())
    }
}

/// What the header of a SPEF file names
pub struct SpefHeader<'a> {
    pub design: &'a str,
    pub date: &'a str,
    pub version: &'a str,
    /// A line that says how the file was made, written as a comment
    pub provenance: &'a str,
}

/// A SPEF file of `nets` in ps, fF and kOhm, as its header declares. Pins that share a node
/// are joined by a resistor of 0 kOhm, because SPEF gives every pin its own node.
pub fn write(header: &SpefHeader, nets: &[SpefNet]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "*SPEF \"IEEE 1481-1998\"")?;
    writeln!(text, "// {}", header.provenance)?;
    writeln!(text, "*DESIGN \"{}\"", header.design)?;
    writeln!(text, "*DATE \"{}\"", header.date)?;
    writeln!(text, "*VENDOR \"zephrc\"")?;
    writeln!(text, "*PROGRAM \"zephrc\"")?;
    writeln!(text, "*VERSION \"{}\"", header.version)?;
    writeln!(text, "*DESIGN_FLOW \"PIN_CAP NONE\"")?;
    writeln!(text, "*DIVIDER /")?;
    writeln!(text, "*DELIMITER :")?;
    writeln!(text, "*BUS_DELIMITER [ ]")?;
    writeln!(text, "*T_UNIT 1 PS")?;
    writeln!(text, "*C_UNIT 1 FF")?;
    writeln!(text, "*R_UNIT 1 KOHM")?;
    writeln!(text, "*L_UNIT 1 HENRY")?;
    for net in nets {
        net.check()?;
        let names = net.node_names();
        writeln!(text, "\n*D_NET {} {}", net.name, format_number(net.total_ff()))?;

        // Pins
        writeln!(text, "*CONN")?;
        for pin in &net.pins {
            writeln!(text, "*I {}:{} {}", pin.instance, pin.pin, if pin.output { "O" } else { "I" })?;
        }

        // Ground and coupling capacitors
        writeln!(text, "*CAP")?;
        let mut count = 0;
        for &(node, value) in &net.grounded {
            count += 1;
            writeln!(text, "{count} {} {}", names[node], format_number(value))?;
        }
        for (node, other, value) in &net.coupled {
            count += 1;
            writeln!(text, "{count} {} {other} {}", names[*node], format_number(*value))?;
        }

        // Resistors, then the joins of pins that share a node
        writeln!(text, "*RES")?;
        let mut count = 0;
        for &(from, to, value) in &net.resistors {
            count += 1;
            writeln!(text, "{count} {} {} {}", names[from], names[to], format_number(value))?;
        }
        for pin in &net.pins {
            let name = format!("{}:{}", pin.instance, pin.pin);
            if name != names[pin.node] {
                count += 1;
                writeln!(text, "{count} {} {name} 0", names[pin.node])?;
            }
        }
        writeln!(text, "*END")?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pin(instance: &str, pin: &str, output: bool, node: usize) -> SpefPin {
        SpefPin { instance: instance.into(), pin: pin.into(), output, node }
    }

    /// Two drivers in parallel on a 2-piece wire, a receiver at its middle and one at its end,
    /// and one coupling capacitor to another net
    fn net() -> SpefNet {
        SpefNet {
            name: "line".into(),
            nodes: 3,
            pins: vec![pin("driver_1", "Y", true, 0), pin("driver_2", "Y", true, 0), pin("r1", "A", false, 1), pin("r2", "A", false, 2)],
            grounded: vec![(0, 5.0), (1, 10.0), (2, 5.0)],
            coupled: vec![(1, "victim:1".into(), 2.5)],
            resistors: vec![(0, 1, 0.25), (1, 2, 0.25)],
        }
    }

    #[test]
    fn net_is_written() {
        let header = SpefHeader { design: "stage", date: "2026-12-21", version: "0.1.0", provenance: "test" };
        let expected = "*SPEF \"IEEE 1481-1998\"
// test
*DESIGN \"stage\"
*DATE \"2026-12-21\"
*VENDOR \"zephrc\"
*PROGRAM \"zephrc\"
*VERSION \"0.1.0\"
*DESIGN_FLOW \"PIN_CAP NONE\"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET line 22.5
*CONN
*I driver_1:Y O
*I driver_2:Y O
*I r1:A I
*I r2:A I
*CAP
1 driver_1:Y 5
2 r1:A 10
3 r2:A 5
4 r1:A victim:1 2.5
*RES
1 driver_1:Y r1:A 0.25
2 r1:A r2:A 0.25
3 driver_1:Y driver_2:Y 0
*END
";
        assert_eq!(write(&header, &[net()]).unwrap(), expected);
        let mut bare = net();
        bare.pins.truncate(2);
        assert_eq!(bare.node_names(), ["driver_1:Y", "line:1", "line:2"]);
    }

    #[test]
    fn bad_nets_fail() {
        let header = SpefHeader { design: "stage", date: "", version: "", provenance: "" };
        let mut off = net();
        off.resistors.push((2, 3, 1.0));
        assert!(write(&header, &[off]).unwrap_err().to_string().contains("node 3 of 3"));
        let mut negative = net();
        negative.grounded[1].1 = -1.0;
        assert!(write(&header, &[negative]).is_err());
        let mut looped = net();
        looped.resistors.push((1, 1, 1.0));
        assert!(write(&header, &[looped]).is_err());
        let mut unknown = net();
        unknown.grounded[0].1 = f64::NAN;
        assert!(write(&header, &[unknown]).is_err());
    }
}
