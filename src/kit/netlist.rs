//! Runtime copies of kit cells

use super::{Flavour, Kit};
use anyhow::{Context, Result, bail};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

/// A cell's subcircuits, made ready for ngspice's OSDI devices
#[derive(Clone, Debug)]
pub struct CellNetlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub text: String,
}

/// Write build/kit/CELL.sp for one cell and return its ports and path.
pub fn runtime_netlist(kit: &Kit, flavour: Flavour, cell: &str, folder: &Path) -> Result<(CellNetlist, PathBuf)> {
    let source = kit.netlist(flavour);
    let text = std::fs::read_to_string(&source)
        .with_context(|| format!("cannot read kit netlist {}", source.display()))?;
    let netlist = extract(&text, cell).with_context(|| format!("in {}", source.display()))?;
    std::fs::create_dir_all(folder)?;
    let path = folder.join(format!("{cell}.sp"));
    std::fs::write(&path, &netlist.text)?;
    Ok((netlist, path))
}

/// Pull a cell and the subcircuits it calls out of a kit netlist.
pub fn extract(text: &str, cell: &str) -> Result<CellNetlist> {
    let subcircuits = split_subcircuits(text);
    let top = subcircuits
        .iter()
        .find(|(name, _)| name == cell)
        .with_context(|| format!("cell {cell} is not in the kit netlist"))?;

    // collect called subcircuits
    let mut wanted = BTreeSet::new();
    let mut logical: Vec<String> = Vec::new();
    for line in &top.1 {
        match (line.strip_prefix('+'), logical.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => logical.push(line.clone()),
        }
    }
    for line in &logical {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let Some(first) = words.first()
            && first.to_ascii_lowercase().starts_with('x')
        {
            let called = words
                .iter()
                .skip(1)
                .rev()
                .find(|word| !word.contains('='))
                .context("subcircuit call with no name")?;
            wanted.insert(called.to_string());
        }
    }

    let mut output = format!("* {cell}: runtime copy of the kit netlist, written by zephrc\n");
    for name in &wanted {
        let (_, lines) = subcircuits
            .iter()
            .find(|(candidate, _)| candidate == name)
            .with_context(|| format!("subcircuit {name} called by {cell} is not in the kit netlist"))?;
        for line in lines {
            output.push_str(line);
            output.push('\n');
        }
    }

    let header: Vec<&str> = top.1[0].split_whitespace().collect();
    let ports: Vec<String> = header[2..].iter().map(|port| port.to_string()).collect();
    let mut devices = 0;
    for (index, line) in top.1.iter().enumerate() {
        if index == 0 {
            output.push_str(&format!("{} params: dtemp=0\n", line.trim_end()));
        } else if line.starts_with('M') || line.starts_with('m') {
            output.push_str(&convert_device(line)?);
            output.push('\n');
            devices += 1;
        } else {
            output.push_str(line);
            output.push('\n');
        }
    }
    if devices == 0 {
        bail!("cell {cell} has no transistors in the kit netlist");
    }
    Ok(CellNetlist { cell: cell.to_string(), ports, text: output })
}

/// Rename M to N, drop W= and add a per-instance temperature offset.
pub fn convert_device(line: &str) -> Result<String> {
    let mut words = Vec::new();
    let mut placed = false;
    for (index, word) in line.split_whitespace().enumerate() {
        if index == 0 {
            words.push(format!("N{word}"));
            continue;
        }
        if word.to_ascii_lowercase().starts_with("w=") {
            continue;
        }
        if word.starts_with('$') && !placed {
            words.push("dtemp={dtemp}".to_string());
            placed = true;
        }
        words.push(word.to_string());
    }
    if words.len() < 6 {
        bail!("device line too short: '{}'", line.trim());
    }
    if !placed {
        words.push("dtemp={dtemp}".to_string());
    }
    Ok(words.join(" "))
}

/// Copy of a runtime netlist whose top subcircuit has one internal net as an extra last port.
pub fn expose_node(netlist: &CellNetlist, node: &str) -> Result<CellNetlist> {
    let header = format!(".subckt {} ", netlist.cell);
    let mut inside = false;
    let mut found = false;
    let mut lines = Vec::new();
    for line in netlist.text.lines() {
        if line.starts_with(&header) {
            inside = true;
            let (ports, params) = line.split_once(" params:").context("runtime subcircuit has no params")?;
            lines.push(format!("{ports} {node} params:{params}"));
            continue;
        }
        if inside {
            if line.to_ascii_lowercase().starts_with(".ends") {
                inside = false;
            } else if line
                .split_whitespace()
                .skip(1)
                .any(|word| word.trim_start_matches('+').eq_ignore_ascii_case(node))
            {
                found = true;
            }
        }
        lines.push(line.to_string());
    }
    if netlist.ports.iter().any(|port| port.eq_ignore_ascii_case(node)) {
        bail!("{node} is already a port of {}", netlist.cell);
    }
    if !found {
        bail!("{} has no net {node} in its top subcircuit", netlist.cell);
    }
    let mut ports = netlist.ports.clone();
    ports.push(node.to_string());
    Ok(CellNetlist { cell: netlist.cell.clone(), ports, text: lines.join("\n") + "\n" })
}

fn split_subcircuits(text: &str) -> Vec<(String, Vec<String>)> {
    let mut result = Vec::new();
    let mut current: Option<(String, Vec<String>)> = None;
    for line in text.lines() {
        let lower = line.trim_start().to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            let name = line.split_whitespace().nth(1).unwrap_or("").to_string();
            current = Some((name, vec![line.to_string()]));
        } else if let Some((_, lines)) = current.as_mut() {
            lines.push(line.to_string());
            if lower.starts_with(".ends") {
                result.push(current.take().unwrap());
            }
        }
    }
    result
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "\
* header
.subckt PM_X%Y vss 1 2
c1 1 vss 0.1f
r1 1 2 10
.ends
.subckt X VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_X%Y vss Y N_M0_g
+ PM_X%Y
.ends
";

    #[test]
    fn converts_devices() {
        let netlist = extract(SAMPLE, "X").unwrap();
        println!("{}", netlist.text);
        assert_eq!(netlist.ports, ["VSS", "VDD", "A", "Y"]);
        assert!(netlist.text.contains(".subckt X VSS VDD A Y params: dtemp=0"));
        assert!(netlist.text.contains("NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 dtemp={dtemp} $X=0.071"));
        assert!(netlist.text.contains("NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 dtemp={dtemp}"));
        assert!(netlist.text.contains(".subckt PM_X%Y vss 1 2"));
        assert!(!netlist.text.contains("W=8.1e-08"));
    }

    #[test]
    fn missing_cell_and_subcircuit_fail() {
        assert!(extract(SAMPLE, "NOPE").unwrap_err().to_string().contains("NOPE"));
        let broken = SAMPLE.replace(".subckt PM_X%Y", ".subckt PM_Z%Y");
        let error = extract(&broken, "X").unwrap_err().to_string();
        assert!(error.contains("PM_X%Y"), "{error}");
    }

    #[test]
    fn node_becomes_last_port() {
        let netlist = extract(SAMPLE, "X").unwrap();
        let exposed = expose_node(&netlist, "N_M0_g").unwrap();
        assert_eq!(exposed.ports, ["VSS", "VDD", "A", "Y", "N_M0_g"]);
        assert!(exposed.text.contains(".subckt X VSS VDD A Y N_M0_g params: dtemp=0"), "{}", exposed.text);
        assert!(expose_node(&netlist, "N_M9_d").unwrap_err().to_string().contains("N_M9_d"));
        assert!(expose_node(&netlist, "A").is_err());
    }

    #[test]
    fn kit_invx3_copy() {
        let kit = Kit::open("asap7").unwrap();
        let folder = crate::scratch::Scratch::new("kit-test").unwrap();
        let (netlist, path) = runtime_netlist(&kit, Flavour::L, "INVx3_ASAP7_75t_L", &folder).unwrap();
        println!("wrote {}", path.display());
        assert_eq!(netlist.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!(netlist.text.matches("nmos_lvt").count(), 3);
        assert!(!netlist.text.lines().any(|line| line.starts_with('M')));
    }
}
