//! SDF and the slews beside it

use anyhow::{Result, ensure};
use std::fmt::Write as _;

/// Delays or slews of an output's rising and falling edge (ps); None leaves an edge out
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edges {
    pub rise: Option<f64>,
    pub fall: Option<f64>,
}

impl Edges {
    pub fn both(rise: f64, fall: f64) -> Edges {
        Edges { rise: Some(rise), fall: Some(fall) }
    }

    fn check(&self, what: &str) -> Result<()> {
        for value in [self.rise, self.fall].into_iter().flatten() {
            ensure!(value.is_finite(), "{what}: {value} ps is not a number");
        }
        Ok(())
    }
}

/// An SDF value: one figure as min:typ:max, or () for an edge left out
fn value(delay: Option<f64>) -> String {
    match delay {
        Some(delay) => format!("({delay:.4}:{delay:.4}:{delay:.4})"),
        None => "()".to_string(),
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct IoPath {
    pub from: String,
    pub to: String,
    pub delay: Edges,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SdfCell {
    pub celltype: String,
    pub instance: String,
    pub iopaths: Vec<IoPath>,
}

/// A net's delay from a driver pin to a load pin, each written INSTANCE/PIN
#[derive(Clone, Debug, PartialEq)]
pub struct Interconnect {
    pub from: String,
    pub to: String,
    pub delay: Edges,
}

pub struct SdfFile<'a> {
    pub design: &'a str,
    pub date: &'a str,
    pub version: &'a str,
    pub process: &'a str,
    pub voltage: f64,
    pub temperature: f64,
    pub interconnects: Vec<Interconnect>,
    pub cells: Vec<SdfCell>,
}

/// SDF 3.0 in ps: the design's nets first, then each cell instance
pub fn write(file: &SdfFile) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "(DELAYFILE")?;
    writeln!(text, "  (SDFVERSION \"3.0\")")?;
    writeln!(text, "  (DESIGN \"{}\")", file.design)?;
    writeln!(text, "  (DATE \"{}\")", file.date)?;
    writeln!(text, "  (VENDOR \"zephrc\")")?;
    writeln!(text, "  (PROGRAM \"zephrc\")")?;
    writeln!(text, "  (VERSION \"{}\")", file.version)?;
    writeln!(text, "  (DIVIDER /)")?;
    writeln!(text, "  (VOLTAGE {v}:{v}:{v})", v = file.voltage)?;
    writeln!(text, "  (PROCESS \"{}\")", file.process)?;
    writeln!(text, "  (TEMPERATURE {t}:{t}:{t})", t = file.temperature)?;
    writeln!(text, "  (TIMESCALE 1ps)")?;

    // Nets
    if !file.interconnects.is_empty() {
        writeln!(text, "  (CELL\n    (CELLTYPE \"{}\")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE", file.design)?;
        for net in &file.interconnects {
            net.delay.check(&format!("INTERCONNECT {} {}", net.from, net.to))?;
            writeln!(text, "        (INTERCONNECT {} {} {} {})", net.from, net.to, value(net.delay.rise), value(net.delay.fall))?;
        }
        writeln!(text, "      )\n    )\n  )")?;
    }

    // Cells
    for cell in &file.cells {
        writeln!(text, "  (CELL\n    (CELLTYPE \"{}\")\n    (INSTANCE {})\n    (DELAY\n      (ABSOLUTE", cell.celltype, cell.instance)?;
        for path in &cell.iopaths {
            path.delay.check(&format!("{} IOPATH {} {}", cell.instance, path.from, path.to))?;
            writeln!(text, "        (IOPATH {} {} {} {})", path.from, path.to, value(path.delay.rise), value(path.delay.fall))?;
        }
        writeln!(text, "      )\n    )\n  )")?;
    }
    text.push_str(")\n");
    Ok(text)
}

/// OpenSTA commands that assign each pin's slews (ps, the Liberty's slew thresholds), since SDF
/// holds none. `set_units` stops OpenSTA where the libraries read are not in ps.
pub fn slews(pins: &[(String, Edges)], provenance: &str) -> Result<String> {
    let mut text = format!("# {provenance}\nset_units -time ps\n");
    for (pin, slew) in pins {
        slew.check(&format!("slew of {pin}"))?;
        for (flag, value) in [("-rise", slew.rise), ("-fall", slew.fall)] {
            if let Some(value) = value {
                ensure!(value > 0.0, "slew of {pin}: {value} ps is not positive");
                writeln!(text, "set_assigned_transition {flag} {value:.4} [get_pins {{{pin}}}]")?;
            }
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn delays_are_written() {
        let file = SdfFile {
            design: "stage",
            date: "2026-12-21",
            version: "0.1.0",
            process: "tt",
            voltage: 0.7,
            temperature: 25.0,
            interconnects: vec![Interconnect { from: "driver/Y".into(), to: "far/A".into(), delay: Edges::both(12.5, 10.25) }],
            cells: vec![SdfCell {
                celltype: "INVx3_ASAP7_75t_R".into(),
                instance: "driver".into(),
                iopaths: vec![IoPath { from: "A".into(), to: "Y".into(), delay: Edges { rise: Some(20.0), fall: None } }],
            }],
        };
        let expected = r#"(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "stage")
  (DATE "2026-12-21")
  (VENDOR "zephrc")
  (PROGRAM "zephrc")
  (VERSION "0.1.0")
  (DIVIDER /)
  (VOLTAGE 0.7:0.7:0.7)
  (PROCESS "tt")
  (TEMPERATURE 25:25:25)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "stage")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT driver/Y far/A (12.5000:12.5000:12.5000) (10.2500:10.2500:10.2500))
      )
    )
  )
  (CELL
    (CELLTYPE "INVx3_ASAP7_75t_R")
    (INSTANCE driver)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (20.0000:20.0000:20.0000) ())
      )
    )
  )
)
"#;
        assert_eq!(write(&file).unwrap(), expected);
        let mut broken = file;
        broken.cells[0].iopaths[0].delay.fall = Some(f64::INFINITY);
        assert!(write(&broken).unwrap_err().to_string().contains("driver IOPATH A Y"));
    }

    #[test]
    fn slews_are_written() {
        let text = slews(&[("driver/Y".into(), Edges::both(30.5, 20.25)), ("far/A".into(), Edges { rise: None, fall: Some(40.0) })], "test").unwrap();
        let expected = "# test
set_units -time ps
set_assigned_transition -rise 30.5000 [get_pins {driver/Y}]
set_assigned_transition -fall 20.2500 [get_pins {driver/Y}]
set_assigned_transition -fall 40.0000 [get_pins {far/A}]
";
        assert_eq!(text, expected);
        assert!(slews(&[("far/A".into(), Edges::both(0.0, 1.0))], "").is_err());
        assert!(slews(&[("far/A".into(), Edges::both(f64::NAN, 1.0))], "").is_err());
    }
}
