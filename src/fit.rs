use anyhow::{Context, Result, bail};
use std::fmt::Write as _;
use std::path::Path;

use crate::search::DEGRADE;

/// Consecutive points in one least-squares window.
pub const WINDOW: usize = 5;
/// Clock and data rates of the reliability example in "The Devolution of Synchronizers".
pub const CLOCK: f64 = 300e6;
pub const DATA: f64 = 150e6;
/// Columns of metastability.csv, in order.
pub const COLUMNS: [&str; 13] = ["cell", "edge", "t_m", "tau", "T0", "window_low", "window_high", "settled", "setup", "S", "mtbf_300_150", "fo4", "K"];
/// Data edges, one row each.
pub const EDGES: [&str; 2] = ["rise", "fall"];

/// A point of the sweep on the capture side of t_m, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub distance: f64,
    /// clock-to-Q from the 50% clock edge
    pub delay: f64,
}

/// The steepest window of delay = intercept - tau * ln(distance).
#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    pub tau: f64,
    pub intercept: f64,
    /// 2 exp(intercept / tau), the window of equation (1) at no settling time
    pub t0: f64,
    pub window_low: f64,
    pub window_high: f64,
    pub window: Vec<Point>,
    /// tau of every window, in order of distance
    pub taus: Vec<f64>,
}

impl Fit {
    pub fn delay(&self, distance: f64) -> f64 {
        self.intercept - self.tau * distance.ln()
    }
}

// WINDOW FIT

/// Least squares of delay against ln(distance) over every five points in a row by distance, all
/// pushed out by more than 10% over the settled delay. The conservative "largest slope" of section II
/// of "On Metastability Resilience of Multi-Gate MOSFETs" is read as the steepest window, the largest
/// tau. The least negative slope would give the smallest tau and an MTBF high by many decades.
pub fn fit(points: &[Point], settled: f64) -> Result<Fit> {
    let pushed: Vec<bool> = points.iter().map(|point| point.delay > (1.0 + DEGRADE) * settled).collect();
    fit_where(points, settled, &pushed)
}

/// The same fit, with the pushout filter given point by point. A latch is fitted on its delay from
/// the closing edge, while the filter looks at its delay from the data.
pub fn fit_where(points: &[Point], settled: f64, pushed: &[bool]) -> Result<Fit> {
    if pushed.len() != points.len() {
        bail!("{} filter marks for {} points", pushed.len(), points.len());
    }
    if !(settled.is_finite() && settled > 0.0) {
        bail!("the settled delay must be positive, not {settled:e} s");
    }
    for (number, point) in points.iter().enumerate() {
        if !(point.distance.is_finite() && point.distance > 0.0 && point.delay.is_finite() && point.delay > 0.0) {
            bail!("point {number} (distance {:e} s, delay {:e} s): both must be positive", point.distance, point.delay);
        }
    }
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by(|a, b| points[*a].distance.total_cmp(&points[*b].distance));
    let sorted: Vec<Point> = order.iter().map(|k| points[*k].clone()).collect();
    let marks: Vec<bool> = order.iter().map(|k| pushed[*k]).collect();
    if let Some(pair) = sorted.windows(2).find(|pair| pair[0].distance == pair[1].distance) {
        bail!("two points at the distance {:e} s", pair[0].distance);
    }

    // STEEPEST WINDOW
    let mut taus = Vec::new();
    let mut best: Option<(f64, f64, usize)> = None;
    for (start, window) in sorted.windows(WINDOW).enumerate() {
        if marks[start..start + WINDOW].iter().any(|pushed| !pushed) {
            continue;
        }
        let (slope, intercept) = line(window);
        if !(slope.is_finite() && intercept.is_finite()) {
            bail!("the window from {:e} s to {:e} s has distances too close to fit", window[0].distance, window[WINDOW - 1].distance);
        }
        taus.push(-slope);
        if best.is_none_or(|(most, _, _)| -slope > most) {
            best = Some((-slope, intercept, start));
        }
    }
    let Some((tau, intercept, start)) = best else {
        let pushed = marks.iter().filter(|pushed| **pushed).count();
        bail!(
            "no {WINDOW} points in a row are pushed out by more than {}% over the settled {settled:e} s ({pushed} of {} points are)",
            100.0 * DEGRADE,
            sorted.len()
        );
    };
    let window = sorted[start..start + WINDOW].to_vec();
    if !(tau > 0.0) {
        bail!("no resolution: the steepest window, {:e} s to {:e} s, has the slope {:e}, which is not negative", window[0].distance, window[WINDOW - 1].distance, -tau);
    }
    // SOLVER FLOOR
    // Near the metastable point the delay falls with every step away from it. Where it rises or stays
    // between two neighbours that both pass the filter, the solver's error is above the step, and
    // the steepest window would fit that noise.
    for (pair, marked) in sorted.windows(2).zip(marks.windows(2)) {
        if marked[0] && marked[1] && !(pair[1].delay < pair[0].delay) {
            bail!(
                "the delay does not fall with the distance: {:e} s at {:e} s, then {:e} s at {:e} s; the solver's error is above the step there",
                pair[0].delay,
                pair[0].distance,
                pair[1].delay,
                pair[1].distance
            );
        }
    }
    let t0 = 2.0 * (intercept / tau).exp();
    if !(t0.is_finite() && t0 > 0.0) {
        bail!("T0 = 2 exp({intercept:e} / {tau:e}) is out of range");
    }
    Ok(Fit { tau, intercept, t0, window_low: window[0].distance, window_high: window[WINDOW - 1].distance, window, taus })
}

/// Slope and intercept of delay against ln(distance).
fn line(window: &[Point]) -> (f64, f64) {
    let count = window.len() as f64;
    let x_mean = window.iter().map(|point| point.distance.ln()).sum::<f64>() / count;
    let y_mean = window.iter().map(|point| point.delay).sum::<f64>() / count;
    let (mut products, mut squares) = (0.0, 0.0);
    for point in window {
        let dx = point.distance.ln() - x_mean;
        products += dx * (point.delay - y_mean);
        squares += dx * dx;
    }
    let slope = products / squares;
    (slope, y_mean - slope * x_mean)
}

// MTBF

/// S of a two-flop synchronizer: one clock period less the setup of the second flop.
pub fn settling(clock: f64, setup: f64) -> Result<f64> {
    if !(clock.is_finite() && clock > 0.0 && setup.is_finite()) {
        bail!("S needs a positive clock rate and a finite setup, not {clock:e} Hz and {setup:e} s");
    }
    let settling = 1.0 / clock - setup;
    if !(settling > 0.0) {
        bail!("the setup of {setup:e} s leaves no time to resolve in a period of {:e} s", 1.0 / clock);
    }
    Ok(settling)
}

/// Equation (2) of the paper: MTBF = exp(S / tau) / (T0 f_clk f_D), in seconds.
pub fn mtbf(tau: f64, t0: f64, settling: f64, clock: f64, data: f64) -> Result<f64> {
    for (name, value) in [("tau", tau), ("T0", t0), ("the clock rate", clock), ("the data rate", data)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("MTBF needs a positive {name}, not {value:e}");
        }
    }
    if !settling.is_finite() {
        bail!("MTBF needs a finite S, not {settling:e}");
    }
    let mtbf = (settling / tau).exp() / (t0 * clock * data);
    if !mtbf.is_finite() {
        bail!("MTBF at S = {settling:e} s and tau = {tau:e} s overflows a double (S / tau = {:e})", settling / tau);
    }
    Ok(mtbf)
}

/// MTBF at each S, as (S, MTBF) pairs.
pub fn mtbf_table(tau: f64, t0: f64, settlings: &[f64], clock: f64, data: f64) -> Result<Vec<(f64, f64)>> {
    if settlings.is_empty() {
        bail!("no S to tabulate MTBF at");
    }
    settlings.iter().map(|settling| Ok((*settling, mtbf(tau, t0, *settling, clock, data)?))).collect()
}

// METASTABILITY.CSV

/// One row of metastability.csv: the model of one cell and data edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Metastability {
    pub cell: String,
    pub edge: String,
    pub metastable_point: f64,
    pub tau: f64,
    pub t0: f64,
    pub window_low: f64,
    pub window_high: f64,
    pub settled: f64,
    pub setup: f64,
    pub settling: f64,
    /// at 300 MHz clock and 150 MHz data
    pub mtbf: f64,
    pub fo4: f64,
    /// tau / fo4
    pub k: f64,
}

impl Metastability {
    /// A row from the fit, with S, MTBF and K worked out.
    pub fn new(cell: &str, edge: &str, metastable_point: f64, fit: &Fit, settled: f64, setup: f64, fo4: f64) -> Result<Metastability> {
        if !(fo4.is_finite() && fo4 > 0.0) {
            bail!("{cell} {edge}: FO4 must be positive, not {fo4:e} s");
        }
        let settling = settling(CLOCK, setup).with_context(|| format!("{cell} {edge}"))?;
        let row = Metastability {
            cell: cell.into(),
            edge: edge.into(),
            metastable_point,
            tau: fit.tau,
            t0: fit.t0,
            window_low: fit.window_low,
            window_high: fit.window_high,
            settled,
            setup,
            settling,
            mtbf: mtbf(fit.tau, fit.t0, settling, CLOCK, DATA).with_context(|| format!("{cell} {edge}"))?,
            fo4,
            k: fit.tau / fo4,
        };
        row.check()?;
        Ok(row)
    }

    fn numbers(&self) -> [f64; 11] {
        [self.metastable_point, self.tau, self.t0, self.window_low, self.window_high, self.settled, self.setup, self.settling, self.mtbf, self.fo4, self.k]
    }

    fn check(&self) -> Result<()> {
        if self.cell.is_empty() || self.cell.contains([',', '"', '\n', '\r']) {
            bail!("the cell name {:?} cannot stand in a CSV field", self.cell);
        }
        if !EDGES.contains(&self.edge.as_str()) {
            bail!("{}: the edge must be rise or fall, not {:?}", self.cell, self.edge);
        }
        if let Some((name, value)) = COLUMNS[2..].iter().zip(self.numbers()).find(|(_, value)| !value.is_finite()) {
            bail!("{} {}: {name} is {value}", self.cell, self.edge);
        }
        Ok(())
    }
}

/// The file's text. Every number is written in the shortest form that reads back to the same double.
pub fn to_csv(rows: &[Metastability]) -> Result<String> {
    let mut text = COLUMNS.join(",") + "\n";
    for (number, row) in rows.iter().enumerate() {
        row.check()?;
        if rows[..number].iter().any(|other| other.cell == row.cell && other.edge == row.edge) {
            bail!("{} {} is given twice", row.cell, row.edge);
        }
        write!(text, "{},{}", row.cell, row.edge)?;
        for value in row.numbers() {
            write!(text, ",{value:e}")?;
        }
        text.push('\n');
    }
    Ok(text)
}

pub fn parse_csv(text: &str) -> Result<Vec<Metastability>> {
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));
    let header = lines.next().map(|(_, line)| line).unwrap_or("");
    if header != COLUMNS.join(",") {
        bail!("line 1: the header must be {}, not {header}", COLUMNS.join(","));
    }
    let mut rows: Vec<Metastability> = Vec::new();
    for (line, content) in lines {
        let fields: Vec<&str> = content.split(',').collect();
        if fields.len() != COLUMNS.len() {
            bail!("line {line}: {} columns, not {}", fields.len(), COLUMNS.len());
        }
        let mut numbers = [0.0; 11];
        for ((name, field), number) in COLUMNS[2..].iter().zip(&fields[2..]).zip(numbers.iter_mut()) {
            *number = field.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("line {line}: {name} {field:?} is not a number"))?;
        }
        let [metastable_point, tau, t0, window_low, window_high, settled, setup, settling, mtbf, fo4, k] = numbers;
        let row = Metastability { cell: fields[0].into(), edge: fields[1].into(), metastable_point, tau, t0, window_low, window_high, settled, setup, settling, mtbf, fo4, k };
        row.check().with_context(|| format!("line {line}"))?;
        if rows.iter().any(|other| other.cell == row.cell && other.edge == row.edge) {
            bail!("line {line}: {} {} is given twice", row.cell, row.edge);
        }
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("no rows under the header");
    }
    Ok(rows)
}

pub fn write_csv(path: &Path, rows: &[Metastability]) -> Result<()> {
    let text = to_csv(rows).with_context(|| path.display().to_string())?;
    crate::interrupt::write_whole(path, text.as_bytes())
}

pub fn read_csv(path: &Path) -> Result<Vec<Metastability>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    parse_csv(&text).with_context(|| path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn relative(value: f64, expected: f64) -> f64 {
        ((value - expected) / expected).abs()
    }

    /// Points on delay = intercept - tau ln(distance) at the given ln(distance).
    fn on_line(intercept: f64, tau: f64, logs: &[f64]) -> Vec<Point> {
        logs.iter().map(|x| Point { distance: x.exp(), delay: intercept - tau * x }).collect()
    }

    /// Two lines that meet at a point, the steep one over exactly five points, near t_m or far from it.
    fn two_slopes(steep_near: bool) -> Vec<Point> {
        if steep_near {
            let mut points = on_line(400.0 * PS, 20.0 * PS, &[-34.0, -33.0, -32.0, -31.0, -30.0]);
            points.extend(on_line(760.0 * PS, 8.0 * PS, &[-29.0, -28.0, -27.0, -26.0, -25.0, -24.0]));
            points
        } else {
            let mut points = on_line(720.0 * PS, 8.0 * PS, &[-34.0, -33.0, -32.0, -31.0, -30.0, -29.0, -28.0]);
            points.extend(on_line(384.0 * PS, 20.0 * PS, &[-27.0, -26.0, -25.0, -24.0]));
            points
        }
    }

    #[test]
    fn the_steepest_window_wins_in_either_order() {
        for steep_near in [true, false] {
            let mut points = two_slopes(steep_near);
            for _ in 0..2 {
                let fit = fit(&points, 500.0 * PS).unwrap();
                assert!(relative(fit.tau, 20.0 * PS) < 1e-12, "{fit:?}");
                let steep = if steep_near { -34f64 } else { -28f64 };
                assert!(relative(fit.window_low, steep.exp()) < 1e-15 && relative(fit.window_high, (steep + 4.0).exp()) < 1e-15, "{fit:?}");
                assert_eq!(fit.taus.len(), 7);
                assert!(fit.taus.iter().all(|tau| *tau <= fit.tau && *tau > 7.9 * PS), "{:?}", fit.taus);
                points.reverse();
            }
        }
    }

    #[test]
    fn two_exact_lines_give_tau_and_t0() {
        // on delay = 400 ps - 20 ps ln(d / 1 s), T0 = 2 exp(400 / 20) = 2 exp(20)
        // (bc -l, scale=60: 970330390.819580555938213661083081117369...)
        let fit = fit(&two_slopes(true), 500.0 * PS).unwrap();
        assert!(relative(fit.tau, 20.0 * PS) < 1e-12, "{fit:?}");
        assert!(relative(fit.intercept, 400.0 * PS) < 1e-12, "{fit:?}");
        assert!(relative(fit.t0, 970330390.8195806) < 1e-12, "{fit:?}");
        assert_eq!(fit.window.len(), WINDOW);
        assert!(relative(fit.delay((-32f64).exp()), 1040.0 * PS) < 1e-12);
    }

    #[test]
    fn pushout_just_past_and_inside_ten_percent() {
        // the sixth and farthest point lies at 1.1001 or 1.0999 times the settled delay
        let points = on_line(400.0 * PS, 20.0 * PS, &[-34.0, -33.0, -32.0, -31.0, -30.0, -29.0]);
        let last = points[5].delay;
        let kept = fit(&points, last / 1.1001).unwrap();
        assert_eq!(kept.taus.len(), 2);
        let dropped = fit(&points, last / 1.0999).unwrap();
        assert_eq!(dropped.taus.len(), 1);
        assert_eq!(dropped.window_high, points[4].distance);

        // with five points only, the one left out leaves no window
        let error = fit(&points[1..], last / 1.0999).unwrap_err().to_string();
        assert!(error.contains("no 5 points in a row") && error.contains("4 of 5"), "{error}");
    }

    #[test]
    fn a_point_inside_the_filter_splits_the_windows() {
        let mut points = on_line(400.0 * PS, 20.0 * PS, &[-34.0, -33.0, -32.0, -31.0, -30.0, -29.0, -28.0, -27.0, -26.0]);
        points[4].delay = 100.0 * PS;
        let error = fit(&points, 500.0 * PS).unwrap_err().to_string();
        assert!(error.contains("8 of 9"), "{error}");
    }

    #[test]
    fn a_delay_that_does_not_fall_between_fitted_neighbours_fails() {
        // the fourth point a hair above, at and a hair below the third
        let line = on_line(400.0 * PS, 20.0 * PS, &[-34.0, -33.0, -32.0, -31.0, -30.0, -29.0]);
        for (shift, fails) in [(1e-3 * PS, true), (0.0, true), (-1e-3 * PS, false)] {
            let mut points = line.clone();
            points[3].delay = points[2].delay + shift;
            let result = fit(&points, 300.0 * PS);
            assert_eq!(result.is_err(), fails, "{shift:e}: {result:?}");
            if fails {
                let error = result.unwrap_err().to_string();
                assert!(error.contains("does not fall") && error.contains(&format!("{:e}", points[3].distance)), "{error}");
            }
        }
        // a rise next to a point that the filter leaves out is not fitted, so it stands
        let mut points = line.clone();
        points[5].delay = 100.0 * PS;
        assert!(fit(&points, 300.0 * PS).is_ok());
    }

    #[test]
    fn too_few_points_fail() {
        let points = on_line(400.0 * PS, 20.0 * PS, &[-34.0, -33.0, -32.0, -31.0]);
        assert!(fit(&points, 500.0 * PS).is_err());
        assert!(fit(&[], 500.0 * PS).is_err());
    }

    #[test]
    fn a_slope_that_is_not_negative_has_no_resolution() {
        let rising = on_line(1000.0 * PS, -5.0 * PS, &[-34.0, -33.0, -32.0, -31.0, -30.0]);
        let error = fit(&rising, 500.0 * PS).unwrap_err().to_string();
        assert!(error.contains("no resolution"), "{error}");
        let flat = on_line(1000.0 * PS, 0.0, &[-34.0, -33.0, -32.0, -31.0, -30.0]);
        assert!(fit(&flat, 500.0 * PS).unwrap_err().to_string().contains("no resolution"));
    }

    #[test]
    fn bad_points_and_settled_delays_fail() {
        let good = on_line(400.0 * PS, 20.0 * PS, &[-34.0, -33.0, -32.0, -31.0, -30.0]);
        assert!(fit(&good, 500.0 * PS).is_ok());
        for settled in [0.0, -500.0 * PS, f64::NAN, f64::INFINITY] {
            assert!(fit(&good, settled).is_err(), "{settled}");
        }
        for bad in [0.0, -1e-15, f64::NAN, f64::INFINITY] {
            let mut points = good.clone();
            points[2].distance = bad;
            let error = fit(&points, 500.0 * PS).unwrap_err().to_string();
            assert!(error.contains("point 2"), "{error}");
            let mut points = good.clone();
            points[3].delay = bad;
            assert!(fit(&points, 500.0 * PS).unwrap_err().to_string().contains("point 3"));
        }
        let mut twice = good.clone();
        twice[1].distance = twice[0].distance;
        assert!(fit(&twice, 500.0 * PS).unwrap_err().to_string().contains("two points at the distance"));
    }

    #[test]
    fn mtbf_by_hand() {
        // tau 25 ps, T0 40 us, setup 80 ps at 300 MHz and 150 MHz (bc -l, scale=60):
        //   S = 1/300e6 - 80e-12 = 3.253333333333333333e-9 s
        //   S / tau = 130.133333333333333333
        //   exp(130.133333333333333333) = 3.28237788825559724349e56
        //   T0 f_clk f_D = 40e-6 * 300e6 * 150e6 = 1.8e12
        //   MTBF = 3.28237788825559724349e56 / 1.8e12 = 1.82354327125310957972e44 s
        let settling = settling(CLOCK, 80.0 * PS).unwrap();
        assert!(relative(settling, 3.2533333333333333e-9) < 1e-15);
        let value = mtbf(25.0 * PS, 40e-6, settling, CLOCK, DATA).unwrap();
        assert!(relative(value, 1.8235432712531096e44) < 1e-12, "{value:e}");
    }

    #[test]
    fn the_table_rises_with_s() {
        let table = mtbf_table(25.0 * PS, 40e-6, &[1e-9, 2e-9, 3e-9], CLOCK, DATA).unwrap();
        assert_eq!(table.len(), 3);
        for (settling, value) in &table {
            assert_eq!(*value, mtbf(25.0 * PS, 40e-6, *settling, CLOCK, DATA).unwrap());
        }
        // each ns more multiplies MTBF by exp(40)
        assert!(relative(table[1].1 / table[0].1, 40f64.exp()) < 1e-12);
        assert!(table[0].1 < table[1].1 && table[1].1 < table[2].1);
        assert!(mtbf_table(25.0 * PS, 40e-6, &[], CLOCK, DATA).is_err());
        assert!(mtbf_table(25.0 * PS, 40e-6, &[1e-9, f64::NAN], CLOCK, DATA).is_err());
    }

    #[test]
    fn mtbf_needs_positive_tau_t0_and_rates() {
        let settling = 3e-9;
        assert!(mtbf(25.0 * PS, 40e-6, settling, CLOCK, DATA).is_ok());
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(mtbf(bad * PS, 40e-6, settling, CLOCK, DATA).is_err());
            assert!(mtbf(25.0 * PS, bad, settling, CLOCK, DATA).is_err());
            assert!(mtbf(25.0 * PS, 40e-6, settling, bad, DATA).is_err());
            assert!(mtbf(25.0 * PS, 40e-6, settling, CLOCK, bad).is_err());
            assert!(mtbf_table(bad * PS, 40e-6, &[settling], CLOCK, DATA).is_err());
        }
        // S / tau past about 709 does not fit a double
        assert!(mtbf(25.0 * PS, 40e-6, 18e-9, CLOCK, DATA).unwrap_err().to_string().contains("overflows"));
        assert!(super::settling(0.0, 80.0 * PS).is_err());
        assert!(super::settling(CLOCK, 1.0 / CLOCK).is_err());
    }

    fn row(edge: &str) -> Metastability {
        let fit = fit(&two_slopes(edge == "rise"), 500.0 * PS).unwrap();
        Metastability::new("sky130_fd_sc_hd__dfxtp_2", edge, -1.0 / 3.0 * 1e-10, &fit, 500.0 * PS, 80.0 * PS, 17.0 * PS).unwrap()
    }

    #[test]
    fn rows_read_back_to_the_same_doubles() {
        let rows = vec![row("rise"), row("fall")];
        assert!(relative(rows[0].k, 20.0 / 17.0) < 1e-12);
        let text = to_csv(&rows).unwrap();
        assert!(text.starts_with("cell,edge,t_m,tau,T0,window_low,window_high,settled,setup,S,mtbf_300_150,fo4,K\n"), "{text}");
        let read = parse_csv(&text).unwrap();
        assert_eq!(read, rows);
        for (before, after) in rows.iter().zip(&read) {
            assert!(before.numbers().iter().zip(after.numbers()).all(|(a, b)| a.to_bits() == b.to_bits()));
            let recomputed = mtbf(after.tau, after.t0, after.settling, CLOCK, DATA).unwrap();
            assert!(relative(recomputed, after.mtbf) < 1e-9);
        }
    }

    /// The text with one field of one line replaced; line 1 is the header.
    fn garble(text: &str, line: usize, column: usize, value: &str) -> String {
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        let mut fields: Vec<&str> = lines[line - 1].split(',').collect();
        fields[column] = value;
        lines[line - 1] = fields.join(",");
        lines.join("\n") + "\n"
    }

    #[test]
    fn a_garbled_file_names_its_line() {
        let text = to_csv(&[row("rise"), row("fall")]).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let error = |text: String| format!("{:#}", parse_csv(&text).unwrap_err());

        assert!(error(garble(&text, 1, 4, "t0")).contains("line 1: the header"));
        assert!(error(text.replacen("K\n", "K,extra\n", 1)).contains("line 1: the header"));
        let short = format!("{}\n{}\n{}\n", lines[0], lines[1], lines[2].rsplit_once(',').unwrap().0);
        assert!(error(short).contains("line 3: 12 columns"));
        let message = error(garble(&text, 2, 3, "2e-11x"));
        assert!(message.contains("line 2: tau \"2e-11x\" is not a number"), "{message}");
        assert!(error(garble(&text, 3, 2, "")).contains("line 3: t_m \"\" is not a number"));
        assert!(error(garble(&text, 3, 10, "inf")).contains("line 3: mtbf_300_150"));
        assert!(error(garble(&text, 2, 12, "NaN")).contains("line 2: K"));
        assert!(error(garble(&text, 3, 1, "falling")).contains("line 3"));
        assert!(error(garble(&text, 2, 0, "")).contains("line 2"));
        let twice = format!("{}\n{}\n{}\n", lines[0], lines[1], lines[1]);
        assert!(error(twice).contains("line 3"));
        assert!(error(format!("{}\n", lines[0])).contains("no rows"));
        assert!(error(String::new()).contains("line 1"));

        let folder = std::env::temp_dir().join(format!("imsettle-fit-{}", std::process::id()));
        let path = folder.join("metastability.csv");
        write_csv(&path, &[row("rise")]).unwrap();
        assert_eq!(read_csv(&path).unwrap(), vec![row("rise")]);
        assert!(format!("{:#}", read_csv(&folder.join("missing.csv")).unwrap_err()).contains("missing.csv"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_row_that_cannot_be_written_is_refused() {
        let mut comma = row("rise");
        comma.cell = "a,b".into();
        assert!(to_csv(&[comma]).is_err());
        assert!(to_csv(&[row("rise"), row("rise")]).is_err());
        let mut infinite = row("fall");
        infinite.mtbf = f64::INFINITY;
        assert!(to_csv(&[infinite]).is_err());
        let fit = fit(&two_slopes(true), 500.0 * PS).unwrap();
        assert!(Metastability::new("c", "rise", 0.0, &fit, 500.0 * PS, 80.0 * PS, 0.0).is_err());
        assert!(Metastability::new("c", "up", 0.0, &fit, 500.0 * PS, 80.0 * PS, 17.0 * PS).is_err());
    }

    #[test]
    fn the_filter_can_come_from_another_delay() {
        // five points on a line of tau 20 ps; unmarked points never enter a window, in any order
        let points: Vec<Point> = (1..=6).map(|k| Point { distance: k as f64 * 1e-13, delay: 400e-12 - 20e-12 * (k as f64 * 1e-13).ln() }).collect();
        let all = [true; 6];
        assert!((fit_where(&points, 300e-12, &all).unwrap().tau - 20e-12).abs() < 1e-18);
        let mut first_out = all;
        first_out[0] = false;
        let fitted = fit_where(&points, 300e-12, &first_out).unwrap();
        assert_eq!(fitted.window_low, 2e-13);
        let mut two_out = first_out;
        two_out[5] = false;
        assert!(fit_where(&points, 300e-12, &two_out).is_err());
        assert!(fit_where(&points, 300e-12, &all[..5]).is_err());
    }
}

