use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use std::sync::Arc;

use super::Bench;
use super::constraint::{ConstraintTable, GrowingSweep, Sweep};
use crate::deck::Template;
use crate::kit::liberty::KitLibrary;
use crate::liberty::Axes;
use crate::engine::{Group, Outcome, Request};
use crate::search::{Criterion, Found, Judged, Rounds, Search, Settings};

/// Tolerances of the metastable point and the sweeps near it.
pub const META_OPTIONS: &str = "reltol=1e-8 abstol=1e-16 vntol=1e-10";
/// The metastable point's bisection stops at this bracket. The tolerances decide the point to a few
/// 1e-15 s (it moved by under 1e-14 s from reltol=1e-7 to 1e-8), so a finer bracket adds nothing.
pub const META_RESOLUTION: f64 = 1e-16;
/// Every fitted point lies at least this many bracket widths from the metastable point.
pub const CLEARANCE: f64 = 10.0;

/// Distances from the metastable point: nine points a level at steps of 10, 1, 0.1 and 0.01 ps.
pub fn distances() -> Vec<f64> {
    levels(&[-11, -12, -13, -14], 9, 1)
}

/// The denser sweep that verify fits by the same rule: at each level steps a third as long over the
/// same span (27 points from one step to nine and two thirds), and a last level of nine points at
/// 0.001 ps, so three times the points and more down to a 0.001 ps step.
pub fn denser_distances() -> Vec<f64> {
    let mut all: Vec<f64> = [-11, -12, -13, -14]
        .iter()
        .flat_map(|decade| (3..=29).map(move |k| crate::kit::shift(k as f64, *decade) / 3.0))
        .collect();
    all.extend((1..=9).map(|k| crate::kit::shift(k as f64, -15)));
    all.sort_by(f64::total_cmp);
    all
}

/// Nine points a level at steps of 10^decade, from one step on.
fn levels(decades: &[i32], count: usize, split: usize) -> Vec<f64> {
    let mut all: Vec<f64> = decades
        .iter()
        .flat_map(|decade| (1..=count).map(move |k| crate::kit::shift(k as f64, *decade) / split as f64))
        .collect();
    all.sort_by(f64::total_cmp);
    all
}

/// One measured point of the refined sweep.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MetaPoint {
    /// seconds beyond the metastable point, on the capture side
    pub distance: f64,
    /// clock-to-Q from the clock's threshold crossing; of a latch, from its closing edge, which is
    /// negative where the output crossed before the latch closed
    pub delay: f64,
    /// of a latch: the same crossing timed from the data, which the pushout filter looks at
    pub data_delay: Option<f64>,
}

impl MetaSweep {
    /// The points and the pushout filter of the fit. A latch's point where the output crossed
    /// before the latch closed is never fitted.
    pub fn fit_points(&self) -> Result<(Vec<crate::fit::Point>, Vec<bool>)> {
        let threshold = (1.0 + crate::search::DEGRADE) * self.settled;
        let mut points = Vec::new();
        let mut pushed = Vec::new();
        for point in &self.points {
            match point.data_delay {
                None => pushed.push(point.delay > threshold),
                Some(_) if point.delay <= 0.0 => continue,
                Some(data_delay) => pushed.push(data_delay > threshold),
            }
            points.push(crate::fit::Point { distance: point.distance, delay: point.delay });
        }
        Ok((points, pushed))
    }

    pub fn fit(&self) -> Result<crate::fit::Fit> {
        let (points, pushed) = self.fit_points()?;
        crate::fit::fit_where(&points, self.settled, &pushed)
    }
}

/// The metastable point of one edge of the data pin and the sweep near it.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MetaSweep {
    pub pin: String,
    pub related_pin: String,
    /// rise or fall of the data pin
    pub edge: String,
    pub clock_slew: f64,
    pub data_slew: f64,
    /// the bracket of the metastable point; t_m is its middle
    pub low: f64,
    pub high: f64,
    pub t_m: f64,
    /// settled clock-to-Q and pushout setup of the setup search at the same slews
    pub settled: f64,
    pub setup: f64,
    pub pass_fail_setup: f64,
    pub points: Vec<MetaPoint>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Phase {
    Sweep,
    Setup,
    Point,
    Near,
    Done,
}

/// The metastable point by pass-fail bisection at tight tolerances, from the pass-fail bracket of
/// the setup search at the first slews, then clock-to-Q at fixed distances on the capture side.
/// The offset sweep and the setup search are the same points as the constraint table's, so in a
/// whole run they come from the cache.
pub struct Metastability {
    table: ConstraintTable,
    tight: ConstraintTable,
    distances: Vec<f64>,
    phase: Phase,
    growing: GrowingSweep,
    sweep: Option<Sweep>,
    setup: Option<Search>,
    found: Option<Found>,
    point: Option<Search>,
    asked: Vec<f64>,
    result: Option<MetaSweep>,
    /// name of the run folder under the cell's
    purpose: String,
}

impl Metastability {
    /// `table` runs at the table tolerance and `tight` at META_OPTIONS; both are benches of the
    /// setup check of one edge.
    pub fn new(table: ConstraintTable, tight: ConstraintTable, distances: Vec<f64>) -> Result<Metastability> {
        if !table.kind.timing_type.starts_with("setup") || table.kind != tight.kind {
            bail!("{}: the metastable point is found on the setup bench of one edge", table.label);
        }
        if table.state_count() != 1 || tight.state_count() != 1 {
            bail!("{}: the metastable point is found in one bench state, not in {}", table.label, table.state_count());
        }
        Ok(Metastability { table, tight, distances, phase: Phase::Sweep, growing: GrowingSweep::default(), sweep: None, setup: None, found: None, point: None, asked: Vec::new(), result: None, purpose: "metastability".into() })
    }

    /// A sweep near a metastable point already found, as verify runs it, in run folders named for
    /// its purpose.
    pub fn near(table: ConstraintTable, tight: ConstraintTable, known: &MetaSweep, distances: Vec<f64>, purpose: &str) -> Result<Metastability> {
        let mut search = Metastability::new(table, tight, distances)?;
        search.purpose = purpose.to_string();
        search.result = Some(MetaSweep { points: Vec::new(), ..known.clone() });
        search.phase = Phase::Near;
        Ok(search)
    }

    /// The two benches, to start another sweep near the same point.
    pub fn into_benches(self) -> (ConstraintTable, ConstraintTable) {
        (self.table, self.tight)
    }

    pub fn finish(&self) -> Result<MetaSweep> {
        if self.phase != Phase::Done {
            bail!("{}: the metastability sweep has not ended", self.table.label);
        }
        self.result.clone().context("no result")
    }

    fn first(&self) -> (f64, f64) {
        self.table.first_slews()
    }
}

/// The distances must all clear the bracket by CLEARANCE widths.
pub fn check_clearance(distances: &[f64], low: f64, high: f64) -> Result<()> {
    let width = high - low;
    match distances.iter().find(|distance| !(**distance >= CLEARANCE * width)) {
        Some(distance) => bail!("a point at {distance:e} s lies within {CLEARANCE} bracket widths ({width:e} s) of the metastable point"),
        None => Ok(()),
    }
}

impl Group for Metastability {
    fn name(&self) -> String {
        format!("{} {}", self.table.label, self.purpose)
    }

    fn job(&self) -> String {
        format!("{}/{}_{}", self.table.cell, self.purpose, self.table.kind.label().replace(' ', "_"))
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        let (clock_slew, data_slew) = self.first();
        let (bench, offsets) = match self.phase {
            Phase::Sweep => (&self.table, self.growing.offsets()),
            Phase::Setup => (&self.table, self.setup.as_mut().context("no setup search")?.propose()?),
            Phase::Point => (&self.tight, self.point.as_mut().context("no bisection")?.propose()?),
            Phase::Near => {
                let result = self.result.as_ref().context("no metastable point")?;
                check_clearance(&self.distances, result.low, result.high)?;
                (&self.tight, self.distances.iter().map(|distance| result.t_m + distance).collect())
            }
            Phase::Done => return Ok(vec![]),
        };
        self.asked = offsets.clone();
        offsets.into_iter().map(|offset| bench.request(0, offset, clock_slew, data_slew)).collect()
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let bench = if matches!(self.phase, Phase::Point | Phase::Near) { &self.tight } else { &self.table };
        let judged = self.asked.iter().zip(&outcomes).map(|(offset, outcome)| bench.judge(0, *offset, outcome)).collect::<Result<Vec<Judged>>>()?;
        let (clock_slew, data_slew) = self.first();
        match self.phase {
            Phase::Sweep => {
                let Some(sweep) = self.growing.accept(judged, clock_slew, data_slew)? else { return Ok(()) };
                let (low, high) = sweep.boundary()?;
                self.setup = Some(Search::new(low, high, self.table.settings(0, clock_slew, data_slew))?);
                self.sweep = Some(sweep);
                self.phase = Phase::Setup;
            }
            Phase::Setup => {
                let search = self.setup.as_mut().context("no setup search")?;
                search.accept(judged)?;
                if search.done() {
                    let found = search.finish()?;
                    let (low, high) = search.bracket();
                    let settings = Settings { resolution: META_RESOLUTION, criterion: Criterion::PassFail, reference: 0.0 };
                    self.point = Some(Search::new(low, high, settings)?);
                    self.found = Some(found);
                    self.phase = Phase::Point;
                }
            }
            Phase::Point => {
                let search = self.point.as_mut().context("no bisection")?;
                search.accept(judged)?;
                if search.done() {
                    let (low, high) = search.bracket();
                    let found = self.found.as_ref().context("no setup")?;
                    self.result = Some(MetaSweep {
                        pin: self.table.constraint().pin.clone(),
                        related_pin: self.table.constraint().related_pin.clone(),
                        edge: if self.table.kind.rising { "rise".into() } else { "fall".into() },
                        clock_slew,
                        data_slew,
                        low,
                        high,
                        t_m: 0.5 * (low + high),
                        settled: found.settled.context("the setup search has no settled delay")?,
                        setup: found.second,
                        pass_fail_setup: found.pass_fail,
                        points: Vec::new(),
                    });
                    self.phase = Phase::Near;
                }
            }
            Phase::Near => {
                let result = self.result.as_mut().context("no metastable point")?;
                let mut points = Vec::new();
                for (distance, point) in self.distances.iter().zip(&judged) {
                    let Some(delay) = point.delay.filter(|_| point.captured) else {
                        bail!("no capture at {distance:e} s beyond the metastable point {:e} s", result.t_m);
                    };
                    let meta = if self.table.kind.latch {
                        let closing = point.closing.with_context(|| format!("no crossing after the closing edge at {distance:e} s beyond the metastable point"))?;
                        MetaPoint { distance: *distance, delay: closing, data_delay: Some(delay) }
                    } else {
                        MetaPoint { distance: *distance, delay, data_delay: None }
                    };
                    points.push(meta);
                }
                result.points = points;
                self.phase = Phase::Done;
            }
            Phase::Done => bail!("outcomes after the end"),
        }
        Ok(())
    }
}

/// The metastable point and the sweep near it for each asked edge of the data pin of the cell's
/// setup check, at the first slews of its table.
pub fn groups(bench: &Bench, shipped: &KitLibrary, template: Arc<Template>, loads: &[f64], edges: &[&str]) -> Result<Vec<Metastability>> {
    let Some(constraint) = bench.cell.constraints.iter().find(|constraint| constraint.timing_type.starts_with("setup")) else {
        return Ok(Vec::new());
    };
    let load = *loads.get(1).context("the clock arc's load index has fewer than two entries")?;
    let table_setup = ConstraintTable::setup(bench, constraint, load, super::TABLE_OPTIONS)?;
    let tight_setup = ConstraintTable::setup(bench, constraint, load, META_OPTIONS)?;
    let mut groups = Vec::new();
    for edge in edges {
        let rising = match *edge {
            "rise" => true,
            "fall" => false,
            other => bail!("edge {other} is neither rise nor fall"),
        };
        let name = if rising { "rise_constraint" } else { "fall_constraint" };
        let grid = shipped.table(&bench.cell.name, &constraint.pin, &constraint.related_pin, &constraint.timing_type, name, Axes::RelatedConstrained)?.table;
        let table = ConstraintTable::measured(bench, template.clone(), table_setup.clone(), constraint, rising, grid.index_1.clone(), grid.index_2.clone(), load)?;
        let tight = ConstraintTable::measured(bench, template.clone(), tight_setup.clone(), constraint, rising, grid.index_1.clone(), grid.index_2.clone(), load)?;
        groups.push(Metastability::new(table, tight, distances())?);
    }
    Ok(groups)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nine_points_a_level_over_four_decades() {
        let all = distances();
        assert_eq!(all.len(), 36);
        assert_eq!(all[0], 1e-14);
        assert_eq!(all[8], 9e-14);
        assert_eq!(all[9], 1e-13);
        assert_eq!(all[35], 9e-11);
    }

    #[test]
    fn the_denser_sweep_has_three_times_the_points_down_to_a_thousandth_of_a_picosecond() {
        let all = denser_distances();
        assert_eq!(all.len(), 3 * 36 + 9);
        assert_eq!(all[0], 1e-15);
        assert_eq!(all[9], 1e-14);
        assert!((all.last().unwrap() - 29e-11 / 3.0).abs() < 1e-24);
        assert!(all.windows(2).all(|pair| pair[1] > pair[0] * (1.0 + 1e-9)), "two points at one distance");
    }

    fn sweep(points: Vec<MetaPoint>) -> MetaSweep {
        MetaSweep { pin: "D".into(), related_pin: "GATE".into(), edge: "rise".into(), clock_slew: 1e-11, data_slew: 1e-11, low: 0.0, high: 1e-16, t_m: 5e-17, settled: 200e-12, setup: 50e-12, pass_fail_setup: 40e-12, points }
    }

    #[test]
    fn a_latch_point_that_crossed_before_the_close_is_never_fitted() {
        let point = |distance: f64, closing: f64, data: f64| MetaPoint { distance, delay: closing, data_delay: Some(data) };
        // the filter looks at the delay from the data: 221 ps passes 10% over 200 ps, 219 ps does not
        let (points, pushed) = sweep(vec![point(1e-14, 150e-12, 400e-12), point(2e-14, -5e-12, 230e-12), point(3e-14, 120e-12, 219e-12), point(4e-14, 110e-12, 221e-12)]).fit_points().unwrap();
        assert_eq!(points.iter().map(|p| p.distance).collect::<Vec<_>>(), vec![1e-14, 3e-14, 4e-14]);
        assert_eq!(pushed, vec![true, false, true]);
        // a flop's own delay decides
        let flop = |distance: f64, delay: f64| MetaPoint { distance, delay, data_delay: None };
        let (_, pushed) = sweep(vec![flop(1e-14, 221e-12), flop(2e-14, 219e-12)]).fit_points().unwrap();
        assert_eq!(pushed, vec![true, false]);
    }

    #[test]
    fn fitted_points_clear_the_bracket_by_ten_widths() {
        // a bracket of 1e-16 s allows 1e-15 s and refuses anything nearer
        assert!(check_clearance(&[1e-15, 1e-14], 0.0, 1e-16).is_ok());
        assert!(check_clearance(&[0.99e-15, 1e-14], 0.0, 1e-16).is_err());
        assert!(check_clearance(&[1e-14, 0.99e-15], 0.0, 1e-16).is_err());
        assert!(check_clearance(&[f64::NAN], 0.0, 1e-16).is_err());
    }
}
