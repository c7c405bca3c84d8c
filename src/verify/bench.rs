//! Shared bench setup

use anyhow::{Context, Result, ensure};
use std::path::{Path, PathBuf};

use crate::catalogue::corner::{Corner, read_corners};
use crate::spice::stage::{StageBench, cells_with_dtemp};

/// What signoff gives a bench through its environment
#[derive(Clone, Debug)]
pub struct Signoff {
    pub corner: String,
    pub temperature: f64,
    pub vdd: f64,
    pub header: PathBuf,
    pub netlist: PathBuf,
}

impl Signoff {
    pub fn from_env() -> Result<Signoff> {
        let get = |name: &str| std::env::var(name).with_context(|| format!("{name} is not set; run this bench through signoff (signoff sim signoff/zephrc.toml stages)"));
        let number = |name: &str| -> Result<f64> {
            let text = get(name)?;
            text.parse().with_context(|| format!("{name} '{text}' is not a number"))
        };
        Ok(Signoff {
            corner: get("SIGNOFF_CORNER")?,
            temperature: number("SIGNOFF_TEMP")?,
            vdd: number("SIGNOFF_VDD")?,
            header: PathBuf::from(get("SIGNOFF_HEADER")?),
            netlist: PathBuf::from(get("SIGNOFF_NETLIST")?),
        })
    }
}

/// Every corner of the limits file, and signoff's, which must match it in temperature and supply
pub fn signoff_corner(limits: &Path, signoff: &Signoff) -> Result<(Vec<Corner>, Corner)> {
    let corners = read_corners(limits)?;
    let corner: Corner = corners
        .iter()
        .find(|corner| corner.name == signoff.corner)
        .cloned()
        .with_context(|| format!("signoff's corner {} is not in {}", signoff.corner, limits.display()))?;
    ensure!(
        corner.temp == signoff.temperature && corner.vdd == signoff.vdd,
        "corner {} is {} C and {} V in {}, but signoff gives {} C and {} V",
        corner.name,
        corner.temp,
        corner.vdd,
        limits.display(),
        signoff.temperature,
        signoff.vdd
    );
    Ok((corners, corner))
}

/// The folder of a bench that copies cells from signoff's netlist, the copies and signoff's
/// header, checked against the corner
pub struct BenchFiles {
    pub output: PathBuf,
    pub header: PathBuf,
    pub cells: PathBuf,
}

impl BenchFiles {
    /// Writes `cells` from signoff's netlist with `dtemp` into `folder`, and checks the header's `.temp`
    pub fn write(folder: &Path, signoff: &Signoff, mut cells: Vec<String>) -> Result<BenchFiles> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        let output = folder.canonicalize()?;
        cells.sort();
        cells.dedup();
        let netlist = std::fs::read_to_string(&signoff.netlist).with_context(|| format!("signoff's netlist {} is missing", signoff.netlist.display()))?;
        let copies = cells_with_dtemp(&netlist, &cells).with_context(|| format!("copying cells from {}", signoff.netlist.display()))?;
        let cells_path = output.join("cells_dtemp.sp");
        std::fs::write(&cells_path, copies)?;
        let header = signoff.header.canonicalize().with_context(|| format!("signoff's header {} is missing", signoff.header.display()))?;
        check_header_temperature(&std::fs::read_to_string(&header)?, signoff.temperature).with_context(|| format!("in {}", header.display()))?;
        Ok(BenchFiles { output, header, cells: cells_path })
    }

    pub fn bench(&self, signoff: &Signoff) -> StageBench<'_> {
        StageBench { header: &self.header, cells: &self.cells, vdd: signoff.vdd, temperature: signoff.temperature }
    }
}

/// Options of a bench that runs a folder of cases against signoff's netlist
pub struct CaseBenchOptions {
    pub cases: PathBuf,
    pub gates: PathBuf,
    pub limits: PathBuf,
    pub build: PathBuf,
    pub output: PathBuf,
    pub workers: usize,
}

/// A bound of `percent` of the reference or `floor` ps, whichever is larger
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub percent: f64,
    pub floor: f64,
}

impl Bound {
    pub fn ratio(&self, solver: f64, reference: f64) -> f64 {
        (solver - reference).abs() / (self.percent / 100.0 * reference.abs()).max(self.floor)
    }
}

/// Fails unless the header's `.temp` is the corner's, since every `dtemp` is written against it
pub fn check_header_temperature(header: &str, temperature: f64) -> Result<()> {
    let found: Vec<f64> = header
        .lines()
        .filter_map(|line| line.trim().strip_prefix(".temp"))
        .map(|rest| rest.trim().parse::<f64>().with_context(|| format!("cannot read '.temp{rest}'")))
        .collect::<Result<_>>()?;
    ensure!(found == [temperature], "the header sets .temp {found:?}, where the corner's {temperature} C was expected once");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_is_the_larger_of_share_and_floor() {
        let bound = Bound { percent: 5.0, floor: 2.0 };
        // 5 % of 100 ps is 5 ps
        for (solver, expected) in [(104.9, 0.98), (105.1, 1.02), (94.9, 1.02), (95.1, 0.98)] {
            let ratio = bound.ratio(solver, 100.0);
            println!("{solver} ps against 100 ps: {ratio:.4} of the bound");
            assert!((ratio - expected).abs() < 1e-9, "{ratio}");
        }
        // below 40 ps the 2 ps floor holds
        assert!((bound.ratio(11.9, 10.0) - 0.95).abs() < 1e-9);
        assert!((bound.ratio(12.1, 10.0) - 1.05).abs() < 1e-9);
        assert!(bound.ratio(12.1, 10.0) > 1.0 && bound.ratio(11.9, 10.0) < 1.0);
    }

    #[test]
    fn header_temperature_is_the_corners() {
        let header = "* tt_25c\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n";
        assert!(check_header_temperature(header, 25.0).is_ok());
        for (text, temperature) in [(header, 100.0), ("* none\n", 25.0), (".temp 25\n.temp 25\n", 25.0), (".temp hot\n", 25.0)] {
            let error = check_header_temperature(text, temperature).unwrap_err();
            println!("{temperature} C: {error:#}");
        }
    }
}
