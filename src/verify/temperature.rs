//! Interpolation in temperature against direct characterisation

use crate::model::driver::{CellModel, TemperatureSet};
use crate::catalogue::grid::liberty::{LOADS, SLEWS};
use crate::write::liberty::pin_values;
use anyhow::{Context, Result, ensure};

/// The stage bound: a percentage of the reference or a floor in ps, whichever is larger
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub percent: f64,
    pub floor_ps: f64,
}

impl Bound {
    pub fn of(&self, reference: f64) -> f64 {
        (self.percent / 100.0 * reference.abs()).max(self.floor_ps)
    }
}

/// Worst difference of one cell at one temperature, as a share of the bound
#[derive(Clone, Debug, PartialEq)]
pub struct Difference {
    pub cell: String,
    pub temperature: f64,
    /// Characterised temperatures that the interpolated model lies between
    pub between: (f64, f64),
    /// Pin, "delay" or "slew", output edge, input slew (ps) and load (fF) of the worst point
    pub pin: String,
    pub quantity: &'static str,
    pub output_rises: bool,
    pub slew: f64,
    pub load: f64,
    pub direct_ps: f64,
    pub interpolated_ps: f64,
    pub ratio: f64,
}

impl Difference {
    /// Above 125 C the kit's models are extrapolated
    pub fn extrapolated(&self) -> bool {
        self.temperature > 125.0 || self.between.1 > 125.0
    }
}

/// One point of a comparison
struct Point<'a> {
    pin: &'a str,
    quantity: &'static str,
    output_rises: bool,
    index: usize,
    direct: f64,
    interpolated: f64,
}

/// Compare the delays and slews of the model interpolated from `set` at the direct model's
/// temperature with those of the direct model, over the Liberty grid, and keep the worst.
pub fn compare(set: &TemperatureSet, direct: &CellModel, bound: Bound) -> Result<Difference> {
    let temperature = direct.temperature;
    let interpolated = set.at(temperature)?;
    let temperatures = set.temperatures();
    ensure!(
        !temperatures.contains(&temperature),
        "{} at {temperature} C is itself a characterised temperature, so there is nothing to interpolate",
        direct.cell
    );
    let upper = temperatures.partition_point(|&known| known < temperature);
    let between = (temperatures[upper - 1], temperatures[upper]);
    let direct_values = pin_values(direct, &SLEWS, &LOADS).with_context(|| format!("{} at {temperature} C", direct.cell))?;
    let interpolated_values = pin_values(&interpolated, &SLEWS, &LOADS).with_context(|| format!("{} interpolated to {temperature} C", direct.cell))?;
    ensure!(direct_values.len() == interpolated_values.len(), "{}: the models have other pins", direct.cell);
    let mut points = Vec::new();
    for (direct_pin, interpolated_pin) in direct_values.iter().zip(&interpolated_values) {
        ensure!(direct_pin.pin == interpolated_pin.pin, "{}: pin {} faces pin {}", direct.cell, direct_pin.pin, interpolated_pin.pin);
        for (output_rises, direct_edge, interpolated_edge) in
            [(true, &direct_pin.rise, &interpolated_pin.rise), (false, &direct_pin.fall, &interpolated_pin.fall)]
        {
            let (Some((direct_delays, direct_slews)), Some((delays, slews))) = (direct_edge, interpolated_edge) else {
                ensure!(direct_edge.is_none() && interpolated_edge.is_none(), "{}: pin {} has an edge in one model only", direct.cell, direct_pin.pin);
                continue;
            };
            for (quantity, direct_list, list) in [("delay", direct_delays, delays), ("slew", direct_slews, slews)] {
                for (index, (&reference, &value)) in direct_list.iter().zip(list).enumerate() {
                    points.push(Point { pin: &direct_pin.pin, quantity, output_rises, index, direct: reference, interpolated: value });
                }
            }
        }
    }
    let worst = worst_point(&points, bound).with_context(|| format!("{} has no timing point", direct.cell))?;
    Ok(Difference {
        cell: direct.cell.clone(),
        temperature,
        between,
        pin: worst.pin.to_string(),
        quantity: worst.quantity,
        output_rises: worst.output_rises,
        slew: SLEWS[worst.index / LOADS.len()],
        load: LOADS[worst.index % LOADS.len()],
        direct_ps: worst.direct,
        interpolated_ps: worst.interpolated,
        ratio: (worst.interpolated - worst.direct).abs() / bound.of(worst.direct),
    })
}

/// The point furthest from its reference as a share of the bound; a non-finite value fails
fn worst_point<'a>(points: &'a [Point<'a>], bound: Bound) -> Result<&'a Point<'a>> {
    let mut worst: Option<(&Point, f64)> = None;
    for point in points {
        ensure!(point.direct.is_finite() && point.interpolated.is_finite(), "pin {} {} is not finite", point.pin, point.quantity);
        let ratio = (point.interpolated - point.direct).abs() / bound.of(point.direct);
        if worst.is_none_or(|(_, known)| ratio > known) {
            worst = Some((point, ratio));
        }
    }
    worst.map(|(point, _)| point).context("no points to compare")
}

/// Markdown table of the differences, worst last, with the extrapolated ones flagged
pub fn report(differences: &[Difference], header: &str) -> Result<String> {
    use std::fmt::Write as _;
    ensure!(!differences.is_empty(), "no differences to report");
    let mut text = format!("# Interpolation in temperature\n\n{header}\n\n");
    writeln!(text, "| cell | temperature (C) | between (C) | worst | input slew (ps) | load (fF) | direct (ps) | interpolated (ps) | share of bound | note |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    for difference in differences {
        writeln!(
            text,
            "| {} | {} | {} and {} | {} {} {} | {} | {} | {:.3} | {:.3} | {:.3} | {} |",
            difference.cell,
            difference.temperature,
            difference.between.0,
            difference.between.1,
            difference.pin,
            difference.quantity,
            if difference.output_rises { "rise" } else { "fall" },
            difference.slew,
            difference.load,
            difference.direct_ps,
            difference.interpolated_ps,
            difference.ratio,
            if difference.extrapolated() { "extrapolated above 125 C" } else { "" }
        )?;
    }
    let worst = worst_difference(differences)?;
    writeln!(
        text,
        "\nThe worst is {} at {} C, {:.3} of the bound{}.",
        worst.cell,
        worst.temperature,
        worst.ratio,
        if worst.extrapolated() { ", extrapolated above 125 C" } else { "" }
    )?;
    Ok(text)
}

/// The difference with the largest share of the bound
pub fn worst_difference(differences: &[Difference]) -> Result<&Difference> {
    let mut worst: Option<&Difference> = None;
    for difference in differences {
        ensure!(difference.ratio.is_finite(), "{} at {} C has no finite share of the bound", difference.cell, difference.temperature);
        if worst.is_none_or(|known| difference.ratio > known.ratio) {
            worst = Some(difference);
        }
    }
    worst.context("no differences")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::arc::arc_timing;

    fn point(direct: f64, interpolated: f64) -> Point<'static> {
        Point { pin: "A", quantity: "delay", output_rises: true, index: 0, direct, interpolated }
    }

    #[test]
    fn bound_is_percent_or_floor() {
        let bound = Bound { percent: 5.0, floor_ps: 2.0 };
        assert_eq!(bound.of(10.0), 2.0);
        assert_eq!(bound.of(-100.0), 5.0);
        assert_eq!(bound.of(40.0), 2.0);
        assert!((bound.of(40.1) - 2.005).abs() < 1e-12);
    }

    #[test]
    fn worst_point_in_either_order() {
        let bound = Bound { percent: 5.0, floor_ps: 2.0 };
        // 1 ps off at 10 ps is half the 2 ps floor; 3 ps off at 100 ps is 0.6 of 5 ps
        for points in [vec![point(10.0, 11.0), point(100.0, 97.0)], vec![point(100.0, 97.0), point(10.0, 11.0)]] {
            let worst = worst_point(&points, bound).unwrap();
            assert_eq!(worst.direct, 100.0);
        }
        assert!(worst_point(&[], bound).is_err());
        assert!(worst_point(&[point(10.0, f64::NAN)], bound).is_err());
    }

    /// The resistive inverter with its current scaled, at one temperature
    fn inverter(temperature: f64, strength: f64) -> CellModel {
        let mut model = crate::write::liberty::tests::resistive_inverter();
        model.temperature = temperature;
        model.corner = format!("tt_{temperature}c");
        let crate::model::driver::Stage::Single(tables) = &mut model.arcs[0].stage else { unreachable!() };
        tables.current.values.iter_mut().for_each(|value| *value *= strength);
        model
    }

    #[test]
    fn interpolated_against_direct() {
        let bound = Bound { percent: 5.0, floor_ps: 2.0 };
        let set = TemperatureSet::new(vec![inverter(25.0, 1.0), inverter(75.0, 0.8)]).unwrap();

        // a cell whose currents are linear in temperature is met exactly
        let exact = compare(&set, &inverter(50.0, 0.9), bound).unwrap();
        println!("linear: {exact:?}");
        assert!(exact.ratio < 1e-6 && exact.between == (25.0, 75.0) && !exact.extrapolated());

        // a direct model 0.85 strong against the interpolated 0.9
        let direct = inverter(50.0, 0.85);
        let interpolated = set.at(50.0).unwrap();
        let off = compare(&set, &direct, bound).unwrap();
        println!("perturbed: {off:?}");

        // the reported point, solved again one arc at a time, gives the reported share
        let solve = |model: &CellModel, slew: f64, load: f64, output_rises: bool| {
            let timing = arc_timing(&model.arcs[0], 0.7, !output_rises, output_rises, slew, load).unwrap();
            if off.quantity == "delay" { timing.delay } else { timing.slew }
        };
        let (again_direct, again) = (solve(&direct, off.slew, off.load, off.output_rises), solve(&interpolated, off.slew, off.load, off.output_rises));
        assert!((again_direct - off.direct_ps).abs() < 1e-9 && (again - off.interpolated_ps).abs() < 1e-9);
        assert!(((again - again_direct).abs() / bound.of(again_direct) - off.ratio).abs() < 1e-9);

        // by hand at the heaviest load and the sharpest input, where the delay is close to
        // 0.69 R C / strength: the two delays stand in the ratio 0.85 : 0.9, and that point
        // lies within the worst
        let heavy = |model: &CellModel| arc_timing(&model.arcs[0], 0.7, true, false, 5.0, 92.16).unwrap().delay;
        let (heavy_direct, heavy_interpolated) = (heavy(&direct), heavy(&interpolated));
        println!("heavy load: {heavy_direct} ps direct, {heavy_interpolated} ps interpolated, 0.69 R C = {} ps", 0.69 * 10.0 * 92.16 / 0.85);
        assert!((heavy_interpolated / heavy_direct - 0.85 / 0.9).abs() < 0.01);
        assert!((heavy_direct / (0.69 * 10.0 * 92.16 / 0.85) - 1.0).abs() < 0.05);
        assert!((heavy_interpolated - heavy_direct).abs() / bound.of(heavy_direct) <= off.ratio);

        // a characterised temperature, or one outside the set, is refused
        assert!(compare(&set, &inverter(75.0, 0.8), bound).is_err());
        assert!(compare(&set, &inverter(100.0, 0.7), bound).is_err());

        // the worst of several, in either order, and a flag above 125 C
        for order in [[exact.clone(), off.clone()], [off.clone(), exact.clone()]] {
            assert_eq!(worst_difference(&order).unwrap().ratio, off.ratio);
        }
        let hot = Difference { temperature: 137.5, between: (125.0, 150.0), ..exact.clone() };
        let text = report(&[exact.clone(), off.clone(), hot], "header").unwrap();
        println!("{text}");
        assert!(text.contains("| 137.5 | 125 and 150 |") && text.contains("extrapolated above 125 C |"));
        assert!(report(&[], "header").is_err());
        assert!(worst_difference(&[Difference { ratio: f64::NAN, ..exact }]).is_err());
    }
}
