//! Kit access

use anyhow::{Context, Result, bail};
use std::fmt;
use std::path::{Path, PathBuf};

pub mod netlist;
pub mod rc;

pub use netlist::runtime_netlist;

/// Threshold flavour of an ASAP7 cell
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Flavour {
    R,
    L,
    SL,
}

impl Flavour {
    pub const ALL: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

    pub fn parse(text: &str) -> Result<Flavour> {
        match text {
            "R" => Ok(Flavour::R),
            "L" => Ok(Flavour::L),
            "SL" => Ok(Flavour::SL),
            _ => bail!("unknown flavour '{text}': the kit has R, L and SL"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }

    pub fn cell_name(self, base: &str) -> String {
        format!("{base}_ASAP7_75t_{}", self.name())
    }
}

impl fmt::Display for Flavour {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        formatter.write_str(self.name())
    }
}

/// Process corner of the device models
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Process {
    Tt,
    Ss,
    Ff,
}

impl Process {
    pub fn parse(text: &str) -> Result<Process> {
        match text {
            "tt" => Ok(Process::Tt),
            "ss" => Ok(Process::Ss),
            "ff" => Ok(Process::Ff),
            _ => bail!("unknown process '{text}': the kit has tt, ss and ff"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Process::Tt => "tt",
            Process::Ss => "ss",
            Process::Ff => "ff",
        }
    }

    fn model_file(self) -> &'static str {
        match self {
            Process::Tt => "7nm_TT.pm",
            Process::Ss => "7nm_SS.pm",
            Process::Ff => "7nm_FF.pm",
        }
    }
}

/// A folder named by an environment variable, or `default` where it is unset. An empty value is
/// refused, because it would resolve the kit's files against the working folder.
fn environment_folder(name: &str, value: Option<std::ffi::OsString>, default: &str) -> Result<PathBuf> {
    match value {
        None => Ok(PathBuf::from(default)),
        Some(value) if value.is_empty() => bail!("{name} is set but empty; unset it to use {default}, or set it to another folder"),
        Some(value) => Ok(PathBuf::from(value)),
    }
}

/// How a kit folder was found from its environment variable, for errors about its files
fn origin(what: &str, name: &str, value: Option<&std::ffi::OsStr>, default: &str, below: &str) -> String {
    let set = match value {
        None => format!("{name} is unset, so {default} is used"),
        Some(value) => format!("{name} is {}", value.to_string_lossy()),
    };
    format!("{what} is read from ${name}/{below}, and {set}")
}

/// Files of the one kit zephrc supports, ASAP7
#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
    pub platform: PathBuf,
    /// How `root` and `platform` were found, for errors about their files
    origins: [String; 2],
}

impl Kit {
    /// Open a kit by name under $PDK_ROOT and $FLOW_HOME, checking that its files exist.
    pub fn open(name: &str) -> Result<Kit> {
        Kit::from_environment(name, std::env::var_os("PDK_ROOT"), std::env::var_os("FLOW_HOME"))
    }

    fn from_environment(name: &str, pdk_root: Option<std::ffi::OsString>, flow_home: Option<std::ffi::OsString>) -> Result<Kit> {
        if name != "asap7" {
            bail!("unknown kit '{name}': zephrc supports only asap7");
        }
        let origins = [
            origin("the kit", "PDK_ROOT", pdk_root.as_deref(), "/opt/pdk", "asap7"),
            origin("the platform", "FLOW_HOME", flow_home.as_deref(), "/opt/orfs/flow", "platforms/asap7"),
        ];
        let root = environment_folder("PDK_ROOT", pdk_root, "/opt/pdk")?.join("asap7");
        let platform = environment_folder("FLOW_HOME", flow_home, "/opt/orfs/flow")?.join("platforms/asap7");
        Kit { root, platform, origins }.checked()
    }

    pub fn at(root: PathBuf, platform: PathBuf) -> Result<Kit> {
        let origins = [format!("the kit folder given is {}", root.display()), format!("the platform folder given is {}", platform.display())];
        Kit { root, platform, origins }.checked()
    }

    fn checked(self) -> Result<Kit> {
        for flavour in Flavour::ALL {
            self.require_in_kit(&self.netlist(flavour))?;
            self.require_in_platform(&self.lef(flavour))?;
        }
        self.require_in_kit(&self.osdi())?;
        Ok(self)
    }

    fn require_in_kit(&self, path: &Path) -> Result<()> {
        require(path, &self.origins[0])
    }

    fn require_in_platform(&self, path: &Path) -> Result<()> {
        require(path, &self.origins[1])
    }

    pub fn netlist(&self, flavour: Flavour) -> PathBuf {
        self.root
            .join(format!("netlist/asap7sc7p5t_28_{}.sp", flavour.name()))
    }

    pub fn lef(&self, flavour: Flavour) -> PathBuf {
        self.platform
            .join(format!("lef/asap7sc7p5t_28_{}_1x_220121a.lef", flavour.name()))
    }

    pub fn osdi(&self) -> PathBuf {
        self.root.join("models/osdi/bsimcmg.osdi")
    }

    pub fn models(&self, process: Process) -> Result<PathBuf> {
        let path = self.root.join("models/ngspice").join(process.model_file());
        self.require_in_kit(&path)?;
        Ok(path)
    }

    pub fn rc_setup(&self) -> Result<PathBuf> {
        let path = self.platform.join("setRC.tcl");
        self.require_in_platform(&path)?;
        Ok(path)
    }

    /// Read a cell's area (um2) from the platform's cell LEF.
    pub fn area(&self, flavour: Flavour, cell: &str) -> Result<f64> {
        let path = self.lef(flavour);
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read {}", path.display()))?;
        lef_area(&text, cell).with_context(|| format!("in {}", path.display()))
    }
}

fn require(path: &Path, origin: &str) -> Result<()> {
    if !path.is_file() {
        bail!("kit file {} is missing; {origin}", path.display());
    }
    Ok(())
}

/// Area of one macro in LEF text, from its SIZE statement
pub fn lef_area(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let parse = |word: &str| -> Result<f64> {
                    word.trim_end_matches(';')
                        .parse::<f64>()
                        .with_context(|| format!("line {}: bad SIZE '{}'", number + 1, line.trim()))
                };
                return Ok(parse(width)? * parse(height)?);
            }
            ["END", name] if inside && *name == cell => {
                bail!("macro {cell} has no SIZE")
            }
            _ => {}
        }
    }
    bail!("macro {cell} is not in the LEF")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrong_kit_name_fails() {
        let error = Kit::open("nokit").unwrap_err().to_string();
        println!("nokit: {error}");
        assert!(error.contains("nokit"));
    }

    #[test]
    fn missing_kit_file_is_named() {
        let error = Kit::at("/nonexistent/asap7".into(), "/nonexistent/platform".into())
            .unwrap_err()
            .to_string();
        assert!(error.contains("asap7sc7p5t_28_R.sp"), "{error}");
    }

    #[test]
    fn missing_kit_file_names_its_variable() {
        let flow_home = Kit::from_environment("asap7", None, Some("/nonexistent".into())).unwrap_err().to_string();
        println!("FLOW_HOME=/nonexistent: {flow_home}");
        assert!(flow_home.starts_with("kit file /nonexistent/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef is missing"), "{flow_home}");
        assert!(flow_home.ends_with("; the platform is read from $FLOW_HOME/platforms/asap7, and FLOW_HOME is /nonexistent"), "{flow_home}");

        // Name the default where the variable is unset
        let pdk_root = Kit::from_environment("asap7", Some("/nonexistent".into()), None).unwrap_err().to_string();
        println!("PDK_ROOT=/nonexistent: {pdk_root}");
        assert!(pdk_root.starts_with("kit file /nonexistent/asap7/netlist/asap7sc7p5t_28_R.sp is missing"), "{pdk_root}");
        assert!(pdk_root.ends_with("; the kit is read from $PDK_ROOT/asap7, and PDK_ROOT is /nonexistent"), "{pdk_root}");
        let unset = origin("the platform", "FLOW_HOME", None, "/opt/orfs/flow", "platforms/asap7");
        assert_eq!(unset, "the platform is read from $FLOW_HOME/platforms/asap7, and FLOW_HOME is unset, so /opt/orfs/flow is used");

        // Open the machine's kit from its defaults
        let kit = Kit::from_environment("asap7", None, None).unwrap();
        assert_eq!((kit.root.as_path(), kit.platform.as_path()), (Path::new("/opt/pdk/asap7"), Path::new("/opt/orfs/flow/platforms/asap7")));
    }

    #[test]
    fn empty_environment_folder_is_refused() {
        assert_eq!(environment_folder("FLOW_HOME", None, "/opt/orfs/flow").unwrap(), Path::new("/opt/orfs/flow"));
        assert_eq!(environment_folder("FLOW_HOME", Some("/elsewhere/flow".into()), "/opt/orfs/flow").unwrap(), Path::new("/elsewhere/flow"));
        let error = environment_folder("FLOW_HOME", Some("".into()), "/opt/orfs/flow").unwrap_err().to_string();
        println!("empty: {error}");
        assert!(error.contains("FLOW_HOME is set but empty"), "{error}");
    }

    #[test]
    fn lef_area_reads_size() {
        let text = "MACRO A_X\n  SIZE 0.5 BY 0.27 ;\nEND A_X\nMACRO INV\n  CLASS CORE ;\n  SIZE 0.27 BY 0.27 ;\nEND INV\n";
        let area = lef_area(text, "INV").unwrap();
        assert!((area - 0.0729).abs() < 1e-12);
        assert!(lef_area(text, "NAND").is_err());
        let garbled = "MACRO INV\n  SIZE 0.2x7 BY 0.27 ;\nEND INV\n";
        let error = lef_area(garbled, "INV").unwrap_err().to_string();
        assert!(error.contains("line 2"), "{error}");
        assert!(lef_area("MACRO INV\nEND INV\n", "INV").is_err());
    }

    #[test]
    fn kit_area_of_invx3() {
        let kit = Kit::open("asap7").unwrap();
        let area = kit.area(Flavour::R, "INVx3_ASAP7_75t_R").unwrap();
        println!("INVx3_ASAP7_75t_R area {area}");
        assert!((area - 0.0729).abs() < 1e-9);
    }
}
