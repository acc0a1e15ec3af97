use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Arc;

use super::Bench;
use crate::cell::Constraint;
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::kit::liberty::KitLibrary;
use crate::liberty::Axes;
use crate::search::{self, Criterion, Decision, Found, Judged, Reference, Rounds, Search, SecondFound, SecondSearch, Settings};
use crate::table::{Table, merged};

/// Error allowed between a constraint table and a search of the same point.
pub const BOUND_SECONDS: f64 = 2e-12;
/// Refinement passes allowed on each axis. Each pass adds a point to every interval whose cell
/// misses; the dfxtp_2 and dlxtp_1 tables of design review R13 needed more than two, and the dfrtp_1
/// recovery still missed by 2.1 ps after four.
pub const PASSES: usize = 6;
/// Offsets of the sweep at the first slews, in the constraint's own sense.
pub const SWEEP_FROM: f64 = -200e-12;
pub const SWEEP_TO: f64 = 200e-12;
pub const SWEEP_STEP: f64 = 10e-12;
/// Windows of the same size that the sweep may add above or below the first. The shipped ss setup of
/// dfxtp_2 with a falling D is 266 ps at the first slews, past the first window.
pub const SWEEP_WIDENINGS: i64 = 4;
/// Largest time step of the constraint benches. At 5 ps the dfxtp_2 setup delays moved by at most
/// 0.13 ps against a 1 ps step, at a quarter of the run time.
pub const TIME_STEP: f64 = 5e-12;
/// Room for the output to settle after the last input edge, before the capture is read.
const SETTLE: f64 = 1.5e-9;
/// The settled reference lies beyond the pass-fail boundary by both full ramps and this.
const REFERENCE_MARGIN: f64 = 200e-12;
/// Half width of the first bracket of a point added to a searched grid, around the interpolated
/// value of the table's criterion, and the far end of the bracket of a missed centre. On the kit's
/// grid the centres of dfxtp_2 and dlxtp_1 missed interpolation by at most 13.8 ps (imsettle measure
/// on 2026-12-23, before this refinement); a bracket that misses is widened.
const PREDICTED: f64 = 20e-12;

/// Which check, which edge of the constrained pin, and the levels that the bench drives.
#[derive(Clone, Debug, PartialEq)]
pub struct Kind {
    pub timing_type: String,
    pub rising: bool,
    /// a transparent latch, timed from its data to the closing edge of its enable
    pub latch: bool,
}

/// Levels of the constrained pin through one point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Levels {
    /// at the operating point
    pub start: bool,
    /// at a flop's first clock edge, which stores it
    pub stored: bool,
    /// before the move at the offset
    pub prior: bool,
    /// after the move at the offset
    pub next: bool,
}

impl Kind {
    /// Setup and recovery: a pass is the capture that the tested edge lets through. Hold and
    /// removal: a pass keeps what stood before the tested edge.
    pub fn setup(&self) -> bool {
        self.timing_type.starts_with("setup") || self.timing_type.starts_with("recovery")
    }

    /// Recovery and removal time the release of an asynchronous pin.
    pub fn asynchronous(&self) -> bool {
        self.timing_type.starts_with("recovery") || self.timing_type.starts_with("removal")
    }

    /// Levels under the stated history: the pin starts at the level opposite to its prior one, so
    /// that the prior level arrives by a transition. A flop stores the level that the capture must
    /// move away from, so every capture is an output edge; a latch is transparent until it closes,
    /// so its output follows the prior level. The first clock edge of a recovery or removal stores D
    /// with the pin idle, so that Q reaches the forced level by a transition when the pin asserts.
    pub fn levels(&self) -> Levels {
        let (from, to) = if self.rising { (false, true) } else { (true, false) };
        let stored = if self.latch || (self.setup() && !self.asynchronous()) { from } else { to };
        Levels { start: !from, stored, prior: from, next: to }
    }

    /// The level of the pin once a latch has closed: back to the prior level after a setup, so that a
    /// capture that did not hold shows.
    pub fn last(&self) -> bool {
        let levels = self.levels();
        if self.setup() { levels.prior } else { levels.next }
    }

    /// The level of the pin that a passing capture sees: the new one for setup and recovery, the
    /// prior one for hold and removal. What it leaves on the output comes from the function.
    pub fn target(&self) -> bool {
        let levels = self.levels();
        if self.setup() { levels.next } else { levels.prior }
    }

    /// The offset from which the settled reference is counted, where the boundary lies below it. A
    /// release near the clock edge slows the capture by some picoseconds, so a recovery's reference
    /// is counted from offset 0 and not from a boundary where the release trails the clock edge.
    pub fn reference_from(&self) -> f64 {
        if self.timing_type.starts_with("recovery") { 0.0 } else { f64::NEG_INFINITY }
    }

    pub fn table_name(&self) -> &'static str {
        if self.rising { "rise_constraint" } else { "fall_constraint" }
    }

    pub fn label(&self) -> String {
        format!("{} {}", self.timing_type, if self.rising { "rise" } else { "fall" })
    }
}

/// What the cell went through before the tested edges. Hold moves by several picoseconds with
/// the time that a flop's master or a latch's internal nodes had to settle, so every bench states it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct History {
    /// every state-setting edge ends this long before the tested edges
    pub settle: f64,
    /// of a flop: the clock falls this long before the capture edge, between their threshold
    /// crossings, whatever `settle` asks of the other edges
    pub clock_low: Option<f64>,
    /// the constrained pin holds its prior level from the operating point instead of reaching it
    /// by a transition
    pub operating_point: bool,
}

/// The history of every written value.
pub const HISTORY: History = History { settle: 2e-9, clock_low: None, operating_point: false };

impl History {
    pub fn settled(settle: f64) -> History {
        History { settle, ..HISTORY }
    }

    /// Whether a bench of this kind can run under it. A flop's hold stores the level opposite to the
    /// captured one from the data pin, so its prior level always arrives by a transition, and so does
    /// the asserted level of a recovery or removal.
    pub fn check(&self, kind: &Kind) -> Result<()> {
        if self.operating_point && kind.asynchronous() {
            bail!("the first clock edge of a {} stores D with the pin idle, and the pin asserts after it, so the asserted level cannot come from the operating point", kind.label());
        }
        if self.operating_point && !kind.latch && !kind.setup() {
            bail!("the first clock edge of a flop's {} stores the level that a failure leaves, so the prior level cannot come from the operating point", kind.label());
        }
        if self.clock_low.is_some() && kind.latch {
            bail!("a latch has no clock low before its closing edge");
        }
        if !(self.settle > 0.0) || self.clock_low.is_some_and(|low| !(low > 0.0)) {
            bail!("a history needs positive times, not {self:?}");
        }
        Ok(())
    }

    pub fn describe(&self) -> String {
        match (self.operating_point, self.clock_low) {
            (true, _) => "prior level from the operating point".to_string(),
            (false, Some(low)) => format!("clock low for {:.1} ps", low * 1e12),
            (false, None) => format!("state-setting edges {:.0} ns before", self.settle * 1e9),
        }
    }
}

/// Edge times of one point of a flop. The offset is `x` from the data threshold crossing to the
/// clock's, positive when data leads. The data pin reaches its stored level, the first clock edge
/// stores it, the pin reaches its prior level while the clock is high (or, `after_fall`, once the
/// clock has fallen), and the clock falls; each of these ends at least `history.settle` before the
/// tested edges.
#[derive(Clone, Debug, PartialEq)]
pub struct Timeline {
    pub early: f64,
    pub first: f64,
    pub before: f64,
    pub fall: f64,
    pub capture: f64,
    pub moved: f64,
    pub read: f64,
    pub stop: f64,
}

/// Ramps of the edges that only set a state before the timed edges: the first clock edge and its
/// fall, and the data's moves to its stored and prior levels (a latch: also its move back once
/// closed). They take the ramps of the grid's first slews at every point, so that a slow point
/// does not spend its time on edges that nothing is measured from; at the first slews they equal
/// the timed ramps.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SetRamps {
    pub clock_rise: f64,
    pub clock_fall: f64,
    pub data: f64,
}

/// Shares of a ramp before its threshold crossing.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shares {
    pub clock: f64,
    pub clock_fall: f64,
    pub data: f64,
}

pub fn timeline(x: f64, clock_ramp: f64, data_ramp: f64, set: SetRamps, shares: Shares, history: History, after_fall: bool, load: f64) -> Result<Timeline> {
    let early = 0.2e-9;
    let first = early + set.data + 0.3e-9;
    let high = first + set.clock_rise + 0.5e-9;
    let tested = |earliest: f64| earliest + (clock_ramp * shares.clock).max(x + data_ramp * shares.data);
    let (before, clock_threshold, fall) = match (history.clock_low, after_fall) {
        (None, false) => {
            let fall = high + set.data + 0.3e-9;
            (high, tested(fall + set.clock_fall + history.settle), fall)
        }
        // The clock falls as it does for a move while it is high, and the move follows its fall.
        (None, true) => {
            let fall = high + set.data + 0.3e-9;
            let before = fall + set.clock_fall + 0.3e-9;
            (before, tested(before + set.data + history.settle), fall)
        }
        (Some(_), true) => bail!("a move after the clock's fall cannot end {:.1} ns before a capture that follows a short low clock", history.settle * 1e9),
        (Some(low), false) => {
            let data_set = high + set.data;
            let threshold = tested(data_set + history.settle).max(data_set + 0.3e-9 + set.clock_fall * shares.clock_fall + low);
            (high, threshold, threshold - low - set.clock_fall * shares.clock_fall)
        }
    };
    let capture = clock_threshold - clock_ramp * shares.clock;
    let moved = clock_threshold - x - data_ramp * shares.data;
    let stop = (capture + clock_ramp).max(moved + data_ramp) + SETTLE + 12e3 * load;
    Ok(Timeline { early, first, before, fall, capture, moved, read: stop - 20e-12, stop })
}

/// The axes along which a missed cell bends, from the grid alone: the error of linear interpolation
/// at the middle of the cell's interval is about h^2/8 times the second derivative, which three
/// neighbouring grid points give along each axis. An axis is chosen when its estimate is at least
/// half the other's, so a cell that bends both ways grows both.
pub fn bending_axes(table: &Table, i: usize, j: usize) -> [bool; 2] {
    let along = |index: &[f64], k: usize, value: &dyn Fn(usize) -> f64| -> f64 {
        if index.len() < 3 {
            return f64::INFINITY;
        }
        let first = k.saturating_sub(1).min(index.len() - 3);
        let (x0, x1, x2) = (index[first], index[first + 1], index[first + 2]);
        let (y0, y1, y2) = (value(first), value(first + 1), value(first + 2));
        let second = 2.0 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0);
        let width = index[k + 1] - index[k];
        second.abs() * width * width / 8.0
    };
    let clock = along(&table.index_1, i, &|k| table.values[k][j]).max(along(&table.index_1, i, &|k| table.values[k][j + 1]));
    let data = along(&table.index_2, j, &|k| table.values[i][k]).max(along(&table.index_2, j, &|k| table.values[i + 1][k]));
    [clock >= 0.5 * data, data >= 0.5 * clock]
}

/// Edge times of one point of a latch. The offset is `x` from the data threshold crossing to the
/// closing edge's, positive when data leads. The enable is high from the operating point; the pin
/// reaches its prior level at least `history.settle` before the tested edges and moves back once
/// the latch is closed.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchTimeline {
    pub before: f64,
    pub close: f64,
    pub moved: f64,
    pub back: f64,
    pub read: f64,
    pub stop: f64,
}

pub fn latch_timeline(x: f64, close_ramp: f64, data_ramp: f64, set: SetRamps, close_share: f64, data_share: f64, history: History, load: f64) -> LatchTimeline {
    let before = 0.2e-9;
    let earliest = before + set.data + history.settle;
    let close_threshold = earliest + (close_ramp * close_share).max(x + data_ramp * data_share);
    let close = close_threshold - close_ramp * close_share;
    let moved = close_threshold - x - data_ramp * data_share;
    let back = (close + close_ramp).max(moved + data_ramp) + SETTLE;
    let stop = back + set.data + SETTLE + 12e3 * load;
    LatchTimeline { before, close, moved, back, read: stop - 20e-12, stop }
}

/// A sweep of the offset at the first slews: every point's capture and delay.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub clock_slew: f64,
    pub data_slew: f64,
    pub points: Vec<Judged>,
}

/// Offsets of sweep window `window`: 0 is SWEEP_FROM to SWEEP_TO, 1 the same span just above it and -1
/// just below.
pub fn window_offsets(window: i64) -> Vec<f64> {
    let steps = ((SWEEP_TO - SWEEP_FROM) / SWEEP_STEP).round() as i64;
    (0..=steps).map(|k| crate::kit::shift(SWEEP_FROM / SWEEP_STEP + (window * (steps + 1) + k) as f64, -11)).collect()
}

/// The sweep as it grows: where every point so far failed it goes on above, and where every point
/// passed it goes on below, at most SWEEP_WIDENINGS windows away from the first.
#[derive(Clone, Debug, Default)]
pub struct GrowingSweep {
    window: i64,
    points: Vec<Judged>,
}

impl GrowingSweep {
    pub fn offsets(&self) -> Vec<f64> {
        window_offsets(self.window)
    }

    /// Takes the points of the last window, and gives the whole sweep once it holds a boundary.
    pub fn accept(&mut self, judged: Vec<Judged>, clock_slew: f64, data_slew: f64) -> Result<Option<Sweep>> {
        self.points.extend(judged);
        self.points.sort_by(|a, b| a.offset.total_cmp(&b.offset));
        let sweep = Sweep { clock_slew, data_slew, points: self.points.clone() };
        let captured = sweep.points.iter().filter(|point| point.captured).count();
        let side = match captured {
            0 => 1,
            all if all == sweep.points.len() => -1,
            _ => {
                sweep.boundary()?;
                return Ok(Some(sweep));
            }
        };
        if (self.window + side).abs() > SWEEP_WIDENINGS {
            sweep.boundary().with_context(|| format!("from {:e} s to {:e} s", sweep.points[0].offset, sweep.points[sweep.points.len() - 1].offset))?;
        }
        self.window += side;
        Ok(None)
    }
}

impl Sweep {
    /// The last failing offset and the first passing one above it.
    pub fn boundary(&self) -> Result<(f64, f64)> {
        let fail = self.points.iter().filter(|point| !point.captured).map(|point| point.offset).fold(f64::NEG_INFINITY, f64::max);
        let pass = self.points.iter().filter(|point| point.captured && point.offset > fail).map(|point| point.offset).fold(f64::INFINITY, f64::min);
        if !fail.is_finite() || !pass.is_finite() {
            let captured = self.points.iter().filter(|point| point.captured).count();
            bail!("the offset sweep shows no capture boundary ({captured} of {} points captured)", self.points.len());
        }
        Ok((fail, pass))
    }
}

/// A grid cell's centre: bilinear interpolation of its four corners, and the table's criterion
/// simulated at that value less and plus the bound. Only a centre that misses is searched, for the
/// size of its miss, and only where it stays in the final grid.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintCentre {
    pub clock_slew: f64,
    pub data_slew: f64,
    pub interpolated: f64,
    /// where the boundary lies against interpolated -/+ BOUND_SECONDS
    pub decision: Decision,
    /// the searched boundary of a centre that misses in the final grid
    pub searched: Option<f64>,
    /// the centre belongs to a grid cell of the final table
    pub last: bool,
}

impl ConstraintCentre {
    pub fn miss(&self) -> bool {
        self.decision != Decision::Within
    }

    /// The size of a searched miss.
    pub fn missed_by(&self) -> Option<f64> {
        self.searched.map(|searched| (self.interpolated - searched).abs())
    }
}

/// One constraint table of one edge of the constrained pin, on its final grid.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintTables {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    /// rise_constraint or fall_constraint
    pub table: String,
    /// pushout or disturbance; the Liberty table holds this criterion
    pub criterion: String,
    pub output: String,
    pub load: f64,
    /// pass-fail on the kit's grid, where the findings compare it; index_1 clock slews, index_2 data slews
    pub pass_fail: Table,
    /// the second criterion on the final grid
    pub second: Table,
    /// settled delay of the pushout reference, where the criterion has one
    pub settled: Option<Table>,
    pub added: [Vec<f64>; 2],
    pub centres: Vec<ConstraintCentre>,
    pub sweep: Sweep,
    pub simulated: usize,
    /// the first slews under other histories of the bench, beside the written value
    pub history: Vec<super::history::HistoryValue>,
}

type Key = (u64, u64);

fn key(clock_slew: f64, data_slew: f64) -> Key {
    (clock_slew.to_bits(), data_slew.to_bits())
}

/// The worst over states at one point; pass-fail is searched on the kit's grid alone.
#[derive(Clone, Debug)]
struct Value {
    pass_fail: Option<f64>,
    second: f64,
    settled: Option<f64>,
}

fn worst_value(found: &[Found]) -> Result<Value> {
    let second = search::worst(&found.iter().map(|f| f.second).collect::<Vec<_>>())?;
    let settled = found.iter().find(|f| f.second == second).and_then(|f| f.settled);
    Ok(Value { pass_fail: Some(search::worst(&found.iter().map(|f| f.pass_fail).collect::<Vec<_>>())?), second, settled })
}

fn worst_second(found: &[SecondFound]) -> Result<Value> {
    let values = found.iter().map(|f| f.second.context("a decision has no boundary")).collect::<Result<Vec<_>>>()?;
    let second = search::worst(&values)?;
    let settled = found.iter().find(|f| f.second == Some(second)).and_then(|f| f.settled);
    Ok(Value { pass_fail: None, second, settled })
}

/// Where the largest boundary over states lies against a bracket, from each state's decision: above
/// it if any state's is, below it if every state's is, else within.
pub fn worst_decision(decisions: &[Decision]) -> Result<Decision> {
    if decisions.is_empty() {
        bail!("no state to decide");
    }
    Ok(if decisions.contains(&Decision::Above) {
        Decision::Above
    } else if decisions.iter().all(|decision| *decision == Decision::Below) {
        Decision::Below
    } else {
        Decision::Within
    })
}

/// The point added to an interval of a slew axis: the midpoint of the logarithms, rounded to 0.1 ps,
/// because the slews span 150 to 1 and the constraints bend most at the short ones.
pub fn added_slew(low: f64, high: f64) -> f64 {
    let middle = (low * high).sqrt();
    crate::kit::shift((crate::kit::shift(middle, 13)).round(), -13)
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Place {
    Grid(Key),
    Centre(Key),
    Miss(Key),
}

enum Searching {
    Both(Search),
    Second(SecondSearch),
}

struct Job {
    place: Place,
    clock_slew: f64,
    data_slew: f64,
    state: usize,
    search: Searching,
}

impl Job {
    fn rounds(&mut self) -> &mut dyn Rounds {
        match &mut self.search {
            Searching::Both(search) => search,
            Searching::Second(search) => search,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Phase {
    Sweep,
    Searches,
    Done,
}

/// One state of the other pins, from the function, and for an asynchronous pin the clock level
/// while it asserts. Each state is searched and the worst one is kept.
#[derive(Clone, Debug)]
pub struct State {
    pub name: String,
    pub levels: crate::function::Levels,
    /// the clock is high (true) or low while the asynchronous pin asserts; None for a data pin
    pub assertion_clock: Option<bool>,
}

/// Clock levels at which the constrained pin asserts before the tested edges: both for an
/// asynchronous pin, because charge left on undriven nodes of the cell while it is asserted
/// depends on the clock level, and Liberty cannot say which one a design gives.
pub fn assertion_clocks(function: &crate::function::Function, constraint: &Constraint) -> Vec<Option<bool>> {
    match function.asynchronous_pin(&constraint.pin) {
        Some(_) => vec![Some(true), Some(false)],
        None => vec![None],
    }
}

/// The name of a side state with the clock level of the assertion: "D, asserted with CLK low".
pub fn assertion_name(side: &str, clock: &str, assertion_clock: Option<bool>) -> String {
    match assertion_clock {
        Some(high) => format!("{side}, asserted with {clock} {}", if high { "high" } else { "low" }),
        None => side.to_string(),
    }
}

/// The states of one constraint's bench. A state that also fixes the stored value is refused,
/// because the first clock edge of the bench sets it.
pub fn states(bench: &Bench, constraint: &Constraint) -> Result<Vec<State>> {
    let function = &bench.function;
    let context = || format!("{} {} of {}", bench.cell.name, constraint.timing_type, constraint.pin);
    let mut states = Vec::new();
    for side in crate::function::constraint_states(function, constraint).with_context(context)? {
        let name = side.describe(&function.state);
        if side.stored.is_some() {
            bail!("{}: the state {name} fixes the stored value, which this bench sets with its first clock edge", context());
        }
        for assertion_clock in assertion_clocks(function, constraint) {
            states.push(State { name: assertion_name(&name, &function.clock, assertion_clock), levels: side.levels.clone(), assertion_clock });
        }
    }
    Ok(states)
}

/// Edges of the constrained pin that get a table: both for a data pin, and for an asynchronous pin
/// its release alone, rising where its idle level is high.
pub fn edges(function: &crate::function::Function, constraint: &Constraint) -> Vec<bool> {
    match function.asynchronous_pin(&constraint.pin) {
        Some(pin) => vec![pin.inactive()],
        None => vec![true, false],
    }
}

/// Searches of one constraint table: the offset sweep, the kit's grid under both criteria, the
/// centres of its cells, and the points added where interpolation misses a centre by more than 2 ps.
pub struct ConstraintTable {
    pub label: String,
    pub cell: String,
    constraint: Constraint,
    pub kind: Kind,
    /// pushout, or else disturbance around the level that a pass leaves
    pushout: bool,
    resolution: f64,
    history: History,
    setup: Arc<Setup>,
    states: Vec<State>,
    /// the output's level after a pass, in each state
    targets: Vec<bool>,
    /// states of the written table that this history cannot set up
    left_out: Vec<String>,
    template: Arc<Template>,
    kit: [Vec<f64>; 2],
    clock_slews: Vec<f64>,
    data_slews: Vec<f64>,
    added: [Vec<f64>; 2],
    passes: [usize; 2],
    header: crate::kit::Header,
    vdd: f64,
    load: f64,
    phase: Phase,
    /// the offset sweep of each state, whose boundary brackets that state's searches
    growing: Vec<GrowingSweep>,
    sweeps: Vec<Option<Sweep>>,
    jobs: Vec<Job>,
    values: BTreeMap<Key, Value>,
    centres: BTreeMap<Key, ConstraintCentre>,
    /// settled delays of the decided centres, for the search of a miss
    centre_settled: BTreeMap<Key, Option<f64>>,
    asked: Vec<(usize, usize)>,
    simulated: usize,
    /// second-criterion table of the last complete grid, and pass-fail on the kit's grid
    known: Option<(Table, Table)>,
}

impl ConstraintTable {
    pub fn new(bench: &Bench, template: Arc<Template>, setup: Arc<Setup>, constraint: &Constraint, rising: bool, clock_slews: Vec<f64>, data_slews: Vec<f64>, load: f64, resolution: f64) -> Result<ConstraintTable> {
        if clock_slews.len() < 2 || data_slews.len() < 2 {
            bail!("{} {} {}: the grid needs at least two slews on each axis", bench.cell.name, constraint.pin, constraint.timing_type);
        }
        let states = states(bench, constraint)?;
        let kind = Kind { timing_type: constraint.timing_type.clone(), rising, latch: bench.cell.latch.is_some() };
        let pushout = match constraint.criterion.as_str() {
            "pushout" => true,
            "disturbance" => false,
            other => bail!("unknown criterion {other}"),
        };
        let short = crate::kit::short_name(&bench.cell.name).to_string();
        let label = format!("{short} {}->{} {}", constraint.related_pin, constraint.pin, kind.label());
        let targets = states.iter().map(|state| target(&bench.function, constraint, &kind, &state.levels).with_context(|| format!("{label}, state {}", state.name))).collect::<Result<Vec<_>>>()?;
        let count = states.len();
        Ok(ConstraintTable {
            label,
            cell: short,
            constraint: constraint.clone(),
            kind,
            pushout,
            resolution,
            history: HISTORY,
            setup,
            states,
            targets,
            left_out: Vec::new(),
            template,
            kit: [clock_slews.clone(), data_slews.clone()],
            clock_slews,
            data_slews,
            added: [Vec::new(), Vec::new()],
            passes: [0, 0],
            header: bench.header.clone(),
            vdd: bench.vdd(),
            load,
            phase: Phase::Sweep,
            growing: vec![GrowingSweep::default(); count],
            sweeps: vec![None; count],
            jobs: Vec::new(),
            values: BTreeMap::new(),
            centres: BTreeMap::new(),
            centre_settled: BTreeMap::new(),
            asked: Vec::new(),
            simulated: 0,
            known: None,
        })
    }

    /// The same bench under another history, for the sensitivity of its first slews. A short low
    /// clock leaves no room for an assertion after the clock's fall, so it keeps the states that
    /// assert while the clock is high.
    pub fn with_history(mut self, history: History) -> Result<ConstraintTable> {
        history.check(&self.kind).with_context(|| self.label.clone())?;
        if history.clock_low.is_some() {
            let (kept, dropped): (Vec<_>, Vec<_>) = self.states.drain(..).zip(self.targets.drain(..)).partition(|(state, _)| state.assertion_clock != Some(false));
            self.left_out = dropped.into_iter().map(|(state, _)| state.name).collect();
            (self.states, self.targets) = kept.into_iter().unzip();
            if self.states.is_empty() {
                bail!("{}: no state can run under {}", self.label, history.describe());
            }
            self.growing.truncate(self.states.len());
            self.sweeps.truncate(self.states.len());
        }
        self.history = history;
        Ok(self)
    }

    /// States of the written table that this bench does not search.
    pub fn left_out(&self) -> &[String] {
        &self.left_out
    }

    pub fn history(&self) -> History {
        self.history
    }

    pub fn state_count(&self) -> usize {
        self.states.len()
    }

    pub fn state_name(&self, state: usize) -> &str {
        &self.states[state].name
    }

    /// The criterion of the table in one state: a disturbance is judged around the level that a
    /// pass leaves there.
    pub fn criterion(&self, state: usize) -> Criterion {
        if self.pushout {
            return Criterion::Pushout { degrade: search::DEGRADE };
        }
        Criterion::Disturbance { band: search::BAND, vdd: self.vdd, rail: if self.targets[state] { self.vdd } else { 0.0 } }
    }

    /// Deck-wide values of one constraint's bench, shared by both edges and both checks of its pin,
    /// so that their points run in the same decks. Each pin beside the clock and the constrained one
    /// is held by a source whose level each point sets, as its state asks.
    pub fn setup(bench: &Bench, constraint: &Constraint, load: f64, options: &str) -> Result<Arc<Setup>> {
        let mut side: Vec<String> = states(bench, constraint)?.into_iter().flat_map(|state| state.levels.into_keys()).collect();
        side.sort();
        side.dedup();
        let side_sources = side.iter().map(|pin| format!("Vside_{pin} held_{pin} 0 {{side_{pin}*vdd}}\nRside_{pin} held_{pin} {pin} 1")).collect::<Vec<_>>().join("\n");
        let thresholds = &bench.header.thresholds;
        let level = |pct: f64| number(bench.vdd() * pct / 100.0);
        let others: Vec<&str> = bench.cell.outputs().map(|pin| pin.name.as_str()).filter(|name| *name != constraint.output).collect();
        let side_loads = others.iter().map(|name| format!("Cside_{name} {name} 0 {}", number(load))).collect::<Vec<_>>().join("\n");
        let mut values = vec![
            ("clock", constraint.related_pin.clone()),
            ("data", constraint.pin.clone()),
            ("output", constraint.output.clone()),
            ("side_loads", side_loads),
            ("side_sources", side_sources),
            ("v_clock", level(thresholds.input_rise)),
            ("v_output_rise", level(thresholds.output_rise)),
            ("v_output_fall", level(thresholds.output_fall)),
        ];
        // A latch closes on a falling edge and is timed from its data.
        if bench.cell.latch.is_some() {
            values[5] = ("v_clock", level(thresholds.input_fall));
            values.push(("v_data_rise", level(thresholds.input_rise)));
            values.push(("v_data_fall", level(thresholds.input_fall)));
        }
        Ok(bench.setup(options, &values))
    }

    /// The measured table at the search resolution.
    pub fn measured(bench: &Bench, template: Arc<Template>, setup: Arc<Setup>, constraint: &Constraint, rising: bool, clock_slews: Vec<f64>, data_slews: Vec<f64>, load: f64) -> Result<ConstraintTable> {
        ConstraintTable::new(bench, template, setup, constraint, rising, clock_slews, data_slews, load, search::RESOLUTION)
    }

    pub fn constraint(&self) -> &Constraint {
        &self.constraint
    }

    /// The first index of both axes, where the sweep and metastability run.
    pub fn first_slews(&self) -> (f64, f64) {
        (self.clock_slews[0], self.data_slews[0])
    }

    fn ramps(&self, clock_slew: f64, data_slew: f64) -> (f64, f64, f64) {
        (self.header.ramp(clock_slew, true), self.header.ramp(clock_slew, false), self.header.ramp(data_slew, self.kind.rising))
    }

    /// Ramps of the state-setting edges: those of the first slews of the grid. Every move of the data
    /// pin before the offset, and a latch's move back, runs towards the prior level.
    fn set_ramps(&self) -> SetRamps {
        let (clock_slew, data_slew) = self.first_slews();
        SetRamps { clock_rise: self.header.ramp(clock_slew, true), clock_fall: self.header.ramp(clock_slew, false), data: self.header.ramp(data_slew, self.kind.levels().prior) }
    }

    /// Levels of this bench: under the stated history, or with the prior level from the operating point.
    fn levels(&self) -> Levels {
        let mut levels = self.kind.levels();
        if self.history.operating_point {
            levels.start = levels.stored;
        }
        levels
    }

    /// Point parameters of an offset in the constraint's own sense, in one state.
    pub fn point(&self, state: usize, offset: f64, clock_slew: f64, data_slew: f64) -> Result<Point> {
        let side = self.states.get(state).with_context(|| format!("{}: no state {state}", self.label))?;
        let mut point = self.timed(side.assertion_clock == Some(false), offset, clock_slew, data_slew).with_context(|| format!("{}, state {}", self.label, side.name))?;
        for (pin, high) in &side.levels {
            point.params.insert(format!("side_{pin}"), if *high { 1.0 } else { 0.0 });
        }
        Ok(point)
    }

    fn timed(&self, after_fall: bool, offset: f64, clock_slew: f64, data_slew: f64) -> Result<Point> {
        let (clock_ramp, clock_fall, data_ramp) = self.ramps(clock_slew, data_slew);
        let thresholds = &self.header.thresholds;
        // share of a ramp before its threshold crossing; a falling ramp crosses its threshold late
        let data_share = if self.kind.rising { thresholds.input_rise / 100.0 } else { 1.0 - thresholds.input_fall / 100.0 };
        let fall_share = 1.0 - thresholds.input_fall / 100.0;
        let x = if self.kind.setup() { offset } else { -offset };
        let set = self.set_ramps();
        let levels = self.levels();
        let level = |high: bool| if high { 1.0 } else { 0.0 };
        if self.kind.latch {
            let times = latch_timeline(x, clock_fall, data_ramp, set, fall_share, data_share, self.history, self.load);
            return Ok(Point::new(&[
                ("offset", offset),
                ("clk_slew", clock_slew),
                ("data_slew", data_slew),
                ("clk_ramp", clock_fall),
                ("data_ramp", data_ramp),
                ("set_data", set.data),
                ("load", self.load),
                ("start", level(levels.start)),
                ("prior", level(levels.prior)),
                ("final", level(levels.next)),
                ("last", level(self.kind.last())),
                ("before", times.before),
                ("capture", times.close),
                ("move", times.moved),
                ("back", times.back),
                ("read", times.read),
                ("tstop", times.stop),
                ("tstep", TIME_STEP),
            ]));
        }
        let shares = Shares { clock: thresholds.input_rise / 100.0, clock_fall: fall_share, data: data_share };
        let times = timeline(x, clock_ramp, data_ramp, set, shares, self.history, after_fall, self.load)?;
        Ok(Point::new(&[
            ("offset", offset),
            ("clk_slew", clock_slew),
            ("data_slew", data_slew),
            ("clk_ramp", clock_ramp),
            ("data_ramp", data_ramp),
            ("set_rise", set.clock_rise),
            ("set_fall", set.clock_fall),
            ("set_data", set.data),
            ("load", self.load),
            ("start", level(levels.start)),
            ("stored", level(levels.stored)),
            ("prior", level(levels.prior)),
            ("final", level(levels.next)),
            ("early", times.early),
            ("first", times.first),
            ("before", times.before),
            ("fall", times.fall),
            ("capture", times.capture),
            ("move", times.moved),
            ("watch", times.capture.min(times.moved)),
            ("read", times.read),
            ("tstop", times.stop),
            ("tstep", TIME_STEP),
        ]))
    }

    pub fn request(&self, state: usize, offset: f64, clock_slew: f64, data_slew: f64) -> Result<Request> {
        Ok(Request { template: self.template.clone(), setup: self.setup.clone(), point: self.point(state, offset, clock_slew, data_slew)?, optional: ["delay_rise", "delay_fall", "closing_rise", "closing_fall"].map(String::from).to_vec() })
    }

    /// Capture, delay and output extremes of one outcome in one state.
    pub fn judge(&self, state: usize, offset: f64, outcome: &Outcome) -> Result<Judged> {
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
        let end = get("q_end")?;
        let high = *self.targets.get(state).with_context(|| format!("no state {state}"))?;
        let target = if high { self.vdd } else { 0.0 };
        let other = self.vdd - target;
        let captured = if (end - target).abs() <= search::BAND * self.vdd {
            true
        } else if (end - other).abs() <= search::BAND * self.vdd {
            false
        } else {
            bail!("{} settles at {end:.3} V, near neither rail, at offset {offset:e}", self.constraint.output);
        };
        let delay = outcome.get(if high { "delay_rise" } else { "delay_fall" }).copied();
        let closing = if self.kind.latch { outcome.get(if high { "closing_rise" } else { "closing_fall" }).copied() } else { None };
        Ok(Judged { offset, captured, delay, closing, low: get("q_low")?, high: get("q_high")? })
    }

    fn bracket(&self, state: usize, clock_slew: f64, data_slew: f64) -> Result<(f64, f64)> {
        let sweep = self.sweeps.get(state).and_then(Option::as_ref).context("no sweep yet")?;
        let (fail, pass) = sweep.boundary()?;
        let (first_clock, _, first_data) = self.ramps(sweep.clock_slew, sweep.data_slew);
        let (clock_ramp, _, data_ramp) = self.ramps(clock_slew, data_slew);
        let extra = (clock_ramp + data_ramp) - (first_clock + first_data);
        Ok((fail - extra, pass + extra))
    }

    pub fn settings(&self, state: usize, clock_slew: f64, data_slew: f64) -> Settings {
        let (clock_ramp, _, data_ramp) = self.ramps(clock_slew, data_slew);
        Settings { resolution: self.resolution, criterion: self.criterion(state), reference: clock_ramp + data_ramp + REFERENCE_MARGIN }
    }

    /// A search of both criteria from `[low, high]` in one state.
    pub fn search(&self, state: usize, low: f64, high: f64, clock_slew: f64, data_slew: f64) -> Result<Search> {
        Ok(Search::new(low, high, self.settings(state, clock_slew, data_slew))?.counted_from(self.kind.reference_from()))
    }

    /// The settled reference of a point whose pass-fail boundary is not searched: both full ramps and
    /// 200 ps beyond the boundary interpolated on the kit's grid.
    fn reference(&self, pass_fail: &Table, clock_slew: f64, data_slew: f64) -> Result<Reference> {
        let boundary = pass_fail.at(clock_slew, data_slew)?.max(self.kind.reference_from());
        Ok(if self.pushout { Reference::At(boundary + self.settings(0, clock_slew, data_slew).reference) } else { Reference::None })
    }

    fn cells(&self) -> Vec<(usize, usize)> {
        (0..self.clock_slews.len() - 1).flat_map(|i| (0..self.data_slews.len() - 1).map(move |j| (i, j))).collect()
    }

    fn cell_key(&self, i: usize, j: usize) -> Key {
        let low = key(self.clock_slews[i], self.data_slews[j]);
        let high = key(self.clock_slews[i + 1], self.data_slews[j + 1]);
        (low.0 ^ high.0.rotate_left(17), low.1 ^ high.1.rotate_left(17))
    }

    fn centre(&self, i: usize, j: usize) -> (f64, f64) {
        (0.5 * (self.clock_slews[i] + self.clock_slews[i + 1]), 0.5 * (self.data_slews[j] + self.data_slews[j + 1]))
    }

    /// The next wave: grid points not yet searched (the kit's under both criteria from the sweep's
    /// bracket, the added ones under the second around the interpolated value), or else the centres
    /// of cells not yet decided, or else the misses of the final grid, searched for their size.
    fn start_wave(&mut self) -> Result<()> {
        let mut grid = Vec::new();
        for clock_slew in &self.clock_slews {
            for data_slew in &self.data_slews {
                if !self.values.contains_key(&key(*clock_slew, *data_slew)) {
                    grid.push((*clock_slew, *data_slew));
                }
            }
        }
        if !grid.is_empty() {
            for (clock_slew, data_slew) in grid {
                let place = Place::Grid(key(clock_slew, data_slew));
                for state in 0..self.states.len() {
                    let settings = self.settings(state, clock_slew, data_slew);
                    let search = match &self.known {
                        None => {
                            let (low, high) = self.bracket(state, clock_slew, data_slew)?;
                            Searching::Both(self.search(state, low, high, clock_slew, data_slew)?)
                        }
                        Some((second, pass_fail)) => {
                            let predicted = second.at(clock_slew, data_slew)?;
                            Searching::Second(SecondSearch::new(predicted - PREDICTED, predicted + PREDICTED, settings, self.reference(pass_fail, clock_slew, data_slew)?)?)
                        }
                    };
                    self.jobs.push(Job { place, clock_slew, data_slew, state, search });
                }
            }
            return Ok(());
        }
        let (second, pass_fail) = self.known.clone().context("no complete grid yet")?;
        let mut centres = Vec::new();
        let mut misses = Vec::new();
        for (i, j) in self.cells() {
            let cell = self.cell_key(i, j);
            match self.centres.get(&cell) {
                None => centres.push((cell, self.centre(i, j))),
                Some(centre) if centre.miss() && centre.searched.is_none() => misses.push((cell, centre.clone())),
                Some(_) => {}
            }
        }
        if !centres.is_empty() {
            for (cell, (clock_slew, data_slew)) in centres {
                let interpolated = second.at(clock_slew, data_slew)?;
                for state in 0..self.states.len() {
                    let settings = self.settings(state, clock_slew, data_slew);
                    let search = SecondSearch::decide(interpolated - BOUND_SECONDS, interpolated + BOUND_SECONDS, settings, self.reference(&pass_fail, clock_slew, data_slew)?)?;
                    self.jobs.push(Job { place: Place::Centre(cell), clock_slew, data_slew, state, search: Searching::Second(search) });
                }
            }
            return Ok(());
        }
        for (cell, centre) in misses {
            let (low, high) = match centre.decision {
                Decision::Below => (centre.interpolated - PREDICTED, centre.interpolated - BOUND_SECONDS),
                Decision::Above => (centre.interpolated + BOUND_SECONDS, centre.interpolated + PREDICTED),
                Decision::Within => continue,
            };
            let reference = match self.centre_settled.get(&cell).copied().flatten() {
                Some(delay) => Reference::Known(delay),
                None => self.reference(&pass_fail, centre.clock_slew, centre.data_slew)?,
            };
            for state in 0..self.states.len() {
                let search = SecondSearch::new(low, high, self.settings(state, centre.clock_slew, centre.data_slew), reference)?;
                self.jobs.push(Job { place: Place::Miss(cell), clock_slew: centre.clock_slew, data_slew: centre.data_slew, state, search: Searching::Second(search) });
            }
        }
        Ok(())
    }

    fn table(&self, clock_slews: &[f64], data_slews: &[f64], pick: impl Fn(&Value) -> Option<f64>) -> Result<Table> {
        let values = clock_slews
            .iter()
            .map(|clock_slew| {
                data_slews
                    .iter()
                    .map(|data_slew| self.values.get(&key(*clock_slew, *data_slew)).and_then(&pick).context("grid point not searched"))
                    .collect()
            })
            .collect::<Result<Vec<Vec<f64>>>>()?;
        Table::new(clock_slews.to_vec(), data_slews.to_vec(), values)
    }

    fn second_table(&self) -> Result<Table> {
        self.table(&self.clock_slews, &self.data_slews, |value| Some(value.second))
    }

    fn kit_pass_fail(&self) -> Result<Table> {
        self.table(&self.kit[0], &self.kit[1], |value| value.pass_fail)
    }

    /// After a wave of grid points the centres follow. After a wave of centres, every cell that misses
    /// adds the logarithmic midpoint of its interval to each axis along which it bends, at most
    /// PASSES times an axis; a pass that adds nothing leaves the misses of the final grid to be
    /// searched for their size, and then the table is done.
    fn end_wave(&mut self) -> Result<()> {
        let mut grid: BTreeMap<Key, Vec<Found>> = BTreeMap::new();
        let mut added: BTreeMap<Key, Vec<SecondFound>> = BTreeMap::new();
        let mut decided: BTreeMap<Key, (f64, f64, Vec<SecondFound>)> = BTreeMap::new();
        let mut measured: BTreeMap<Key, Vec<SecondFound>> = BTreeMap::new();
        for job in self.jobs.drain(..) {
            let context = || format!("state {} at clock slew {:e}, data slew {:e}", job.state, job.clock_slew, job.data_slew);
            match job.search {
                Searching::Both(search) => {
                    let found = search.finish().with_context(context)?;
                    self.simulated += found.simulated;
                    let Place::Grid(key) = job.place else { bail!("a search under both criteria off the grid") };
                    grid.entry(key).or_default().push(found);
                }
                Searching::Second(search) => {
                    let found = search.finish().with_context(context)?;
                    self.simulated += found.simulated;
                    match job.place {
                        Place::Grid(key) => added.entry(key).or_default().push(found),
                        Place::Centre(key) => decided.entry(key).or_insert_with(|| (job.clock_slew, job.data_slew, Vec::new())).2.push(found),
                        Place::Miss(key) => measured.entry(key).or_default().push(found),
                    }
                }
            }
        }
        let grid_wave = !grid.is_empty() || !added.is_empty();
        for (key, found) in grid {
            self.values.insert(key, worst_value(&found)?);
        }
        for (key, found) in added {
            self.values.insert(key, worst_second(&found)?);
        }
        if grid_wave {
            let pass_fail = match &self.known {
                Some((_, pass_fail)) => pass_fail.clone(),
                None => self.kit_pass_fail()?,
            };
            self.known = Some((self.second_table()?, pass_fail));
            return self.next_wave();
        }
        if !measured.is_empty() {
            for (cell, found) in measured {
                let value = worst_second(&found)?;
                let centre = self.centres.get_mut(&cell).context("a measured miss without its centre")?;
                centre.searched = Some(value.second);
            }
            self.phase = Phase::Done;
            return Ok(());
        }

        let second = self.second_table()?;
        let mut grow: [Vec<f64>; 2] = [Vec::new(), Vec::new()];
        for (i, j) in self.cells() {
            let cell = self.cell_key(i, j);
            let Some((clock_slew, data_slew, found)) = decided.remove(&cell) else { continue };
            let decision = worst_decision(&found.iter().map(|f| f.decision.context("a centre without a decision")).collect::<Result<Vec<_>>>()?)?;
            let interpolated = second.at(clock_slew, data_slew)?;
            let centre = ConstraintCentre { clock_slew, data_slew, interpolated, decision, searched: None, last: false };
            if centre.miss() {
                let bounds = [(self.clock_slews[i], self.clock_slews[i + 1]), (self.data_slews[j], self.data_slews[j + 1])];
                for (axis, bends) in bending_axes(&second, i, j).into_iter().enumerate() {
                    if bends {
                        grow[axis].push(added_slew(bounds[axis].0, bounds[axis].1));
                    }
                }
            }
            self.centre_settled.insert(cell, found.iter().find_map(|f| f.settled));
            self.centres.insert(cell, centre);
        }
        if !decided.is_empty() {
            bail!("{} decided centres belong to no cell of the grid", decided.len());
        }
        for (axis, points) in grow.into_iter().enumerate() {
            if points.is_empty() || self.passes[axis] >= PASSES {
                continue;
            }
            self.passes[axis] += 1;
            let index = if axis == 0 { &mut self.clock_slews } else { &mut self.data_slews };
            let wider = merged(index, &points);
            self.added[axis].extend(wider.iter().filter(|point| !index.contains(point)));
            self.added[axis].sort_by(f64::total_cmp);
            *index = wider;
        }
        self.next_wave()
    }

    fn next_wave(&mut self) -> Result<()> {
        self.start_wave()?;
        if self.jobs.is_empty() {
            self.phase = Phase::Done;
        }
        Ok(())
    }

    pub fn finish(&self) -> Result<ConstraintTables> {
        if self.phase != Phase::Done {
            bail!("{}: the search has not finished", self.label);
        }
        let current: Vec<Key> = self.cells().into_iter().map(|(i, j)| self.cell_key(i, j)).collect();
        let centres = self
            .centres
            .iter()
            .map(|(cell, centre)| {
                let mut centre = centre.clone();
                centre.last = current.contains(cell);
                centre
            })
            .collect();
        let settled = if self.pushout { Some(self.table(&self.clock_slews, &self.data_slews, |value| value.settled)?) } else { None };
        Ok(ConstraintTables {
            pin: self.constraint.pin.clone(),
            related_pin: self.constraint.related_pin.clone(),
            timing_type: self.constraint.timing_type.clone(),
            table: self.kind.table_name().to_string(),
            criterion: self.criterion(0).name().to_string(),
            output: self.constraint.output.clone(),
            load: self.load,
            pass_fail: self.kit_pass_fail()?,
            second: self.second_table()?,
            settled,
            added: self.added.clone(),
            centres,
            sweep: self.sweeps.first().cloned().flatten().context("no sweep")?,
            simulated: self.simulated + self.sweeps.iter().flatten().map(|sweep| sweep.points.len()).sum::<usize>(),
            history: Vec::new(),
        })
    }
}

impl Group for ConstraintTable {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        format!("{}/{}_{}_{}_{}", self.cell, self.constraint.timing_type, self.constraint.related_pin, self.constraint.pin, if self.kind.rising { "rise" } else { "fall" })
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        self.asked.clear();
        match self.phase {
            Phase::Sweep => {
                let (clock_slew, data_slew) = (self.clock_slews[0], self.data_slews[0]);
                let mut requests = Vec::new();
                for state in (0..self.states.len()).filter(|state| self.sweeps[*state].is_none()) {
                    let offsets = self.growing[state].offsets();
                    self.asked.push((state, offsets.len()));
                    for offset in offsets {
                        requests.push(self.request(state, offset, clock_slew, data_slew)?);
                    }
                }
                Ok(requests)
            }
            Phase::Searches => {
                let mut requests = Vec::new();
                for index in 0..self.jobs.len() {
                    let offsets = {
                        let job = &mut self.jobs[index];
                        job.rounds().propose().with_context(|| format!("clock slew {:e}, data slew {:e}", job.clock_slew, job.data_slew))?
                    };
                    let job = &self.jobs[index];
                    self.asked.push((index, offsets.len()));
                    for offset in offsets {
                        requests.push(self.request(job.state, offset, job.clock_slew, job.data_slew)?);
                    }
                }
                Ok(requests)
            }
            Phase::Done => Ok(vec![]),
        }
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        match self.phase {
            Phase::Sweep => {
                let (clock_slew, data_slew) = (self.clock_slews[0], self.data_slews[0]);
                let asked: usize = self.asked.iter().map(|(_, count)| count).sum();
                if outcomes.len() != asked {
                    bail!("{} outcomes for {asked} sweep points asked", outcomes.len());
                }
                let mut rest = outcomes.as_slice();
                for (state, count) in std::mem::take(&mut self.asked) {
                    let (mine, after) = rest.split_at(count);
                    rest = after;
                    let points = self.growing[state].offsets().into_iter().zip(mine).map(|(offset, outcome)| self.judge(state, offset, outcome)).collect::<Result<Vec<_>>>().with_context(|| format!("offset sweep, state {}", self.states[state].name))?;
                    if let Some(sweep) = self.growing[state].accept(points, clock_slew, data_slew).with_context(|| format!("state {}", self.states[state].name))? {
                        self.sweeps[state] = Some(sweep);
                    }
                }
                if self.sweeps.iter().any(Option::is_none) {
                    return Ok(());
                }
                self.phase = Phase::Searches;
                self.start_wave()
            }
            Phase::Searches => {
                let mut rest = outcomes.as_slice();
                for (index, count) in std::mem::take(&mut self.asked) {
                    if count == 0 {
                        continue;
                    }
                    let (mine, after) = rest.split_at(count);
                    rest = after;
                    let asked = self.jobs[index].rounds().asked().to_vec();
                    let state = self.jobs[index].state;
                    let judged = asked.iter().zip(mine).map(|(offset, outcome)| self.judge(state, *offset, outcome)).collect::<Result<Vec<_>>>()?;
                    let job = &mut self.jobs[index];
                    job.rounds().accept(judged).with_context(|| format!("clock slew {:e}, data slew {:e}", job.clock_slew, job.data_slew))?;
                }
                if self.jobs.iter_mut().all(|job| job.rounds().done()) {
                    self.end_wave()?;
                }
                Ok(())
            }
            Phase::Done => bail!("{}: outcomes after the end", self.label),
        }
    }
}

/// The output's level after a passing capture in one side state: the value that the clock edge stores
/// with the pin at the level that a pass sees, through the output's polarity. A recovery of a set pin
/// thus makes Q fall, and its removal keeps Q high.
pub fn target(function: &crate::function::Function, constraint: &Constraint, kind: &Kind, side: &crate::function::Levels) -> Result<bool> {
    let mut levels = side.clone();
    levels.insert(constraint.pin.clone(), kind.target());
    levels.insert(function.clock.clone(), true);
    let stored = function.captured(&levels, false)?;
    function.output(&constraint.output, stored)
}

/// The constraint bench of a flop or of a latch.
pub fn template(root: &Path, bench: &Bench) -> Result<Arc<Template>> {
    let name = if bench.cell.latch.is_some() { "constraint_latch" } else { "constraint" };
    Ok(Arc::new(Template::load(root, name)?))
}

/// Every constraint of a cell on the kit's grid of the same arc: both edges of a data pin, the
/// release of an asynchronous pin. The captured output carries the second load index of the clock arc.
pub fn cell_tables(bench: &Bench, shipped: &KitLibrary, template: Arc<Template>, loads: &[f64]) -> Result<CellConstraints> {
    let load = *loads.get(1).context("the clock arc's load index has fewer than two entries")?;
    let mut setups: Vec<((String, String, String), Arc<Setup>)> = Vec::new();
    let mut tables = Vec::new();
    for constraint in &bench.cell.constraints {
        let pins = (constraint.pin.clone(), constraint.related_pin.clone(), constraint.output.clone());
        let setup = match setups.iter().find(|(known, _)| *known == pins) {
            Some((_, setup)) => setup.clone(),
            None => {
                let setup = ConstraintTable::setup(bench, constraint, load, super::TABLE_OPTIONS)?;
                setups.push((pins, setup.clone()));
                setup
            }
        };
        for rising in edges(&bench.function, constraint) {
            let name = if rising { "rise_constraint" } else { "fall_constraint" };
            let grid = shipped.table(&bench.cell.name, &constraint.pin, &constraint.related_pin, &constraint.timing_type, name, Axes::RelatedConstrained)?.table;
            tables.push(ConstraintTable::measured(bench, template.clone(), setup.clone(), constraint, rising, grid.index_1.clone(), grid.index_2.clone(), load)?);
        }
    }
    Ok(CellConstraints::new(&bench.cell.name, tables))
}

/// Every constraint table of one cell as a single group, so that each round of all of them is
/// packed into the same decks.
pub struct CellConstraints {
    pub tables: Vec<ConstraintTable>,
    cell: String,
    counts: Vec<usize>,
}

impl CellConstraints {
    pub fn new(cell: &str, tables: Vec<ConstraintTable>) -> CellConstraints {
        CellConstraints { tables, cell: crate::kit::short_name(cell).to_string(), counts: Vec::new() }
    }

    pub fn finish(&self) -> Result<Vec<ConstraintTables>> {
        self.tables.iter().map(ConstraintTable::finish).collect()
    }
}

impl Group for CellConstraints {
    fn name(&self) -> String {
        format!("{} constraints", self.cell)
    }

    fn job(&self) -> String {
        format!("{}/constraints", self.cell)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        self.counts.clear();
        let mut requests = Vec::new();
        for table in self.tables.iter_mut() {
            let mine = table.propose().with_context(|| table.label.clone())?;
            self.counts.push(mine.len());
            requests.extend(mine);
        }
        Ok(requests)
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        if outcomes.len() != self.counts.iter().sum::<usize>() {
            bail!("{} outcomes for {} points asked", outcomes.len(), self.counts.iter().sum::<usize>());
        }
        let mut rest = outcomes.into_iter();
        for (table, count) in self.tables.iter_mut().zip(self.counts.clone()) {
            if count > 0 {
                let mine: Vec<Outcome> = rest.by_ref().take(count).collect();
                table.accept(mine).with_context(|| table.label.clone())?;
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kind(timing_type: &str, rising: bool) -> Kind {
        Kind { timing_type: timing_type.into(), rising, latch: false }
    }

    fn levels(start: bool, stored: bool, prior: bool, next: bool) -> Levels {
        Levels { start, stored, prior, next }
    }

    #[test]
    fn levels_make_every_capture_an_output_edge_and_bring_the_prior_level_by_a_transition() {
        assert_eq!(kind("setup_rising", true).levels(), levels(true, false, false, true));
        assert_eq!(kind("setup_rising", false).levels(), levels(false, true, true, false));
        assert_eq!(kind("hold_rising", true).levels(), levels(true, true, false, true));
        assert_eq!(kind("hold_rising", false).levels(), levels(false, false, true, false));
        for (timing_type, rising) in [("setup_rising", true), ("setup_rising", false), ("hold_rising", true), ("hold_rising", false)] {
            let kind = kind(timing_type, rising);
            assert_ne!(kind.levels().stored, kind.target(), "{timing_type} {rising}");
            assert_ne!(kind.levels().start, kind.levels().prior, "{timing_type} {rising}");
        }
        assert_eq!(kind("hold_rising", true).table_name(), "rise_constraint");
        // a recovery or removal stores with the pin idle and asserts it before the release
        for timing_type in ["recovery_rising", "removal_rising"] {
            assert_eq!(kind(timing_type, true).levels(), levels(true, true, false, true), "{timing_type}");
        }
        assert!(kind("recovery_rising", true).target() && !kind("removal_rising", true).target());
    }

    #[test]
    fn a_latch_follows_the_prior_level_before_a_hold_and_moves_back_after_a_setup() {
        let latch = |timing_type: &str, rising: bool| Kind { timing_type: timing_type.into(), rising, latch: true };
        assert_eq!(latch("setup_falling", true).levels(), levels(true, false, false, true));
        assert!(latch("setup_falling", true).target() && !latch("setup_falling", true).last());
        assert_eq!(latch("hold_falling", true).levels(), levels(true, false, false, true));
        assert!(!latch("hold_falling", true).target() && latch("hold_falling", true).last());
        assert_eq!(latch("hold_falling", false).levels(), levels(false, true, true, false));
        assert!(latch("hold_falling", false).target());
    }

    #[test]
    fn a_history_from_the_operating_point_is_refused_for_a_flop_hold_recovery_and_removal() {
        let from_operating_point = History { operating_point: true, ..HISTORY };
        assert!(from_operating_point.check(&kind("hold_rising", true)).is_err());
        assert!(from_operating_point.check(&kind("setup_rising", true)).is_ok());
        for timing_type in ["recovery_rising", "removal_rising"] {
            let reason = from_operating_point.check(&kind(timing_type, true)).unwrap_err().to_string();
            assert!(reason.contains("stores D with the pin idle"), "{reason}");
        }
        assert!(from_operating_point.check(&Kind { timing_type: "hold_falling".into(), rising: true, latch: true }).is_ok());
        let short_low = History { clock_low: Some(0.5e-9), ..HISTORY };
        assert!(short_low.check(&kind("hold_rising", true)).is_ok());
        assert!(short_low.check(&Kind { timing_type: "hold_falling".into(), rising: true, latch: true }).is_err());
        assert!(History { clock_low: Some(0.0), ..HISTORY }.check(&kind("hold_rising", true)).is_err());
        assert!(History::settled(-1e-9).check(&kind("hold_rising", true)).is_err());
    }

    /// State-setting ramps equal to the timed ones, and short against long timed ramps.
    fn set_cases(ramp: f64) -> [SetRamps; 2] {
        [SetRamps { clock_rise: ramp, clock_fall: ramp, data: ramp }, SetRamps { clock_rise: 16.7e-12, clock_fall: 16.7e-12, data: 16.7e-12 }]
    }

    const SHARES: Shares = Shares { clock: 0.5, clock_fall: 0.5, data: 0.5 };

    #[test]
    fn the_latch_timeline_closes_at_the_offset_and_moves_back_after() {
        let ramp = 2.5e-9;
        for set in set_cases(ramp) {
            for history in [HISTORY, History::settled(1e-9), History::settled(4e-9)] {
                for x in [-6e-9, 0.0, 0.05e-9, 6e-9] {
                    let t = latch_timeline(x, ramp, ramp, set, 0.5, 0.5, history, 1.5e-15);
                    // the prior level arrives at least the settling time before both tested edges
                    assert!(t.before + set.data + history.settle <= t.moved.min(t.close) + 1e-21, "{x}: {t:?}");
                    assert!(((t.close + 0.5 * ramp) - (t.moved + 0.5 * ramp) - x).abs() < 1e-21, "{x}: {t:?}");
                    assert!(t.back > t.close + ramp && t.back > t.moved + ramp && t.read > t.back + set.data && t.stop > t.read);
                }
            }
        }
        // short state-setting ramps shorten the slowest point
        let [slow, fast] = set_cases(ramp).map(|set| latch_timeline(0.0, ramp, ramp, set, 0.5, 0.5, HISTORY, 1.5e-15).stop);
        assert!(fast < slow - 4e-9, "{fast:e} against {slow:e}");
    }

    #[test]
    fn every_state_setting_edge_of_a_flop_ends_the_settling_time_before_the_tested_edges() {
        let ramp = 2.5e-9;
        for set in set_cases(ramp) {
            for history in [HISTORY, History::settled(1e-9), History::settled(4e-9)] {
                for x in [-6e-9, -0.1e-9, 0.0, 0.05e-9, 6e-9] {
                    let high = timeline(x, ramp, ramp, set, SHARES, history, false, 1.5e-15).unwrap();
                    let low = timeline(x, ramp, ramp, set, SHARES, history, true, 1.5e-15).unwrap();
                    // the move to the prior level comes while the clock is high, or after its fall
                    assert!(high.first + set.clock_rise < high.before && high.before + set.data < high.fall, "{x}: {high:?}");
                    assert!(low.first + set.clock_rise < low.fall && low.fall + set.clock_fall < low.before, "{x}: {low:?}");
                    assert_eq!((low.early, low.first, low.fall), (high.early, high.first, high.fall));
                    for t in [high, low] {
                        assert!(t.early + set.data < t.first, "{x}: {t:?}");
                        let tested = t.capture.min(t.moved);
                        for end in [t.early + set.data, t.first + set.clock_rise, t.before + set.data, t.fall + set.clock_fall] {
                            assert!(end + history.settle <= tested + 1e-21, "{x}: {t:?}");
                        }
                        // the offset between the two threshold crossings is exactly x
                        assert!(((t.capture + 0.5 * ramp) - (t.moved + 0.5 * ramp) - x).abs() < 1e-21, "{x}: {t:?}");
                        assert!(t.read > t.capture + ramp && t.read > t.moved + ramp && t.stop > t.read);
                    }
                }
            }
        }
        let [slow, fast] = set_cases(ramp).map(|set| timeline(0.0, ramp, ramp, set, SHARES, HISTORY, false, 1.5e-15).unwrap().stop);
        assert!(fast < slow - 7e-9, "{fast:e} against {slow:e}");
    }

    #[test]
    fn a_short_low_clock_falls_exactly_its_width_before_the_capture() {
        let set = set_cases(16.7e-12)[1];
        for low in [220.9e-12, 0.5e-9] {
            for x in [-0.3e-9, 0.0, 0.1e-9, 0.4e-9] {
                let history = History { clock_low: Some(low), ..HISTORY };
                let t = timeline(x, 16.7e-12, 16.7e-12, set, SHARES, history, false, 1.5e-15).unwrap();
                let width = (t.capture + 0.5 * 16.7e-12) - (t.fall + 0.5 * set.clock_fall);
                assert!((width - low).abs() < 1e-21, "{low:e} {x:e}: {width:e}");
                // the data pin still settles for the whole time before both tested edges
                assert!(t.before + set.data + history.settle <= t.capture.min(t.moved) + 1e-21, "{t:?}");
                assert!(t.before + set.data < t.fall, "{t:?}");
                // a move after the clock's fall would end less than 2 ns before the capture
                assert!(timeline(x, 16.7e-12, 16.7e-12, set, SHARES, history, true, 1.5e-15).is_err());
            }
        }
    }

    fn point(offset: f64, captured: bool) -> Judged {
        Judged { offset, captured, delay: captured.then_some(300e-12), closing: None, low: 0.0, high: 1.8 }
    }

    #[test]
    fn the_sweep_gives_the_last_failure_and_the_first_pass_above_it() {
        let sweep = Sweep { clock_slew: 1e-11, data_slew: 1e-11, points: vec![point(-10e-12, false), point(0.0, true), point(10e-12, false), point(20e-12, true), point(30e-12, true)] };
        assert_eq!(sweep.boundary().unwrap(), (10e-12, 20e-12));
        let none = Sweep { points: vec![point(0.0, true), point(10e-12, true)], ..sweep.clone() };
        assert!(none.boundary().unwrap_err().to_string().contains("no capture boundary"));
        let all_fail = Sweep { points: vec![point(0.0, false)], ..sweep.clone() };
        assert!(all_fail.boundary().is_err());
        assert!(Sweep { points: vec![], ..sweep }.boundary().is_err());
    }

    fn judged(offsets: &[f64], boundary: f64) -> Vec<Judged> {
        offsets.iter().map(|offset| point(*offset, *offset >= boundary)).collect()
    }

    #[test]
    fn the_first_window_is_the_sweep_as_it_stood() {
        let first = window_offsets(0);
        assert_eq!((first.len(), first[0], first[40]), (41, -2.0000000000000003e-10, 1.9999999999999996e-10));
        assert!((window_offsets(1)[0] - 210e-12).abs() < 1e-24 && (window_offsets(-1)[40] + 210e-12).abs() < 1e-24);
    }

    #[test]
    fn the_sweep_grows_towards_its_boundary_on_either_side() {
        // 266 ps lies in the window above the first, -700 ps two windows below it
        for (boundary, windows) in [(266e-12, 2), (-700e-12, 3), (0.5e-12, 1)] {
            let mut growing = GrowingSweep::default();
            let mut runs = 0;
            let sweep = loop {
                runs += 1;
                if let Some(sweep) = growing.accept(judged(&growing.offsets(), boundary), 1e-11, 1e-11).unwrap() {
                    break sweep;
                }
            };
            let (fail, pass) = sweep.boundary().unwrap();
            assert!(fail < boundary && boundary <= pass && pass - fail < 11e-12, "{boundary:e}: {fail:e} {pass:e}");
            assert_eq!((runs, sweep.points.len()), (windows, 41 * windows), "{boundary:e}");
        }
    }

    #[test]
    fn a_sweep_without_a_boundary_stops_after_the_last_widening() {
        for boundary in [1.0, -1.0] {
            let mut growing = GrowingSweep::default();
            let error = (0..=SWEEP_WIDENINGS).find_map(|_| growing.accept(judged(&growing.offsets(), boundary), 1e-11, 1e-11).err()).unwrap();
            assert!(format!("{error:#}").contains("no capture boundary"), "{error:#}");
        }
        // captures on both sides of a failure are no boundary to widen towards
        let mut growing = GrowingSweep::default();
        let mixed: Vec<Judged> = growing.offsets().iter().map(|offset| point(*offset, *offset < 0.0)).collect();
        assert!(growing.accept(mixed, 1e-11, 1e-11).is_err());
    }

    #[test]
    fn a_centre_misses_unless_its_boundary_lies_within_the_bracket() {
        let centre = |decision: Decision, searched: Option<f64>| ConstraintCentre { clock_slew: 0.0, data_slew: 0.0, interpolated: 100e-12, decision, searched, last: true };
        assert!(!centre(Decision::Within, None).miss());
        assert!(centre(Decision::Below, None).miss());
        assert!(centre(Decision::Above, None).miss());
        assert_eq!(centre(Decision::Above, None).missed_by(), None);
        assert!((centre(Decision::Above, Some(103.5e-12)).missed_by().unwrap() - 3.5e-12).abs() < 1e-18);
        assert!((centre(Decision::Below, Some(96.5e-12)).missed_by().unwrap() - 3.5e-12).abs() < 1e-18);
    }

    #[test]
    fn the_worst_decision_over_states_in_either_order() {
        use Decision::*;
        assert_eq!(worst_decision(&[Within, Above]).unwrap(), Above);
        assert_eq!(worst_decision(&[Above, Within]).unwrap(), Above);
        assert_eq!(worst_decision(&[Below, Within]).unwrap(), Within);
        assert_eq!(worst_decision(&[Within, Below]).unwrap(), Within);
        assert_eq!(worst_decision(&[Below, Below]).unwrap(), Below);
        assert!(worst_decision(&[]).is_err());
    }

    #[test]
    fn the_added_slew_is_the_logarithmic_midpoint_to_a_tenth_of_a_picosecond() {
        assert_eq!(added_slew(0.01e-9, 0.5e-9), 70.7e-12);
        assert_eq!(added_slew(0.5e-9, 1.5e-9), 866.0e-12);
        assert_eq!(added_slew(0.01e-9, 0.0707e-9), 26.6e-12);
    }

    /// A flop whose setup boundary under pushout is `boundary(clock slew, data slew)`: Q rises from
    /// that offset on with a delay of 300 ps, and 20 ps earlier it captures with a delay 40 ps longer.
    fn fake_flop(boundary: fn(f64, f64) -> f64) -> crate::engine::fake::Fake {
        crate::engine::fake::Fake::new(move |name, point| {
            let edge = boundary(point.get("clk_slew"), point.get("data_slew"));
            let offset = point.get("offset");
            let captured = offset >= edge - 20e-12;
            Some(match name {
                "q_end" | "q_high" => if captured { 1.8 } else { 0.0 },
                "q_low" => 0.0,
                "delay_rise" if captured => if offset >= edge { 300e-12 } else { 340e-12 },
                _ => return None,
            })
        })
    }

    fn run_flop(boundary: fn(f64, f64) -> f64) -> ConstraintTables {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let cell = "sky130_fd_sc_hd__dfxtp_2";
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        let bench = Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap();
        let template = Arc::new(Template::load(&root, "constraint").unwrap());
        let constraint = bench.cell.constraints[0].clone();
        let setup = ConstraintTable::setup(&bench, &constraint, 5e-15, "reltol=1e-4").unwrap();
        let index = vec![0.01e-9, 0.5e-9, 1.5e-9];
        let mut table = ConstraintTable::measured(&bench, template, setup, &constraint, true, index.clone(), index, 5e-15).unwrap();
        let scratch = std::env::temp_dir().join(format!("imsettle-constraint-{}-{}", std::process::id(), boundary(0.3e-9, 0.7e-9).to_bits()));
        crate::engine::Engine::new(fake_flop(boundary), 2, scratch, None).run(&mut [&mut table]).unwrap();
        table.finish().unwrap()
    }

    #[test]
    fn a_flat_table_adds_no_point_and_decides_each_centre_in_four_runs() {
        let tables = run_flop(|clock, data| 40e-12 - 0.05 * clock + 0.1 * data);
        assert!(tables.added[0].is_empty() && tables.added[1].is_empty());
        assert_eq!(tables.centres.len(), 4);
        assert!(tables.centres.iter().all(|centre| centre.last && centre.decision == Decision::Within && centre.searched.is_none()));
        assert_eq!((tables.pass_fail.index_1.len(), tables.second.index_1.len()), (3, 3));
        let at = tables.second.at(1.5e-9, 0.5e-9).unwrap();
        let expected = 40e-12 - 0.05 * 1.5e-9 + 0.1 * 0.5e-9;
        assert!(at >= expected && at - expected < search::RESOLUTION, "{at:e} against {expected:e}");
        let pass_fail = tables.pass_fail.at(1.5e-9, 0.5e-9).unwrap();
        assert!(pass_fail >= expected - 20e-12 && pass_fail - (expected - 20e-12) < search::RESOLUTION, "{pass_fail:e}");
    }

    #[test]
    fn a_table_that_bends_along_the_clock_grows_that_axis_until_its_centres_hold() {
        // 200 ps of bend within the first 0.3 ns of clock slew, linear in the data slew
        let tables = run_flop(|clock, data| 40e-12 + 200e-12 * (1.0 - (-clock / 0.3e-9).exp()) + 0.1 * data);
        assert!(!tables.added[0].is_empty() && tables.added[1].is_empty(), "{:?}", tables.added);
        assert!(tables.added[0].contains(&70.7e-12), "{:?}", tables.added);
        assert!(tables.centres.iter().filter(|centre| centre.last).all(|centre| !centre.miss()));
        assert!(tables.centres.iter().any(|centre| !centre.last && centre.miss()));
        // pass-fail stays on the kit's grid; the second criterion covers the grown one
        assert_eq!(tables.pass_fail.index_1, vec![0.01e-9, 0.5e-9, 1.5e-9]);
        assert_eq!(tables.second.index_1.len(), 3 + tables.added[0].len());
        for (i, clock) in tables.second.index_1.iter().enumerate() {
            let expected = 40e-12 + 200e-12 * (1.0 - (-clock / 0.3e-9).exp()) + 0.1 * 0.01e-9;
            let value = tables.second.values[i][0];
            assert!(value >= expected && value - expected < search::RESOLUTION, "{clock:e}: {value:e} against {expected:e}");
        }
    }

    #[test]
    fn a_step_that_the_passes_cannot_follow_is_searched_for_its_miss() {
        // a 50 ps step at 1.2 ns of clock slew
        let tables = run_flop(|clock, _| 40e-12 + if clock > 1.2e-9 { 50e-12 } else { 0.0 });
        assert_eq!(tables.added[0].len(), PASSES, "{:?}", tables.added);
        let misses: Vec<&ConstraintCentre> = tables.centres.iter().filter(|centre| centre.last && centre.miss()).collect();
        assert!(!misses.is_empty());
        for centre in misses {
            let missed_by = centre.missed_by().expect("a final miss is searched");
            assert!(missed_by > BOUND_SECONDS, "{centre:?}");
        }
    }

    #[test]
    fn a_cell_grows_the_axis_along_which_it_bends() {
        let index = vec![10e-12, 500e-12, 1500e-12];
        // bends along the clock slew only, then along the data slew only, then along both
        let table = |value: &dyn Fn(f64, f64) -> f64| Table::new(index.clone(), index.clone(), index.iter().map(|c| index.iter().map(|d| value(*c, *d)).collect()).collect()).unwrap();
        let clock = table(&|c, d| 1e9 * (c - 500e-12).powi(2) + 0.1 * d);
        assert_eq!(bending_axes(&clock, 0, 0), [true, false]);
        assert_eq!(bending_axes(&clock, 1, 1), [true, false]);
        let data = table(&|c, d| 0.1 * c + 1e9 * (d - 500e-12).powi(2));
        assert_eq!(bending_axes(&data, 0, 1), [false, true]);
        let both = table(&|c, d| 1e9 * ((c - 500e-12).powi(2) + (d - 500e-12).powi(2)));
        assert_eq!(bending_axes(&both, 0, 0), [true, true]);
    }

    fn bench(cell: &str) -> Bench {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let name = crate::kit::full_name(cell);
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, &name).unwrap();
        let description = crate::cell::Cell::load(&root, &name).unwrap();
        Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    fn table_of(bench: &Bench, timing_type: &str, rising: bool, index: Vec<f64>) -> ConstraintTable {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let template = Arc::new(Template::load(&root, "constraint").unwrap());
        let constraint = bench.cell.constraints.iter().find(|constraint| constraint.timing_type == timing_type).unwrap().clone();
        let setup = ConstraintTable::setup(bench, &constraint, 1.45e-15, "reltol=1e-4").unwrap();
        ConstraintTable::measured(bench, template, setup, &constraint, rising, index.clone(), index, 1.45e-15).unwrap()
    }

    #[test]
    fn only_the_release_of_an_asynchronous_pin_gets_a_table() {
        for cell in ["dfrtp_1", "dfsbp_1"] {
            let bench = bench(cell);
            let tables: Vec<(String, bool)> = bench.cell.constraints.iter().flat_map(|constraint| edges(&bench.function, constraint).into_iter().map(|rising| (constraint.timing_type.clone(), rising))).collect();
            let expected = [("setup_rising", true), ("setup_rising", false), ("hold_rising", true), ("hold_rising", false), ("recovery_rising", true), ("removal_rising", true)];
            assert_eq!(tables, expected.map(|(timing_type, rising)| (timing_type.to_string(), rising)), "{cell}");
        }
    }

    #[test]
    fn the_pass_of_a_release_leaves_the_level_that_the_function_gives() {
        // RESET_B recovery lets Q rise to D's 1 and its removal keeps Q at 0; SET_B the other way round
        for (cell, recovery, removal) in [("dfrtp_1", true, false), ("dfsbp_1", false, true)] {
            let bench = bench(cell);
            let index = vec![0.01e-9, 1.5e-9];
            let of = |timing_type: &str| table_of(&bench, timing_type, true, index.clone());
            assert_eq!((of("recovery_rising").targets, of("removal_rising").targets), (vec![recovery; 2], vec![removal; 2]), "{cell}");
            assert_eq!(of("removal_rising").criterion(0), Criterion::Disturbance { band: search::BAND, vdd: 1.8, rail: if removal { 1.8 } else { 0.0 } });
            // the data pin's own tables keep the levels of its edges, the asynchronous pin held idle
            assert_eq!((of("setup_rising").targets, of("hold_rising").targets), (vec![true], vec![false]), "{cell}");
        }
    }

    #[test]
    fn recovery_and_removal_assert_the_pin_with_the_clock_high_and_low_under_the_stated_history() {
        for cell in ["dfrtp_1", "dfsbp_1"] {
            let bench = bench(cell);
            let pin = &bench.function.asynchronous[0];
            let thresholds = bench.header.thresholds.clone();
            let side = if pin.forces { "!D" } else { "D" };
            for timing_type in ["recovery_rising", "removal_rising"] {
                let table = table_of(&bench, timing_type, true, vec![0.01e-9, 0.5e-9, 1.5e-9]);
                let recovery = timing_type == "recovery_rising";
                let names: Vec<&str> = (0..table.state_count()).map(|state| table.state_name(state)).collect();
                assert_eq!(names, [format!("{side}, asserted with CLK high"), format!("{side}, asserted with CLK low")], "{cell} {timing_type}");
                for (state, clock_high) in [(0, true), (1, false)] {
                    for (clock_slew, data_slew) in [(0.01e-9, 0.01e-9), (1.5e-9, 0.01e-9), (0.01e-9, 1.5e-9), (1.5e-9, 1.5e-9)] {
                        for offset in [-900e-12, -250e-12, 0.0, 40e-12, 600e-12] {
                            let point = table.point(state, offset, clock_slew, data_slew).unwrap();
                            let get = |name: &str| point.get(name);
                            let label = format!("{cell} {timing_type} {} {clock_slew:e} {data_slew:e} {offset:e}", names[state]);
                            // D holds the level opposite to the value that the pin forces
                            assert_eq!(get("side_D"), if pin.forces { 0.0 } else { 1.0 }, "{label}");
                            // the first clock edge stores D with the pin idle, and the pin asserts by an edge after it
                            assert_eq!([get("start"), get("stored"), get("prior"), get("final")], [1.0, 1.0, 0.0, 1.0], "{label}");
                            let (rise_end, fall_end, assert_end) = (get("first") + get("set_rise"), get("fall") + get("set_fall"), get("before") + get("set_data"));
                            assert!(rise_end < get("before"), "{label}");
                            if clock_high {
                                assert!(assert_end < get("fall"), "{label}");
                            } else {
                                assert!(fall_end < get("before"), "{label}");
                            }
                            // every state-setting edge, the assertion included, ends 2 ns before the tested edges
                            let tested = get("capture").min(get("move"));
                            for end in [get("early") + get("set_data"), rise_end, assert_end, fall_end] {
                                assert!(end + 2e-9 <= tested + 1e-21, "{label}: {end:e} against {tested:e}");
                            }
                            assert!(get("capture") - fall_end >= 2e-9 - 1e-21, "{label}");
                            // Liberty's signs: recovery positive when the release leads the clock, removal when it trails
                            let clock = get("capture") + get("clk_ramp") * thresholds.input_rise / 100.0;
                            let release = get("move") + get("data_ramp") * thresholds.input_rise / 100.0;
                            let lead = clock - release;
                            assert!(((if recovery { lead } else { -lead }) - offset).abs() < 1e-18, "{label}: {lead:e}");
                            // Q is watched from before the release and the clock edge
                            assert!(get("watch") <= get("move") && get("watch") <= get("capture"), "{label}");
                        }
                    }
                }
            }
        }
    }

    /// 40 ps + 0.05 x clock slew + 0.1 x data slew, with the clock high or low at the assertion.
    fn plain(_: bool, clock_slew: f64, data_slew: f64) -> f64 {
        40e-12 + 0.05 * clock_slew + 0.1 * data_slew
    }

    /// A release whose pass-fail boundary is `b` = plain(). From b - 20 ps on Q takes the level of a
    /// pass; until b a recovery's clock-to-Q is `pushed` against 300 ps settled, and a removal's Q
    /// strays `strayed` from its rail. A point whose side levels are not `side`, or whose Q is watched
    /// from after the release, has no results.
    fn fake_release(high: bool, pushed: f64, strayed: f64, side: &'static [(&'static str, f64)]) -> crate::engine::fake::Fake {
        fake_asserted(high, pushed, strayed, side, plain)
    }

    /// As fake_release, with the boundary `b` of the clock level at the assertion, read from the
    /// point: the pin asserts after the clock's fall or before it.
    fn fake_asserted(high: bool, pushed: f64, strayed: f64, side: &'static [(&'static str, f64)], boundary: fn(bool, f64, f64) -> f64) -> crate::engine::fake::Fake {
        crate::engine::fake::Fake::new(move |name, point| {
            let sides = point.params.iter().filter(|(key, _)| key.starts_with("side_")).map(|(key, value)| (key.trim_start_matches("side_"), *value)).collect::<Vec<_>>();
            if sides != side || point.get("watch") > point.get("move") {
                return None;
            }
            let clock_low = point.get("before") > point.get("fall");
            let boundary = boundary(clock_low, point.get("clk_slew"), point.get("data_slew"));
            let offset = point.get("offset");
            let captured = offset >= boundary - 20e-12;
            let rail = |up: bool| if up { 1.8 } else { 0.0 };
            let level = if captured { rail(high) } else { rail(!high) };
            let stray = if captured && offset < boundary { strayed } else { 0.01 };
            Some(match name {
                "q_end" => level,
                "q_low" => if high { level - stray } else { level.min(0.0) },
                "q_high" => if high { level.max(1.8) } else { level + stray },
                "delay_rise" if captured && high => if offset >= boundary { 300e-12 } else { pushed },
                "delay_fall" if captured && !high => if offset >= boundary { 300e-12 } else { pushed },
                _ => return None,
            })
        })
    }

    fn run_release(cell: &str, timing_type: &str, fake: crate::engine::fake::Fake) -> Result<ConstraintTables> {
        let bench = bench(cell);
        let mut table = table_of(&bench, timing_type, true, vec![0.01e-9, 1.5e-9]);
        let scratch = std::env::temp_dir().join(format!("imsettle-release-{}-{cell}-{timing_type}-{}", std::process::id(), COUNT.fetch_add(1, std::sync::atomic::Ordering::SeqCst)));
        crate::engine::Engine::new(fake, 2, scratch, None).run(&mut [&mut table])?;
        table.finish()
    }

    static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);

    /// Every grid point of a table against the fake's boundary less `early`.
    fn holds(tables: &ConstraintTables, early: f64) {
        holds_worst(tables, early, |clock, data| plain(false, clock, data));
    }

    /// Every grid point of a table against `boundary` less `early`; pass-fail is on the kit's grid.
    fn holds_worst(tables: &ConstraintTables, early: f64, boundary: impl Fn(f64, f64) -> f64) {
        for (i, clock) in tables.second.index_1.iter().enumerate() {
            for (j, data) in tables.second.index_2.iter().enumerate() {
                let second = tables.second.values[i][j];
                let expected = boundary(*clock, *data) - early;
                assert!(second >= expected && second - expected < search::RESOLUTION, "{clock:e} {data:e}: {second:e} against {expected:e}");
            }
        }
        for (i, clock) in tables.pass_fail.index_1.iter().enumerate() {
            for (j, data) in tables.pass_fail.index_2.iter().enumerate() {
                let pass_fail = tables.pass_fail.values[i][j];
                let expected = boundary(*clock, *data) - 20e-12;
                assert!(pass_fail >= expected && pass_fail - expected < search::RESOLUTION, "{clock:e} {data:e}: {pass_fail:e} against {expected:e}");
            }
        }
    }

    /// Removal boundaries that cross along the clock slew: asserted with the clock low, 70 ps at no
    /// clock slew falling by 30 ps to 1.5 ns; with it high, 40 ps rising by 30 ps.
    fn low_worse_first(clock_low: bool, clock_slew: f64, data_slew: f64) -> f64 {
        let share = clock_slew / 1.5e-9;
        0.1 * data_slew + if clock_low { 70e-12 - 30e-12 * share } else { 40e-12 + 30e-12 * share }
    }

    fn high_worse_first(clock_low: bool, clock_slew: f64, data_slew: f64) -> f64 {
        low_worse_first(!clock_low, clock_slew, data_slew)
    }

    /// The low assertion 400 ps later than the high one, more than four widenings reach from a
    /// bracket of the other state.
    fn far_apart(clock_low: bool, clock_slew: f64, data_slew: f64) -> f64 {
        plain(false, clock_slew, data_slew) + if clock_low { 400e-12 } else { 0.0 }
    }

    #[test]
    fn a_removal_writes_the_worse_assertion_level_point_by_point_in_either_order() {
        for (cell, high, side) in [("dfrtp_1", false, &[("D", 1.0)]), ("dfsbp_1", true, &[("D", 0.0)])] {
            for boundary in [low_worse_first, high_worse_first, far_apart] {
                let tables = run_release(cell, "removal_rising", fake_asserted(high, 0.0, 0.181, side, boundary)).unwrap();
                let worst = |clock: f64, data: f64| boundary(true, clock, data).max(boundary(false, clock, data));
                holds_worst(&tables, 0.0, worst);
                // each state brackets its searches with an offset sweep of its own
                assert!(tables.simulated > 2 * 41, "{cell}: {}", tables.simulated);
            }
        }
    }

    #[test]
    fn recovery_of_reset_and_set_under_pushout_just_inside_and_past_its_limit() {
        // RESET_B lets Q rise to D's 1, SET_B lets it fall to D's 0; 329.9 ps passes 10% over 300 ps and 330.1 ps does not
        for (cell, high, side) in [("dfrtp_1", true, &[("D", 1.0)]), ("dfsbp_1", false, &[("D", 0.0)])] {
            let inside = run_release(cell, "recovery_rising", fake_release(high, 329.9e-12, 0.0, side)).unwrap();
            assert_eq!((inside.table.as_str(), inside.criterion.as_str()), ("rise_constraint", "pushout"));
            holds(&inside, 20e-12);
            assert!(inside.settled.as_ref().unwrap().values.iter().flatten().all(|delay| *delay == 300e-12));
            holds(&run_release(cell, "recovery_rising", fake_release(high, 330.1e-12, 0.0, side)).unwrap(), 0.0);
            // the level of the other reading is never taken for a pass
            assert!(run_release(cell, "recovery_rising", fake_release(!high, 329.9e-12, 0.0, side)).is_err(), "{cell}");
        }
    }

    #[test]
    fn removal_of_reset_and_set_under_the_disturbance_bound_just_inside_and_past_it() {
        // Q keeps 0 after a RESET_B removal and 1 after a SET_B one; 10% of 1.8 V is 0.18 V
        for (cell, high, side) in [("dfrtp_1", false, &[("D", 1.0)]), ("dfsbp_1", true, &[("D", 0.0)])] {
            let inside = run_release(cell, "removal_rising", fake_release(high, 0.0, 0.179, side)).unwrap();
            assert_eq!((inside.criterion.as_str(), inside.settled.is_none()), ("disturbance", true));
            holds(&inside, 20e-12);
            holds(&run_release(cell, "removal_rising", fake_release(high, 0.0, 0.181, side)).unwrap(), 0.0);
            assert!(run_release(cell, "removal_rising", fake_release(!high, 0.0, 0.179, side)).is_err(), "{cell}");
        }
    }

    #[test]
    fn a_state_that_the_function_refuses_is_never_simulated() {
        // a recovery with D at the forced value cannot fail, and a D edge with the pin asserted cannot pass
        let reset = bench("dfrtp_1");
        let levels = |timing_type: &str| states(&reset, reset.cell.constraints.iter().find(|c| c.timing_type == timing_type).unwrap()).unwrap().into_iter().map(|state| state.levels.into_iter().collect::<Vec<_>>()).collect::<Vec<_>>();
        assert_eq!(levels("recovery_rising"), vec![vec![("D".to_string(), true)]; 2]);
        assert_eq!(levels("setup_rising"), vec![vec![("RESET_B".to_string(), true)]]);
        // the fake answers only points of the allowed state, so a point of another one fails the table
        assert!(run_release("dfrtp_1", "recovery_rising", fake_release(true, 329.9e-12, 0.0, &[("D", 1.0)])).is_ok());
        assert!(run_release("dfrtp_1", "recovery_rising", fake_release(true, 329.9e-12, 0.0, &[("D", 0.0)])).is_err());
        let setup = table_of(&reset, "setup_rising", false, vec![0.01e-9, 1.5e-9]);
        assert_eq!(setup.state_count(), 1);
        assert_eq!(setup.point(0, 0.0, 0.01e-9, 0.01e-9).unwrap().get("side_RESET_B"), 1.0);
        assert!(setup.setup.values["side_sources"].contains("Vside_RESET_B held_RESET_B 0 {side_RESET_B*vdd}\nRside_RESET_B held_RESET_B RESET_B 1"));
        // dfxtp_2 has no side pin, so its deck and points are those of a bench without one
        let plain = table_of(&bench("dfxtp_2"), "setup_rising", true, vec![0.01e-9, 1.5e-9]);
        assert_eq!(plain.setup.values["side_sources"], "");
        assert!(!plain.point(0, 0.0, 0.01e-9, 0.01e-9).unwrap().params.keys().any(|name| name.starts_with("side_")));
        assert!(setup.point(1, 0.0, 0.01e-9, 0.01e-9).is_err());
    }

    #[test]
    fn a_recovery_counts_its_settled_reference_from_the_clock_edge() {
        assert_eq!(kind("recovery_rising", true).reference_from(), 0.0);
        for timing_type in ["setup_rising", "hold_rising", "removal_rising"] {
            assert_eq!(kind(timing_type, true).reference_from(), f64::NEG_INFINITY);
        }
        // Q captures D from -200 ps on, 20 ps later 40 ps late, and 15 ps late wherever the release
        // lies within 100 ps of the clock edge; a reference counted from the boundary would meet it
        let fake = crate::engine::fake::Fake::new(move |name, point| {
            let offset = point.get("offset");
            let captured = offset >= -220e-12;
            Some(match name {
                "q_end" | "q_high" => if captured { 1.8 } else { 0.0 },
                "q_low" => 0.0,
                "delay_rise" if captured => 300e-12 + if offset < -200e-12 { 40e-12 } else if offset.abs() < 100e-12 { 15e-12 } else { 0.0 },
                _ => return None,
            })
        });
        let tables = run_release("dfrtp_1", "recovery_rising", fake).unwrap();
        assert!(tables.settled.as_ref().unwrap().values.iter().flatten().all(|delay| *delay == 300e-12));
        let second = tables.second.values[0][0];
        assert!(second >= -200e-12 && second + 200e-12 < search::RESOLUTION, "{second:e}");
    }
}
