//! Thermal profiles along a wire

use anyhow::{Result, ensure};

/// Hottest temperature (C) of the kit's models and tables; above it a value is extrapolated
pub const HIGHEST_MODELLED: f64 = 125.0;

/// Temperature range (C) of a profile, the current-sensed interconnects thesis's
pub const PROFILE_RANGE: std::ops::RangeInclusive<f64> = 25.0..=150.0;

/// Temperatures of a wire's three regions of equal length
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Profile {
    Uniform(f64),
    /// From `low` at the near end to `high` at the far end, the middle region halfway
    Rising { low: f64, high: f64 },
    /// From `high` at the near end to `low` at the far end
    Falling { low: f64, high: f64 },
}

impl Profile {
    /// Region temperatures, near end first
    pub fn regions(&self) -> [f64; 3] {
        match *self {
            Profile::Uniform(temperature) => [temperature; 3],
            Profile::Rising { low, high } => [low, 0.5 * (low + high), high],
            Profile::Falling { low, high } => [high, 0.5 * (low + high), low],
        }
    }

    pub fn describe(&self) -> String {
        let [near, middle, far] = self.regions();
        match self {
            Profile::Uniform(temperature) => format!("uniform {}", celsius(*temperature)),
            Profile::Rising { .. } => format!("rising, regions at {}, {} and {}", celsius(near), celsius(middle), celsius(far)),
            Profile::Falling { .. } => format!("falling, regions at {}, {} and {}", celsius(near), celsius(middle), celsius(far)),
        }
    }
}

/// A temperature for reports, flagged above the kit's modelled range
pub fn celsius(temperature: f64) -> String {
    if temperature > HIGHEST_MODELLED { format!("{temperature} C (extrapolated)") } else { format!("{temperature} C") }
}

/// Region boundaries (um) of a wire of `length` um
pub fn boundaries(length: f64) -> [f64; 2] {
    [length / 3.0, 2.0 * length / 3.0]
}

/// Region at `position` um. A point on a boundary belongs to the region beyond it.
pub fn region_at(position: f64, length: f64) -> usize {
    let [first, second] = boundaries(length);
    if position < first {
        0
    } else if position < second {
        1
    } else {
        2
    }
}

/// Stretch of wire between two cut points, inside one region
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Piece {
    pub start: f64,
    pub end: f64,
    pub region: usize,
}

impl Piece {
    pub fn length(&self) -> f64 {
        self.end - self.start
    }
}

/// Cuts a wire of `length` um at every point of `cuts` and at both region boundaries, so that
/// no piece straddles a boundary. Points closer than a billionth of the length are merged.
pub fn pieces(length: f64, cuts: &[f64]) -> Result<Vec<Piece>> {
    ensure!(length.is_finite() && length > 0.0, "wire length {length} um is not positive");
    let mut points: Vec<f64> = cuts.to_vec();
    points.extend(boundaries(length));
    points.extend([0.0, length]);
    for &point in &points {
        ensure!(point.is_finite() && (0.0..=length).contains(&point), "cut at {point} um lies off the {length} um wire");
    }
    points.sort_by(f64::total_cmp);
    let tolerance = 1e-9 * length;
    let mut merged: Vec<f64> = Vec::new();
    for point in points {
        match merged.last() {
            Some(&last) if point - last <= tolerance => {}
            _ => merged.push(point),
        }
    }
    // Keep the far end exact after merging
    *merged.last_mut().expect("two ends") = length;

    // Place each piece by its middle
    Ok(merged
        .windows(2)
        .map(|pair| Piece { start: pair[0], end: pair[1], region: region_at(0.5 * (pair[0] + pair[1]), length) })
        .collect())
}

/// Resistance at `temperature` C from its value at 25 C
pub fn resistance_at(r25: f64, tcr: f64, temperature: f64) -> f64 {
    r25 * (1.0 + tcr * (temperature - 25.0))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn regions_step_by_an_equal_gradient() {
        assert_eq!(Profile::Rising { low: 25.0, high: 150.0 }.regions(), [25.0, 87.5, 150.0]);
        assert_eq!(Profile::Falling { low: 25.0, high: 150.0 }.regions(), [150.0, 87.5, 25.0]);
        assert_eq!(Profile::Uniform(62.0).regions(), [62.0; 3]);
        assert_eq!(Profile::Falling { low: 25.0, high: 150.0 }.describe(), "falling, regions at 150 C (extrapolated), 87.5 C and 25 C");
    }

    #[test]
    fn boundary_points_belong_to_the_far_region() {
        assert_eq!(region_at(0.0, 300.0), 0);
        assert_eq!(region_at(99.999, 300.0), 0);
        assert_eq!(region_at(100.0, 300.0), 1);
        assert_eq!(region_at(200.0, 300.0), 2);
        assert_eq!(region_at(300.0, 300.0), 2);
    }

    #[test]
    fn segments_of_a_long_line_split_at_region_boundaries() {
        // 271 repeater segments over three regions: two segments straddle a boundary
        let length = 10_000.0;
        let count = 271;
        let cuts: Vec<f64> = (0..=count).map(|index| length * index as f64 / count as f64).collect();
        let pieces = pieces(length, &cuts).unwrap();
        assert_eq!(pieces.len(), count + 2);

        // Each region holds exactly a third of the wire
        let mut lengths = [0.0; 3];
        for piece in &pieces {
            lengths[piece.region] += piece.length();
            let [first, second] = boundaries(length);
            assert!(!((piece.start < first && piece.end > first) || (piece.start < second && piece.end > second)), "{piece:?}");
        }
        for share in lengths {
            assert!((share - length / 3.0).abs() < 1e-6, "{lengths:?}");
        }

        // The straddling segments are 90 and 180, each cut in two
        let segment = length / count as f64;
        assert_eq!((pieces[89].region, pieces[90].region, pieces[91].region), (0, 0, 1));
        assert!((pieces[90].length() - (length / 3.0 - 90.0 * segment)).abs() < 1e-6);
        assert!((pieces[90].length() + pieces[91].length() - segment).abs() < 1e-6);
        assert_eq!((pieces[181].region, pieces[182].region), (1, 2));
        assert!((pieces[181].end - 2.0 * length / 3.0).abs() < 1e-9);
        let in_regions: Vec<usize> = (0..3).map(|region| pieces.iter().filter(|piece| piece.region == region).count()).collect();
        assert_eq!(in_regions, [91, 91, 91]);

        // Temperatures follow the regions in both directions
        let rising = Profile::Rising { low: 25.0, high: 150.0 }.regions();
        let falling = Profile::Falling { low: 25.0, high: 150.0 }.regions();
        assert_eq!((rising[pieces[0].region], rising[pieces[272].region]), (25.0, 150.0));
        assert_eq!((falling[pieces[0].region], falling[pieces[272].region]), (150.0, 25.0));
    }

    #[test]
    fn study_line_of_ten_millimetres_straddles_at_segments_87_and_173() {
        // 259 segments, as the thermal study sizes its 10 mm M4 lines
        let length = 10_000.0;
        let count = 259;
        let segment = length / count as f64;
        let straddling: Vec<usize> = (1..=count)
            .filter(|&index| boundaries(length).iter().any(|&boundary| (index - 1) as f64 * segment < boundary && boundary < index as f64 * segment))
            .collect();
        println!("{count} segments over {length} um: segments {straddling:?} straddle a boundary");
        assert_eq!(straddling, [87, 173]);

        // Cut each straddling segment once
        let cuts: Vec<f64> = (0..=count).map(|index| length * index as f64 / count as f64).collect();
        assert_eq!(pieces(length, &cuts).unwrap().len(), count + 2);
    }

    #[test]
    fn cuts_on_boundaries_merge_and_stray_cuts_fail() {
        let pieces = pieces(300.0, &[0.0, 100.0, 150.0, 300.0]).unwrap();
        let ends: Vec<f64> = pieces.iter().map(|piece| piece.end).collect();
        assert_eq!(ends, [100.0, 150.0, 200.0, 300.0]);
        assert!(super::pieces(300.0, &[301.0]).is_err());
        assert!(super::pieces(0.0, &[]).is_err());
    }

    #[test]
    fn resistance_follows_its_coefficient() {
        assert!((resistance_at(20.31, 0.0039, 150.0) - 20.31 * 1.4875).abs() < 1e-12);
        assert_eq!(resistance_at(20.31, 0.0039, 25.0), 20.31);
    }
}
