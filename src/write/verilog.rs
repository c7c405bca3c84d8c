//! Structural Verilog

use crate::case::verilog_names::check_identifier;
use anyhow::{Result, ensure};
use std::fmt::Write as _;

/// What a cell pin is joined to
#[derive(Clone, Debug, PartialEq)]
pub enum Connection {
    Net(String),
    /// A constant, written 1'b0 or 1'b1
    Tie(bool),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    /// Each pin of the cell and what it is joined to, in the cell's pin order
    pub pins: Vec<(String, Connection)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Module {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Nets that are no port
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

/// One module, `header` as its first comment line. Every name must be a plain identifier,
/// declared once, and every net that a pin joins must be a port or a wire.
pub fn write(module: &Module, header: &str) -> Result<String> {
    // Check the names
    check_identifier("module", &module.name)?;
    let mut declared: Vec<&str> = Vec::new();
    for name in module.inputs.iter().chain(&module.outputs).chain(&module.wires) {
        check_identifier("net", name)?;
        ensure!(!declared.contains(&name.as_str()), "net '{name}' is declared twice");
        declared.push(name);
    }
    let mut instances: Vec<&str> = Vec::new();
    for instance in &module.instances {
        check_identifier("instance", &instance.name)?;
        ensure!(!instances.contains(&instance.name.as_str()) && !declared.contains(&instance.name.as_str()), "instance name '{}' is used twice", instance.name);
        instances.push(&instance.name);
        for (pin, connection) in &instance.pins {
            if let Connection::Net(net) = connection {
                ensure!(declared.contains(&net.as_str()), "{} pin {pin} joins net '{net}', which is not declared", instance.name);
            }
        }
    }

    // Write the ports, nets and cells
    let mut text = String::new();
    writeln!(text, "// {header}")?;
    let ports: Vec<&str> = module.inputs.iter().chain(&module.outputs).map(String::as_str).collect();
    writeln!(text, "module {} ({});", module.name, ports.join(", "))?;
    for name in &module.inputs {
        writeln!(text, "  input {name};")?;
    }
    for name in &module.outputs {
        writeln!(text, "  output {name};")?;
    }
    for name in &module.wires {
        writeln!(text, "  wire {name};")?;
    }
    text.push('\n');
    for instance in &module.instances {
        let pins: Vec<String> = instance
            .pins
            .iter()
            .map(|(pin, connection)| match connection {
                Connection::Net(net) => format!(".{pin}({net})"),
                Connection::Tie(high) => format!(".{pin}(1'b{})", u8::from(*high)),
            })
            .collect();
        writeln!(text, "  {} {} ({});", instance.cell, instance.name, pins.join(", "))?;
    }
    text.push_str("endmodule\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn module() -> Module {
        Module {
            name: "stage".into(),
            inputs: vec!["in".into()],
            outputs: vec!["far_out".into()],
            wires: vec!["line".into()],
            instances: vec![
                Instance {
                    cell: "NAND2xp5_ASAP7_75t_R".into(),
                    name: "driver".into(),
                    pins: vec![("A".into(), Connection::Net("in".into())), ("B".into(), Connection::Tie(true)), ("Y".into(), Connection::Net("line".into()))],
                },
                Instance {
                    cell: "INVx3_ASAP7_75t_L".into(),
                    name: "far".into(),
                    pins: vec![("A".into(), Connection::Net("line".into())), ("Y".into(), Connection::Net("far_out".into()))],
                },
            ],
        }
    }

    #[test]
    fn module_is_written() {
        let expected = "// test header
module stage (in, far_out);
  input in;
  output far_out;
  wire line;

  NAND2xp5_ASAP7_75t_R driver (.A(in), .B(1'b1), .Y(line));
  INVx3_ASAP7_75t_L far (.A(line), .Y(far_out));
endmodule
";
        assert_eq!(write(&module(), "test header").unwrap(), expected);
    }

    #[test]
    fn bad_names_fail() {
        let mut twice = module();
        twice.instances[1].name = "driver".into();
        assert!(write(&twice, "").unwrap_err().to_string().contains("used twice"));
        let mut undeclared = module();
        undeclared.wires.clear();
        assert!(write(&undeclared, "").unwrap_err().to_string().contains("not declared"));
        let mut clash = module();
        clash.instances[1].name = "line".into();
        assert!(write(&clash, "").unwrap_err().to_string().contains("used twice"));
    }
}
