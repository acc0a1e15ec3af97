use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

/// A lookup table in SI units. `values[i][j]` belongs to `index_1[i]` and `index_2[j]`;
/// a one-dimensional table has an empty `index_2` and one value a row.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table> {
        let table = Table { index_1, index_2, values };
        table.check()?;
        Ok(table)
    }

    pub fn check(&self) -> Result<()> {
        let columns = self.index_2.len().max(1);
        if self.index_1.is_empty() {
            bail!("table has an empty index_1");
        }
        if self.values.len() != self.index_1.len() || self.values.iter().any(|row| row.len() != columns) {
            bail!("table values are not {} by {}", self.index_1.len(), columns);
        }
        for index in [&self.index_1, &self.index_2] {
            if index.windows(2).any(|pair| pair[1].is_nan() || pair[1] <= pair[0]) {
                bail!("table index is not strictly increasing: {index:?}");
            }
        }
        if self.values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("table holds a value that is not finite");
        }
        Ok(())
    }

    pub fn is_2d(&self) -> bool {
        !self.index_2.is_empty()
    }

    /// Bilinear interpolation inside the grid; a point outside it is an error, never an extrapolation.
    pub fn at(&self, x1: f64, x2: f64) -> Result<f64> {
        let (i, u) = locate(&self.index_1, x1).ok_or_else(|| anyhow::anyhow!("{x1:e} lies outside index_1 {:?}", self.index_1))?;
        if !self.is_2d() {
            return Ok(lerp(self.values[i][0], self.values[i + 1][0], u));
        }
        let (j, v) = locate(&self.index_2, x2).ok_or_else(|| anyhow::anyhow!("{x2:e} lies outside index_2 {:?}", self.index_2))?;
        let low = lerp(self.values[i][j], self.values[i][j + 1], v);
        let high = lerp(self.values[i + 1][j], self.values[i + 1][j + 1], v);
        Ok(lerp(low, high, u))
    }

    /// Largest absolute value, for sanity checks on units.
    pub fn magnitude(&self) -> f64 {
        self.values.iter().flatten().fold(0.0, |most, value| most.max(value.abs()))
    }
}

/// The interval holding x and the fraction along it; the last point belongs to the last interval.
fn locate(index: &[f64], x: f64) -> Option<(usize, f64)> {
    let span = (index[index.len() - 1] - index[0]).abs().max(f64::MIN_POSITIVE);
    let slack = 1e-9 * span;
    if index.len() < 2 {
        return None;
    }
    if x < index[0] - slack || x > index[index.len() - 1] + slack {
        return None;
    }
    let i = index.windows(2).position(|pair| x <= pair[1]).unwrap_or(index.len() - 2);
    let u = ((x - index[i]) / (index[i + 1] - index[i])).clamp(0.0, 1.0);
    Some((i, u))
}

fn lerp(a: f64, b: f64, u: f64) -> f64 {
    a + (b - a) * u
}

/// Midpoint of each interval of an index.
pub fn midpoints(index: &[f64]) -> Vec<f64> {
    index.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// Merge new points into a sorted index, dropping near duplicates.
pub fn merged(index: &[f64], extra: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = index.iter().chain(extra).copied().collect();
    all.sort_by(f64::total_cmp);
    all.dedup_by(|a, b| (*a - *b).abs() <= 1e-9 * b.abs().max(1e-30));
    all
}

#[cfg(test)]
mod tests {
    use super::*;

    // Corners all differ: 1, 2, 4, 8 at the four corners of the first cell, and so on.
    fn grid() -> Table {
        Table::new(
            vec![0.0, 1.0, 3.0],
            vec![10.0, 20.0, 40.0],
            vec![vec![1.0, 2.0, 7.0], vec![4.0, 8.0, 11.0], vec![5.0, 13.0, 29.0]],
        )
        .unwrap()
    }

    #[test]
    fn on_grid_points_are_exact() {
        let table = grid();
        for (i, x1) in table.index_1.iter().enumerate() {
            for (j, x2) in table.index_2.iter().enumerate() {
                assert_eq!(table.at(*x1, *x2).unwrap(), table.values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes() {
        // first cell, u = 0.25 along index_1, v = 0.5 along index_2
        let value = grid().at(0.25, 15.0).unwrap();
        let low = 1.0 + (2.0 - 1.0) * 0.5;
        let high = 4.0 + (8.0 - 4.0) * 0.5;
        assert!((value - (low + (high - low) * 0.25)).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_the_last_interval() {
        // last cell, u = 0.5 along index_1 (1..3), v = 0.75 along index_2 (20..40)
        let value = grid().at(2.0, 35.0).unwrap();
        let low = 8.0 + (11.0 - 8.0) * 0.75;
        let high = 13.0 + (29.0 - 13.0) * 0.75;
        assert!((value - (low + (high - low) * 0.5)).abs() < 1e-12);
        assert!((value - 17.625).abs() < 1e-12);
    }

    #[test]
    fn swapped_axes_give_another_value() {
        let table = grid();
        assert_ne!(table.at(0.25, 15.0).unwrap(), table.at(0.75, 12.5).unwrap());
    }

    #[test]
    fn outside_the_grid_is_an_error() {
        assert!(grid().at(3.01, 20.0).is_err());
        assert!(grid().at(1.0, 9.0).is_err());
    }

    #[test]
    fn one_dimensional_table() {
        let table = Table::new(vec![1.0, 2.0, 4.0], vec![], vec![vec![3.0], vec![5.0], vec![11.0]]).unwrap();
        assert!((table.at(3.0, 0.0).unwrap() - 8.0).abs() < 1e-12);
    }

    #[test]
    fn garbled_tables_are_refused() {
        assert!(Table::new(vec![1.0, 1.0], vec![], vec![vec![0.0], vec![0.0]]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0], vec![vec![0.0]]).is_err());
        assert!(Table::new(vec![1.0], vec![], vec![vec![f64::NAN]]).is_err());
    }

    #[test]
    fn merged_keeps_order_and_drops_repeats() {
        assert_eq!(merged(&[1.0, 3.0], &[2.0, 3.0]), vec![1.0, 2.0, 3.0]);
        assert_eq!(midpoints(&[1.0, 3.0, 7.0]), vec![2.0, 5.0]);
    }
}
