//! Transistor-level stage decks

use anyhow::{Context, Result, anyhow, bail, ensure};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use super::output::measure;
use super::{number, run_stop};
use crate::case::stage::{CellPin, INPUT_START_PS, ProfileSpec, RECEIVER_LOAD_FF, StageCase};
use crate::catalogue::cells;
use crate::kit::rc::LayerRc;

/// Resistance (kOhm) of one driver copy in the stop-time bound, taken high on purpose
const DRIVER_KOHM: f64 = 12.0;

/// Capacitance (fF) of each receiver in the stop-time bound
const RECEIVER_FF: f64 = 3.0;

/// Time (ps) past the input ramp in the stop-time bound
const SETTLE_PS: f64 = 300.0;

/// Share of the wire length within which two cuts make one node
const SAME_CUT: f64 = 1e-9;

/// Share of a full ramp between its 10 and 90 % points
const SLEW_SHARE: f64 = 0.8;

/// Files and corner of the reference bench
pub struct StageBench<'a> {
    /// Signoff's header: the model card, .temp and .param vdd
    pub header: &'a Path,
    /// The case's cells as written by `cells_with_dtemp`
    pub cells: &'a Path,
    pub vdd: f64,
    /// The corner's temperature (C), the header's .temp
    pub temperature: f64,
}

impl StageBench<'_> {
    /// Checks that the header and the cells are files whose paths a deck can include, and reads the cells
    pub fn cells_text(&self) -> Result<String> {
        for (what, path) in [("header", self.header), ("cells", self.cells)] {
            ensure!(path.is_file(), "bench {what} {} is missing", path.display());
            ensure!(!path.display().to_string().contains(char::is_whitespace), "bench {what} path '{}' holds a space", path.display());
        }
        std::fs::read_to_string(self.cells).with_context(|| format!("cannot read bench cells {}", self.cells.display()))
    }
}

/// Delay from the input's 50 % point and 10 to 90 % slew, both in ps
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub delay_ps: f64,
    pub slew_ps: f64,
}

/// Timing at the driver's output and at each receiver's input, in case order
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub driver: Timing,
    pub receivers: Vec<(String, Timing)>,
}

/// One subcircuit of a netlist, continuation lines joined, from .subckt to .ends
struct Subcircuit<'a> {
    name: &'a str,
    lines: Vec<String>,
    closed: bool,
}

fn first_word(line: &str) -> String {
    line.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

fn split(netlist: &str) -> Vec<Subcircuit<'_>> {
    let mut found: Vec<Subcircuit> = Vec::new();
    let mut open = false;
    for line in netlist.lines() {
        let first = first_word(line);
        if first == ".subckt" {
            let name = line.split_whitespace().nth(1).unwrap_or("");
            found.push(Subcircuit { name, lines: vec![line.trim_end().to_string()], closed: false });
            open = true;
            continue;
        }
        let Some(current) = found.last_mut().filter(|_| open) else {
            continue;
        };
        match (line.strip_prefix('+'), current.lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => current.lines.push(line.trim_end().to_string()),
        }
        if first == ".ends" {
            current.closed = true;
            open = false;
        }
    }
    found
}

/// Names of the subcircuits that one subcircuit calls
fn calls(subcircuit: &Subcircuit, cell: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for line in subcircuit.lines.iter().filter(|line| first_word(line).starts_with('x')) {
        let called = line
            .split_whitespace()
            .skip(1)
            .take_while(|word| !word.starts_with('$'))
            .filter(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
            .last()
            .with_context(|| format!("cell {cell}: cannot read the subcircuit call '{}'", line.trim()))?;
        names.push(called.to_string());
    }
    Ok(names)
}

/// A device line with `dtemp={dtemp}` before its first `$` word, or at its end
fn device_with_dtemp(line: &str, cell: &str) -> Result<String> {
    ensure!(!line.to_ascii_lowercase().contains("dtemp"), "cell {cell}: device line '{}' already sets dtemp", line.trim());
    let mut words: Vec<&str> = line.split_whitespace().collect();
    let place = words.iter().position(|word| word.starts_with('$')).unwrap_or(words.len());
    words.insert(place, "dtemp={dtemp}");
    Ok(words.join(" "))
}

/// One cell's subcircuits, its top one with a dtemp parameter on every device
fn cell_with_dtemp(subcircuits: &[Subcircuit], cell: &str) -> Result<String> {
    let find = |name: &str| subcircuits.iter().find(|subcircuit| subcircuit.name.eq_ignore_ascii_case(name));
    let top = find(cell).with_context(|| format!("cell {cell} is not in the signoff netlist"))?;
    ensure!(top.closed, "cell {cell}: subcircuit {} has no .ends", top.name);

    // Follow the calls down from the top
    let mut wanted = BTreeSet::new();
    let mut pending = calls(top, cell)?;
    while let Some(name) = pending.pop() {
        if !wanted.insert(name.to_ascii_lowercase()) {
            continue;
        }
        let called = find(&name).with_context(|| format!("cell {cell}: subcircuit {name} that it calls is not in the signoff netlist"))?;
        ensure!(called.closed, "cell {cell}: subcircuit {name} has no .ends");
        pending.extend(calls(called, cell)?);
    }
    ensure!(!wanted.contains(&top.name.to_ascii_lowercase()), "cell {cell} calls itself");

    // Copy the called subcircuits in netlist order
    let mut text = format!("* {cell}\n");
    for subcircuit in subcircuits.iter().filter(|subcircuit| wanted.contains(&subcircuit.name.to_ascii_lowercase())) {
        for line in &subcircuit.lines {
            text.push_str(line);
            text.push('\n');
        }
        text.push('\n');
    }

    // Give the top subcircuit and its devices dtemp
    let mut devices = 0;
    for (index, line) in top.lines.iter().enumerate() {
        if index == 0 {
            let lower = line.to_ascii_lowercase();
            ensure!(
                !lower.contains("dtemp"),
                "cell {cell} already has a dtemp parameter, as zephrc's runtime copies do; the bench takes signoff's netlist"
            );
            let parameters = if lower.contains("params:") { " dtemp=0" } else { " params: dtemp=0" };
            text.push_str(line);
            text.push_str(parameters);
        } else if first_word(line).starts_with('n') {
            text.push_str(&device_with_dtemp(line, cell)?);
            devices += 1;
        } else {
            text.push_str(line);
        }
        text.push('\n');
    }
    ensure!(devices > 0, "cell {cell}: subcircuit {} holds no device line", top.name);
    Ok(text)
}

/// Signoff's subcircuits of `cells`, each top subcircuit given a `dtemp` parameter for its
/// devices. Signoff's netlist has none, and an instance with `dtemp=` would stop ngspice.
pub fn cells_with_dtemp(netlist: &str, cells: &[String]) -> Result<String> {
    ensure!(!cells.is_empty(), "no cells were named for the stage bench");
    let subcircuits = split(netlist);
    let mut done = BTreeSet::new();
    let mut text = format!("* {} from the signoff netlist, with dtemp\n\n", cells.join(", "));
    for cell in cells {
        if done.insert(cell.to_ascii_lowercase()) {
            text.push_str(&cell_with_dtemp(&subcircuits, cell)?);
            text.push('\n');
        }
    }
    Ok(text)
}

/// Ports of a top subcircuit in the bench's cells text, which must declare dtemp
pub(crate) fn ports(cells_text: &str, cell: &str, source: &Path) -> Result<Vec<String>> {
    let line = cells_text
        .lines()
        .find(|line| {
            let mut words = line.split_whitespace();
            words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next().is_some_and(|word| word.eq_ignore_ascii_case(cell))
        })
        .with_context(|| format!("cell {cell} is not in the bench cells {}", source.display()))?;
    let words: Vec<&str> = line.split_whitespace().skip(2).collect();
    let count = words
        .iter()
        .position(|word| word.eq_ignore_ascii_case("params:") || word.contains('='))
        .unwrap_or(words.len());
    ensure!(
        words[count..].iter().any(|word| word.to_ascii_lowercase().starts_with("dtemp=")),
        "cell {cell} in the bench cells {} has no dtemp parameter",
        source.display()
    );
    ensure!(count > 0, "cell {cell} in the bench cells {} has no ports", source.display());
    Ok(words[..count].iter().map(|word| word.to_string()).collect())
}

/// Side inputs of one instance as (pin, node, source line)
pub(crate) fn side_inputs(prefix: &str, instance: &CellPin, vdd: f64) -> Result<Vec<(String, String, String)>> {
    let mut inputs = Vec::new();
    for (pin, high) in instance.side_state()? {
        let node = format!("{prefix}_{pin}");
        let level = if high { format!("{vdd}") } else { "0".to_string() };
        let source = format!("v{node} {node} 0 {level}");
        inputs.push((pin, node, source));
    }
    Ok(inputs)
}

/// Nodes of an instance in the order of its ports
pub(crate) fn connect(cell: &str, ports: &[String], instance: &CellPin, input: &str, output: &str, side: &[(String, String, String)]) -> Result<Vec<String>> {
    let kind = cells::find(&instance.cell)?;
    let mut nodes = Vec::new();
    for port in ports {
        let node = if port.eq_ignore_ascii_case("VSS") {
            "vss"
        } else if port.eq_ignore_ascii_case("VDD") {
            "vdd"
        } else if port.eq_ignore_ascii_case(&instance.pin) {
            input
        } else if port.eq_ignore_ascii_case(kind.output) {
            output
        } else {
            side.iter()
                .find(|(pin, _, _)| pin.eq_ignore_ascii_case(port))
                .map(|(_, node, _)| node.as_str())
                .with_context(|| format!("{cell} port {port} is no supply, no pin {}, no output {} and no side input", instance.pin, kind.output))?
        };
        nodes.push(node.to_string());
    }

    // Check that every pin the case names is a port
    let named = [instance.pin.as_str(), kind.output].into_iter().chain(side.iter().map(|(pin, _, _)| pin.as_str()));
    for pin in named {
        ensure!(ports.iter().any(|port| port.eq_ignore_ascii_case(pin)), "{cell} has no port {pin} ({})", ports.join(" "));
    }
    Ok(nodes)
}

/// Temperatures (C) of the wire's three regions of equal length, near end first; a line's regions
/// are the same three
pub(super) fn region_temperatures(profile: &ProfileSpec, corner: f64) -> [f64; 3] {
    match *profile {
        ProfileSpec::Uniform { temperature_c } => [temperature_c; 3],
        ProfileSpec::Rising { low_c, high_c } => [low_c, 0.5 * (low_c + high_c), high_c],
        ProfileSpec::Falling { low_c, high_c } => [high_c, 0.5 * (low_c + high_c), low_c],
        ProfileSpec::Corner {} => [corner; 3],
    }
}

/// Region of a point on the wire; a point on a boundary belongs to the region beyond it
fn region_of(position: f64, length: f64) -> usize {
    if position < length / 3.0 {
        0
    } else if position < 2.0 * length / 3.0 {
        1
    } else {
        2
    }
}

/// Wire node positions (um): section ends, region boundaries and receivers, near end first
fn cuts(case: &StageCase) -> Vec<f64> {
    let length = case.wire.length_um;
    let mut wanted = case.wire.section_ends();
    wanted.extend([length / 3.0, 2.0 * length / 3.0]);
    wanted.extend(case.receivers.iter().map(|receiver| receiver.position_um));
    wanted.sort_by(f64::total_cmp);

    // Merge cuts that lie within a hair of the one before
    let mut cuts: Vec<f64> = Vec::new();
    for position in wanted {
        if cuts.last().is_none_or(|last| position - last > SAME_CUT * length) {
            cuts.push(position);
        }
    }
    if let Some(last) = cuts.last_mut() {
        *last = length;
    }
    cuts
}

/// `.meas` lines of the 10, 50 and 90 % points of one node
pub(crate) fn measures(prefix: &str, node: &str, vdd: f64) -> Vec<String> {
    [("low", 0.1), ("middle", 0.5), ("high", 0.9)]
        .iter()
        .map(|(level, share)| format!(".meas tran {prefix}_{level} when v({node})={} cross=last", number(share * vdd)))
        .collect()
}

/// ngspice reference deck of a stage case through the `stage_transient` template
pub fn stage_deck(case: &StageCase, rc: LayerRc, bench: &StageBench) -> Result<String> {
    write_deck(case, rc, bench).with_context(|| format!("reference deck of stage case {}", case.name))
}

fn write_deck(case: &StageCase, rc: LayerRc, bench: &StageBench) -> Result<String> {
    let length = case.wire.length_um;
    let vdd = bench.vdd;
    ensure!(length.is_finite() && length > 0.0, "wire length {length} um is not positive");
    ensure!(vdd.is_finite() && vdd > 0.0, "supply {vdd} V is not positive");
    ensure!(bench.temperature.is_finite(), "corner temperature {} C is not a number", bench.temperature);
    ensure!(
        rc.r_kohm_per_um.is_finite() && rc.r_kohm_per_um > 0.0 && rc.c_ff_per_um.is_finite() && rc.c_ff_per_um > 0.0,
        "layer {} RC {} kOhm/um, {} fF/um is not positive",
        case.wire.layer,
        rc.r_kohm_per_um,
        rc.c_ff_per_um
    );
    ensure!(case.driver.copies > 0, "the driver has no copies");
    ensure!(!case.receivers.is_empty(), "the case has no receivers");
    for receiver in &case.receivers {
        ensure!(
            (0.0..=length).contains(&receiver.position_um),
            "receiver {} at {} um lies off the {length} um wire",
            receiver.name,
            receiver.position_um
        );
    }

    let cells_text = bench.cells_text()?;
    let regions = region_temperatures(&case.profile, bench.temperature);
    let dtemp = |region: usize| format!("{}", regions[region] - bench.temperature);

    // Cut the wire into pi sections
    let cuts = cuts(case);
    let node_at = |position: f64| -> usize {
        (0..cuts.len())
            .min_by(|&first, &second| (cuts[first] - position).abs().total_cmp(&(cuts[second] - position).abs()))
            .expect("a wire has two ends")
    };
    let mut wire = Vec::new();
    for (index, pair) in cuts.windows(2).enumerate() {
        let piece = index + 1;
        let span = pair[1] - pair[0];
        let temperature = regions[region_of(0.5 * (pair[0] + pair[1]), length)];
        let half = 0.5 * rc.c_ff_per_um * span * 1e-15;
        wire.push(format!("rw_{piece} w{index} w{piece} {} zwire temp={temperature}", number(rc.r_kohm_per_um * span * 1e3)));
        wire.push(format!("cw_{piece}_near w{index} 0 {}", number(half)));
        wire.push(format!("cw_{piece}_far w{piece} 0 {}", number(half)));
    }

    // Join the driver copies at the input and the near end
    let instance = case.driver.instance();
    let cell = instance.full_name()?;
    let cell_ports = ports(&cells_text, &cell, bench.cells)?;
    let side = side_inputs("driver", &instance, vdd)?;
    let nodes = connect(&cell, &cell_ports, &instance, "in", "w0", &side)?;
    let mut driver = Vec::new();
    for copy in 1..=case.driver.copies {
        driver.push(format!("xdriver_{copy} {} {cell} dtemp={}", nodes.join(" "), dtemp(0)));
    }
    driver.extend(side.into_iter().map(|(_, _, source)| source));
    let mut measure_lines = measures("d", "w0", vdd);

    // Hang each receiver on the node at its position
    let mut receivers = Vec::new();
    for (index, receiver) in case.receivers.iter().enumerate() {
        let instance = receiver.instance();
        let cell = instance.full_name()?;
        let cell_ports = ports(&cells_text, &cell, bench.cells)?;
        let prefix = format!("r{index}");
        let node = format!("w{}", node_at(receiver.position_um));
        let output = format!("{prefix}_out");
        let side = side_inputs(&prefix, &instance, vdd)?;
        let nodes = connect(&cell, &cell_ports, &instance, &node, &output, &side)?;
        let region = region_of(receiver.position_um, length);
        receivers.push(format!("* {prefix} {}: {cell} pin {} at {} um", receiver.name, instance.pin, receiver.position_um));
        receivers.push(format!("x{prefix} {} {cell} dtemp={}", nodes.join(" "), dtemp(region)));
        receivers.extend(side.into_iter().map(|(_, _, source)| source));
        receivers.push(format!("cload_{prefix} {output} 0 {}", number(RECEIVER_LOAD_FF * 1e-15)));
        measure_lines.extend(measures(&prefix, &node, vdd));
    }

    // Bound the run past every receiver's 90 % point
    let ramp = case.driver.input_slew_ps / SLEW_SHARE;
    let hottest = regions.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let (wire_kohm, wire_ff) = rc.of(length);
    let hot_kohm = wire_kohm * (1.0 + case.tcr_per_k * (hottest - 25.0));
    let receivers_ff = RECEIVER_FF * case.receivers.len() as f64;
    let driver_kohm = DRIVER_KOHM / case.driver.copies as f64;
    let bound = INPUT_START_PS + ramp + SETTLE_PS + 3.0 * (driver_kohm * (wire_ff + receivers_ff) + hot_kohm * (0.5 * wire_ff + receivers_ff));

    // Fill the template
    let (from, to) = if case.driver.input_edge.rises() { (0.0, vdd) } else { (vdd, 0.0) };
    let mut fields = BTreeMap::new();
    fields.insert("case", case.name.clone());
    fields.insert("title", case.title.split_whitespace().collect::<Vec<_>>().join(" "));
    fields.insert("header", bench.header.display().to_string());
    fields.insert("cells", bench.cells.display().to_string());
    fields.insert("tcr", format!("{}", case.tcr_per_k));
    fields.insert("vdd", format!("{vdd}"));
    fields.insert("from", format!("{from}"));
    fields.insert("to", format!("{to}"));
    fields.insert("start", format!("{INPUT_START_PS:.6}"));
    fields.insert("end", format!("{:.6}", INPUT_START_PS + ramp));
    fields.insert("driver", driver.join("\n"));
    fields.insert("wire", wire.join("\n"));
    fields.insert("receivers", receivers.join("\n"));
    fields.insert("stop", run_stop(bound));
    fields.insert("middle", number(0.5 * vdd));
    fields.insert("measures", measure_lines.join("\n"));
    super::deck("stage_transient", &format!("stage case {}", case.name), &fields)
}

/// A time measure (ps) of a reference log. A failed measure is named, since ngspice then prints
/// only the .meas line and no value, and `subject` names the case in every error.
pub(crate) fn measured_ps(log: &str, name: &str, subject: &str) -> Result<f64> {
    let failed = log.lines().find(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.len() > 2 && words[0].eq_ignore_ascii_case(".meas") && words[2].eq_ignore_ascii_case(name) && line.contains("failed")
    });
    if let Some(line) = failed {
        bail!("{subject}: measure {name} failed: '{}'", line.trim());
    }
    let seconds = measure(log, name).map_err(|error| anyhow!("{subject}: {error:#}"))?;
    ensure!(seconds.is_finite(), "{subject}: measure {name} is {seconds}");
    Ok(seconds * 1e12)
}

/// Timing of the driver and receivers from the log of a `stage_deck` run
pub fn read_stage(log: &str, case: &StageCase) -> Result<Measured> {
    let subject = format!("stage case {}", case.name);
    let picoseconds = |name: &str| measured_ps(log, name, &subject);
    let input = picoseconds("t_in")?;
    let timing = |prefix: &str| -> Result<Timing> {
        let low = picoseconds(&format!("{prefix}_low"))?;
        let middle = picoseconds(&format!("{prefix}_middle"))?;
        let high = picoseconds(&format!("{prefix}_high"))?;
        Ok(Timing { delay_ps: middle - input, slew_ps: (high - low).abs() })
    };
    let driver = timing("d")?;
    let mut receivers = Vec::new();
    for (index, receiver) in case.receivers.iter().enumerate() {
        receivers.push((receiver.name.clone(), timing(&format!("r{index}"))?));
    }
    ensure!(!receivers.is_empty(), "stage case {} has no receivers to read", case.name);
    Ok(Measured { driver, receivers })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::case::stage::tests::STAGE;
    use crate::spice::{Job, Pool};
    use crate::scratch::Scratch;
    use std::path::PathBuf;

    const LAYER: LayerRc = LayerRc { r_kohm_per_um: 0.0203083, c_ff_per_um: 0.189434 };
    const INVERTER: &str = "INVx3_ASAP7_75t_R";
    const NAND: &str = "NAND2xp5_ASAP7_75t_R";

    fn fixture() -> String {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/signoff_cells_tt_25c.sp");
        std::fs::read_to_string(path).unwrap_or_else(|error| panic!("fixture {path}: {error}"))
    }

    fn names(cells: &[&str]) -> Vec<String> {
        cells.iter().map(|cell| cell.to_string()).collect()
    }

    /// Lines of one subcircuit of a netlist text, .subckt to .ends
    fn block<'a>(text: &'a str, cell: &str) -> Vec<&'a str> {
        let start = format!(".subckt {cell} ");
        let lines: Vec<&str> = text.lines().collect();
        let first = lines.iter().position(|line| line.starts_with(&start)).unwrap_or_else(|| panic!("no {cell}"));
        let last = lines[first..].iter().position(|line| line.starts_with(".ends")).unwrap() + first;
        lines[first..=last].to_vec()
    }

    /// A folder with a header and stub cells that have the kit's port orders
    fn sample_bench(folder: &str) -> (Scratch, PathBuf, PathBuf) {
        let root = Scratch::new(folder).unwrap();
        let stubs: String = [
            ("AOI21xp5_ASAP7_75t_R", "VSS VDD A2 A1 B Y"),
            ("INVx3_ASAP7_75t_SL", "VSS VDD A Y"),
            ("NAND2xp5_ASAP7_75t_L", "VSS VDD A B Y"),
        ]
        .iter()
        .map(|(cell, ports)| format!(".subckt {cell} {ports}\nNM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027\n.ends {cell}\n"))
        .collect();
        let cells = root.join("cells.sp");
        let header = root.join("header.sp");
        let all = names(&["AOI21xp5_ASAP7_75t_R", "INVx3_ASAP7_75t_SL", "NAND2xp5_ASAP7_75t_L"]);
        std::fs::write(&cells, cells_with_dtemp(&stubs, &all).unwrap()).unwrap();
        std::fs::write(&header, ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 100\n.param vdd=0.7\n").unwrap();
        (root, header, cells)
    }

    fn sample_deck(case: &StageCase, folder: &str) -> String {
        let (_root, header, cells) = sample_bench(folder);
        let bench = StageBench { header: &header, cells: &cells, vdd: 0.7, temperature: 100.0 };
        stage_deck(case, LAYER, &bench).unwrap()
    }

    fn word<'a>(deck: &'a str, start: &str, index: usize) -> Vec<&'a str> {
        deck.lines().filter(|line| line.starts_with(start)).map(|line| line.split_whitespace().nth(index).unwrap()).collect()
    }

    #[test]
    fn fixture_cells_get_dtemp() {
        let text = cells_with_dtemp(&fixture(), &names(&[INVERTER, NAND, INVERTER])).unwrap();
        let headers: Vec<&str> = text.lines().filter(|line| line.starts_with(".subckt")).collect();
        println!("{}", headers.join("\n"));
        assert_eq!(headers.len(), 8);
        assert!(text.contains(".subckt INVx3_ASAP7_75t_R VSS VDD A Y params: dtemp=0\n"));
        assert!(text.contains(".subckt NAND2xp5_ASAP7_75t_R VSS VDD A B Y params: dtemp=0\n"));
        for called in ["PM_INVx3_ASAP7_75t_R%Y", "PM_INVx3_ASAP7_75t_R%A", "PM_NAND2xp5_ASAP7_75t_R%6", "PM_NAND2xp5_ASAP7_75t_R%B"] {
            println!("{called}: {} lines", block(&text, called).len());
            assert_eq!(block(&text, called), block(&fixture(), called));
        }

        // only the top subcircuits' devices change
        let changed = text.lines().filter(|line| !line.starts_with('*') && line.contains("dtemp")).count();
        println!("lines with dtemp: {changed}");
        assert_eq!(changed, 2 + 6 + 4);
        assert!(text.contains("NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt l=2e-08 nfin=3 dtemp={dtemp} $x=0.125 $y=0.027\n"));
    }

    #[test]
    fn every_inverter_device_carries_dtemp_once() {
        let text = cells_with_dtemp(&fixture(), &names(&[INVERTER])).unwrap();
        let devices: Vec<&str> = block(&text, INVERTER).into_iter().filter(|line| line.starts_with('N')).collect();
        assert_eq!(devices.len(), 6);
        for device in devices {
            println!("{device}");
            assert_eq!(device.matches("dtemp={dtemp}").count(), 1, "{device}");
            assert!(device.contains("nfin=3 dtemp={dtemp} $x="), "{device}");
        }
        assert!(!text.contains("NAND2xp5"));

        // a device with no $ words takes dtemp at its end
        let bare = fixture().replace("NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.071 $y=0.027", "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3");
        let text = cells_with_dtemp(&bare, &names(&[INVERTER])).unwrap();
        assert!(text.contains("NM0 N_M0_d N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3 dtemp={dtemp}\n"));
    }

    #[test]
    fn missing_and_broken_cells_fail() {
        let netlist = fixture();
        let unterminated = netlist.replace(".ends INVx3_ASAP7_75t_R\n", "");
        let called_open = netlist.replace(".ends PM_INVx3_ASAP7_75t_R%A\n", "");
        let no_device: String = netlist.lines().filter(|line| !line.starts_with("NM")).map(|line| format!("{line}\n")).collect();
        let with_dtemp = netlist.replace(".subckt INVx3_ASAP7_75t_R VSS VDD A Y", ".subckt INVx3_ASAP7_75t_R VSS VDD A Y params: dtemp=0");
        let cases = [
            (netlist.as_str(), "NOR2xp33_ASAP7_75t_R", "cell NOR2xp33_ASAP7_75t_R is not in the signoff netlist"),
            (&unterminated, INVERTER, "has no .ends"),
            (&called_open, INVERTER, "PM_INVx3_ASAP7_75t_R%A has no .ends"),
            (&no_device, INVERTER, "holds no device line"),
            (&with_dtemp, INVERTER, "already has a dtemp parameter"),
            ("", INVERTER, "is not in the signoff netlist"),
        ];
        for (text, cell, expected) in cases {
            let error = format!("{:#}", cells_with_dtemp(text, &names(&[cell])).unwrap_err());
            println!("{cell}: {error}");
            assert!(error.contains(expected) && error.contains(cell), "{error}");
        }

        // an unterminated cell spoils no other
        assert!(cells_with_dtemp(&unterminated, &names(&[NAND])).is_ok());
        assert!(cells_with_dtemp(&netlist, &[]).is_err());
    }

    #[test]
    fn sample_wire_sums_and_temperatures() {
        let case = StageCase::parse("stage", STAGE).unwrap();
        let deck = sample_deck(&case, "stage-deck-sample");
        println!("{deck}");
        assert!(deck.starts_with("zephrc stage stage\n"));
        assert!(deck.contains("\n.model zwire r tnom=25 tc1=0.0039\n"));
        assert!(!deck.contains("build/kit") && !deck.contains("osdi"));

        // 25 C resistance and capacitance of the whole wire
        let ohms: f64 = word(&deck, "rw_", 3).iter().map(|value| value.parse::<f64>().unwrap()).sum();
        let farads: f64 = word(&deck, "cw_", 3).iter().map(|value| value.parse::<f64>().unwrap()).sum();
        println!("wire {ohms:.4} Ohm against {:.4}, {:.6} fF against {:.6}", 400.0 * 20.3083, farads * 1e15, 400.0 * 0.189434);
        assert!((ohms / (400.0 * 20.3083) - 1.0).abs() < 1e-6);
        assert!((farads / (400.0 * 0.189434e-15) - 1.0).abs() < 1e-6);

        // pieces take their region's temperature
        let temperatures = word(&deck, "rw_", 5);
        println!("piece temperatures {temperatures:?}");
        assert_eq!(temperatures.len(), 11);
        assert_eq!(temperatures[0], "temp=25");
        assert_eq!(temperatures[4], "temp=87.5");
        assert_eq!(temperatures[10], "temp=150");
        assert!(deck.contains("rw_11 w10 w11 "));

        // driver, receivers and ports in the kit's order
        assert!(deck.contains("xdriver_1 vss vdd in driver_B w0 NAND2xp5_ASAP7_75t_L dtemp=-75\nvdriver_B driver_B 0 0.7\n"));
        assert!(deck.contains("xr0 vss vdd r0_A2 r0_A1 w3 r0_out AOI21xp5_ASAP7_75t_R dtemp=-75\n"));
        assert!(deck.contains("vr0_A1 r0_A1 0 0\nvr0_A2 r0_A2 0 0\n"));
        assert!(deck.contains("xr1 vss vdd w11 r1_out INVx3_ASAP7_75t_SL dtemp=50\n"));
        assert!(deck.contains("cload_r1 r1_out 0 5.760000e-15\n"));
        assert!(deck.contains("vin in 0 pwl(0 0 10.000000p 0 44.125000p 0.7)\n"));
        assert!(deck.contains(".meas tran r1_middle when v(w11)=3.500000e-1 cross=last\n"));
        assert!(deck.contains(".meas tran d_high when v(w0)=6.300000e-1 cross=last\n"));
        assert!(deck.contains(".meas tran t_in when v(in)=3.500000e-1 cross=1\n"));

        // stop time from the bound
        let hot = 400.0 * 0.0203083 * (1.0 + 0.0039 * 125.0);
        let wire = 400.0 * 0.189434;
        let bound = 10.0 + 27.3 / 0.8 + 300.0 + 3.0 * (12.0 * (wire + 6.0) + hot * (wire / 2.0 + 6.0));
        println!("bound {bound} ps");
        assert!(deck.contains(&format!(".tran 0.1p {}p 0 1p\n", run_stop(bound))));
    }

    #[test]
    fn receivers_take_the_region_of_their_position() {
        let boundary = format!("{}", 400.0 / 3.0);
        let text = STAGE.replacen("position_um = 130", &format!("position_um = {boundary}"), 1);
        let case = StageCase::parse("stage", &text).unwrap();
        let deck = sample_deck(&case, "stage-deck-boundary");
        let near = deck.lines().find(|line| line.starts_with("xr0 ")).unwrap();
        println!("receiver at {boundary} um: {near}");
        assert!(near.ends_with("AOI21xp5_ASAP7_75t_R dtemp=-12.5"), "{near}");
        assert!(near.contains(" w3 "), "{near}");
        assert_eq!(word(&deck, "rw_", 0).len(), 10);
        assert_eq!(region_of(400.0 / 3.0, 400.0), 1);
        assert_eq!(region_of(800.0 / 3.0, 400.0), 2);
        assert_eq!(region_of(133.3, 400.0), 0);

        // profiles, near end first
        assert_eq!(region_temperatures(&ProfileSpec::Falling { low_c: 25.0, high_c: 125.0 }, 0.0), [125.0, 75.0, 25.0]);
        assert_eq!(region_temperatures(&ProfileSpec::Uniform { temperature_c: 60.0 }, 0.0), [60.0; 3]);
        assert_eq!(region_temperatures(&ProfileSpec::Corner {}, -40.0), [-40.0; 3]);

        // a corner case runs every instance at the header's temperature
        let corner = STAGE.replacen("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"corner\"", 1);
        let deck = sample_deck(&StageCase::parse("stage", &corner).unwrap(), "stage-deck-corner");
        let dtemps: Vec<&str> = deck.lines().filter(|line| line.starts_with('x')).map(|line| line.rsplit(' ').next().unwrap()).collect();
        println!("corner dtemps {dtemps:?}, piece {:?}", word(&deck, "rw_1 ", 5));
        assert!(dtemps.iter().all(|dtemp| *dtemp == "dtemp=0"));
        assert_eq!(word(&deck, "rw_1 ", 5), ["temp=100"]);
    }

    #[test]
    fn decks_need_bench_files() {
        let case = StageCase::parse("stage", STAGE).unwrap();
        let (root, header, cells) = sample_bench("stage-deck-files");

        // a missing header or cell, and cells without dtemp
        let missing = root.join("no_header.sp");
        let bench = StageBench { header: &missing, cells: &cells, vdd: 0.7, temperature: 25.0 };
        let error = format!("{:#}", stage_deck(&case, LAYER, &bench).unwrap_err());
        println!("{error}");
        assert!(error.contains("stage case stage") && error.contains("no_header.sp is missing"), "{error}");

        let plain = root.join("plain.sp");
        std::fs::write(&plain, std::fs::read_to_string(&cells).unwrap().replace(" params: dtemp=0", "")).unwrap();
        let bench = StageBench { header: &header, cells: &plain, vdd: 0.7, temperature: 25.0 };
        let error = format!("{:#}", stage_deck(&case, LAYER, &bench).unwrap_err());
        println!("{error}");
        assert!(error.contains("has no dtemp parameter"), "{error}");

        let fewer = root.join("fewer.sp");
        std::fs::write(&fewer, cells_with_dtemp(&fixture(), &names(&[INVERTER])).unwrap()).unwrap();
        let bench = StageBench { header: &header, cells: &fewer, vdd: 0.7, temperature: 25.0 };
        let error = format!("{:#}", stage_deck(&case, LAYER, &bench).unwrap_err());
        println!("{error}");
        assert!(error.contains("NAND2xp5_ASAP7_75t_L is not in the bench cells"), "{error}");
    }

    fn two_receivers() -> StageCase {
        StageCase::parse("stage", STAGE).unwrap()
    }

    pub(crate) const LOG: &str = "\
Measurements for Transient Analysis

t_in                =  2.706250e-11 at=  2.706250e-11
d_low               =  5.500000e-11
d_middle            =  4.206250e-11
d_high              =  3.200000e-11
r0_low              =  7.100000e-11
r0_middle           =  5.706250e-11
r0_high             =  4.600000e-11
r1_low              =  1.300000e-10
r1_middle           =  9.706250e-11
r1_high             =  7.000000e-11
";

    #[test]
    fn measures_give_delay_and_slew() {
        let measured = read_stage(LOG, &two_receivers()).unwrap();
        println!("{measured:?}");
        let close = |value: f64, expected: f64| (value - expected).abs() < 1e-9;
        assert!(close(measured.driver.delay_ps, 15.0) && close(measured.driver.slew_ps, 23.0));
        assert_eq!(measured.receivers[0].0, "near");
        assert!(close(measured.receivers[0].1.delay_ps, 30.0) && close(measured.receivers[0].1.slew_ps, 25.0));
        assert_eq!(measured.receivers[1].0, "far");
        assert!(close(measured.receivers[1].1.delay_ps, 70.0) && close(measured.receivers[1].1.slew_ps, 60.0));
    }

    #[test]
    fn missing_or_garbled_measures_fail() {
        let case = two_receivers();
        let cases = [
            ("r1_middle           =  9.706250e-11\n", "", "measure r1_middle is not in the log"),
            ("=  9.706250e-11", "=  9.70x250e-11", "measure r1_middle has no number"),
            ("=  4.600000e-11", "=  failed", "measure r0_high has no number"),
            (
                "r1_low              =  1.300000e-10\n",
                "Error: measure  r1_low  when(WHEN) : out of interval\n .meas tran r1_low when v(w11)=7.000000e-2 cross=  last   failed!\n",
                "measure r1_low failed",
            ),
            ("=  2.706250e-11 at", "=  nan at", "measure t_in is NaN"),
        ];
        for (replace, by, expected) in cases {
            assert!(LOG.contains(replace), "{replace}");
            let error = format!("{:#}", read_stage(&LOG.replacen(replace, by, 1), &case).unwrap_err());
            println!("{by:?}: {error}");
            assert!(error.contains(expected) && error.contains("stage case stage"), "{error}");
        }
    }

    #[test]
    fn stage_runs_in_ngspice() {
        let root = Scratch::new("stage-deck-run").unwrap();

        // Write the fixture cells with dtemp and a header of the typical corner
        let cells = root.join("cells.sp");
        let header = root.join("header.sp");
        std::fs::write(&cells, cells_with_dtemp(&fixture(), &names(&[INVERTER, NAND])).unwrap()).unwrap();
        std::fs::write(&header, ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n").unwrap();

        // Drive an inverter and a NAND2 from an inverter, cells of the fixture only
        let changes = [
            ("cell = \"NAND2xp5\"\nflavour = \"L\"\npin = \"A\"\nside = \"B\"", "cell = \"INVx3\"\nflavour = \"R\"\npin = \"A\"\nside = \"\""),
            ("cell = \"AOI21xp5\"\nflavour = \"R\"\npin = \"B\"\nside = \"!A1 & !A2\"", "cell = \"INVx3\"\nflavour = \"R\"\npin = \"A\"\nside = \"\""),
            ("cell = \"INVx3\"\nflavour = \"SL\"\npin = \"A\"\nside = \"\"", "cell = \"NAND2xp5\"\nflavour = \"R\"\npin = \"A\"\nside = \"B\""),
        ];
        let mut text = STAGE.replacen("NAND2xp5_L into", "INVx3_R into", 1);
        for (replace, by) in changes {
            assert!(text.contains(replace), "{replace}");
            text = text.replacen(replace, by, 1);
        }
        let case = StageCase::parse("inverter_stage", &text).unwrap();
        assert_eq!(case.cells().unwrap(), [INVERTER, NAND]);

        // Run it and read the timing
        let bench = StageBench { header: &header, cells: &cells, vdd: 0.7, temperature: 25.0 };
        let deck = stage_deck(&case, LAYER, &bench).unwrap();
        let pool = Pool::new(&root, Path::new("/opt/pdk/asap7/models/osdi/bsimcmg.osdi"), 1);
        let finished = pool.run("stage", vec![Job { name: case.name.clone(), deck }]).unwrap();
        println!("ngspice wall time {:.2} s", finished[0].elapsed.as_secs_f64());
        let measured = read_stage(&finished[0].log, &case).unwrap();
        let driver = measured.driver;
        println!("driver output: delay {:.3} ps, slew {:.3} ps", driver.delay_ps, driver.slew_ps);
        for (name, timing) in &measured.receivers {
            println!("receiver {name}: delay {:.3} ps, slew {:.3} ps", timing.delay_ps, timing.slew_ps);
        }

        // Check the order along the wire
        let [(_, near), (_, far)] = measured.receivers.as_slice() else { panic!("two receivers") };
        assert!(driver.delay_ps > 0.0 && driver.slew_ps > 0.0);
        assert!(near.delay_ps > driver.delay_ps, "near {near:?} against driver {driver:?}");
        assert!(far.delay_ps > near.delay_ps, "far {far:?} against near {near:?}");
        assert!(far.slew_ps > near.slew_ps, "far {far:?} against near {near:?}");
    }
}
