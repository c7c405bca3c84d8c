//! Errors of zephrc run on bad cases and missing models, through the command line

use std::path::{Path, PathBuf};
use std::process::Command;

/// Run zephrc run with a build folder of its own, expecting it to fail, and return its error
fn failing_run(build: &Path, case: &Path, extra: &[&str], flow_home: Option<&str>) -> String {
    let mut command = Command::new(env!("CARGO_BIN_EXE_zephrc"));
    command.arg("--build").arg(build).arg("run").arg(case).args(extra);
    if let Some(value) = flow_home {
        command.env("FLOW_HOME", value);
    }
    let output = command.output().expect("zephrc starts");
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    println!("zephrc run {} {}: {stderr}", case.display(), extra.join(" "));
    assert!(!output.status.success(), "zephrc run {} passed", case.display());
    stderr
}

/// A copy of a committed stage case with one line replaced
fn case_with(folder: &Path, name: &str, replace: &str, by: &str) -> PathBuf {
    let text = std::fs::read_to_string("tests/cases/stages/reversal_falling.toml").unwrap();
    assert!(text.contains(replace), "{replace}");
    let path = folder.join(format!("{name}.toml"));
    std::fs::write(&path, text.replacen(replace, by, 1)).unwrap();
    path
}

#[test]
fn run_errors_name_the_case_file_and_what_to_do() {
    let folder = zephrc::scratch::Scratch::new("run-errors").unwrap();
    let build = folder.join("build");

    // a layer that setRC.tcl lacks names the file and the key
    let layer = case_with(&folder, "bad_layer", "layer = \"M4\"", "layer = \"M11\"");
    let error = failing_run(&build, &layer, &[], None);
    assert!(error.contains(&format!("stage case {}, [wire] layer", layer.display())), "{error}");
    assert!(error.contains("layer M11 is not in"), "{error}");

    // a profile with its own temperatures takes no corner but tt_25c
    let falling = Path::new("tests/cases/stages/reversal_falling.toml");
    for corner in ["ss_100c", "tt_100c"] {
        let error = failing_run(&build, falling, &["--corner", corner], None);
        assert!(error.contains("stage case tests/cases/stages/reversal_falling.toml"), "{error}");
        assert!(error.contains("runs on the TT models"), "{error}");
        assert!(error.contains("such as ss_100c or ff_0c"), "{error}");
    }

    // an empty build folder lacks the driver's model at 150 C and the receiver's at 25 C, each
    // named with its command
    let error = failing_run(&build, falling, &[], None);
    assert!(error.contains("stage case tests/cases/stages/reversal_falling.toml: the case needs 2 cell models that are not built"), "{error}");
    for corner in ["tt_25c", "tt_150c"] {
        assert!(error.contains(&format!("models/{corner}/INVx3_ASAP7_75t_R.csm")), "{corner}: {error}");
        assert!(error.contains(&format!("characterise --corner {corner} --cells INVx3 --flavours R")), "{corner}: {error}");
    }
    assert!(error.contains("holds INVx3_R at tt_25c, tt_50c, tt_75c, tt_100c, tt_125c, tt_150c, ss_100c, ff_0c."), "{error}");

    // make builds into build/ only, so another build folder is given its own command
    assert!(error.contains(&format!("zephrc --build {} characterise --variant full", build.display())), "{error}");
    assert!(!error.contains("make models"), "{error}");

    // a folder given as the case asks for one case file
    let error = failing_run(&build, Path::new("tests/cases/lines"), &[], None);
    assert!(error.contains("case tests/cases/lines is a folder; give one case file (NAME.toml) in it"), "{error}");

    // a wrong FLOW_HOME is named with its value
    let error = failing_run(&build, falling, &[], Some("/nonexistent"));
    assert!(error.contains("kit file /nonexistent/platforms/asap7/"), "{error}");
    assert!(error.contains("the platform is read from $FLOW_HOME/platforms/asap7, and FLOW_HOME is /nonexistent"), "{error}");

    // an empty FLOW_HOME is refused rather than read as the working folder
    let error = failing_run(&build, falling, &[], Some(""));
    assert!(error.contains("FLOW_HOME is set but empty"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn verify_stages_names_every_missing_model() {
    let folder = zephrc::scratch::Scratch::new("verify-stages-errors").unwrap();
    let build = folder.join("build");

    // an empty build folder, with signoff's settings of tt_25c given by hand
    let output = Command::new(env!("CARGO_BIN_EXE_zephrc"))
        .arg("--build")
        .arg(&build)
        .args(["verify", "stages", "-j", "1", "--output"])
        .arg(folder.join("run"))
        .env("SIGNOFF_CORNER", "tt_25c")
        .env("SIGNOFF_TEMP", "25")
        .env("SIGNOFF_VDD", "0.7")
        .env("SIGNOFF_HEADER", folder.join("header.sp"))
        .env("SIGNOFF_NETLIST", folder.join("cells.sp"))
        .output()
        .expect("zephrc starts");
    let error = String::from_utf8_lossy(&output.stderr).to_string();
    println!("zephrc verify stages: {error}");
    assert!(!output.status.success(), "verify stages passed on an empty build folder");
    assert!(error.contains("zephrc: error: stage cases ") && error.contains(" at tt_25c: the cases need "), "{error}");
    assert!(error.contains("reversal_falling") && error.contains("corner_sl"), "{error}");
    for corner in ["tt_25c", "tt_150c"] {
        assert!(error.contains(&format!("models/{corner}/INVx3_ASAP7_75t_R.csm")), "{corner}: {error}");
        assert!(error.contains(&format!("characterise --corner {corner} --cells INVx3 --flavours L,R,SL\n")), "{corner}: {error}");
    }
    assert!(error.contains(&format!("`target/release/zephrc --build {} characterise --variant full`", build.display())), "{error}");
    assert!(!folder.join("run").join("cells_dtemp.sp").exists(), "the bench went on to copy cells");
}
