//! Transistor-level line decks

use anyhow::{Context, Result, ensure};
use std::collections::BTreeMap;

use super::stage::{StageBench, connect, measured_ps, measures, ports, side_inputs};
use super::{number, run_stop};
use crate::case::line::{LineCase, Reference};
use crate::catalogue::cells;
use crate::catalogue::logic::Expr;
use crate::case::stage::{INPUT_START_PS, RECEIVER_LOAD_FF};
use crate::kit::rc::LayerRc;

/// Resistance (kOhm) of one repeater copy in the stop-time bound, 1.4 times the R0 of INVx3_R at
/// 25 C (1.80 kOhm). The 1 ps step ceiling holds every step past the far end's edge as dear as one
/// during it, and with the stage bench's 12 kOhm a 1 mm line ran 2.0 times as long as its edges.
const REPEATER_KOHM: f64 = 2.5;

/// Capacitance (fF) of one input copy in the stop-time bound
const INPUT_FF: f64 = 3.0;

/// Time (ps) past the input ramp in the stop-time bound
const SETTLE_PS: f64 = 100.0;

/// Share of the line length within which a section end meets a region boundary
const SAME_CUT: f64 = 1e-9;

/// Share of a full ramp between its 10 and 90 % points
const SLEW_SHARE: f64 = 0.8;

/// The lines that a deck holds, as (name, input rises): line a for a rising input and line b
/// for a falling one, both unless the case asks for its own edge alone
pub fn deck_lines(case: &LineCase) -> Vec<(&'static str, bool)> {
    let both = [("a", true), ("b", false)];
    match case.reference {
        Reference::Both => both.to_vec(),
        Reference::Case => both.into_iter().filter(|(_, rises)| *rises == case.input.edge.rises()).collect(),
    }
}

/// The repeater count and copies that both the solver and the reference build
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Repeaters {
    pub count: usize,
    pub copies: usize,
}

/// Delay and slew of one line from its input's 50 % point, in ps
#[derive(Clone, Debug, PartialEq)]
pub struct LineTiming {
    pub input_rises: bool,
    /// To the far-end receiver's input
    pub delay_ps: f64,
    pub slew_ps: f64,
    /// To each repeater's input after the first, then the far-end receiver's
    pub stage_arrivals: Vec<f64>,
}

/// Region of a point; a point within a hair of a boundary belongs to the region beyond it
fn region_of(position: f64, length: f64) -> usize {
    let hair = SAME_CUT * length;
    [length / 3.0, 2.0 * length / 3.0].iter().filter(|&&boundary| position >= boundary - hair).count()
}

/// Node of repeater `index`'s input on one line, the line input for the first
fn repeater_input(line: &str, index: usize) -> String {
    if index == 0 { format!("{line}_in") } else { format!("{line}_r{index}") }
}

/// What every line of one deck shares
struct Setting<'a> {
    case: &'a LineCase,
    rc: LayerRc,
    bench: &'a StageBench<'a>,
    cells_text: &'a str,
    repeaters: Repeaters,
    regions: [f64; 3],
}

/// One line: repeaters, segments cut at region boundaries, and the far-end receiver, with its
/// measures and the levels of its nodes at rest
fn line_netlist(line: &str, input_rises: bool, setting: &Setting) -> Result<(Vec<String>, Vec<String>, Vec<String>)> {
    let Setting { case, rc, bench, cells_text, repeaters, regions } = *setting;
    let length = case.wire.length_um;
    let sections = case.wire.sections_per_segment;
    let dtemp = |region: usize| format!("{}", regions[region] - bench.temperature);
    let repeater = case.repeater.instance()?;
    let repeater_cell = repeater.full_name()?;
    let repeater_ports = ports(cells_text, &repeater_cell, bench.cells)?;
    let mut netlist = Vec::new();
    let mut measure_lines = vec![format!(".meas tran {line}_t_in when v({line}_in)={} cross=1", number(0.5 * bench.vdd))];
    let far = format!("{line}_far");

    // Follow the logic level down the chain from the input's level at rest
    let positive = Expr::parse(cells::find(&repeater.cell)?.function)?.output_rises(&repeater.pin, &[])?;
    let mut high = !input_rises;
    let mut nodeset = Vec::new();
    for index in 0..repeaters.count {
        let start = length * index as f64 / repeaters.count as f64;
        let end = if index + 1 == repeaters.count { length } else { length * (index + 1) as f64 / repeaters.count as f64 };

        // Place the repeater's copies at its region's temperature
        let input = repeater_input(line, index);
        let near = format!("{line}_w{index}_0");
        let nodes = connect(&repeater_cell, &repeater_ports, &repeater, &input, &near, &[])?;
        netlist.push(format!("* repeater {} at {start:.4} um", index + 1));
        for copy in 1..=repeaters.copies {
            netlist.push(format!("x{line}_{index}_{copy} {} {repeater_cell} dtemp={}", nodes.join(" "), dtemp(region_of(start, length))));
        }

        // Cut the segment into sections and at any boundary inside it
        let mut cuts: Vec<f64> = (0..=sections).map(|section| start + (end - start) * section as f64 / sections as f64).collect();
        cuts[sections] = end;
        for boundary in [length / 3.0, 2.0 * length / 3.0] {
            let hair = SAME_CUT * length;
            if boundary > start + hair && boundary < end - hair && cuts.iter().all(|cut| (cut - boundary).abs() > hair) {
                cuts.push(boundary);
            }
        }
        cuts.sort_by(f64::total_cmp);
        let last = cuts.len() - 1;
        let node = |position: usize| -> String {
            if position < last {
                format!("{line}_w{index}_{position}")
            } else if index + 1 == repeaters.count {
                far.clone()
            } else {
                repeater_input(line, index + 1)
            }
        };
        for (piece, pair) in cuts.windows(2).enumerate() {
            let span = pair[1] - pair[0];
            let temperature = regions[region_of(0.5 * (pair[0] + pair[1]), length)];
            let half = number(0.5 * rc.c_ff_per_um * span * 1e-15);
            let (from, to) = (node(piece), node(piece + 1));
            netlist.push(format!("r{line}_{index}_{piece} {from} {to} {} zwire temp={temperature}", number(rc.r_kohm_per_um * span * 1e3)));
            netlist.push(format!("c{line}_{index}_{piece}_near {from} 0 {half}"));
            netlist.push(format!("c{line}_{index}_{piece}_far {to} 0 {half}"));
        }
        high = high == positive;
        let level = if high { bench.vdd } else { 0.0 };
        nodeset.extend((0..=last).map(|position| format!("v({})={level}", node(position))));
        if index + 1 < repeaters.count {
            measure_lines.push(format!(".meas tran {line}_s{} when v({})={} cross=last", index + 1, repeater_input(line, index + 1), number(0.5 * bench.vdd)));
        }
    }

    // Hang the far-end receiver on its nominal load
    let receiver = case.receiver.instance();
    let receiver_cell = receiver.full_name()?;
    let receiver_ports = ports(cells_text, &receiver_cell, bench.cells)?;
    let prefix = format!("{line}_receiver");
    let output = format!("{prefix}_out");
    let side = side_inputs(&prefix, &receiver, bench.vdd)?;
    let nodes = connect(&receiver_cell, &receiver_ports, &receiver, &far, &output, &side)?;
    netlist.push(format!("* far-end receiver {receiver_cell} pin {}", receiver.pin));
    netlist.push(format!("x{prefix} {} {receiver_cell} dtemp={}", nodes.join(" "), dtemp(2)));
    netlist.extend(side.into_iter().map(|(_, _, source)| source));
    netlist.push(format!("c{prefix}_load {output} 0 {}", number(RECEIVER_LOAD_FF * 1e-15)));
    measure_lines.extend(measures(&far, &far, bench.vdd));
    let state = receiver.side_state()?;
    let output_high = Expr::parse(cells::find(&receiver.cell)?.function)?.with(&receiver.pin, high, &state)?;
    nodeset.push(format!("v({output})={}", if output_high { bench.vdd } else { 0.0 }));
    Ok((netlist, measure_lines, nodeset))
}

/// ngspice reference deck of a line case through the `line_transient` template, both input edges
pub fn line_deck(case: &LineCase, rc: LayerRc, bench: &StageBench, repeaters: Repeaters) -> Result<String> {
    write_deck(case, rc, bench, repeaters).with_context(|| format!("reference deck of line case {}", case.name))
}

fn write_deck(case: &LineCase, rc: LayerRc, bench: &StageBench, repeaters: Repeaters) -> Result<String> {
    let length = case.wire.length_um;
    let vdd = bench.vdd;
    ensure!(length.is_finite() && length > 0.0, "line length {length} um is not positive");
    ensure!(vdd.is_finite() && vdd > 0.0, "supply {vdd} V is not positive");
    ensure!(bench.temperature.is_finite(), "corner temperature {} C is not a number", bench.temperature);
    ensure!(repeaters.count > 0 && repeaters.copies > 0, "a line needs at least one repeater of one copy, not {repeaters:?}");
    ensure!(case.wire.sections_per_segment > 0, "a segment needs at least one section");
    ensure!(
        rc.r_kohm_per_um.is_finite() && rc.r_kohm_per_um > 0.0 && rc.c_ff_per_um.is_finite() && rc.c_ff_per_um > 0.0,
        "layer {} RC {} kOhm/um, {} fF/um is not positive",
        case.wire.layer,
        rc.r_kohm_per_um,
        rc.c_ff_per_um
    );

    let cells_text = bench.cells_text()?;
    let regions = super::stage::region_temperatures(&case.profile, bench.temperature);

    // Write each line with its input
    let mut inputs = Vec::new();
    let mut lines = Vec::new();
    let mut measure_lines = Vec::new();
    let mut nodeset = Vec::new();
    let ramp = case.input.slew_ps / SLEW_SHARE;
    for (line, input_rises) in deck_lines(case) {
        let (from, to) = if input_rises { (0.0, vdd) } else { (vdd, 0.0) };
        inputs.push(format!("v{line}_in {line}_in 0 pwl(0 {from} {INPUT_START_PS:.6}p {from} {:.6}p {to})", INPUT_START_PS + ramp));
        let setting = Setting { case, rc, bench, cells_text: &cells_text, repeaters, regions };
        let (netlist, measured, levels) = line_netlist(line, input_rises, &setting)?;
        lines.push(format!("* line {line}, {} input\n{}", if input_rises { "rising" } else { "falling" }, netlist.join("\n")));
        measure_lines.extend(measured);
        nodeset.extend(levels);
    }
    ensure!(!lines.is_empty(), "line case {} asks for no input edge", case.name);

    // Bound the run past the far end's 90 % point
    let hottest = regions.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let segment = length / repeaters.count as f64;
    let (wire_kohm, wire_ff) = rc.of(segment);
    let hot_kohm = wire_kohm * (1.0 + case.tcr_per_k * (hottest - 25.0));
    let copies = repeaters.copies as f64;
    let inputs_ff = INPUT_FF * copies;
    let stage = REPEATER_KOHM / copies * (wire_ff + inputs_ff) + hot_kohm * (0.5 * wire_ff + inputs_ff);
    let bound = INPUT_START_PS + ramp + SETTLE_PS + repeaters.count as f64 * stage;

    // Fill the template
    let mut fields = BTreeMap::new();
    fields.insert("case", case.name.clone());
    fields.insert("title", case.title.split_whitespace().collect::<Vec<_>>().join(" "));
    fields.insert("header", bench.header.display().to_string());
    fields.insert("cells", bench.cells.display().to_string());
    fields.insert("tcr", format!("{}", case.tcr_per_k));
    fields.insert("vdd", format!("{vdd}"));
    fields.insert("inputs", inputs.join("\n"));
    fields.insert("lines", lines.join("\n\n"));
    fields.insert("nodeset", nodeset.join(" "));
    fields.insert("stop", run_stop(bound));
    fields.insert("measures", measure_lines.join("\n"));
    super::deck("line_transient", &format!("line case {}", case.name), &fields)
}

/// Timing of each line of a `line_deck` run, in the order of `deck_lines`
pub fn read_line(log: &str, case: &LineCase, repeaters: Repeaters) -> Result<Vec<LineTiming>> {
    let subject = format!("line case {}", case.name);
    let picoseconds = |name: &str| measured_ps(log, name, &subject);
    let timing = |line: &str, input_rises: bool| -> Result<LineTiming> {
        let input = picoseconds(&format!("{line}_t_in"))?;
        let far = format!("{line}_far");
        let low = picoseconds(&format!("{far}_low"))?;
        let middle = picoseconds(&format!("{far}_middle"))?;
        let high = picoseconds(&format!("{far}_high"))?;
        let mut stage_arrivals = Vec::with_capacity(repeaters.count);
        for index in 1..repeaters.count {
            stage_arrivals.push(picoseconds(&format!("{line}_s{index}"))? - input);
        }
        stage_arrivals.push(middle - input);
        ensure!(middle > input, "{subject}: line {line}'s far end crosses VDD/2 at {middle} ps, not after its input at {input} ps");
        Ok(LineTiming { input_rises, delay_ps: middle - input, slew_ps: (high - low).abs(), stage_arrivals })
    };
    deck_lines(case).into_iter().map(|(line, rises)| timing(line, rises)).collect()
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::case::line::tests::LINE;
    use crate::spice::stage::cells_with_dtemp;
    use crate::scratch::Scratch;
    use crate::spice::{Job, Pool};
    use std::path::{Path, PathBuf};

    const LAYER: LayerRc = LayerRc { r_kohm_per_um: 0.0203083, c_ff_per_um: 0.189434 };
    const INVERTER: &str = "INVx3_ASAP7_75t_R";

    /// A header of the typical corner at `temperature` and the fixture's inverter with dtemp
    fn bench_files(folder: &str, temperature: f64) -> (Scratch, PathBuf, PathBuf) {
        let root = Scratch::new(folder).unwrap();
        let fixture = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/signoff_cells_tt_25c.sp")).unwrap();
        let cells = root.join("cells.sp");
        let header = root.join("header.sp");
        std::fs::write(&cells, cells_with_dtemp(&fixture, &[INVERTER.to_string()]).unwrap()).unwrap();
        std::fs::write(&header, format!(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp {temperature}\n.param vdd=0.7\n")).unwrap();
        (root, header, cells)
    }

    fn words<'a>(deck: &'a str, start: &str) -> Vec<Vec<&'a str>> {
        deck.lines().filter(|line| line.starts_with(start)).map(|line| line.split_whitespace().collect()).collect()
    }

    #[test]
    fn deck_places_repeaters_and_splits_sections_at_boundaries() {
        let (_root, header, cells) = bench_files("line-deck", 25.0);
        let case = LineCase::parse("line", LINE).unwrap();
        let bench = StageBench { header: &header, cells: &cells, vdd: 0.7, temperature: 25.0 };
        let repeaters = Repeaters { count: 4, copies: 3 };
        let deck = line_deck(&case, LAYER, &bench, repeaters).unwrap();

        // Each line holds 4 repeaters of 3 copies, the first two at 25 C and the third at 87.5 C
        for line in ["a", "b"] {
            let placed = words(&deck, &format!("x{line}_"));
            let repeaters: Vec<&Vec<&str>> = placed.iter().filter(|words| words[5] == INVERTER).collect();
            assert_eq!(repeaters.len(), 12 + 1, "{line}");
            let dtemps: Vec<&str> = repeaters.iter().map(|words| *words.last().unwrap()).collect();
            println!("line {line} dtemps {dtemps:?}");
            assert_eq!(&dtemps[..12], ["dtemp=0", "dtemp=0", "dtemp=0", "dtemp=0", "dtemp=0", "dtemp=0", "dtemp=62.5", "dtemp=62.5", "dtemp=62.5", "dtemp=125", "dtemp=125", "dtemp=125"]);
            assert_eq!(dtemps[12], "dtemp=125");
        }

        // Segments 2 and 3 of 250 um straddle the boundaries at 333.3 and 666.7 um, so each line
        // holds 4 x 5 + 2 pieces, whose R at temperature sums to R25 (1 + 0.0039 x 62.5) by hand
        let resistors = words(&deck, "ra_");
        assert_eq!(resistors.len(), 22);
        let mut total = 0.0;
        for resistor in &resistors {
            let ohms: f64 = resistor[3].parse().unwrap();
            let temperature: f64 = resistor[5].strip_prefix("temp=").unwrap().parse().unwrap();
            total += ohms * 1e-3 * (1.0 + 0.0039 * (temperature - 25.0));
        }
        println!("line a: {:.4} kOhm at temperature", total);
        assert!((total - 20.3083 * 1.24375).abs() < 1e-3, "{total}");
        let farads: f64 = words(&deck, "ca_").iter().filter(|capacitor| !capacitor[0].contains("receiver")).map(|capacitor| capacitor[3].parse::<f64>().unwrap()).sum();
        assert!((farads * 1e15 - 189.434).abs() < 1e-3, "{farads}");
        assert!(deck.contains("ra_1_2 a_w1_2 a_w1_3 "), "the second segment's third piece");
        assert!(deck.lines().any(|line| line.starts_with("ra_3_4 a_w3_4 a_far ")), "the last segment ends at the far end");
        assert!(deck.contains(".meas tran b_s3 when v(b_r3)=3.500000e-1 cross=last"));
        assert!(!deck.contains("a_s4 "));
        assert!(deck.contains("va_in a_in 0 pwl(0 0 10.000000p 0 39.625000p 0.7)"));
        assert!(deck.contains("vb_in b_in 0 pwl(0 0.7 10.000000p 0.7 39.625000p 0)"));

        // Inverters alternate the levels at rest from each line's input
        let nodeset = deck.lines().find(|line| line.starts_with(".nodeset")).unwrap();
        println!("{nodeset}");
        for (node, level) in [("a_w0_0", "0.7"), ("a_w0_4", "0.7"), ("a_r1", "0.7"), ("a_w1_5", "0"), ("a_r2", "0"), ("a_r3", "0.7"), ("a_far", "0"), ("a_receiver_out", "0.7"), ("b_r1", "0"), ("b_w2_3", "0"), ("b_far", "0.7"), ("b_receiver_out", "0")] {
            assert!(nodeset.contains(&format!(" v({node})={level} ")) || nodeset.ends_with(&format!(" v({node})={level}")), "{node} at {level}: {nodeset}");
        }
        assert_eq!(nodeset.matches("v(a_").count(), 22 + 4 + 1 - 1 + 1);

        // A case may run its own edge alone
        let own = LineCase::parse("line", &LINE.replace("tcr_per_k = 0.0039", "tcr_per_k = 0.0039\nreference_edges = \"case\"")).unwrap();
        let single = line_deck(&own, LAYER, &bench, repeaters).unwrap();
        assert!(single.contains("va_in ") && !single.contains("vb_in ") && !single.contains("xb_"));
        assert_eq!(deck_lines(&own), [("a", true)]);

        // Bad inputs fail
        assert!(line_deck(&case, LAYER, &bench, Repeaters { count: 0, copies: 3 }).is_err());
        let missing = StageBench { header: Path::new("/nonexistent/header.sp"), ..bench };
        assert!(format!("{:#}", line_deck(&case, LAYER, &missing, repeaters).unwrap_err()).contains("header"));
        let nand = LineCase::parse("line", &LINE.replace("cell = \"INVx3\"\nflavour = \"R\"\npin = \"A\"\nside = \"\"", "cell = \"NAND2xp5\"\nflavour = \"R\"\npin = \"A\"\nside = \"B\"")).unwrap();
        assert!(format!("{:#}", line_deck(&nand, LAYER, &bench, repeaters).unwrap_err()).contains("NAND2xp5_ASAP7_75t_R is not in the bench cells"));
    }

    /// A log of a two-repeater line: stage inputs at 30 and 55 ps, the far end at 60, 80 and 100 ps
    pub(crate) const LOG: &str = "\
a_t_in              =  2.000000e-11
b_t_in              =  2.000000e-11
a_s1                =  5.000000e-11
a_far_low           =  6.000000e-11
a_far_middle        =  8.000000e-11
a_far_high          =  1.000000e-10
b_s1                =  4.500000e-11
b_far_low           =  6.500000e-11
b_far_middle        =  7.500000e-11
b_far_high          =  8.500000e-11
";

    #[test]
    fn measures_give_line_and_stage_timing() {
        let case = LineCase::parse("line", LINE).unwrap();
        let timings = read_line(LOG, &case, Repeaters { count: 2, copies: 1 }).unwrap();
        let [rising, falling] = timings.as_slice() else { panic!("two lines") };
        println!("{rising:?}\n{falling:?}");
        assert!(rising.input_rises && !falling.input_rises);
        assert!((rising.delay_ps - 60.0).abs() < 1e-9 && (rising.slew_ps - 40.0).abs() < 1e-9);
        assert!((falling.delay_ps - 55.0).abs() < 1e-9 && (falling.slew_ps - 20.0).abs() < 1e-9);
        assert_eq!(rising.stage_arrivals.len(), 2);
        assert!((rising.stage_arrivals[0] - 30.0).abs() < 1e-9 && (falling.stage_arrivals[0] - 25.0).abs() < 1e-9);

        // A missing, failed or garbled measure fails, and so does a deck with more repeaters
        for (replace, by, expected) in [
            ("a_far_middle        =  8.000000e-11\n", "", "a_far_middle is not in the log"),
            ("=  4.500000e-11", "=  4.5oo000e-11", "b_s1"),
            ("b_far_high          =  8.500000e-11", ".meas tran b_far_high when v(b_far)=6.3e-1 cross=last failed", "b_far_high failed"),
            ("b_far_middle        =  7.500000e-11", "b_far_middle        =  2.000000e-11", "line b's far end crosses VDD/2 at 20 ps, not after its input at 20 ps"),
        ] {
            assert!(LOG.contains(replace), "{replace}");
            let error = format!("{:#}", read_line(&LOG.replacen(replace, by, 1), &case, Repeaters { count: 2, copies: 1 }).unwrap_err());
            println!("{error}");
            assert!(error.contains(expected), "{error}");
        }
        assert!(read_line(LOG, &case, Repeaters { count: 3, copies: 1 }).is_err());
        assert!(read_line("", &case, Repeaters { count: 2, copies: 1 }).is_err());
    }

    #[test]
    fn short_line_runs_in_ngspice() {
        let (root, header, cells) = bench_files("line-deck-run", 25.0);
        let short = LINE.replace("length_um = 1000", "length_um = 60").replace("kind = \"rising\"\nlow_c = 25\nhigh_c = 150", "kind = \"uniform\"\ntemperature_c = 25");
        let case = LineCase::parse("short", &short).unwrap();
        let bench = StageBench { header: &header, cells: &cells, vdd: 0.7, temperature: 25.0 };
        let repeaters = Repeaters { count: 2, copies: 1 };
        let deck = line_deck(&case, LAYER, &bench, repeaters).unwrap();
        let pool = Pool::new(&root, Path::new("/opt/pdk/asap7/models/osdi/bsimcmg.osdi"), 1);
        let finished = pool.run("line", vec![Job { name: case.name.clone(), deck }]).unwrap();
        println!("ngspice wall time {:.2} s", finished[0].elapsed.as_secs_f64());
        let timings = read_line(&finished[0].log, &case, repeaters).unwrap();
        for timing in &timings {
            println!("{timing:?}");

            // Two inverting stages keep the edge, and the second arrival follows the first
            assert!(timing.stage_arrivals[0] > 0.0 && timing.stage_arrivals[1] > timing.stage_arrivals[0], "{timing:?}");
            assert!(timing.slew_ps > 0.0 && timing.slew_ps < 100.0, "{timing:?}");
        }
    }
}
