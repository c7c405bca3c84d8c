//! Stage cases drawn off every characterisation grid

use anyhow::Result;
use std::fmt::Write as _;

use super::stage::StageCase;
use crate::catalogue::cells;
use crate::catalogue::grid::{comparison, liberty};

/// Seed of the committed cases in tests/cases/stages
pub const SEED: u64 = 20_261_220;

/// SplitMix64, so that a seed gives the same cases on every machine and toolchain
pub struct Draw {
    state: u64,
}

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw { state: seed }
    }

    pub fn bits(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut value = self.state;
        value = (value ^ (value >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        value = (value ^ (value >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        value ^ (value >> 31)
    }

    /// Uniform in [0, 1)
    pub fn unit(&mut self) -> f64 {
        (self.bits() >> 11) as f64 / (1u64 << 53) as f64
    }

    pub fn between(&mut self, low: f64, high: f64) -> f64 {
        low + (high - low) * self.unit()
    }

    /// Uniform in the logarithm
    pub fn log_between(&mut self, low: f64, high: f64) -> f64 {
        (low.ln() + (high.ln() - low.ln()) * self.unit()).exp()
    }

    pub fn pick<'a, T>(&mut self, items: &'a [T]) -> &'a T {
        &items[(self.bits() % items.len() as u64) as usize]
    }
}

const FLAVOURS: [&str; 3] = ["R", "L", "SL"];

/// Cells in every flavour at every corner of the CI sample, whose models have a single node
const KINDS: [&str; 3] = ["INVx3", "NAND2xp5", "AOI21xp5"];

const LAYERS: [&str; 6] = ["M2", "M3", "M4", "M5", "M6", "M7"];

fn round(value: f64, step: f64) -> f64 {
    (value / step).round() * step
}

/// A temperature off every characterised corner (the multiples of 25 C)
fn temperature(draw: &mut Draw, low: f64, high: f64) -> f64 {
    loop {
        let value = round(draw.between(low, high), 0.5);
        if value % 25.0 != 0.0 && value > low && value <= high {
            return value;
        }
    }
}

/// An input slew off the Liberty grid and the arc check's points
fn slew(draw: &mut Draw) -> f64 {
    loop {
        let value = round(draw.log_between(6.0, 300.0), 0.1);
        if !liberty::SLEWS.contains(&value) && !comparison::SLEWS.contains(&value) {
            return value;
        }
    }
}

fn instance(draw: &mut Draw, flavour: &str, first_state: bool) -> (String, String, String, String) {
    let base = *draw.pick(&KINDS[..]);
    let kind = cells::find(base).expect("known cell");
    let (pin, states) = draw.pick(kind.arcs);
    let side = if first_state { states[0] } else { draw.pick(states) };
    (kind.base.to_string(), flavour.to_string(), pin.to_string(), side.to_string())
}

/// Text of one drawn case. `fixed` cases take the corner's temperature throughout.
fn case_text(draw: &mut Draw, flavour: &str, rise: bool, profile_kind: usize, fixed: bool) -> String {
    let (cell, _, pin, side) = instance(draw, flavour, false);
    let input_slew = slew(draw);
    let length = round(draw.log_between(50.0, 2000.0), 1.0);
    let sections = 5 + (draw.bits() % 26) as usize;
    let layer = draw.pick(&LAYERS[..]).to_string();
    let tcr = format!("{:.4}", draw.between(0.0025, 0.0045));
    let profile = if fixed {
        "kind = \"corner\"".to_string()
    } else {
        match profile_kind {
            0 => format!("kind = \"uniform\"\ntemperature_c = {}", temperature(draw, 25.0, 150.0)),
            kind => {
                let low = temperature(draw, 25.0, 120.0);
                let high = loop {
                    let high = temperature(draw, low + 10.0, 150.0);
                    if (0.5 * (low + high)) % 25.0 != 0.0 {
                        break high;
                    }
                };
                let direction = if kind == 1 { "rising" } else { "falling" };
                format!("kind = \"{direction}\"\nlow_c = {low}\nhigh_c = {high}")
            }
        }
    };
    let profile_name = if fixed { "the corner's temperature".to_string() } else { ["uniform temperature", "rising profile", "falling profile"][profile_kind].to_string() };
    let mut text = format!(
        "# Drawn by `zephrc draw-stages --seed {SEED}`, which writes every case of this folder but the reversal pair\n\
         title = \"{cell}_{flavour} pin {pin} into {length} um of {layer}, {} input, {profile_name}\"\n\
         tcr_per_k = {tcr}\n\n\
         [driver]\ncell = \"{cell}\"\nflavour = \"{flavour}\"\npin = \"{pin}\"\nside = \"{side}\"\n\
         input_edge = \"{}\"\ninput_slew_ps = {input_slew:.1}\n\n\
         [wire]\nlayer = \"{layer}\"\nlength_um = {length}\nsections = {sections}\n\n\
         [profile]\n{profile}\n",
        if rise { "rising" } else { "falling" },
        if rise { "rise" } else { "fall" },
    );

    // Place one to three receivers, the last at the far end
    let count = 1 + (draw.bits() % 3) as usize;
    let mut positions: Vec<f64> = (1..count).map(|_| round(draw.between(0.02, 0.98) * length, 0.1)).collect();
    positions.iter_mut().for_each(|position| *position = format!("{position:.1}").parse().expect("a number"));
    positions.sort_by(f64::total_cmp);
    positions.push(length);
    for (index, position) in positions.iter().enumerate() {
        let receiver_flavour = draw.pick(&FLAVOURS[..]).to_string();
        let (cell, flavour, pin, side) = instance(draw, &receiver_flavour, true);
        let _ = write!(
            text,
            "\n[[receiver]]\nname = \"r{}\"\ncell = \"{cell}\"\nflavour = \"{flavour}\"\npin = \"{pin}\"\nside = \"{side}\"\nposition_um = {position}\n",
            index + 1
        );
    }
    text
}

/// Every drawn case as (name, text): for each flavour and input edge, one case of each profile
/// kind, and one case a flavour at the corner's temperature
pub fn stage_cases(seed: u64) -> Result<Vec<(String, String)>> {
    let mut draw = Draw::new(seed);
    let mut cases = Vec::new();
    for flavour in FLAVOURS {
        for rise in [true, false] {
            for kind in 0..3 {
                let name = format!("{}_{}_{}", flavour.to_lowercase(), if rise { "rise" } else { "fall" }, ["uniform", "rising", "falling"][kind]);
                cases.push((name, case_text(&mut draw, flavour, rise, kind, false)));
            }
        }
    }
    for (index, flavour) in FLAVOURS.iter().enumerate() {
        let name = format!("corner_{}", flavour.to_lowercase());
        cases.push((name, case_text(&mut draw, flavour, index % 2 == 0, 0, true)));
    }
    for (name, text) in &cases {
        StageCase::parse(name, text)?;
    }
    Ok(cases)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn drawn_cases_parse_and_repeat() {
        let first = stage_cases(SEED).unwrap();
        let second = stage_cases(SEED).unwrap();
        assert_eq!(first, second);
        assert_eq!(first.len(), 21);
        assert_ne!(stage_cases(SEED + 1).unwrap(), first);
        for (name, text) in &first {
            let case = StageCase::parse(name, text).unwrap();
            assert!(!liberty::SLEWS.contains(&case.driver.input_slew_ps));
            assert!((50.0..=2000.0).contains(&case.wire.length_um), "{name}");
        }
    }

    #[test]
    fn committed_cases_are_the_drawn_ones() {
        for (name, text) in stage_cases(SEED).unwrap() {
            let path = format!("tests/cases/stages/{name}.toml");
            let committed = std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("{path} is missing"));
            assert_eq!(committed, text, "{path} differs from its draw");
        }
    }
}
