// Lookup tables

use anyhow::{Result, bail, ensure};

/// Share of an axis span by which a query may pass either end and still count as inside.
pub const EDGE_TOLERANCE: f64 = 1e-9;

const AXIS_NAMES: [&str; 3] = ["index_1", "index_2", "index_3"];

/// Table of one to three axes with values stored row-major, index_1 outermost.
///
/// Queries interpolate linearly along every axis. The fields are public for
/// reading and writing models, but a table built without `new` is not checked.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub axes: Vec<Vec<f64>>,
    pub values: Vec<f64>,
}

impl Table {
    pub fn new(axes: Vec<Vec<f64>>, values: Vec<f64>) -> Result<Self> {
        ensure!(
            (1..=3).contains(&axes.len()),
            "table needs 1 to 3 axes, got {}",
            axes.len()
        );

        // Check each axis
        for (axis, points) in axes.iter().enumerate() {
            let name = AXIS_NAMES[axis];
            ensure!(
                points.len() >= 2,
                "{name} needs at least 2 points, got {}",
                points.len()
            );
            if let Some(bad) = points.iter().find(|point| !point.is_finite()) {
                bail!("{name} holds the non-finite value {bad}");
            }
            if let Some(pair) = points.windows(2).find(|pair| pair[1] <= pair[0]) {
                bail!(
                    "{name} is not strictly increasing ({} followed by {})",
                    pair[0],
                    pair[1]
                );
            }
        }

        // Check values against the grid
        let expected: usize = axes.iter().map(Vec::len).product();
        ensure!(
            values.len() == expected,
            "table holds {} values but its axes need {expected}",
            values.len()
        );
        if let Some(position) = values.iter().position(|value| !value.is_finite()) {
            bail!(
                "table value {} at position {position} is not finite",
                values[position]
            );
        }

        Ok(Self { axes, values })
    }

    pub fn dimensions(&self) -> usize {
        self.axes.len()
    }

    pub fn shape(&self) -> Vec<usize> {
        self.axes.iter().map(Vec::len).collect()
    }

    /// Grid value at one index per axis. Panics on an index outside the grid.
    pub fn value(&self, index: &[usize]) -> f64 {
        assert_eq!(
            index.len(),
            self.axes.len(),
            "table index has {} entries for {} axes",
            index.len(),
            self.axes.len()
        );
        let flat = index
            .iter()
            .zip(&self.axes)
            .fold(0, |flat, (&position, points)| {
                assert!(
                    position < points.len(),
                    "table index {position} beyond axis of {} points",
                    points.len()
                );
                flat * points.len() + position
            });
        self.values[flat]
    }

    /// Interpolated value. A point outside the table is an error.
    pub fn at(&self, point: &[f64]) -> Result<f64> {
        let cells = self.locate(point)?;
        Ok(self.blend(&cells))
    }

    /// Interpolated value and its partial derivatives, as `at` and `gradient` give them,
    /// from one search of the grid and with no allocation.
    pub fn at_with_gradient<const N: usize>(&self, point: &[f64; N]) -> Result<(f64, [f64; N])> {
        let cells = self.locate(point)?;
        let mut gradient = [0.0; N];
        self.slopes(&cells, &mut gradient);
        Ok((self.blend(&cells), gradient))
    }

    /// Interpolated value with the point clamped into the table.
    /// The flag is set when any coordinate had to be moved.
    pub fn at_clamped(&self, point: &[f64]) -> Result<(f64, bool)> {
        self.check_point(point)?;

        // Pull each coordinate onto the nearest edge
        let mut clamped = false;
        let inside: Vec<f64> = point
            .iter()
            .zip(&self.axes)
            .map(|(&coordinate, points)| {
                let (low, high) = (points[0], points[points.len() - 1]);
                let tolerance = EDGE_TOLERANCE * (high - low);
                if coordinate < low - tolerance {
                    clamped = true;
                    low
                } else if coordinate > high + tolerance {
                    clamped = true;
                    high
                } else {
                    coordinate
                }
            })
            .collect();

        Ok((self.at(&inside)?, clamped))
    }

    /// Partial derivatives of the interpolant, one per axis.
    ///
    /// The interpolant has a kink on every grid line. There the slope of the cell
    /// above is returned, and on the upper edge that of the last cell.
    pub fn gradient(&self, point: &[f64]) -> Result<Vec<f64>> {
        let cells = self.locate(point)?;
        let mut gradient = vec![0.0; cells.count];
        self.slopes(&cells, &mut gradient);
        Ok(gradient)
    }

    /// Exact integral of a one-axis table's interpolant from `from` to `to`, both inside the table.
    pub fn integral(&self, from: f64, to: f64) -> Result<f64> {
        ensure!(self.axes.len() == 1, "an integral needs a table of one axis, not {}", self.axes.len());
        ensure!(from <= to, "integral from {from} to {to} runs backwards");
        let points = &self.axes[0];
        let (value_from, value_to) = (self.at(&[from])?, self.at(&[to])?);
        let mut total = 0.0;
        let (mut left, mut left_value) = (from, value_from);
        for (index, &point) in points.iter().enumerate() {
            if point > from && point < to {
                total += 0.5 * (left_value + self.values[index]) * (point - left);
                (left, left_value) = (point, self.values[index]);
            }
        }
        Ok(total + 0.5 * (left_value + value_to) * (to - left))
    }

    /// Table between two tables on the same grid, `weight` of the way from `lower` to `upper`.
    pub fn between(lower: &Table, upper: &Table, weight: f64) -> Result<Table> {
        ensure!(lower.axes == upper.axes, "tables to blend lie on different grids");
        ensure!((0.0..=1.0).contains(&weight), "blend weight {weight} lies outside 0 to 1");
        let values = lower.values.iter().zip(&upper.values).map(|(low, high)| low + weight * (high - low)).collect();
        Table::new(lower.axes.clone(), values)
    }

    fn check_point(&self, point: &[f64]) -> Result<()> {
        ensure!(
            point.len() == self.axes.len(),
            "query has {} coordinates but the table has {} axes",
            point.len(),
            self.axes.len()
        );
        for (axis, coordinate) in point.iter().enumerate() {
            ensure!(
                coordinate.is_finite(),
                "{} query value {coordinate} is not finite",
                AXIS_NAMES[axis]
            );
        }
        Ok(())
    }

    /// Lower grid index and fraction across the cell for every axis.
    fn locate(&self, point: &[f64]) -> Result<Cells> {
        self.check_point(point)?;
        let mut cells = Cells { count: point.len(), lower: [0; 3], fraction: [0.0; 3] };
        for (axis, (&coordinate, points)) in point.iter().zip(&self.axes).enumerate() {
            let last = points.len() - 1;
            let (low, high) = (points[0], points[last]);
            let tolerance = EDGE_TOLERANCE * (high - low);
            if coordinate < low - tolerance || coordinate > high + tolerance {
                bail!(
                    "{} value {coordinate} is outside the table range [{low}, {high}]",
                    AXIS_NAMES[axis]
                );
            }

            // Count interior points at or below the query to find its cell
            let lower = points[1..last].partition_point(|&grid| grid <= coordinate);
            let fraction = (coordinate - points[lower]) / (points[lower + 1] - points[lower]);
            cells.lower[axis] = lower;
            cells.fraction[axis] = fraction.clamp(0.0, 1.0);
        }
        Ok(cells)
    }

    /// Flat value index and per-axis weights of one cell corner. Bit k picks the upper side of axis k.
    fn corner(&self, cells: &Cells, corner: usize) -> (usize, [f64; 3]) {
        let mut flat = 0;
        let mut weights = [0.0; 3];
        for (axis, slot) in weights.iter_mut().enumerate().take(cells.count) {
            let (position, weight) = if (corner >> axis) & 1 == 1 {
                (cells.lower[axis] + 1, cells.fraction[axis])
            } else {
                (cells.lower[axis], 1.0 - cells.fraction[axis])
            };
            flat = flat * self.axes[axis].len() + position;
            *slot = weight;
        }
        (flat, weights)
    }

    fn blend(&self, cells: &Cells) -> f64 {
        (0..(1usize << cells.count))
            .map(|corner| {
                let (flat, weights) = self.corner(cells, corner);
                weights[..cells.count].iter().product::<f64>() * self.values[flat]
            })
            .sum()
    }

    /// Partial derivatives of the interpolant in the located cell, added into `gradient`.
    fn slopes(&self, cells: &Cells, gradient: &mut [f64]) {
        for corner in 0..(1usize << cells.count) {
            let (flat, weights) = self.corner(cells, corner);
            let value = self.values[flat];
            for (axis, slope) in gradient.iter_mut().enumerate() {
                let points = &self.axes[axis];
                let lower = cells.lower[axis];
                let width = points[lower + 1] - points[lower];
                let sign = if (corner >> axis) & 1 == 1 { 1.0 } else { -1.0 };
                let others: f64 = weights[..cells.count]
                    .iter()
                    .enumerate()
                    .filter(|&(other, _)| other != axis)
                    .map(|(_, weight)| weight)
                    .product();
                *slope += sign * others * value / width;
            }
        }
    }
}

/// Cell of a query: the lower grid index and the fraction across the cell on each axis
#[derive(Clone, Copy, Debug)]
struct Cells {
    count: usize,
    lower: [usize; 3],
    fraction: [f64; 3],
}

#[cfg(test)]
mod tests {
    use super::*;

    type Axes = Vec<Vec<f64>>;

    const X: [f64; 4] = [0.5, 1.0, 2.0, 4.0];
    const Y: [f64; 4] = [0.1, 0.3, 0.7, 1.5];
    const Z: [f64; 3] = [1.0, 2.0, 5.0];

    fn surface(x: f64, y: f64) -> f64 {
        x * x + 3.0 * y + x * y * y
    }

    fn volume(x: f64, y: f64, z: f64) -> f64 {
        x * x + 3.0 * y + x * y * y + z * z * y + 0.5 * z
    }

    fn table_2d() -> Table {
        let values = X
            .iter()
            .flat_map(|&x| Y.iter().map(move |&y| surface(x, y)))
            .collect();
        Table::new(vec![X.to_vec(), Y.to_vec()], values).unwrap()
    }

    fn table_3d() -> Table {
        let mut values = Vec::new();
        for &x in &X {
            for &y in &Y {
                for &z in &Z {
                    values.push(volume(x, y, z));
                }
            }
        }
        Table::new(vec![X.to_vec(), Y.to_vec(), Z.to_vec()], values).unwrap()
    }

    fn lerp(a: f64, b: f64, t: f64) -> f64 {
        a + (b - a) * t
    }

    /// Bilinear value in the cell [x0, x1] x [y0, y1], written out corner by corner.
    fn bilinear(x0: f64, x1: f64, y0: f64, y1: f64, x: f64, y: f64) -> f64 {
        let tx = (x - x0) / (x1 - x0);
        let ty = (y - y0) / (y1 - y0);
        let bottom = lerp(surface(x0, y0), surface(x1, y0), tx);
        let top = lerp(surface(x0, y1), surface(x1, y1), tx);
        lerp(bottom, top, ty)
    }

    fn trilinear(cell: [f64; 6], x: f64, y: f64, z: f64) -> f64 {
        let [x0, x1, y0, y1, z0, z1] = cell;
        let tx = (x - x0) / (x1 - x0);
        let ty = (y - y0) / (y1 - y0);
        let tz = (z - z0) / (z1 - z0);
        let plane = |z: f64| {
            let bottom = lerp(volume(x0, y0, z), volume(x1, y0, z), tx);
            let top = lerp(volume(x0, y1, z), volume(x1, y1, z), tx);
            lerp(bottom, top, ty)
        };
        lerp(plane(z0), plane(z1), tz)
    }

    fn assert_close(got: f64, expected: f64, label: &str) {
        println!("{label}: got {got}, expected {expected}");
        assert!(
            (got - expected).abs() <= 1e-12 * expected.abs().max(1.0),
            "{label}: got {got}, expected {expected}"
        );
    }

    #[test]
    fn corners_of_test_tables_differ() {
        let table = table_2d();
        let corners = [
            table.value(&[1, 1]),
            table.value(&[2, 1]),
            table.value(&[1, 2]),
            table.value(&[2, 2]),
        ];
        println!("2-axis cell corners {corners:?}");
        for first in 0..corners.len() {
            for second in first + 1..corners.len() {
                assert_ne!(corners[first], corners[second]);
            }
        }
        let diagonal = corners[0] + corners[3] - corners[1] - corners[2];
        assert!(
            diagonal.abs() > 1e-3,
            "cell is a plane, bilinear term unused"
        );
    }

    #[test]
    fn interpolates_2d_off_grid() {
        let table = table_2d();
        let got = table.at(&[1.25, 0.4]).unwrap();
        assert_close(
            got,
            bilinear(1.0, 2.0, 0.3, 0.7, 1.25, 0.4),
            "2-axis off grid",
        );
        assert_close(got, 3.1875, "2-axis off grid literal");
    }

    #[test]
    fn interpolates_2d_last_interval() {
        let table = table_2d();
        let got = table.at(&[3.0, 1.2]).unwrap();
        assert_close(
            got,
            bilinear(2.0, 4.0, 0.7, 1.5, 3.0, 1.2),
            "2-axis last interval",
        );
        assert_close(got, 18.37, "2-axis last interval literal");
    }

    #[test]
    fn interpolates_2d_on_grid() {
        let table = table_2d();
        assert_close(
            table.at(&[1.0, 0.7]).unwrap(),
            surface(1.0, 0.7),
            "2-axis grid point",
        );
        assert_close(
            table.at(&[4.0, 1.5]).unwrap(),
            surface(4.0, 1.5),
            "2-axis last grid point",
        );
        assert_close(
            table.at(&[0.5, 0.1]).unwrap(),
            surface(0.5, 0.1),
            "2-axis first grid point",
        );
        assert_close(
            table.at(&[4.0, 0.4]).unwrap(),
            bilinear(2.0, 4.0, 0.3, 0.7, 4.0, 0.4),
            "2-axis last index_1 point, off grid in index_2",
        );
    }

    #[test]
    fn interpolates_3d() {
        let table = table_3d();
        assert_close(
            table.at(&[1.25, 0.4, 1.5]).unwrap(),
            trilinear([1.0, 2.0, 0.3, 0.7, 1.0, 2.0], 1.25, 0.4, 1.5),
            "3-axis off grid",
        );
        assert_close(
            table.at(&[3.0, 1.2, 4.0]).unwrap(),
            trilinear([2.0, 4.0, 0.7, 1.5, 2.0, 5.0], 3.0, 1.2, 4.0),
            "3-axis last interval",
        );
        assert_close(
            table.at(&[2.0, 0.3, 2.0]).unwrap(),
            volume(2.0, 0.3, 2.0),
            "3-axis grid point",
        );
        assert_close(
            table.at(&[4.0, 1.5, 5.0]).unwrap(),
            volume(4.0, 1.5, 5.0),
            "3-axis last grid point",
        );
    }

    #[test]
    fn integral_of_one_axis_table() {
        // corners all differ; integral by hand over trapezoids, off the grid at both ends and in the last interval
        let table = Table::new(vec![vec![0.0, 1.0, 3.0, 4.0]], vec![2.0, 5.0, 1.0, 7.0]).unwrap();
        // 0.5 to 3.5: trapezoids 0.5..1 of (3.5, 5), 1..3 of (5, 1) and 3..3.5 of (1, 4)
        let hand = 0.5 * (3.5 + 5.0) * 0.5 + 0.5 * (5.0 + 1.0) * 2.0 + 0.5 * (1.0 + 4.0) * 0.5;
        assert_close(table.integral(0.5, 3.5).unwrap(), hand, "integral across cells");
        assert_close(table.integral(3.2, 3.9).unwrap(), 0.5 * (2.2 + 6.4) * 0.7, "integral in the last interval");
        assert_close(table.integral(0.0, 4.0).unwrap(), 3.5 + 6.0 + 4.0, "integral over the table");
        assert_close(table.integral(2.0, 2.0).unwrap(), 0.0, "empty integral");
        assert!(table.integral(-0.1, 1.0).is_err());
        assert!(table.integral(1.0, 4.1).is_err());
        assert!(table.integral(2.0, 1.0).is_err());
        assert!(table_2d().integral(0.5, 1.0).is_err());
    }

    #[test]
    fn between_blends_value_by_value() {
        let lower = table_2d();
        let upper = Table::new(lower.axes.clone(), lower.values.iter().map(|value| 2.0 * value + 1.0).collect()).unwrap();
        let mid = Table::between(&lower, &upper, 0.25).unwrap();
        let (x, y) = (1.25, 0.4);
        let expected = 0.75 * lower.at(&[x, y]).unwrap() + 0.25 * upper.at(&[x, y]).unwrap();
        assert_close(mid.at(&[x, y]).unwrap(), expected, "blend off the grid");
        assert!(Table::between(&lower, &upper, 1.5).is_err());
        assert!(Table::between(&lower, &table_3d(), 0.5).is_err());
    }

    #[test]
    fn interpolates_1d() {
        let table = Table::new(vec![vec![0.0, 1.0, 3.0]], vec![2.0, 5.0, 4.0]).unwrap();
        assert_close(table.at(&[0.25]).unwrap(), 2.75, "1-axis first interval");
        assert_close(table.at(&[2.5]).unwrap(), 4.25, "1-axis last interval");
        assert_close(table.at(&[3.0]).unwrap(), 4.0, "1-axis last grid point");
    }

    #[test]
    fn rejects_points_outside() {
        let table = table_3d();
        let inside = [1.5, 0.5, 3.0];
        let cases = [
            (0, 0.4, "index_1"),
            (0, 4.1, "index_1"),
            (1, 0.05, "index_2"),
            (1, 1.6, "index_2"),
            (2, 0.9, "index_3"),
            (2, 5.2, "index_3"),
        ];
        for (axis, coordinate, name) in cases {
            let mut point = inside;
            point[axis] = coordinate;
            let message = table.at(&point).unwrap_err().to_string();
            println!("outside {name} at {coordinate}: {message}");
            assert!(message.contains(name), "{message}");
            assert!(message.contains(&coordinate.to_string()), "{message}");
            assert!(message.contains("range"), "{message}");
            assert!(table.gradient(&point).is_err());
        }
    }

    #[test]
    fn edge_tolerance() {
        let table = table_2d();
        let span = 4.0 - 0.5;
        let within = [4.0 + 1e-12 * span, 0.7];
        let past = [4.0 + 1e-7 * span, 0.5];
        let below = [0.5, 0.1 - 1e-7 * (1.5 - 0.1)];
        println!("edge tolerance: within {within:?}, past {past:?}, below {below:?}");
        assert_close(
            table.at(&within).unwrap(),
            surface(4.0, 0.7),
            "within tolerance",
        );
        assert!(table.at(&past).is_err());
        assert!(table.at(&below).is_err());
    }

    #[test]
    fn clamps_with_flag() {
        let table = table_2d();
        let cases = [
            ([0.2, 0.4], [0.5, 0.4]),
            ([5.0, 0.4], [4.0, 0.4]),
            ([1.25, 0.0], [1.25, 0.1]),
            ([1.25, 2.0], [1.25, 1.5]),
            ([9.0, -1.0], [4.0, 0.1]),
        ];
        for (query, edge) in cases {
            let (value, clamped) = table.at_clamped(&query).unwrap();
            println!("clamped {query:?} -> {value}, flag {clamped}");
            assert!(clamped);
            assert_close(value, table.at(&edge).unwrap(), "clamped value");
        }
        let (value, clamped) = table.at_clamped(&[1.25, 0.4]).unwrap();
        assert!(!clamped);
        assert_close(value, 3.1875, "inside, not clamped");
        let (_, clamped) = table.at_clamped(&[4.0, 1.5]).unwrap();
        assert!(!clamped, "last grid point is inside");
    }

    #[test]
    fn rejects_bad_queries() {
        let table = table_2d();
        for query in [
            vec![1.0],
            vec![1.0, 0.4, 2.0],
            vec![f64::NAN, 0.4],
            vec![1.0, f64::INFINITY],
        ] {
            println!("bad query {query:?}");
            assert!(table.at(&query).is_err());
            assert!(table.at_clamped(&query).is_err());
            assert!(table.gradient(&query).is_err());
        }
    }

    #[test]
    fn rejects_bad_construction() {
        let grid = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];
        let cases: Vec<(&str, Axes, Vec<f64>)> = vec![
            ("no axes", vec![], vec![1.0]),
            ("four axes", vec![vec![0.0, 1.0]; 4], vec![0.0; 16]),
            ("single point", vec![vec![1.0]], vec![1.0]),
            ("equal points", vec![vec![1.0, 1.0, 2.0]], vec![0.0; 3]),
            (
                "decreasing",
                vec![vec![1.0, 2.0], vec![4.0, 3.0]],
                vec![0.0; 4],
            ),
            ("short values", grid(), vec![0.0; 3]),
            ("long values", grid(), vec![0.0; 5]),
            ("NaN in axis", vec![vec![1.0, f64::NAN]], vec![0.0; 2]),
            ("NaN in values", grid(), vec![0.0, f64::NAN, 1.0, 2.0]),
            ("infinite value", grid(), vec![0.0, 1.0, f64::INFINITY, 2.0]),
        ];
        for (label, axes, values) in cases {
            let error = Table::new(axes, values).unwrap_err();
            println!("{label}: {error}");
        }
        assert!(Table::new(grid(), vec![0.0, 1.0, 2.0, 3.0]).is_ok());
    }

    #[test]
    fn gradient_matches_finite_difference() {
        let step = 1e-6;
        let table = table_2d();
        let point = [1.25, 0.4];
        let gradient = table.gradient(&point).unwrap();
        for axis in 0..2 {
            let mut high = point;
            let mut low = point;
            high[axis] += step;
            low[axis] -= step;
            let difference = (table.at(&high).unwrap() - table.at(&low).unwrap()) / (2.0 * step);
            println!(
                "2-axis slope along axis {axis}: {} vs {difference}",
                gradient[axis]
            );
            assert!((gradient[axis] - difference).abs() < 1e-6);
        }

        let table = table_3d();
        let point = [3.0, 1.2, 4.0];
        let gradient = table.gradient(&point).unwrap();
        for axis in 0..3 {
            let mut high = point;
            let mut low = point;
            high[axis] += step;
            low[axis] -= step;
            let difference = (table.at(&high).unwrap() - table.at(&low).unwrap()) / (2.0 * step);
            println!(
                "3-axis slope along axis {axis}: {} vs {difference}",
                gradient[axis]
            );
            assert!((gradient[axis] - difference).abs() < 1e-6);
        }
    }

    #[test]
    fn value_with_gradient_agrees_with_each_alone() {
        // off the grid in every axis, in the first and in the last interval
        let table = table_2d();
        for (point, [x0, x1, y0, y1]) in [([0.75, 0.2], [0.5, 1.0, 0.1, 0.3]), ([3.0, 1.2], [2.0, 4.0, 0.7, 1.5])] {
            let (value, gradient) = table.at_with_gradient(&point).unwrap();
            assert_close(value, bilinear(x0, x1, y0, y1, point[0], point[1]), "2-axis value");
            assert_eq!(value, table.at(&point).unwrap());
            assert_eq!(gradient.to_vec(), table.gradient(&point).unwrap());
        }
        let table = table_3d();
        let point = [3.0, 1.2, 4.0];
        let (value, gradient) = table.at_with_gradient(&point).unwrap();
        assert_close(value, trilinear([2.0, 4.0, 0.7, 1.5, 2.0, 5.0], 3.0, 1.2, 4.0), "3-axis value");
        assert_eq!(gradient.to_vec(), table.gradient(&point).unwrap());

        // outside the table, or with the wrong number of axes, it fails
        assert!(table.at_with_gradient(&[3.0, 1.6, 4.0]).is_err());
        assert!(table.at_with_gradient(&[3.0, 1.2]).is_err());
    }

    #[test]
    fn gradient_on_grid_uses_cell_above() {
        let table = table_2d();
        let gradient = table.gradient(&[1.0, 0.3]).unwrap();
        let along_x = (surface(2.0, 0.3) - surface(1.0, 0.3)) / 1.0;
        let along_y = (surface(1.0, 0.7) - surface(1.0, 0.3)) / 0.4;
        assert_close(gradient[0], along_x, "slope on grid, index_1");
        assert_close(gradient[1], along_y, "slope on grid, index_2");

        let gradient = table.gradient(&[4.0, 1.5]).unwrap();
        let along_x = (surface(4.0, 1.5) - surface(2.0, 1.5)) / 2.0;
        assert_close(gradient[0], along_x, "slope on upper edge, index_1");
    }
}
