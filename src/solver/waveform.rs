//! Source waveforms

use anyhow::{Result, bail, ensure};

/// Voltage of an independent source against time (ps, V).
#[derive(Debug, Clone, PartialEq)]
pub enum Waveform {
    /// Constant level.
    Dc(f64),
    /// Linear change from `from` to `to` over `duration`, beginning at `start`.
    Ramp {
        start: f64,
        duration: f64,
        from: f64,
        to: f64,
    },
    /// Piecewise-linear corners in strictly increasing time, held flat outside.
    Pwl(Vec<(f64, f64)>),
    /// Samples of a waveform that an earlier run solved, interpolated as `Pwl` is. Only its two
    /// ends are breakpoints, because a backward-Euler restart at every sample would damp and
    /// slow the run that it drives.
    Sampled(Vec<(f64, f64)>),
    /// Symmetric pulse rising from `base` at `start` to `base + height` and back.
    Triangle {
        start: f64,
        width_at_base: f64,
        base: f64,
        height: f64,
    },
}

impl Waveform {
    /// Source voltage (V) at time `t` (ps).
    pub fn value(&self, t: f64) -> f64 {
        match self {
            Waveform::Dc(level) => *level,
            Waveform::Ramp {
                start,
                duration,
                from,
                to,
            } => {
                if t <= *start {
                    *from
                } else if t >= start + duration {
                    *to
                } else {
                    from + (to - from) * (t - start) / duration
                }
            }
            Waveform::Pwl(points) | Waveform::Sampled(points) => {
                let after = points.partition_point(|point| point.0 <= t);
                if after == 0 {
                    return points[0].1;
                }
                if after == points.len() {
                    return points[after - 1].1;
                }
                let (t0, v0) = points[after - 1];
                let (t1, v1) = points[after];
                v0 + (v1 - v0) * (t - t0) / (t1 - t0)
            }
            Waveform::Triangle {
                start,
                width_at_base,
                base,
                height,
            } => {
                let half = width_at_base / 2.0;
                let distance = (t - (start + half)).abs();
                if distance >= half {
                    *base
                } else {
                    base + height * (1.0 - distance / half)
                }
            }
        }
    }

    /// Times (ps) at which the slope changes.
    pub fn breakpoints(&self) -> Vec<f64> {
        match self {
            Waveform::Dc(_) => Vec::new(),
            Waveform::Ramp {
                start, duration, ..
            } => vec![*start, start + duration],
            Waveform::Pwl(points) => points.iter().map(|point| point.0).collect(),
            Waveform::Sampled(points) => match (points.first(), points.last()) {
                (Some(first), Some(last)) if last.0 > first.0 => vec![first.0, last.0],
                (Some(first), _) => vec![first.0],
                _ => Vec::new(),
            },
            Waveform::Triangle {
                start,
                width_at_base,
                ..
            } => vec![*start, start + width_at_base / 2.0, start + width_at_base],
        }
    }

    /// Rejects non-finite numbers, empty or unordered corners and zero-length edges.
    pub fn check(&self) -> Result<()> {
        match self {
            Waveform::Dc(level) => ensure!(level.is_finite(), "DC level {level} is not finite"),
            Waveform::Ramp {
                start,
                duration,
                from,
                to,
            } => {
                ensure!(
                    [start, duration, from, to].iter().all(|x| x.is_finite()),
                    "ramp has a non-finite field (start {start}, duration {duration}, from {from}, to {to})"
                );
                ensure!(
                    *duration > 0.0,
                    "ramp duration {duration} ps is not positive"
                );
            }
            Waveform::Pwl(points) | Waveform::Sampled(points) => {
                ensure!(!points.is_empty(), "PWL waveform has no points");
                if let Some(point) = points
                    .iter()
                    .find(|point| !point.0.is_finite() || !point.1.is_finite())
                {
                    bail!("PWL point ({}, {}) is not finite", point.0, point.1);
                }
                if let Some(pair) = points.windows(2).find(|pair| pair[1].0 <= pair[0].0) {
                    bail!(
                        "PWL times are not strictly increasing ({} ps followed by {} ps)",
                        pair[0].0,
                        pair[1].0
                    );
                }
            }
            Waveform::Triangle {
                start,
                width_at_base,
                base,
                height,
            } => {
                ensure!(
                    [start, width_at_base, base, height]
                        .iter()
                        .all(|x| x.is_finite()),
                    "triangle has a non-finite field (start {start}, width {width_at_base}, base {base}, height {height})"
                );
                ensure!(
                    *width_at_base > 0.0,
                    "triangle width {width_at_base} ps is not positive"
                );
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sampled_interpolates_as_pwl_and_breaks_only_at_its_ends() {
        let points = vec![(1.0, 0.2), (3.0, 0.9), (4.0, 0.3)];
        let (pwl, sampled) = (Waveform::Pwl(points.clone()), Waveform::Sampled(points));
        for time in [0.0, 1.0, 2.5, 3.0, 3.5, 9.0] {
            assert_eq!(pwl.value(time), sampled.value(time), "{time} ps");
        }
        assert!((sampled.value(3.5) - 0.6).abs() < 1e-12);
        assert_eq!(sampled.breakpoints(), [1.0, 4.0]);
        assert_eq!(Waveform::Sampled(vec![(2.0, 0.1)]).breakpoints(), [2.0]);
        assert!(Waveform::Sampled(vec![]).check().is_err());
        assert!(Waveform::Sampled(vec![(2.0, 0.1), (2.0, 0.2)]).check().is_err());
        assert!(Waveform::Sampled(vec![(2.0, f64::NAN)]).check().is_err());
    }
}
