//! Verilog, SPEF, SDF and slews of a solved stage

use anyhow::{Context, Result, ensure};
use std::path::{Path, PathBuf};

use super::sdf::{self, Edges, Interconnect, IoPath, SdfCell, SdfFile};
use super::spef::{self, SpefHeader, SpefNet, SpefPin};
use super::verilog::{self, Connection, Instance, Module};
use crate::analysis::stage::StageResult;
use crate::case::stage::{CellPin, INPUT, NET, RECEIVER_LOAD_FF, StageCase, driver_instances, output_port};
use crate::catalogue::cells;
use crate::catalogue::corner::Corner;

/// OpenSTA's script, written below each case's settings
pub const STA_SCRIPT: &str = include_str!("../../sta/stage.tcl");

/// A stage solved for both input edges, the result whose driver output rises first
pub struct BothEdges<'a> {
    pub rising: &'a StageResult,
    pub falling: &'a StageResult,
}

impl<'a> BothEdges<'a> {
    /// Orders two results of one case by their output edge; they must have one each.
    pub fn new(results: &'a [StageResult; 2]) -> Result<BothEdges<'a>> {
        let [first, second] = results;
        ensure!(first.case == second.case && first.corner == second.corner, "results of {} and {} are not one stage", first.case, second.case);
        ensure!(first.output_rises != second.output_rises, "stage {}: both results have a {} output", first.case, if first.output_rises { "rising" } else { "falling" });
        Ok(if first.output_rises { BothEdges { rising: first, falling: second } } else { BothEdges { rising: second, falling: first } })
    }

    fn edges(&self, value: impl Fn(&StageResult) -> f64) -> Edges {
        Edges::both(value(self.rising), value(self.falling))
    }
}

/// The cell's pins in order, each tied, on `input` or on `output`
fn instance(case: &str, cell: &CellPin, name: &str, input: &str, output: &str) -> Result<Instance> {
    let kind = cells::find(&cell.cell)?;
    let state = cell.side_state()?;
    let mut pins = Vec::new();
    for (known, _) in kind.arcs {
        let connection = if *known == cell.pin {
            Connection::Net(input.to_string())
        } else {
            let (_, high) = state
                .iter()
                .find(|(other, _)| other == known)
                .with_context(|| format!("stage {case}: {name}'s side state '{}' leaves pin {known} open", cell.side))?;
            Connection::Tie(*high)
        };
        pins.push((known.to_string(), connection));
    }
    pins.push((kind.output.to_string(), Connection::Net(output.to_string())));
    Ok(Instance { cell: cell.full_name()?, name: name.to_string(), pins })
}

/// Structural Verilog of the stage: the driver's copies on `in`, the wire's net, and each
/// receiver on its own output port
pub fn verilog(case: &StageCase, header: &str) -> Result<String> {
    let mut instances = Vec::new();
    for name in driver_instances(case) {
        instances.push(instance(&case.name, &case.driver.instance(), &name, INPUT, NET)?);
    }
    for receiver in &case.receivers {
        instances.push(instance(&case.name, &receiver.instance(), &receiver.name, NET, &output_port(&receiver.name))?);
    }
    let module = Module {
        name: case.name.clone(),
        inputs: vec![INPUT.to_string()],
        outputs: case.receivers.iter().map(|receiver| output_port(&receiver.name)).collect(),
        wires: vec![NET.to_string()],
        instances,
    };
    verilog::write(&module, header).with_context(|| format!("stage {}", case.name))
}

/// The wire's net as the solver built it, with every driver copy at its near end
pub fn spef_net(case: &StageCase, result: &StageResult) -> Result<SpefNet> {
    let network = &result.network;
    let driver_pin = cells::find(&case.driver.cell)?.output;
    let mut pins: Vec<SpefPin> =
        driver_instances(case).into_iter().map(|instance| SpefPin { instance, pin: driver_pin.to_string(), output: true, node: 0 }).collect();
    for (receiver, &node) in case.receivers.iter().zip(&network.receivers) {
        pins.push(SpefPin { instance: receiver.name.clone(), pin: receiver.pin.clone(), output: false, node });
    }
    Ok(SpefNet {
        name: NET.to_string(),
        nodes: network.positions.len(),
        pins,
        grounded: network.node_capacitances().into_iter().enumerate().collect(),
        coupled: Vec::new(),
        resistors: network.pieces.iter().enumerate().map(|(index, piece)| (index, index + 1, piece.kohm)).collect(),
    })
}

/// What every file of a stage shares
pub struct Provenance {
    /// A sentence that names the command and commit
    pub text: String,
    pub date: String,
    pub version: String,
}

impl Provenance {
    /// Today's date and zephrc's version beside `text`
    pub fn new(text: &str) -> Provenance {
        Provenance { text: text.to_string(), date: super::utc_date(), version: format!("zephrc {}", env!("CARGO_PKG_VERSION")) }
    }
}

pub fn spef(case: &StageCase, result: &StageResult, provenance: &Provenance) -> Result<String> {
    let header = SpefHeader { design: &case.name, date: &provenance.date, version: &provenance.version, provenance: &provenance.text };
    spef::write(&header, &[spef_net(case, result)?])
}

/// SDF of the driver's arc and the wire: each copy's IOPATH, and an INTERCONNECT from each copy
/// to each receiver, its delay the receiver's less the driver output's
pub fn sdf(case: &StageCase, both: &BothEdges, corner: &Corner, provenance: &Provenance) -> Result<String> {
    let celltype = case.driver.instance().full_name()?;
    let output = cells::find(&case.driver.cell)?.output;
    let copies = driver_instances(case);
    let mut interconnects = Vec::new();
    for copy in &copies {
        for (index, receiver) in case.receivers.iter().enumerate() {
            let delay = both.edges(|result| result.receivers[index].timing.delay - result.driver_output.delay);
            interconnects.push(Interconnect { from: format!("{copy}/{output}"), to: format!("{}/{}", receiver.name, receiver.pin), delay });
        }
    }
    let cells = copies
        .iter()
        .map(|copy| SdfCell {
            celltype: celltype.clone(),
            instance: copy.clone(),
            iopaths: vec![IoPath { from: case.driver.pin.clone(), to: output.to_string(), delay: both.edges(|result| result.driver_output.delay) }],
        })
        .collect();
    let file = SdfFile {
        design: &case.name,
        date: &provenance.date,
        version: &provenance.version,
        process: &corner.process,
        voltage: corner.vdd,
        temperature: corner.temp,
        interconnects,
        cells,
    };
    sdf::write(&file)
}

/// `set_assigned_transition` for the driver's input and output pins and every receiver pin
pub fn slews(case: &StageCase, both: &BothEdges, provenance: &Provenance) -> Result<String> {
    let output = cells::find(&case.driver.cell)?.output;
    let mut pins = Vec::new();
    for copy in driver_instances(case) {
        pins.push((format!("{copy}/{}", case.driver.pin), Edges::both(case.driver.input_slew_ps, case.driver.input_slew_ps)));
        pins.push((format!("{copy}/{output}"), both.edges(|result| result.driver_output.slew)));
    }
    for (index, receiver) in case.receivers.iter().enumerate() {
        pins.push((format!("{}/{}", receiver.name, receiver.pin), both.edges(|result| result.receivers[index].timing.slew)));
    }
    sdf::slews(&pins, &provenance.text)
}

/// Paths of a stage's files in its folder at one corner
pub struct StageFiles {
    pub verilog: PathBuf,
    pub spef: PathBuf,
    pub sdf: PathBuf,
    pub slews: PathBuf,
    pub sta: PathBuf,
}

impl StageFiles {
    pub fn new(folder: &Path, case: &str, corner: &str) -> StageFiles {
        StageFiles {
            verilog: folder.join(format!("{case}.v")),
            spef: folder.join(format!("{case}.{corner}.spef")),
            sdf: folder.join(format!("{case}.{corner}.sdf")),
            slews: folder.join(format!("{case}.{corner}.slews.tcl")),
            sta: folder.join(format!("{case}.{corner}.sta.tcl")),
        }
    }
}

/// Braces a Tcl word
fn word(path: &Path) -> String {
    format!("{{{}}}", path.display())
}

/// OpenSTA's script for the stage: its settings, then `STA_SCRIPT`
pub fn sta_script(case: &StageCase, files: &StageFiles, libraries: &[PathBuf], provenance: &Provenance) -> Result<String> {
    let driver_pin = cells::find(&case.driver.cell)?.output;
    let list = |items: Vec<String>| items.join(" ");
    let settings = [
        ("libraries", list(libraries.iter().map(|path| word(path)).collect())),
        ("verilog", word(&files.verilog)),
        ("top", case.name.clone()),
        ("spef", word(&files.spef)),
        ("sdf", word(&files.sdf)),
        ("slews", word(&files.slews)),
        ("input", INPUT.to_string()),
        ("input_slew", case.driver.input_slew_ps.to_string()),
        ("net", NET.to_string()),
        ("drivers", list(driver_instances(case).iter().map(|copy| format!("{copy}/{driver_pin}")).collect())),
        ("receivers", list(case.receivers.iter().map(|receiver| format!("{}/{}", receiver.name, receiver.pin)).collect())),
        ("outputs", list(case.receivers.iter().map(|receiver| output_port(&receiver.name)).collect())),
        ("load", RECEIVER_LOAD_FF.to_string()),
    ];
    let mut text = format!("# {}\n", provenance.text);
    for (name, value) in settings {
        text.push_str(&format!("set zephrc({name}) [list {value}]\n"));
    }
    text.push('\n');
    text.push_str(STA_SCRIPT);
    Ok(text)
}

/// Writes the stage's Verilog, SPEF, SDF, slews and OpenSTA script into `folder`.
pub fn write_all(
    folder: &Path,
    case: &StageCase,
    results: &[StageResult; 2],
    corner: &Corner,
    libraries: &[PathBuf],
    provenance: &Provenance,
) -> Result<StageFiles> {
    let both = BothEdges::new(results)?;
    let files = StageFiles::new(folder, &case.name, &corner.name);
    let texts = [
        (&files.verilog, verilog(case, &provenance.text)?),
        (&files.spef, spef(case, &results[0], provenance)?),
        (&files.sdf, sdf(case, &both, corner, provenance)?),
        (&files.slews, slews(case, &both, provenance)?),
        (&files.sta, sta_script(case, &files, libraries, provenance)?),
    ];
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    for (path, text) in texts {
        std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(files)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::analysis::stage::Timing;
    use crate::verify::stages::tests::solved;

    /// The test stage solved for a rising input (falling output) and a falling one
    pub(crate) fn both(case: &StageCase) -> [StageResult; 2] {
        let rising_input = solved(case, (31.9, 24.0), (73.6, 58.5));
        let mut falling_input = solved(case, (35.0, 33.0), (80.0, 66.0));
        falling_input.input_rises = false;
        falling_input.output_rises = true;
        falling_input.driver_output = Timing { delay: 18.0, slew: 30.0 };
        [rising_input, falling_input]
    }

    pub(crate) fn corner() -> Corner {
        Corner { name: "tt_25c".into(), process: "tt".into(), vdd: 0.7, temp: 25.0, unlike_kit: None }
    }

    fn case() -> StageCase {
        StageCase::parse("stage", crate::case::stage::tests::STAGE).unwrap()
    }

    fn made() -> Provenance {
        Provenance { text: "test".into(), date: "2026-12-21".into(), version: "zephrc 0.1.0".into() }
    }

    #[test]
    fn verilog_ties_each_side_input() {
        // NAND2xp5_L A with B high, AOI21xp5_R B with A1 and A2 low, INVx3_SL A
        let expected = "// test
module stage (in, near_out, far_out);
  input in;
  output near_out;
  output far_out;
  wire line;

  NAND2xp5_ASAP7_75t_L driver (.A(in), .B(1'b1), .Y(line));
  AOI21xp5_ASAP7_75t_R near (.A1(1'b0), .A2(1'b0), .B(line), .Y(near_out));
  INVx3_ASAP7_75t_SL far (.A(line), .Y(far_out));
endmodule
";
        assert_eq!(verilog(&case(), "test").unwrap(), expected);
    }

    #[test]
    fn spef_holds_the_solver_wire() {
        // Pieces of 2.6 kOhm and 24.7 fF, and 5.4 kOhm and 51.3 fF, half of each at either end
        let results = both(&case());
        let text = spef(&case(), &results[0], &made()).unwrap();
        let body = text.split_once("*L_UNIT 1 HENRY\n").unwrap().1;
        let expected = "
*D_NET line 76
*CONN
*I driver:Y O
*I near:B I
*I far:A I
*CAP
1 driver:Y 12.35
2 near:B 38
3 far:A 25.65
*RES
1 driver:Y near:B 2.6
2 near:B far:A 5.4
*END
";
        assert_eq!(body, expected);
    }

    #[test]
    fn sdf_and_slews_keep_the_edges_apart() {
        // Output rising: driver 18 ps, near 35 ps, far 80 ps. Output falling: 15, 31.9 and 73.6 ps.
        let case = case();
        let results = both(&case);
        for order in [[0, 1], [1, 0]] {
            let pair = [results[order[0]].clone(), results[order[1]].clone()];
            let edges = BothEdges::new(&pair).unwrap();
            let text = sdf(&case, &edges, &corner(), &made()).unwrap();
            assert!(text.contains("(INTERCONNECT driver/Y near/B (17.0000:17.0000:17.0000) (16.9000:16.9000:16.9000))"), "{text}");
            assert!(text.contains("(INTERCONNECT driver/Y far/A (62.0000:62.0000:62.0000) (58.6000:58.6000:58.6000))"), "{text}");
            assert!(text.contains("(CELLTYPE \"NAND2xp5_ASAP7_75t_L\")\n    (INSTANCE driver)"), "{text}");
            assert!(text.contains("(IOPATH A Y (18.0000:18.0000:18.0000) (15.0000:15.0000:15.0000))"), "{text}");
            let slews = slews(&case, &edges, &made()).unwrap();
            let expected = "# test
set_units -time ps
set_assigned_transition -rise 27.3000 [get_pins {driver/A}]
set_assigned_transition -fall 27.3000 [get_pins {driver/A}]
set_assigned_transition -rise 30.0000 [get_pins {driver/Y}]
set_assigned_transition -fall 23.0000 [get_pins {driver/Y}]
set_assigned_transition -rise 33.0000 [get_pins {near/B}]
set_assigned_transition -fall 24.0000 [get_pins {near/B}]
set_assigned_transition -rise 66.0000 [get_pins {far/A}]
set_assigned_transition -fall 58.5000 [get_pins {far/A}]
";
            assert_eq!(slews, expected);
        }
        let same = [results[0].clone(), results[0].clone()];
        assert!(BothEdges::new(&same).is_err());
    }

    #[test]
    fn copies_each_drive_the_net() {
        let case = StageCase::parse("stage", &crate::case::stage::tests::STAGE.replace("input_edge", "copies = 2\ninput_edge")).unwrap();
        let results = both(&case);
        let text = verilog(&case, "test").unwrap();
        assert!(text.contains("driver_1 (.A(in), .B(1'b1), .Y(line));\n  NAND2xp5_ASAP7_75t_L driver_2 (.A(in)"), "{text}");
        let text = spef(&case, &results[0], &made()).unwrap();
        assert!(text.contains("*I driver_1:Y O\n*I driver_2:Y O\n"), "{text}");
        assert!(text.contains("3 driver_1:Y driver_2:Y 0\n*END"), "{text}");
        let text = sdf(&case, &BothEdges::new(&results).unwrap(), &corner(), &made()).unwrap();
        assert!(text.contains("(INTERCONNECT driver_2/Y far/A (62.0000:62.0000:62.0000) (58.6000:58.6000:58.6000))"), "{text}");
        assert!(text.contains("(INSTANCE driver_2)"), "{text}");
    }
}
