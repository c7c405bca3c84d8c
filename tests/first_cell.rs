//! First steps of the guide on one cell, through the command line

use std::path::Path;
use std::process::Command;

/// Run zephrc with a build folder of its own, failing the test on a non-zero exit
fn zephrc(build: &Path, arguments: &[&str]) -> String {
    println!("zephrc {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_zephrc"))
        .arg("--build")
        .arg(build)
        .args(arguments)
        .output()
        .expect("zephrc starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert!(output.status.success(), "zephrc {} failed: {stderr}", arguments.join(" "));
    String::from_utf8_lossy(&output.stdout).to_string()
}

#[test]
fn one_cell_is_characterised_compared_and_written() {
    let build = zephrc::scratch::Scratch::new("first-cell").unwrap();

    // characterise INVx3_R, then compare its model with ngspice at one point
    zephrc(&build, &["characterise", "--cells", "INVx3", "--flavours", "R", "-j", "2"]);
    let report = build.join("arcs.md");
    let table = zephrc(
        &build,
        &["verify", "arcs", "--cells", "INVx3", "--flavours", "R", "--slews", "20", "--loads", "2.88", "-j", "2", "--report", report.to_str().unwrap()],
    );
    print!("{table}");
    assert_eq!(std::fs::read_to_string(&report).unwrap(), table);

    // one row per output edge, the input rising first, each at the one point with a finite share of the bound
    let rows: Vec<&str> = table.lines().filter(|line| line.starts_with("| INVx3_ASAP7_75t_R |")).collect();
    assert_eq!(rows.len(), 2, "{table}");
    for (row, edge) in rows.iter().zip(["fall", "rise"]) {
        let cells: Vec<&str> = row.split('|').map(str::trim).collect();
        assert_eq!(cells[4], edge, "{row}");
        assert_eq!(cells[6], "20 / 2.88", "{row}");
        let share: f64 = cells[10].parse().unwrap();
        assert!(share.is_finite() && share >= 0.0, "{row}");
    }

    // its Liberty library holds the cell
    zephrc(&build, &["liberty", "--cells", "INVx3", "--flavours", "R", "-j", "2"]);
    let library = build.join("lib/tt_25c/zephrc_R_tt_25c.lib");
    assert!(std::fs::read_to_string(&library).unwrap().contains("cell (INVx3_ASAP7_75t_R)"));

    // the kit's own library, read as it is shipped, compares on the cell that both hold
    let flow_home = std::env::var("FLOW_HOME").unwrap_or_else(|_| "/opt/orfs/flow".into());
    let folder = Path::new(&flow_home).join("platforms/asap7/lib/NLDM");
    let shipped = std::fs::read_dir(&folder)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .find(|path| {
            let name = path.file_name().unwrap().to_string_lossy();
            name.starts_with("asap7sc7p5t_INVBUF_RVT_TT_nldm_") && name.ends_with(".lib.gz")
        })
        .expect("the kit's INVBUF RVT TT library");
    let unpacked = Command::new("gzip").arg("-dc").arg(&shipped).output().unwrap();
    assert!(unpacked.status.success());
    let kit_library = build.join("kit_invbuf_rvt_tt.lib");
    std::fs::write(&kit_library, &unpacked.stdout).unwrap();
    let table = zephrc(&build, &["compare-libraries", kit_library.to_str().unwrap(), library.to_str().unwrap()]);
    print!("{table}");
    let rows: Vec<&str> = table.lines().filter(|line| line.starts_with("| INVx3_ASAP7_75t_R |")).collect();
    assert_eq!(rows.len(), 1, "{table}");
    assert!(table.contains("Only in ") && table.contains("INVx1_ASAP7_75t_R"), "{table}");

    // a library that is not there fails, naming it
    let output = Command::new(env!("CARGO_BIN_EXE_zephrc"))
        .args(["compare-libraries", kit_library.to_str().unwrap(), "nothing_here.lib"])
        .output()
        .unwrap();
    assert!(!output.status.success() && String::from_utf8_lossy(&output.stderr).contains("nothing_here.lib"));
}
