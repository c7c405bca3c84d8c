//! Profile reversal in ngspice

use std::path::Path;

use zephrc::case::stage::StageCase;
use zephrc::kit::Kit;
use zephrc::kit::rc::RcSetup;
use zephrc::spice::stage::{StageBench, cells_with_dtemp, read_stage, stage_deck};
use zephrc::spice::{Job, Pool};

#[test]
fn profile_reversal_separates_in_ngspice() {
    // Write the reversal pair's decks on signoff's netlist of INVx3_R, at tt_25c
    let kit = Kit::open("asap7").unwrap();
    let root = zephrc::scratch::Scratch::new("stage-reversal").unwrap();
    let netlist = std::fs::read_to_string("tests/fixtures/signoff_cells_tt_25c.sp").unwrap();
    let cells = root.join("cells.sp");
    std::fs::write(&cells, cells_with_dtemp(&netlist, &["INVx3_ASAP7_75t_R".to_string()]).unwrap()).unwrap();
    let header = root.join("header.sp");
    let models = kit.models(zephrc::kit::Process::Tt).unwrap();
    std::fs::write(&header, format!(".include {}\n.temp 25\n.param vdd=0.7\n", models.display())).unwrap();
    let bench = StageBench { header: &header, cells: &cells, vdd: 0.7, temperature: 25.0 };
    let setup = RcSetup::read(&kit.rc_setup().unwrap()).unwrap();
    let cases: Vec<StageCase> = ["reversal_rising", "reversal_falling"]
        .iter()
        .map(|name| StageCase::read(Path::new(&format!("tests/cases/stages/{name}.toml"))).unwrap())
        .collect();
    let jobs = cases
        .iter()
        .map(|case| Job { name: case.name.clone(), deck: stage_deck(case, setup.layer(&case.wire.layer).unwrap(), &bench).unwrap() })
        .collect();

    // Run both directions and compare their far-end delays
    let finished = Pool::new(&root, &kit.osdi(), 2).run("reversal", jobs).unwrap();
    let far: Vec<f64> = cases
        .iter()
        .zip(&finished)
        .map(|(case, run)| read_stage(&run.log, case).unwrap().receivers.last().unwrap().1.delay_ps)
        .collect();
    let separation = (far[1] - far[0]) / far[1];
    println!("far-end delay: rising {:.1} ps, falling {:.1} ps, {:.1} % of the falling value apart", far[0], far[1], 100.0 * separation);
    assert!(separation > 0.10, "ngspice separates the two directions by only {:.1} %", 100.0 * separation);
}
