// Noise playback tests

use super::*;
use crate::model::noise::{Curve, PinNoise, StateNoise};
use crate::scratch::Scratch;
use crate::spice::stage::cells_with_dtemp;

const VDD: f64 = 0.7;
const BOUND: f64 = 0.021;

/// Runs a search against a receiver that flips above `truth` (V), never where it is none, and
/// returns the rounds it took
fn settle(search: &mut Search, truth: Option<f64>) -> Result<usize> {
    let mut rounds = 0;
    loop {
        let heights = search.next_heights()?;
        if heights.is_empty() {
            return Ok(rounds);
        }
        rounds += 1;
        assert!(rounds <= ROUNDS, "the search ran past {ROUNDS} rounds");
        let trials: Vec<Trial> = heights
            .iter()
            .map(|&height| {
                let flips = truth.is_some_and(|truth| height > truth);
                Trial { height, extreme: if flips { 0.6 } else { 0.1 }, flips }
            })
            .collect();
        search.record(&trials);
    }
}

fn played(model: f64, truth: Option<f64>) -> (Found, f64, Verdict, usize) {
    let mut search = Search::new(model, VDD, BOUND).unwrap();
    let rounds = settle(&mut search, truth).unwrap();
    let (found, ratio, verdict) = search.judge().unwrap();
    println!("model {model} V, flip at {truth:?} V: {found:?}, {ratio:.4} bounds, {verdict:?}, {rounds} rounds, {} glitches", search.trials.len());
    (found, ratio, verdict, rounds)
}

#[test]
fn ratio_just_past_and_just_inside_the_bound() {
    assert!(error_ratio(0.4 + 1.001 * BOUND, 0.4, BOUND) > 1.0);
    assert!(error_ratio(0.4 + 0.999 * BOUND, 0.4, BOUND) < 1.0);
    assert!(error_ratio(0.4 - 1.001 * BOUND, 0.4, BOUND) > 1.0);
    assert!(error_ratio(0.4 - 0.999 * BOUND, 0.4, BOUND) < 1.0);

    // A flip 0.95 bounds above the model plays back inside, 1.05 bounds above past the bound
    let (found, ratio, verdict, _) = played(0.4, Some(0.4 + 0.95 * BOUND));
    assert!(ratio < 1.0 && verdict == Verdict::Inside);
    assert!((found.estimate - (0.4 + 0.9375 * BOUND)).abs() < 1e-12, "{found:?}");
    let (found, ratio, verdict, _) = played(0.4, Some(0.4 + 1.05 * BOUND));
    assert!(ratio > 1.0 && verdict == Verdict::Inside);
    assert!((found.estimate - (0.4 + 1.03125 * BOUND)).abs() < 1e-12, "{found:?}");

    // and the same below
    let (_, ratio, _, _) = played(0.4, Some(0.4 - 0.95 * BOUND));
    assert!(ratio < 1.0);
    let (_, ratio, _, _) = played(0.4, Some(0.4 - 1.05 * BOUND));
    assert!(ratio > 1.0);
}

#[test]
fn window_clamps_at_zero_and_vdd() {
    let window = |model: f64| Search::new(model, VDD, BOUND).unwrap().window();
    let middle = window(0.4);
    println!("0.4 V: {middle:?}");
    assert_eq!(middle.len(), 4);
    for (height, expected) in middle.iter().zip([0.358, 0.379, 0.421, 0.442]) {
        assert!((height - expected).abs() < 1e-12, "{middle:?}");
    }
    let low = window(0.015);
    println!("0.015 V: {low:?}");
    assert_eq!(low.len(), 3);
    assert!(low[0] == 0.0 && (low[1] - 0.036).abs() < 1e-12 && (low[2] - 0.057).abs() < 1e-12);
    let high = window(0.69);
    println!("0.69 V: {high:?}");
    assert_eq!(high.len(), 3);
    assert!((high[0] - 0.648).abs() < 1e-12 && (high[1] - 0.669).abs() < 1e-12 && high[2] == VDD);
    let immune = window(VDD);
    println!("immune: {immune:?}");
    assert_eq!(immune, vec![VDD - 2.0 * BOUND, VDD - BOUND, VDD]);

    // a model outside 0 to VDD, or a bound of nothing, cannot be searched
    for (model, bound) in [(0.0, BOUND), (0.71, BOUND), (f64::NAN, BOUND), (0.4, 0.0)] {
        assert!(Search::new(model, VDD, bound).is_err(), "{model} V, bound {bound} V");
    }
}

#[test]
fn a_point_near_a_rail_plays_back_within_the_clamped_window() {
    // near zero: the window runs from 0 V, which must hold
    let (found, ratio, verdict, _) = played(0.015, Some(0.02));
    assert!(verdict == Verdict::Inside && ratio < 1.0 && found.holds >= 0.0);

    // near VDD, with nothing flipping up to VDD: immune, at VDD
    let (found, ratio, verdict, rounds) = played(0.69, None);
    assert_eq!((found.flips, found.estimate, verdict, rounds), (None, VDD, Verdict::Immune, 1));
    assert!((ratio - 0.01 / BOUND).abs() < 1e-9, "{ratio}");
}

#[test]
fn flips_outside_the_window_are_found_and_exceed_two_bounds() {
    // below the window
    let (found, ratio, verdict, rounds) = played(0.4, Some(0.4 - 3.3 * BOUND));
    assert_eq!(verdict, Verdict::Outside);
    assert!(ratio > 2.0 && (ratio - 3.3).abs() <= 0.0625 + 1e-9, "{ratio}");
    assert!(found.holds < 0.4 - 3.3 * BOUND && found.flips.unwrap() > 0.4 - 3.3 * BOUND);
    assert_eq!(rounds, 2 + STEPS);

    // far below, down to zero
    let (_, ratio, verdict, _) = played(0.4, Some(0.01));
    assert!(verdict == Verdict::Outside && (ratio - 0.39 / BOUND).abs() < 0.2, "{ratio}");

    // above the window
    let (found, ratio, verdict, _) = played(0.4, Some(0.4 + 3.5 * BOUND));
    assert_eq!(verdict, Verdict::Outside);
    assert!(ratio > 2.0 && (ratio - 3.5).abs() <= 0.0625 + 1e-9, "{ratio}");
    assert!(found.flips.unwrap() > 0.4 + 3.5 * BOUND);

    // above the window and nothing flips up to VDD, which counts as immune, at VDD
    let (found, ratio, verdict, rounds) = played(0.4, None);
    assert_eq!((found.flips, found.estimate, verdict, rounds), (None, VDD, Verdict::Outside, 2));
    assert!((ratio - 0.3 / BOUND).abs() < 1e-9);
}

#[test]
fn immune_points_are_confirmed_or_judged_below_vdd() {
    // one full-VDD glitch that holds confirms the point
    let mut search = Search::new(VDD, VDD, BOUND).unwrap();
    assert_eq!(search.next_heights().unwrap(), vec![VDD]);
    search.record(&[Trial { height: VDD, extreme: 0.62, flips: false }]);
    assert!(search.next_heights().unwrap().is_empty());
    let (found, ratio, verdict) = search.judge().unwrap();
    println!("confirmed: {found:?}");
    assert_eq!((ratio, verdict, search.trials.len()), (0.0, Verdict::Confirmed, 1));

    // a blend of immune entries a rounding step below VDD is immune too
    assert!(Search::new(VDD - 1e-12, VDD, BOUND).unwrap().immune_model());
    assert!(!Search::new(VDD - 1e-6, VDD, BOUND).unwrap().immune_model());

    // one that flips is judged by the window below VDD
    let (found, ratio, verdict, _) = played(VDD, Some(VDD - 0.5 * BOUND));
    assert!(verdict == Verdict::Inside && (ratio - 0.5).abs() <= 0.03125 + 1e-9 && found.flips.is_some(), "{ratio}");
    let (_, ratio, verdict, rounds) = played(VDD, Some(VDD - 5.0 * BOUND));
    assert!(verdict == Verdict::Outside && ratio > 2.0);
    assert_eq!(rounds, ROUNDS);
}

#[test]
fn zero_height_flips_and_reversed_results_fail() {
    // every glitch flips, the empty one too
    let mut search = Search::new(0.015, VDD, BOUND).unwrap();
    let error = settle(&mut search, Some(-1.0)).unwrap_err().to_string();
    println!("{error}");
    assert!(error.contains("0 V"), "{error}");

    // a lower glitch flips and a higher one holds
    let mut search = Search::new(0.4, VDD, BOUND).unwrap();
    let heights = search.next_heights().unwrap();
    let trials: Vec<Trial> = heights.iter().map(|&height| Trial { height, extreme: 0.0, flips: height < 0.4 }).collect();
    search.record(&trials);
    let error = search.next_heights().unwrap_err().to_string();
    println!("{error}");
    assert!(error.contains("but not at the higher"), "{error}");

    // a search that has not finished has no verdict
    let search = Search::new(0.4, VDD, BOUND).unwrap();
    assert!(search.judge().is_err());
}

#[test]
fn flip_decision_follows_the_output_level() {
    // offsets from VDD/2 just past it and just short of it, for both output levels
    assert!(flips(-1e-9, true).unwrap() && !flips(1e-9, true).unwrap());
    assert!(flips(1e-9, false).unwrap() && !flips(-1e-9, false).unwrap());
    assert!(flips(0.0, true).is_err() && flips(0.0, false).is_err() && flips(f64::NAN, false).is_err());
}

fn point_playback(ratio: f64, width: f64) -> PointPlayback {
    let point = Point { width, load: 1.0, on_grid: true, model: 0.4 };
    let found = Found { holds: 0.39, flips: Some(0.41), estimate: 0.4 + ratio * BOUND };
    PointPlayback { point, window: vec![0.358, 0.379, 0.421, 0.442], trials: Vec::new(), found, ratio, verdict: Verdict::Inside }
}

fn inverter_table() -> Table {
    Table::new(vec![vec![10.0, 40.0], vec![1.0, 4.0]], vec![0.5496, 0.7, 0.4345, 0.5097]).unwrap()
}

fn table_playback(ratios: &[f64], quiet: Quiet) -> TablePlayback {
    let subject = Subject { cell: "INVx3_ASAP7_75t_R".into(), pin: "A".into(), when: String::new(), quiet, table: inverter_table() };
    let points = ratios.iter().enumerate().map(|(index, ratio)| point_playback(*ratio, 10.0 * (index + 1) as f64)).collect();
    TablePlayback { subject, points, decks: 4, glitches: 20, ngspice_seconds: 1.0 }
}

#[test]
fn worst_in_either_order() {
    for (ratios, expected) in [([0.3, 0.7], 20.0), ([0.7, 0.3], 10.0), ([0.5, 0.5], 10.0)] {
        let table = table_playback(&ratios, Quiet::Low);
        let found = table.worst().unwrap();
        println!("{ratios:?}: worst at {} ps", found.point.width);
        assert_eq!(found.point.width, expected);
    }
    assert!(worst(&[]).is_none());

    // across tables
    for (first, second, expected) in [(0.3, 0.8, Quiet::High), (0.8, 0.3, Quiet::Low)] {
        let summary = NoiseSummary {
            corner: "tt_25c".into(),
            temperature: 25.0,
            vdd: VDD,
            percent: 3.0,
            bound: BOUND,
            variant: "ci".into(),
            tables: vec![table_playback(&[first, 0.1], Quiet::Low), table_playback(&[0.2, second], Quiet::High)],
            wall_seconds: 1.0,
        };
        let (table, point) = summary.worst().unwrap();
        assert_eq!(table.subject.quiet, expected);
        assert_eq!(point.ratio, first.max(second));
        let text = figures(&summary).unwrap();
        println!("{text}");
        assert!(text.starts_with(&format!("noise = {:.6}\n", first.max(second))));

        // signoff reads every `name = value` line as a figure, so the table lines hold none
        let table_lines: Vec<&str> = text.lines().filter(|line| line.starts_with("INVx3")).collect();
        assert_eq!(table_lines.len(), 2);
        assert!(table_lines.iter().all(|line| !line.contains('=')));
    }
}

const LOG: &str = "Circuit: zephrc noise playback\n\nMeasurements for Transient Analysis\n\nex0                 =  6.512300e-01 at=  3.512000e-11\nex1                 =  2.104000e-01 at=  4.100000e-11\n";

#[test]
fn extremes_are_read_and_broken_logs_fail() {
    let extremes = read_extremes(LOG, 2).unwrap();
    println!("{extremes:?}");
    assert_eq!(extremes.iter().map(|extreme| extreme.offset).collect::<Vec<_>>(), vec![0.65123, 0.2104]);
    assert!((extremes[1].at - 41.0).abs() < 1e-9);
    let cases = [
        ("ex1                 =  2.104000e-01 at=  4.100000e-11\n", "", "ex1 is not in the log"),
        ("=  2.104000e-01 at", "= failed", "ex1 has no number"),
        ("=  2.104000e-01 at", "=  2.1o4000e-01 at", "ex1 has no number"),
        ("=  2.104000e-01 at", "=  nan at", "ex1 is NaN"),
        ("at=  4.100000e-11", "", "ex1 has no time"),
        ("at=  4.100000e-11", "at=  4.1oe-11", "ex1 has no time"),
        (
            "ex1                 =  2.104000e-01 at=  4.100000e-11\n",
            " .meas tran ex1 max v(y1)   failed!\n",
            "measure ex1 failed",
        ),
    ];
    for (replace, by, expected) in cases {
        assert!(LOG.contains(replace), "{replace}");
        let error = format!("{:#}", read_extremes(&LOG.replacen(replace, by, 1), 2).unwrap_err());
        println!("{by:?}: {error}");
        assert!(error.contains(expected), "{error}");
    }
    assert!(read_extremes("", 1).is_err());
    assert!(read_extremes(LOG, 3).unwrap_err().to_string().contains("ex2"));
}

#[test]
fn ceilings_follow_the_narrowest_width() {
    for (width, expected) in [(2.0, 0.0625), (5.0, 0.25), (7.5, 0.25), (10.0, 0.5), (15.0, 0.5), (19.9, 0.5), (20.0, 1.0), (320.0, 1.0)] {
        println!("{width} ps: {} ps", ceiling(width));
        assert_eq!(ceiling(width), expected, "{width} ps");
    }
}

#[test]
fn an_output_still_away_at_the_end_fails() {
    // a 40 ps glitch runs to 20 + 80 + 150 ps, and the last 75 ps of it must find the output quiet
    let late = stop_time(40.0) - 0.5 * SETTLE_PS;
    for output_high in [true, false] {
        let offset = |volts: f64| volts - 0.5 * VDD;
        let quiet = offset(if output_high { VDD } else { 0.0 });
        let away = offset(if output_high { VDD - 0.0071 } else { 0.0071 });
        let near = offset(if output_high { VDD - 0.0069 } else { 0.0069 });
        assert!(check_settled(Extreme { offset: away, at: late - 0.1 }, 40.0, VDD, output_high).is_ok());
        assert!(check_settled(Extreme { offset: near, at: late + 0.1 }, 40.0, VDD, output_high).is_ok());
        assert!(check_settled(Extreme { offset: quiet, at: stop_time(40.0) }, 40.0, VDD, output_high).is_ok());
        let error = check_settled(Extreme { offset: away, at: late + 0.1 }, 40.0, VDD, output_high).unwrap_err();
        println!("output {}: {error}", if output_high { "high" } else { "low" });
        assert!(error.to_string().contains("last 75 ps"));
    }
}

#[test]
fn points_lie_on_the_grid_and_between_in_both_axes() {
    assert_eq!(grid_indices(12), vec![0, 4, 7, 11]);
    assert_eq!(grid_indices(8), vec![0, 2, 5, 7]);
    assert_eq!(grid_indices(3), vec![0, 1, 2]);
    assert_eq!(grid_indices(2), vec![0, 1]);
    assert_eq!(interval_indices(12), vec![0, 5, 10]);
    assert_eq!(interval_indices(8), vec![0, 3, 6]);
    assert_eq!(interval_indices(3), vec![0, 1]);
    assert_eq!(interval_indices(2), vec![0]);

    // a table of the probe's axes, every entry different
    let widths = vec![5.0, 10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 120.0, 160.0, 240.0, 320.0];
    let loads = vec![0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0];
    let values: Vec<f64> = (0..96).map(|index| 0.3 + 0.004 * index as f64).collect();
    let table = Table::new(vec![widths.clone(), loads.clone()], values).unwrap();
    let points = choose_points(&table).unwrap();
    let (grid, between): (Vec<&Point>, Vec<&Point>) = points.iter().partition(|point| point.on_grid);
    println!("{} grid points, {} between:", grid.len(), between.len());
    for point in &between {
        println!("  {} ps, {} fF: {:.5} V", point.width, point.load, point.model);
    }
    assert_eq!((grid.len(), between.len()), (16, 9));

    // the four corners are among the grid points, each with its entry
    for (width, load, value) in [(5.0, 0.5, 0.3), (5.0, 64.0, 0.328), (320.0, 0.5, 0.3 + 0.004 * 88.0), (320.0, 64.0, 0.3 + 0.004 * 95.0)] {
        let found = grid.iter().find(|point| point.width == width && point.load == load).unwrap_or_else(|| panic!("no corner {width} ps {load} fF"));
        assert!((found.model - value).abs() < 1e-12);
    }

    // every point between is off the grid in both axes, and the last intervals are taken
    for point in &between {
        assert!(!widths.contains(&point.width) && !loads.contains(&point.load), "{point:?}");
        assert!((point.model - table.at(&[point.width, point.load]).unwrap()).abs() < 1e-15);
    }
    assert!(between.iter().any(|point| point.width == 280.0 && point.load == 48.0));
    assert!(between.iter().any(|point| point.width == 7.5 && point.load == 0.75));
    assert!(between.iter().any(|point| point.width == 50.0 && point.load == 6.0));

    // 280 ps and 48 fF by hand, halfway in both axes
    let corners = [table.value(&[10, 6]), table.value(&[10, 7]), table.value(&[11, 6]), table.value(&[11, 7])];
    let last = between.iter().find(|point| point.width == 280.0 && point.load == 48.0).unwrap();
    assert!((last.model - corners.iter().sum::<f64>() / 4.0).abs() < 1e-12);

    // a table of one axis is refused
    assert!(choose_points(&Table::new(vec![vec![10.0, 20.0]], vec![0.4, 0.5]).unwrap()).is_err());
}

#[test]
fn output_levels_follow_the_function() {
    let subject = |cell: &str, pin: &str, when: &str, quiet: Quiet| Subject {
        cell: cell.into(),
        pin: pin.into(),
        when: when.into(),
        quiet,
        table: inverter_table(),
    };
    let cases = [
        ("INVx3_ASAP7_75t_R", "A", "", Quiet::Low, true),
        ("INVx3_ASAP7_75t_R", "A", "", Quiet::High, false),
        ("BUFx4f_ASAP7_75t_SL", "A", "", Quiet::Low, false),
        ("AOI21xp5_ASAP7_75t_R", "B", "!A1 & A2", Quiet::Low, true),
        ("AOI21xp5_ASAP7_75t_R", "B", "!A1 & A2", Quiet::High, false),
        ("XOR2xp5_ASAP7_75t_L", "A", "B", Quiet::Low, true),
        ("XOR2xp5_ASAP7_75t_L", "A", "!B", Quiet::Low, false),
    ];
    for (cell, pin, when, quiet, expected) in cases {
        let found = subject(cell, pin, when, quiet).output_high().unwrap();
        println!("{cell} {pin} '{when}' quiet {}: output {}", quiet.name(), if found { "high" } else { "low" });
        assert_eq!(found, expected);
    }
    assert!(subject("AOI21xp5_ASAP7_75t_R", "B", "A1 & A2", Quiet::Low).output_high().is_err());
    assert!(subject("INVx9_ASAP7_75t_R", "A", "", Quiet::Low).output_high().is_err());
    assert_eq!(subject("AOI21xp5_ASAP7_75t_R", "B", "!A1 & A2", Quiet::High).job_name().unwrap(), "AOI21xp5_ASAP7_75t_R_B_A1low_A2high_quiethigh");
    assert_eq!(subject("INVx3_ASAP7_75t_R", "A", "", Quiet::Low).job_name().unwrap(), "INVx3_ASAP7_75t_R_A_quietlow");
}

fn fixture_bench(root: &Scratch, temperature: f64) -> (PathBuf, PathBuf) {
    let fixture = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/signoff_cells_tt_25c.sp")).unwrap();
    let cells = root.join("cells.sp");
    let header = root.join("header.sp");
    std::fs::write(&cells, cells_with_dtemp(&fixture, &["INVx3_ASAP7_75t_R".to_string(), "NAND2xp5_ASAP7_75t_R".to_string()]).unwrap()).unwrap();
    std::fs::write(&header, format!(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp {temperature}\n.param vdd=0.7\n")).unwrap();
    (header, cells)
}

#[test]
fn decks_hold_one_copy_per_glitch() {
    let root = Scratch::new("noise-deck").unwrap();
    let (header, cells) = fixture_bench(&root, 25.0);
    let bench = StageBench { header: &header, cells: &cells, vdd: VDD, temperature: 25.0 };
    let subject = Subject { cell: "NAND2xp5_ASAP7_75t_R".into(), pin: "A".into(), when: "B".into(), quiet: Quiet::High, table: inverter_table() };
    let points = choose_points(&subject.table).unwrap();
    let copies = [Copy { point: 0, height: 0.3 }, Copy { point: 4, height: 0.0 }, Copy { point: 3, height: VDD }];
    let deck = playback_deck(&subject, &points, &copies, &bench).unwrap();
    println!("{deck}");
    assert!(deck.starts_with("zephrc noise playback NAND2xp5_ASAP7_75t_R A when B, quiet high\n"));

    // a quiet-high input dips towards ground and the output rises from low
    assert!(deck.contains("vg0 g0 0 pwl(0.000000p 7.000000e-1 20.000000p 7.000000e-1 30.000000p 4.000000e-1 40.000000p 7.000000e-1)"));
    assert!(deck.contains("x0 vss vdd g0 side_B y0 NAND2xp5_ASAP7_75t_R dtemp=0\n"));
    assert!(deck.contains("vside_B side_B 0 0.7\n"));
    assert!(deck.contains("vhalf half 0 0.35\n") && deck.contains("e2 d2 0 y2 half 1\n"));
    assert!(deck.contains(".meas tran ex2 max v(d2)\n") && !deck.contains(" min "));
    assert!(deck.contains("c1 y1 0 2.500000e-15\n"));
    assert_eq!(deck.lines().filter(|line| line.starts_with(".meas")).count(), 3);

    // the run outlasts the widest glitch, with a step of a twentieth of the narrowest
    assert!(deck.contains(&format!(".tran 0.1p {}p 0 0.5p\n", run_stop(20.0 + 80.0 + SETTLE_PS))), "{deck}");

    // a glitch past VDD, a point that is not there or no glitch at all is refused
    for bad in [vec![Copy { point: 0, height: 0.71 }], vec![Copy { point: 9, height: 0.3 }], vec![]] {
        let error = format!("{:#}", playback_deck(&subject, &points, &bad, &bench).unwrap_err());
        println!("{bad:?}: {error}");
        assert!(error.starts_with("playback deck of NAND2xp5_ASAP7_75t_R A when B, quiet high"), "{error}");
    }

    // a cell missing from the bench cells is named
    let other = Subject { cell: "INVx3_ASAP7_75t_SL".into(), ..subject };
    assert!(format!("{:#}", playback_deck(&other, &points, &copies, &bench).unwrap_err()).contains("INVx3_ASAP7_75t_SL"));
}

fn noise_model(cell: &str, pin: &str, states: &[&str], quiets: &[Quiet], voltage: f64) -> NoiseModel {
    NoiseModel {
        cell: cell.into(),
        corner: "tt_25c".into(),
        process: "tt".into(),
        voltage,
        temperature: 25.0,
        pins: vec![PinNoise {
            pin: pin.into(),
            states: states
                .iter()
                .map(|when| StateNoise { when: when.to_string(), curves: quiets.iter().map(|&quiet| Curve { quiet, table: inverter_table() }).collect() })
                .collect(),
        }],
    }
}

#[test]
fn every_state_and_level_of_a_sampled_pin_is_needed() {
    let build = Scratch::new("noise-sampled-tables").unwrap();
    let inverter = ("INVx3_ASAP7_75t_R".to_string(), vec!["A".to_string()]);
    let aoi = ("AOI21xp5_ASAP7_75t_R".to_string(), vec!["B".to_string()]);
    let write = |model: &NoiseModel| model.write(&noise_path(&build, "tt_25c", &model.cell)).unwrap();
    let error = |sample: &[(String, Vec<String>)]| format!("{:#}", sampled_tables(&build, "tt_25c", VDD, sample).unwrap_err());

    // no model at all
    let message = error(std::slice::from_ref(&inverter));
    println!("{message}");
    assert!(message.contains("INVx3_ASAP7_75t_R.noise is missing"), "{message}");

    // both levels of every state are found
    write(&noise_model("INVx3_ASAP7_75t_R", "A", &[""], &Quiet::BOTH, VDD));
    write(&noise_model("AOI21xp5_ASAP7_75t_R", "B", &["!A1 & !A2", "!A1 & A2", "A1 & !A2"], &Quiet::BOTH, VDD));
    let subjects = sampled_tables(&build, "tt_25c", VDD, &[inverter.clone(), aoi.clone()]).unwrap();
    let labels: Vec<String> = subjects.iter().map(Subject::label).collect();
    println!("{labels:#?}");
    assert_eq!(subjects.len(), 8);
    assert!(labels.contains(&"AOI21xp5_ASAP7_75t_R B when A1 & !A2, quiet high".to_string()));

    // a missing state, a missing level, an unknown state, another pin and another supply fail
    let cases = [
        (noise_model("AOI21xp5_ASAP7_75t_R", "B", &["!A1 & !A2", "A1 & !A2"], &Quiet::BOTH, VDD), "side state '!A1 & A2'"),
        (noise_model("AOI21xp5_ASAP7_75t_R", "B", &["!A1 & !A2", "!A1 & A2", "A1 & !A2"], &[Quiet::Low], VDD), "noise_immunity_high"),
        (noise_model("AOI21xp5_ASAP7_75t_R", "B", &["!A1 & !A2", "!A1 & A2", "A1 & !A2", "A1 & A2"], &Quiet::BOTH, VDD), "'A1 & A2'"),
        (noise_model("AOI21xp5_ASAP7_75t_R", "A1", &["A2 & !B"], &Quiet::BOTH, VDD), "no noise model of pin B"),
        (noise_model("AOI21xp5_ASAP7_75t_R", "B", &["!A1 & !A2", "!A1 & A2", "A1 & !A2"], &Quiet::BOTH, 0.77), "0.77 V"),
    ];
    for (model, expected) in cases {
        write(&model);
        let message = error(std::slice::from_ref(&aoi));
        println!("{message}");
        assert!(message.contains(expected), "{expected}: {message}");
    }

    // a pin that the cell does not have
    let message = error(&[("INVx3_ASAP7_75t_R".to_string(), vec!["B".to_string()])]);
    assert!(message.contains("no input pin B"), "{message}");
}

/// One INVx3_R table on the fixture netlist through ngspice, with the heights of a bisection on
/// zephrc's runtime copy of the kit netlist
#[test]
fn a_small_table_plays_back_in_ngspice() {
    let root = Scratch::new("noise-playback-run").unwrap();
    let (header, cells) = fixture_bench(&root, 25.0);
    let bench = StageBench { header: &header, cells: &cells, vdd: VDD, temperature: 25.0 };
    let subject = Subject { cell: "INVx3_ASAP7_75t_R".into(), pin: "A".into(), when: String::new(), quiet: Quiet::Low, table: inverter_table() };
    let pool = Pool::new(&root.join("runs"), Path::new("/opt/pdk/asap7/models/osdi/bsimcmg.osdi"), 2);
    let tables = play(vec![subject], &bench, &pool, BOUND).unwrap();
    let table = &tables[0];
    println!("{} decks of {} glitches in {:.1} s of ngspice", table.decks, table.glitches, table.ngspice_seconds);
    for played in &table.points {
        println!(
            "  {} ps, {} fF: model {:.1} mV, flip {:.1} mV, {:.3} bounds, {}",
            played.point.width,
            played.point.load,
            1e3 * played.point.model,
            1e3 * played.found.estimate,
            played.ratio,
            played.verdict.describe()
        );
    }
    assert_eq!(table.points.len(), 5);
    assert!(table.decks <= 2 * ROUNDS);

    // the immune corner holds at VDD, and the other grid points lie within the bound
    let immune = table.points.iter().find(|played| played.point.width == 10.0 && played.point.load == 4.0).unwrap();
    assert_eq!(immune.verdict, Verdict::Confirmed);
    for played in table.points.iter().filter(|played| played.point.on_grid) {
        assert!(played.ratio < 1.0, "{played:?}");
    }

    // the report and the figures name every table
    let summary = NoiseSummary {
        corner: "tt_25c".into(),
        temperature: 25.0,
        vdd: VDD,
        percent: 3.0,
        bound: BOUND,
        variant: "ci".into(),
        tables,
        wall_seconds: 1.0,
    };
    let text = report(&summary, "Written by a test.").unwrap();
    assert!(text.contains("## INVx3_ASAP7_75t_R A, quiet low") && text.contains("| 10 | 4 | grid | 700.0 |"), "{text}");
    plot_errors(&root, &summary).unwrap();
    assert!(root.join("noise_tt_25c.png").is_file());
}

/// The noise bench names every cell that either variant samples, so that signoff's netlist has
/// it, and the noise row runs only at corners where both variants sample something
#[test]
fn bench_and_row_hold_the_sampled_cells() {
    let corners = crate::catalogue::corner::read_corners(Path::new("signoff/zephrc.limits.toml")).unwrap();
    let config: toml::Table = toml::from_str(&std::fs::read_to_string("signoff/zephrc.toml").unwrap()).unwrap();
    let bench = config["bench"].as_array().unwrap().iter().find(|bench| bench["name"].as_str() == Some("noise")).expect("a noise bench");
    assert_eq!(bench["command"].as_str(), Some("target/release/zephrc verify noise --variant $variant"));
    let named: Vec<&str> = bench["cell"].as_array().unwrap().iter().map(|cell| cell.as_str().unwrap()).collect();
    let row = config["spec"].as_array().unwrap().iter().find(|row| row["name"].as_str() == Some("noise")).expect("a noise row");
    assert_eq!((row["figure"].as_str(), row["max"].as_integer()), (Some("noise.noise"), Some(1)));
    let row_corners: Vec<&str> = row["corners"].as_array().unwrap().iter().map(|corner| corner.as_str().unwrap()).collect();
    for variant in ["ci", "full"] {
        for corner in &row_corners {
            let sample = noise_sample(Path::new("variants.toml"), variant, corner, &corners).unwrap();
            println!("{variant} at {corner}: {} cells", sample.len());
            assert!(!sample.is_empty(), "variant {variant} samples nothing at {corner}");
            for (cell, _) in &sample {
                assert!(named.contains(&cell.as_str()), "the noise bench does not name {cell}");
            }
        }
    }
}
