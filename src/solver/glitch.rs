// Glitch shape and measurement

use anyhow::{Result, bail, ensure};

use super::measure::crossing;
use super::waveform::Waveform;

/// Symmetric triangle on a quiet rail. The height is the peak excursion from the rail, positive
/// towards the other rail, and the width (ps) is taken at half height, so the triangle rises for
/// one width and falls for another.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Triangle {
    pub rail: f64,
    pub toward: f64,
    pub height: f64,
    pub width: f64,
    pub start: f64,
}

impl Triangle {
    /// Triangle on `rail` whose positive heights point at `other`
    pub fn new(rail: f64, other: f64, height: f64, width: f64, start: f64) -> Result<Triangle> {
        ensure!(rail != other, "a glitch needs two distinct rails, got {rail} V twice");
        ensure!(width > 0.0 && width.is_finite(), "a glitch width must be positive, got {width} ps");
        ensure!(height.is_finite() && start.is_finite() && start >= 0.0, "glitch height {height} V or start {start} ps is not usable");
        Ok(Triangle { rail, toward: (other - rail).signum(), height, width, start })
    }

    pub fn peak(&self) -> f64 {
        self.rail + self.toward * self.height
    }

    pub fn end(&self) -> f64 {
        self.start + 2.0 * self.width
    }

    /// Source that draws the triangle in the solver
    pub fn source(&self) -> Waveform {
        Waveform::Pwl(self.points())
    }

    /// Corner points (ps, V) of the source that draws the triangle from time zero
    pub fn points(&self) -> Vec<(f64, f64)> {
        let mut points = vec![(0.0, self.rail)];
        if self.start > 0.0 {
            points.push((self.start, self.rail));
        }
        points.push((self.start + self.width, self.peak()));
        points.push((self.end(), self.rail));
        points
    }
}

/// A glitch measured on a waveform against its quiet rail
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Glitch {
    /// Peak excursion from the rail (V), positive towards the other rail and negative away from it
    pub height: f64,
    /// Time of the peak (ps)
    pub peak_time: f64,
    /// Width (ps) between the crossings of half height around the peak, if the waveform leaves
    /// and comes back across it
    pub width: Option<f64>,
}

impl Glitch {
    /// Width between the crossings of `share` of the height around the peak
    pub fn width_at(time: &[f64], volts: &[f64], rail: f64, other: f64, share: f64) -> Result<Option<f64>> {
        let glitch = measure(time, volts, rail, other)?;
        Ok(width_around(time, volts, rail, other, &glitch, share))
    }
}

/// Measures the glitch of `volts` against the quiet `rail`, the other rail giving its sense.
/// The excursion of largest size from the rail wins, and it keeps its sign.
pub fn measure(time: &[f64], volts: &[f64], rail: f64, other: f64) -> Result<Glitch> {
    ensure!(rail != other, "a glitch needs two distinct rails, got {rail} V twice");
    ensure!(time.len() == volts.len(), "waveform holds {} times and {} voltages", time.len(), volts.len());
    ensure!(time.len() >= 2, "waveform holds {} points, and a glitch needs at least 2", time.len());
    if let Some(bad) = volts.iter().chain(time).find(|value| !value.is_finite()) {
        bail!("waveform holds the non-finite value {bad}");
    }
    ensure!(time.windows(2).all(|pair| pair[1] >= pair[0]), "waveform times do not rise");

    // largest excursion, with its sign
    let toward = (other - rail).signum();
    let mut best = (0.0f64, time[0]);
    for (&at, &value) in time.iter().zip(volts) {
        let excursion = toward * (value - rail);
        if excursion.abs() > best.0.abs() {
            best = (excursion, at);
        }
    }
    let mut glitch = Glitch { height: best.0, peak_time: best.1, width: None };
    glitch.width = width_around(time, volts, rail, other, &glitch, 0.5);
    Ok(glitch)
}

/// Width between the last crossing of `share` of the height before the peak and the first
/// after it
fn width_around(time: &[f64], volts: &[f64], rail: f64, other: f64, glitch: &Glitch, share: f64) -> Option<f64> {
    if glitch.height == 0.0 {
        return None;
    }
    let toward = (other - rail).signum();
    let level = rail + toward * glitch.height * share;
    let outward = (toward * glitch.height) > 0.0;
    let peak = time.iter().position(|&at| at >= glitch.peak_time)?;

    // last crossing outward before the peak, first inward after it
    let (before_time, before_volts) = (&time[..=peak], &volts[..=peak]);
    let mut leaves = None;
    let mut after = f64::NEG_INFINITY;
    while let Some(at) = crossing(before_time, before_volts, level, outward, after) {
        leaves = Some(at);
        after = at + f64::EPSILON.max(at.abs() * 1e-12);
    }
    let returns = crossing(&time[peak..], &volts[peak..], level, !outward, glitch.peak_time)?;
    Some(returns - leaves?)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sampled(triangle: &Triangle, stop: f64, step: f64) -> (Vec<f64>, Vec<f64>) {
        let points = triangle.points();
        let mut time = Vec::new();
        let mut volts = Vec::new();
        let mut at = 0.0;
        while at <= stop + 1e-9 {
            let value = match points.windows(2).find(|pair| at >= pair[0].0 && at <= pair[1].0) {
                Some(pair) => pair[0].1 + (pair[1].1 - pair[0].1) * (at - pair[0].0) / (pair[1].0 - pair[0].0),
                None => triangle.rail,
            };
            time.push(at);
            volts.push(value);
            at += step;
        }
        (time, volts)
    }

    #[test]
    fn a_triangle_measures_as_drawn() {
        // quiet low, towards VDD
        let up = Triangle::new(0.0, 0.7, 0.3, 40.0, 20.0).unwrap();
        assert_eq!(up.points(), vec![(0.0, 0.0), (20.0, 0.0), (60.0, 0.3), (100.0, 0.0)]);
        let (time, volts) = sampled(&up, 200.0, 0.5);
        let glitch = measure(&time, &volts, 0.0, 0.7).unwrap();
        println!("quiet low: {glitch:?}");
        assert!((glitch.height - 0.3).abs() < 1e-12 && (glitch.width.unwrap() - 40.0).abs() < 1e-9);

        // quiet high, towards ground
        let down = Triangle::new(0.7, 0.0, 0.25, 15.0, 10.0).unwrap();
        assert!((down.peak() - 0.45).abs() < 1e-12);
        let (time, volts) = sampled(&down, 100.0, 0.25);
        let glitch = measure(&time, &volts, 0.7, 0.0).unwrap();
        println!("quiet high: {glitch:?}");
        assert!((glitch.height - 0.25).abs() < 1e-12 && (glitch.width.unwrap() - 15.0).abs() < 1e-9);
    }

    #[test]
    fn an_excursion_away_keeps_its_sign() {
        // below ground on a quiet-low input
        let under = Triangle::new(0.0, 0.7, -0.12, 30.0, 5.0).unwrap();
        assert!((under.peak() + 0.12).abs() < 1e-12);
        let (time, volts) = sampled(&under, 120.0, 0.5);
        let glitch = measure(&time, &volts, 0.0, 0.7).unwrap();
        println!("undershoot: {glitch:?}");
        assert!((glitch.height + 0.12).abs() < 1e-12 && (glitch.width.unwrap() - 30.0).abs() < 1e-9);

        // the larger of an overshoot and an undershoot wins, in both orders
        let mut volts = vec![0.0; 9];
        volts[2] = 0.05;
        volts[6] = -0.08;
        let time: Vec<f64> = (0..9).map(|index| index as f64).collect();
        assert!((measure(&time, &volts, 0.0, 0.7).unwrap().height + 0.08).abs() < 1e-12);
        volts[2] = 0.09;
        assert!((measure(&time, &volts, 0.0, 0.7).unwrap().height - 0.09).abs() < 1e-12);
    }

    #[test]
    fn a_glitch_that_never_returns_has_no_width() {
        let time = [0.0, 10.0, 20.0, 30.0];
        let glitch = measure(&time, &[0.0, 0.2, 0.4, 0.4], 0.0, 0.7).unwrap();
        assert_eq!(glitch.width, None);
        assert!((glitch.height - 0.4).abs() < 1e-12);
        let quiet = measure(&time, &[0.0; 4], 0.0, 0.7).unwrap();
        assert_eq!((quiet.height, quiet.width), (0.0, None));
    }

    #[test]
    fn garbled_waveforms_fail() {
        assert!(measure(&[0.0, 1.0], &[0.0], 0.0, 0.7).is_err());
        assert!(measure(&[0.0], &[0.0], 0.0, 0.7).is_err());
        assert!(measure(&[0.0, 1.0], &[0.0, f64::NAN], 0.0, 0.7).is_err());
        assert!(measure(&[1.0, 0.0], &[0.0, 0.1], 0.0, 0.7).is_err());
        assert!(measure(&[0.0, 1.0], &[0.0, 0.1], 0.7, 0.7).is_err());
        assert!(Triangle::new(0.0, 0.7, 0.3, 0.0, 0.0).is_err());
        assert!(Triangle::new(0.0, 0.7, 0.3, 10.0, -1.0).is_err());
    }
}
