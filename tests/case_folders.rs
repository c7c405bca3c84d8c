//! Output folders of zephrc run, through the command line

use std::path::Path;
use std::process::Command;

/// Run zephrc with a build folder of its own, failing the test on a non-zero exit, and return
/// its standard error
fn zephrc(build: &Path, arguments: &[&str]) -> String {
    println!("zephrc {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_zephrc")).arg("--build").arg(build).args(arguments).output().expect("zephrc starts");
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(output.status.success(), "zephrc {} failed: {stderr}", arguments.join(" "));
    stderr
}

fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
    names.sort();
    names
}

const STAGE: &str = r#"title = "INVx3_R into 100 um of M4, the corner's temperature"
tcr_per_k = 0.0039

[driver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
input_edge = "rise"
input_slew_ps = 20

[wire]
layer = "M4"
length_um = 100
sections = 5

[profile]
kind = "corner"

[[receiver]]
name = "far"
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
position_um = 100
"#;

const LINE: &str = r#"title = "1 mm of M4 repeated with INVx3_R, the corner's temperature"
tcr_per_k = 0.0039

[repeater]
cell = "INVx3"
flavour = "R"

[wire]
layer = "M4"
length_um = 1000

[input]
edge = "rise"
slew_ps = 20

[profile]
kind = "corner"

[receiver]
cell = "INVx3"
flavour = "R"
pin = "A"
side = ""
"#;

#[test]
fn a_case_folder_holds_one_case_file_at_every_corner() {
    let scratch = zephrc::scratch::Scratch::new("case-folders").unwrap();
    let build = scratch.path().join("build");

    // INVx3_R and its library at two corners
    for corner in ["tt_25c", "ff_0c"] {
        zephrc(&build, &["characterise", "--corner", corner, "--cells", "INVx3", "--flavours", "R", "-j", "2"]);
        zephrc(&build, &["liberty", "--corner", corner, "--cells", "INVx3", "--flavours", "R", "-j", "2"]);
    }

    // a stage case and a line case, both in files named same.toml
    let mut cases = Vec::new();
    for (kind, text) in [("stages", STAGE), ("lines", LINE)] {
        let folder = scratch.path().join(kind);
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("same.toml");
        std::fs::write(&path, text).unwrap();
        cases.push(path.to_str().unwrap().to_string());
    }
    let folder = build.join("cases/same");

    // the stage at both corners keeps the files of each
    for corner in ["tt_25c", "ff_0c"] {
        let stderr = zephrc(&build, &["run", &cases[0], "--corner", corner]);
        assert!(!stderr.contains("emptied"), "{stderr}");
    }
    let mut stage_files = vec!["owner.toml".to_string(), "same.v".to_string()];
    for corner in ["tt_25c", "ff_0c"] {
        for ending in ["report.md", "sdf", "slews.tcl", "spef", "sta.tcl"] {
            stage_files.push(format!("same.{corner}.{ending}"));
        }
    }
    stage_files.sort();
    println!("stage folder: {:?}", names(&folder));
    assert_eq!(names(&folder), stage_files);

    // the line case of the same file name leaves none of the stage's files
    let stderr = zephrc(&build, &["run", &cases[1], "--corner", "tt_25c"]);
    println!("{}", stderr.lines().find(|line| line.starts_with("emptied")).unwrap_or("no folder was emptied"));
    assert!(stderr.contains(&format!("emptied {}, which held stage case ", folder.display())), "{stderr}");
    println!("line folder: {:?}", names(&folder));
    assert_eq!(names(&folder), ["owner.toml", "same.tt_25c.report.md"]);
    let report = std::fs::read_to_string(folder.join("same.tt_25c.report.md")).unwrap();
    assert!(report.contains("1 mm of M4 repeated with INVx3_R"), "{report}");

    // and the line at a second corner keeps its first report
    zephrc(&build, &["run", &cases[1], "--corner", "ff_0c"]);
    println!("line folder: {:?}", names(&folder));
    assert_eq!(names(&folder), ["owner.toml", "same.ff_0c.report.md", "same.tt_25c.report.md"]);

    // the stage again empties the line's folder
    zephrc(&build, &["run", &cases[0], "--corner", "tt_25c"]);
    println!("stage folder: {:?}", names(&folder));
    assert!(!names(&folder).contains(&"same.ff_0c.report.md".to_string()));
    assert_eq!(names(&folder).len(), 7);
}
