//! Sakurai's closed forms

use anyhow::{Result, ensure};

/// Range of the coupling ratio over which the slide fits a line.
pub const FIT_RANGE: (f64, f64) = (0.0, 2.0);

/// Simpson intervals of the least-squares integrals.
const FIT_INTERVALS: usize = 2000;

/// Straight line in the coupling ratio, as a multiple of RC.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LinearFit {
    pub slope: f64,
    pub intercept: f64,
}

impl LinearFit {
    pub fn at(&self, eta: f64) -> f64 {
        self.intercept + self.slope * eta
    }
}

/// The fit printed on the coupling slide of Interconnection from Design Perspective.
pub const SLIDE_FIT: LinearFit = LinearFit { slope: 1.63, intercept: 0.37 };

/// Delay of a capacitively coupled distributed RC line over RC, at eta = Cc / C
/// (Kawaguchi and Sakurai, as given on the coupling slide).
pub fn coupled_delay(eta: f64) -> Result<f64> {
    ensure!(eta.is_finite() && eta >= 0.0, "coupling ratio {eta} is negative or not finite");
    let root = (1.0 + 8.0 * eta + 6.0 * eta * eta).sqrt();
    Ok(0.5 + 2.0 * eta - (std::f64::consts::E / 2.0 * root).ln() / 6f64.sqrt())
}

/// Least-squares line through a function over [lower, upper], from Simpson integrals.
pub fn fit_line(function: impl Fn(f64) -> Result<f64>, lower: f64, upper: f64) -> Result<LinearFit> {
    ensure!(lower.is_finite() && upper.is_finite() && upper > lower, "fit range [{lower}, {upper}] is empty");
    let step = (upper - lower) / FIT_INTERVALS as f64;
    let (mut weight, mut first, mut second, mut value, mut product) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for index in 0..=FIT_INTERVALS {
        let x = lower + step * index as f64;
        let simpson = if index == 0 || index == FIT_INTERVALS {
            1.0
        } else if index % 2 == 1 {
            4.0
        } else {
            2.0
        };
        let y = function(x)?;
        weight += simpson;
        first += simpson * x;
        second += simpson * x * x;
        value += simpson * y;
        product += simpson * x * y;
    }

    // Solve the normal equations
    let (mean_x, mean_y) = (first / weight, value / weight);
    let variance = second / weight - mean_x * mean_x;
    let covariance = product / weight - mean_x * mean_y;
    let slope = covariance / variance;
    Ok(LinearFit { slope, intercept: mean_y - slope * mean_x })
}

/// The slide's expression refitted over its own range.
pub fn coupled_delay_fit() -> Result<LinearFit> {
    fit_line(coupled_delay, FIT_RANGE.0, FIT_RANGE.1)
}

/// Sakurai's repeater constants (Interconnection from Design Perspective, the repeater slide)
pub const P1: f64 = 0.377;
pub const P2: f64 = 0.693;

/// Sakurai's optimal repeaters for one line, and the whole numbers a line is built with
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizing {
    /// Repeater output resistance (kOhm) and input capacitance (fF) of one cell
    pub r0: f64,
    pub c0: f64,
    /// Whole wire at 25 C (kOhm, fF)
    pub r_int: f64,
    pub c_int: f64,
    pub h_opt: f64,
    pub k_opt: f64,
    /// Delay of the optimally repeated line (ps)
    pub delay_opt: f64,
    /// Cells in parallel in each repeater, round(h_opt) and at least one
    pub copies: usize,
    /// Repeaters along the line, round(k_opt) and at least one
    pub repeaters: usize,
}

/// Sakurai's h_opt, k_opt and Delay_opt, and the rounded copies and repeater count
pub fn sizing(r0: f64, c0: f64, r_int: f64, c_int: f64) -> Result<Sizing> {
    for (name, value) in [("R0", r0), ("C0", c0), ("R_int", r_int), ("C_int", c_int)] {
        ensure!(value.is_finite() && value > 0.0, "{name} {value} is not positive and finite");
    }
    let h_opt = (r0 * c_int / (r_int * c0)).sqrt();
    let k_opt = (P1 / P2).sqrt() * (r_int * c_int / (r0 * c0)).sqrt();
    let delay_opt = 2.0 * ((P1 * P2).sqrt() + P2) * (r_int * c_int * r0 * c0).sqrt();
    let whole = |value: f64| (value.round() as usize).max(1);
    Ok(Sizing { r0, c0, r_int, c_int, h_opt, k_opt, delay_opt, copies: whole(h_opt), repeaters: whole(k_opt) })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn expression_at_the_ends() {
        assert!((coupled_delay(0.0).unwrap() - 0.3747).abs() < 5e-5);
        assert!((coupled_delay(2.0).unwrap() - 3.617).abs() < 5e-4);
        assert!(coupled_delay(-0.1).is_err());
        assert!(coupled_delay(f64::NAN).is_err());
    }

    #[test]
    fn fit_of_known_functions() {
        let line = fit_line(|x| Ok(0.25 - 3.0 * x), 0.0, 2.0).unwrap();
        assert!((line.slope + 3.0).abs() < 1e-12 && (line.intercept - 0.25).abs() < 1e-12);

        // x^2 over [0, 2]: slope Cov(x, x^2) / Var(x) = (2 - 4/3) / (1/3) = 2, intercept 4/3 - 2
        let square = fit_line(|x| Ok(x * x), 0.0, 2.0).unwrap();
        assert!((square.slope - 2.0).abs() < 1e-9, "{square:?}");
        assert!((square.intercept + 2.0 / 3.0).abs() < 1e-9, "{square:?}");
        assert!(fit_line(Ok, 1.0, 1.0).is_err());
        assert!(fit_line(coupled_delay, -1.0, 1.0).is_err());
    }

    #[test]
    fn refit_of_the_slide() {
        // A numpy least-squares run on 200,001 even points of [0, 2] gave 1.67859 and 0.18757.
        let fit = coupled_delay_fit().unwrap();
        println!("refit: {:.4} eta + {:.4}, slide: 1.63 eta + 0.37", fit.slope, fit.intercept);
        assert!((fit.slope - 1.67859).abs() < 2e-4, "{fit:?}");
        assert!((fit.intercept - 0.18757).abs() < 2e-4, "{fit:?}");
        assert!((SLIDE_FIT.at(2.0) - 3.63).abs() < 1e-12);
    }

    #[test]
    fn repeater_formulas_at_one_point() {
        // By hand: h = sqrt(1.66 * 189.4 / (20.31 * 1.72)) = 3.00002,
        // k = sqrt(0.377 / 0.693) sqrt(20.31 * 189.4 / (1.66 * 1.72)) = 27.0726,
        // Delay = 2 (sqrt(0.377 * 0.693) + 0.693) sqrt(20.31 * 189.4 * 1.66 * 1.72) = 252.388 ps
        let sized = sizing(1.66, 1.72, 20.31, 189.4).unwrap();
        println!("{sized:?}");
        assert!((sized.h_opt - 3.00002).abs() < 1e-5);
        assert!((sized.k_opt - 27.0726).abs() < 1e-4);
        assert!((sized.delay_opt - 252.388).abs() < 1e-3);
        assert_eq!((sized.copies, sized.repeaters), (3, 27));

        // A line too short for one repeater still gets one, of one cell
        let short = sizing(1.0, 100.0, 0.01, 0.1).unwrap();
        assert!(short.k_opt < 0.5 && short.h_opt < 0.5, "{short:?}");
        assert_eq!((short.copies, short.repeaters), (1, 1));
        assert!(sizing(0.0, 1.0, 1.0, 1.0).is_err());
        assert!(sizing(1.0, f64::NAN, 1.0, 1.0).is_err());
        assert!(sizing(1.0, 1.0, -1.0, 1.0).is_err());
    }
}
