//! First steps of the guide on one cell, through the command line

use std::path::Path;
use std::process::Command;

/// Run zephrc in `folder`, failing the test on a non-zero exit
fn zephrc(folder: &Path, arguments: &[&str]) -> String {
    println!("zephrc {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_zephrc")).current_dir(folder).args(arguments).output().expect("zephrc starts");
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert!(output.status.success(), "zephrc {} failed: {stderr}", arguments.join(" "));
    String::from_utf8_lossy(&output.stdout).to_string()
}

/// The zephrc commands of the README's quick start, each split into its arguments
fn quick_start() -> Vec<Vec<String>> {
    let readme = std::fs::read_to_string("README.md").unwrap();
    readme
        .lines()
        .filter_map(|line| line.strip_prefix("    target/release/zephrc "))
        .map(|command| command.split_whitespace().map(str::to_string).collect())
        .collect()
}

#[test]
fn one_cell_is_characterised_compared_and_written() {
    let scratch = zephrc::scratch::Scratch::new("first-cell").unwrap();
    let work = scratch.path().to_path_buf();
    std::fs::create_dir_all(work.join("signoff")).unwrap();
    for file in ["signoff/zephrc.limits.toml", "variants.toml"] {
        std::fs::copy(file, work.join(file)).unwrap();
    }

    // the README's commands name their own build folder
    let commands = quick_start();
    let steps: Vec<&str> = commands.iter().map(|command| command[2].as_str()).collect();
    println!("quick start: {steps:?}");
    assert_eq!(steps, ["characterise", "liberty", "verify"], "{commands:?}");
    for command in &commands {
        assert_eq!(command[..2], ["--build", "build/first_cell"], "{command:?}");
    }
    let readme = std::fs::read_to_string("README.md").unwrap();
    let model = "build/first_cell/models/tt_25c/INVx3_ASAP7_75t_R.csm";
    let library_path = "build/first_cell/lib/tt_25c/zephrc_R_tt_25c.lib";
    assert!(readme.contains(&format!("`{model}`")) && readme.contains(&format!("`{library_path}`")));

    // run them as written, on 2 ngspice workers, in a copy of the project's corner and variant files
    let report = work.join("arcs.md");
    let mut outputs = Vec::new();
    for command in &commands {
        let mut arguments: Vec<&str> = command.iter().map(String::as_str).collect();
        arguments.extend(["-j", "2"]);
        if command[2] == "verify" {
            arguments.extend(["--report", report.to_str().unwrap()]);
        }
        outputs.push(zephrc(&work, &arguments));
    }
    assert!(work.join(model).exists() && work.join(library_path).exists());
    for main_job in ["build/lib", "build/models"] {
        println!("{main_job} is left alone");
        assert!(!work.join(main_job).exists(), "the quick start wrote {main_job}");
    }
    let build = work.join("build/first_cell");

    // the model against ngspice at one point, with the table written as printed
    let table = &outputs[2];
    print!("{table}");
    assert_eq!(&std::fs::read_to_string(&report).unwrap(), table);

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
    let library = work.join(library_path);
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
    let table = zephrc(&work, &["compare-libraries", kit_library.to_str().unwrap(), library.to_str().unwrap()]);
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
