use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS, time_step, transition_estimate};
use crate::cell::Arc as CellArc;
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::function::{Asynchronous, Function, Levels};
use crate::kit::Header;
use crate::measure::constraint::HISTORY;
use crate::results::{ArcTables, Centre, ClockLevels};
use crate::search::BAND;
use crate::table::{Table, merged};

pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Error allowed between a table and a simulation of the same point: 5% or 2 ps, whichever is larger.
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_SECONDS: f64 = 2e-12;
/// Refinement passes allowed on each axis.
pub const PASSES: usize = 2;

pub fn bound(simulated: f64) -> f64 {
    (BOUND_PCT / 100.0 * simulated.abs()).max(BOUND_SECONDS)
}

#[derive(Clone, Copy, PartialEq, Debug)]
enum Phase {
    Grid,
    Centres,
    Done,
}

type Key = (u64, u64);

fn key(slew: f64, load: f64) -> Key {
    (slew.to_bits(), load.to_bits())
}

/// What moves the output in the bench: a clock edge that carries the data, the data itself
/// through a latch whose enable is held high, or an asynchronous pin that asserts.
#[derive(Clone, Debug, PartialEq)]
pub enum Drive {
    ClockEdge,
    Transparent { enable: String },
    Asynchronous { pin: Asynchronous, clock: String, output_rises: bool },
}

impl Drive {
    pub fn of(arc: &CellArc, function: &Function) -> Result<Drive> {
        match (arc.timing_type.as_str(), &arc.held_high) {
            ("rising_edge", None) => Ok(Drive::ClockEdge),
            ("combinational", Some(enable)) => Ok(Drive::Transparent { enable: enable.clone() }),
            ("combinational", None) => bail!("arc {} to {} is combinational with no enable held high, and only the transparent arc of a latch is measured", arc.related_pin, arc.pin),
            ("clear" | "preset", None) => {
                let pin = function.asynchronous_pin(&arc.related_pin).with_context(|| format!("arc {} to {} is a {}, but the storage group neither clears nor presets with {}", arc.related_pin, arc.pin, arc.timing_type, arc.related_pin))?;
                let output_rises = function.output(&arc.pin, pin.forces).with_context(|| format!("arc {} to {}", arc.related_pin, arc.pin))?;
                // Liberty's clear leaves its output low and its preset leaves it high.
                if output_rises != (arc.timing_type == "preset") {
                    bail!("arc {} to {} is a {}, but {} asserted leaves {} {}", arc.related_pin, arc.pin, arc.timing_type, pin.pin, arc.pin, if output_rises { "high" } else { "low" });
                }
                Ok(Drive::Asynchronous { pin: pin.clone(), clock: function.clock.clone(), output_rises })
            }
            (other, _) => bail!("arc {} to {} has timing_type {other}, which has no bench here", arc.related_pin, arc.pin),
        }
    }

    /// Name of the bench template under templates/.
    pub fn template(&self) -> &'static str {
        match self {
            Drive::ClockEdge => "clock_to_q",
            Drive::Transparent { .. } => "data_to_q",
            Drive::Asynchronous { .. } => "async_to_q",
        }
    }

    /// Tables that the arc writes, its delay first. An asynchronous pin moves its output one way only.
    pub fn tables(&self) -> Vec<&'static str> {
        match self {
            Drive::Asynchronous { output_rises: true, .. } => vec!["cell_rise", "rise_transition"],
            Drive::Asynchronous { output_rises: false, .. } => vec!["cell_fall", "fall_transition"],
            _ => TABLES.to_vec(),
        }
    }

    /// Runs of one point: an asynchronous arc runs once with the clock low and once with it high.
    fn runs(&self) -> &'static [&'static str] {
        match self {
            Drive::Asynchronous { .. } => &["low", "high"],
            _ => &["once"],
        }
    }

    /// Levels of a transparent bench: the output followed the data, which starts high, and the
    /// enable stayed within 10% of the supply of its rail while the data moved. Of an asynchronous
    /// bench: the output lay within 10% of the supply of the rail that it leaves just before the
    /// pin asserted.
    pub fn followed(&self, outcome: &Outcome, vdd: f64, positive: bool) -> Result<()> {
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
        match self {
            Drive::ClockEdge => Ok(()),
            Drive::Transparent { enable } => {
                let (before, lowest) = (get("q_before")?, get("enable_low")?);
                let rail = if positive { vdd } else { 0.0 };
                if !((before - rail).abs() <= BAND * vdd) {
                    bail!("the output lies at {before:.3} V before the first data edge, so it did not follow the data");
                }
                if !(lowest >= (1.0 - BAND) * vdd) {
                    bail!("{enable} fell to {lowest:.3} V while the data moved");
                }
                Ok(())
            }
            Drive::Asynchronous { pin, output_rises, .. } => {
                let before = get("output_before")?;
                let rail = if *output_rises { 0.0 } else { vdd };
                if !((before - rail).abs() <= BAND * vdd) {
                    bail!("the output lies at {before:.3} V just before {} asserts, not at the {} level that it must leave", pin.pin, if *output_rises { "low" } else { "high" });
                }
                Ok(())
            }
        }
    }

    /// Values of one run in the order of `tables`: delays as measured, transitions as the table holds them.
    fn values(&self, outcome: &Outcome, header: &Header) -> Result<Vec<f64>> {
        match self {
            Drive::Asynchronous { .. } => Ok(asserted(outcome, header)?.to_vec()),
            _ => Ok(four(outcome, header)?.to_vec()),
        }
    }
}

/// The level at which the data pin makes a capture store the value opposite the one that the pin
/// forces, every asynchronous pin idle.
fn data_level(function: &Function, data: &str, pin: &Asynchronous) -> Result<bool> {
    let mut levels: Levels = function.asynchronous.iter().map(|other| (other.pin.clone(), other.inactive())).collect();
    levels.insert(data.to_string(), !pin.forces);
    if function.captured(&levels, pin.forces)? == pin.forces {
        bail!("a capture with {data} {} does not store the value that {} asserted overrides", if pin.forces { "low" } else { "high" }, pin.pin);
    }
    Ok(!pin.forces)
}

/// The slower of the runs with the clock low and high, table by table, and whether the clock high
/// set each. A tie goes to the clock low.
pub fn slower(low: &[f64], high: &[f64]) -> Result<(Vec<f64>, Vec<bool>)> {
    if low.len() != high.len() || low.is_empty() {
        bail!("{} values with the clock low and {} with it high", low.len(), high.len());
    }
    Ok(low.iter().zip(high).map(|(low, high)| if high > low { (*high, true) } else { (*low, false) }).unzip())
}

/// One output arc on the kit's grid, refined where interpolation between grid points misses. The
/// arc is a clock edge's, the data pin's of a latch held open, or an asynchronous pin's.
pub struct ClockToQ {
    pub label: String,
    cell: String,
    header: Header,
    arc: CellArc,
    drive: Drive,
    names: Vec<&'static str>,
    vdd: f64,
    slews: Vec<f64>,
    loads: Vec<f64>,
    added: [Vec<f64>; 2],
    passes: [usize; 2],
    values: BTreeMap<Key, Vec<f64>>,
    /// of an asynchronous arc, whether the clock high set each value
    high: BTreeMap<Key, Vec<bool>>,
    checked: BTreeMap<Key, Vec<Centre>>,
    asked: Vec<(f64, f64)>,
    phase: Phase,
    template: Arc<Template>,
    setup: Arc<Setup>,
    /// full swings, rising and falling, of the input that the table does not index: the data of a
    /// clock edge, the enable of a latch, the clock of an asynchronous pin
    other_rise_ramp: f64,
    other_fall_ramp: f64,
    rise_ramp_per_slew: f64,
    fall_ramp_per_slew: f64,
}

impl ClockToQ {
    /// `data_slew` is the slew of the input that the table does not index: the data pin of a clock
    /// edge, the enable of a transparent latch, or the clock of an asynchronous arc. The template
    /// must be the one that `Drive::template` names.
    pub fn new(bench: &Bench, template: Arc<Template>, arc: &CellArc, slews: Vec<f64>, loads: Vec<f64>, data_slew: f64) -> Result<ClockToQ> {
        if slews.len() < 2 || loads.len() < 2 {
            bail!("{} {}: the grid needs at least two slews and two loads", bench.cell.name, arc.pin);
        }
        let drive = Drive::of(arc, &bench.function).with_context(|| bench.cell.name.clone())?;
        if template.name != drive.template() {
            bail!("{} {} to {}: a {} arc runs on the {} bench, not on {}", bench.cell.name, arc.related_pin, arc.pin, arc.timing_type, drive.template(), template.name);
        }
        let others: Vec<&str> = bench.cell.outputs().map(|pin| pin.name.as_str()).filter(|name| *name != arc.pin).collect();
        let side_loads = others.iter().map(|name| format!("Cside_{name} {name} 0 {}", number(loads[0]))).collect::<Vec<_>>().join("\n");
        let thresholds = &bench.header.thresholds;
        let level = |pct: f64| number(bench.vdd() * pct / 100.0);
        let setup = match &drive {
            Drive::ClockEdge => bench.setup(
                TABLE_OPTIONS,
                &[
                    ("clock", arc.related_pin.clone()),
                    ("data", arc.data.clone()),
                    ("output", arc.pin.clone()),
                    ("side_loads", side_loads),
                    ("side_sources", bench.idle_sources(&[&arc.related_pin, &arc.data])),
                ],
            ),
            Drive::Transparent { enable } => {
                // The data starts high, so a positive arc's output falls at the first data edge.
                let (fall_edge, rise_edge) = if arc.positive { ("fall", "rise") } else { ("rise", "fall") };
                let trigger = |edge: &str| level(if edge == "rise" { thresholds.input_rise } else { thresholds.input_fall });
                bench.setup(
                    TABLE_OPTIONS,
                    &[
                        ("enable", enable.clone()),
                        ("data", arc.related_pin.clone()),
                        ("output", arc.pin.clone()),
                        ("side_loads", side_loads),
                        ("side_sources", bench.idle_sources(&[enable, &arc.related_pin])),
                        ("data_edge_fall", fall_edge.to_string()),
                        ("data_edge_rise", rise_edge.to_string()),
                        ("v_data_fall", trigger(fall_edge)),
                        ("v_data_rise", trigger(rise_edge)),
                    ],
                )
            }
            Drive::Asynchronous { pin, clock, output_rises } => {
                let rail = |high: bool| if high { "{vdd}" } else { "0" }.to_string();
                let edge = |rising: bool| if rising { "rise" } else { "fall" }.to_string();
                let data = data_level(&bench.function, &arc.data, pin).with_context(|| format!("{} {} to {}", bench.cell.name, arc.related_pin, arc.pin))?;
                let (output, from, to) = if *output_rises {
                    (thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
                } else {
                    (thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall)
                };
                bench.setup(
                    TABLE_OPTIONS,
                    &[
                        ("clock", clock.clone()),
                        ("data", arc.data.clone()),
                        ("pin", pin.pin.clone()),
                        ("output", arc.pin.clone()),
                        ("side_loads", side_loads),
                        ("side_sources", bench.idle_sources(&[clock, &arc.data, &pin.pin])),
                        ("data_level", rail(data)),
                        ("pin_idle", rail(pin.inactive())),
                        ("pin_active", rail(pin.active)),
                        ("pin_edge", edge(pin.active)),
                        ("v_pin", level(if pin.active { thresholds.input_rise } else { thresholds.input_fall })),
                        ("output_edge", edge(*output_rises)),
                        ("v_output", level(output)),
                        ("v_transition_from", level(from)),
                        ("v_transition_to", level(to)),
                    ],
                )
            }
        };
        Ok(ClockToQ {
            label: format!("{} {}->{} {}", crate::kit::short_name(&bench.cell.name), arc.related_pin, arc.pin, arc.timing_type),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            header: bench.header.clone(),
            arc: arc.clone(),
            names: drive.tables(),
            drive,
            vdd: bench.vdd(),
            slews,
            loads,
            added: [Vec::new(), Vec::new()],
            passes: [0, 0],
            values: BTreeMap::new(),
            high: BTreeMap::new(),
            checked: BTreeMap::new(),
            asked: Vec::new(),
            phase: Phase::Grid,
            template,
            setup,
            other_rise_ramp: bench.ramp(data_slew, true),
            other_fall_ramp: bench.ramp(data_slew, false),
            rise_ramp_per_slew: bench.ramp(1.0, true),
            fall_ramp_per_slew: bench.ramp(1.0, false),
        })
    }

    pub fn drive(&self) -> &Drive {
        &self.drive
    }

    /// The point of a slew and load; of an asynchronous arc, the run with the clock low.
    pub fn point(&self, slew: f64, load: f64) -> Point {
        match self.drive {
            Drive::ClockEdge => self.clock_point(slew, load),
            Drive::Transparent { .. } => self.data_point(slew, load),
            Drive::Asynchronous { .. } => self.asynchronous_point(slew, load, false),
        }
    }

    /// Edge times and run length for one point. The half period leaves room for the longer clock
    /// ramp, the output edge into the load, and the data edges before the next clock.
    fn clock_point(&self, slew: f64, load: f64) -> Point {
        let (clock_rise, clock_fall) = (self.rise_ramp_per_slew * slew, self.fall_ramp_per_slew * slew);
        let settle = 1e-9 + self.other_rise_ramp + self.other_fall_ramp + 12e3 * load;
        let period = 2.0 * (clock_rise.max(clock_fall) + settle);
        let start = 0.5e-9;
        let (edge_fall, edge_rise) = if self.arc.positive { (start + period, start + 2.0 * period) } else { (start + 2.0 * period, start + period) };
        let stop = start + 2.5 * period;
        Point::new(&[
            ("clk_slew", slew),
            ("clk_rise_ramp", clock_rise),
            ("clk_fall_ramp", clock_fall),
            ("data_rise_ramp", self.other_rise_ramp),
            ("data_fall_ramp", self.other_fall_ramp),
            ("load", load),
            ("period", period),
            ("start", start),
            ("edge_fall", edge_fall),
            ("edge_rise", edge_rise),
            ("tstop", stop),
            ("tstep", time_step(transition_estimate(load))),
        ])
    }

    /// The enable opens at the start, and the data falls and rises once it is settled open. Each
    /// edge is followed by room for both data ramps and the output edge into the load.
    fn data_point(&self, slew: f64, load: f64) -> Point {
        let (fall_ramp, rise_ramp) = (self.fall_ramp_per_slew * slew, self.rise_ramp_per_slew * slew);
        let settle = 1e-9 + fall_ramp + rise_ramp + 12e3 * load;
        let start = 0.5e-9;
        let first = start + self.other_rise_ramp + settle;
        let second = first + fall_ramp + settle;
        let (edge_fall, edge_rise) = if self.arc.positive { (first, second) } else { (second, first) };
        Point::new(&[
            ("data_slew", slew),
            ("data_fall_ramp", fall_ramp),
            ("data_rise_ramp", rise_ramp),
            ("enable_ramp", self.other_rise_ramp),
            ("load", load),
            ("start", start),
            ("first", first),
            ("second", second),
            ("edge_fall", edge_fall),
            ("edge_rise", edge_rise),
            ("tstop", second + rise_ramp + settle),
            ("tstep", time_step(transition_estimate(load))),
        ])
    }

    /// The clock rises at the start and stores the data, and once the output has settled it moves
    /// to its resting level (a flat segment when that is high). The pin asserts `HISTORY.settle`
    /// after the clock has come to rest, with the ramp of its own direction.
    pub fn asynchronous_point(&self, slew: f64, load: f64, clock_high: bool) -> Point {
        let rising = matches!(&self.drive, Drive::Asynchronous { pin, .. } if pin.active);
        let pin_ramp = slew * if rising { self.rise_ramp_per_slew } else { self.fall_ramp_per_slew };
        let settle = 1e-9 + 12e3 * load;
        let capture = 0.5e-9;
        let rest = capture + self.other_rise_ramp + settle;
        let assertion = rest + self.other_fall_ramp + HISTORY.settle;
        Point::new(&[
            ("pin_slew", slew),
            ("pin_ramp", pin_ramp),
            ("clk_rise_ramp", self.other_rise_ramp),
            ("clk_fall_ramp", self.other_fall_ramp),
            ("clock_high", if clock_high { 1.0 } else { 0.0 }),
            ("load", load),
            ("capture", capture),
            ("rest", rest),
            ("assertion", assertion),
            ("tstop", assertion + pin_ramp + settle),
            ("tstep", time_step(transition_estimate(load))),
        ])
    }

    /// Every run of one point, in the order of `Drive::runs`.
    fn requests(&self, slew: f64, load: f64) -> Vec<Request> {
        let points = match self.drive {
            Drive::Asynchronous { .. } => vec![self.asynchronous_point(slew, load, false), self.asynchronous_point(slew, load, true)],
            _ => vec![self.point(slew, load)],
        };
        points.into_iter().map(|point| Request { template: self.template.clone(), setup: self.setup.clone(), point, optional: vec![] }).collect()
    }

    /// Values of one point from its runs, the slower of the clock levels for an asynchronous arc.
    fn read(&self, outcomes: &[Outcome]) -> Result<(Vec<f64>, Vec<bool>)> {
        let runs = self.drive.runs();
        if outcomes.len() != runs.len() {
            bail!("{} runs for the {} of a point", outcomes.len(), runs.len());
        }
        let mut each = Vec::new();
        for (run, outcome) in runs.iter().zip(outcomes) {
            let values = self.drive.followed(outcome, self.vdd, self.arc.positive).and_then(|()| self.drive.values(outcome, &self.header));
            each.push(match &self.drive {
                Drive::Asynchronous { clock, .. } => values.with_context(|| format!("{clock} {run}"))?,
                _ => values?,
            });
        }
        match each.as_slice() {
            [one] => Ok((one.clone(), Vec::new())),
            [low, high] => slower(low, high),
            _ => bail!("{} runs of a point", each.len()),
        }
    }

    fn cells(&self) -> Vec<(usize, usize)> {
        (0..self.slews.len() - 1).flat_map(|i| (0..self.loads.len() - 1).map(move |j| (i, j))).collect()
    }

    fn centre(&self, i: usize, j: usize) -> (f64, f64) {
        (0.5 * (self.slews[i] + self.slews[i + 1]), 0.5 * (self.loads[j] + self.loads[j + 1]))
    }

    fn table(&self, which: usize) -> Result<Table> {
        let values = self
            .slews
            .iter()
            .map(|slew| self.loads.iter().map(|load| self.values.get(&key(*slew, *load)).map(|values| values[which]).context("grid point not simulated")).collect())
            .collect::<Result<Vec<Vec<f64>>>>()?;
        Table::new(self.slews.clone(), self.loads.clone(), values)
    }

    fn clock_levels(&self, which: usize) -> Result<Vec<Vec<bool>>> {
        self.slews
            .iter()
            .map(|slew| self.loads.iter().map(|load| self.high.get(&key(*slew, *load)).map(|high| high[which]).context("grid point without its clock level")).collect())
            .collect()
    }

    fn missing(&self) -> Vec<(f64, f64)> {
        self.slews.iter().flat_map(|slew| self.loads.iter().map(move |load| (*slew, *load))).filter(|(s, l)| !self.values.contains_key(&key(*s, *l))).collect()
    }

    /// Centres of grid cells not yet checked, keyed by their lower corner and size.
    fn unchecked(&self) -> Vec<(usize, usize)> {
        self.cells().into_iter().filter(|(i, j)| !self.checked.contains_key(&cell_key(&self.slews, &self.loads, *i, *j))).collect()
    }

    pub fn finish(&self) -> Result<ArcTables> {
        if self.phase != Phase::Done {
            bail!("{}: the search has not finished", self.label);
        }
        let tables = self.names.iter().enumerate().map(|(which, name)| Ok((name.to_string(), self.table(which)?))).collect::<Result<Vec<_>>>()?;
        let clock_levels = match &self.drive {
            Drive::Asynchronous { clock, .. } => self
                .names
                .iter()
                .enumerate()
                .map(|(which, name)| Ok(ClockLevels { table: name.to_string(), clock: clock.clone(), high: self.clock_levels(which)? }))
                .collect::<Result<Vec<_>>>()?,
            _ => Vec::new(),
        };
        let current: Vec<Key> = self.cells().into_iter().map(|(i, j)| cell_key(&self.slews, &self.loads, i, j)).collect();
        let centres = self
            .checked
            .iter()
            .flat_map(|(cell, list)| {
                let last = current.contains(cell);
                list.iter().cloned().map(move |mut centre| {
                    centre.last = last;
                    centre
                })
            })
            .collect();
        Ok(ArcTables {
            pin: self.arc.pin.clone(),
            related_pin: self.arc.related_pin.clone(),
            timing_type: self.arc.timing_type.clone(),
            timing_sense: self.arc.timing_sense.clone(),
            tables,
            added: self.added.clone(),
            centres,
            clock_levels,
        })
    }
}

fn cell_key(slews: &[f64], loads: &[f64], i: usize, j: usize) -> Key {
    // the four corners decide the cell; the lower corner and the upper one name it
    let low = key(slews[i], loads[j]);
    let high = key(slews[i + 1], loads[j + 1]);
    (low.0 ^ high.0.rotate_left(17), low.1 ^ high.1.rotate_left(17))
}

/// Check one centre against bilinear interpolation of the four corners, table by table.
pub fn judge(names: &[&str], tables: &[Table], slew: f64, load: f64, simulated: &[f64]) -> Result<Vec<Centre>> {
    if names.len() != tables.len() || names.len() != simulated.len() {
        bail!("{} tables, {} names and {} simulated values at a centre", tables.len(), names.len(), simulated.len());
    }
    tables
        .iter()
        .zip(names)
        .zip(simulated)
        .map(|((table, name), simulated)| {
            Ok(Centre { slew, load, table: name.to_string(), simulated: *simulated, interpolated: table.at(slew, load)?, bound: bound(*simulated), last: false })
        })
        .collect()
}

/// Delays as measured and transitions as the table holds them.
fn four(outcome: &Outcome, header: &Header) -> Result<[f64; 4]> {
    let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
    let values = [get("cell_rise")?, get("cell_fall")?, header.transition(get("rise_transition")?), header.transition(get("fall_transition")?)];
    if values.iter().any(|value| value.is_nan() || *value <= 0.0) {
        bail!("a delay or transition is not positive: {values:?}");
    }
    Ok(values)
}

/// The delay and transition of the output edge that an asynchronous pin makes.
fn asserted(outcome: &Outcome, header: &Header) -> Result<[f64; 2]> {
    let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
    let values = [get("delay")?, header.transition(get("transition")?)];
    if values.iter().any(|value| value.is_nan() || *value <= 0.0) {
        bail!("a delay or transition is not positive: {values:?}");
    }
    Ok(values)
}

impl Group for ClockToQ {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        format!("{}/{}_{}_{}", self.cell, self.drive.template(), self.arc.related_pin, self.arc.pin)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        loop {
            match self.phase {
                Phase::Grid => {
                    let missing = self.missing();
                    if !missing.is_empty() {
                        self.asked = missing.clone();
                        return Ok(missing.into_iter().flat_map(|(s, l)| self.requests(s, l)).collect());
                    }
                    self.phase = Phase::Centres;
                }
                Phase::Centres => {
                    let cells = self.unchecked();
                    if cells.is_empty() {
                        self.phase = Phase::Done;
                        continue;
                    }
                    self.asked = cells.iter().map(|(i, j)| self.centre(*i, *j)).collect();
                    return Ok(self.asked.iter().flat_map(|(s, l)| self.requests(*s, *l)).collect());
                }
                Phase::Done => return Ok(vec![]),
            }
        }
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let runs = self.drive.runs().len();
        if outcomes.len() != self.asked.len() * runs {
            bail!("{}: {} outcomes for {} points of {runs} runs", self.label, outcomes.len(), self.asked.len());
        }
        match self.phase {
            Phase::Grid => {
                for ((slew, load), outcomes) in self.asked.iter().zip(outcomes.chunks(runs)) {
                    let (values, high) = self.read(outcomes).with_context(|| format!("slew {slew:e}, load {load:e}"))?;
                    self.values.insert(key(*slew, *load), values);
                    self.high.insert(key(*slew, *load), high);
                }
            }
            Phase::Centres => {
                let tables = (0..self.names.len()).map(|which| self.table(which)).collect::<Result<Vec<_>>>()?;
                let cells = self.unchecked();
                let mut slew_points = Vec::new();
                let mut load_points = Vec::new();
                for ((i, j), outcomes) in cells.iter().zip(outcomes.chunks(runs)) {
                    let (slew, load) = self.centre(*i, *j);
                    let (values, _) = self.read(outcomes).with_context(|| format!("centre slew {slew:e}, load {load:e}"))?;
                    let centres = judge(&self.names, &tables, slew, load, &values)?;
                    if centres.iter().any(Centre::miss) {
                        slew_points.push(slew);
                        load_points.push(load);
                    }
                    self.checked.insert(cell_key(&self.slews, &self.loads, *i, *j), centres);
                }
                // A missed centre adds the midpoints of its cell to both axes, at most twice an axis.
                for (axis, points) in [slew_points, load_points].into_iter().enumerate() {
                    if points.is_empty() || self.passes[axis] >= PASSES {
                        continue;
                    }
                    self.passes[axis] += 1;
                    let index = if axis == 0 { &mut self.slews } else { &mut self.loads };
                    let grown = merged(index, &points);
                    self.added[axis].extend(grown.iter().filter(|point| !index.contains(point)));
                    *index = grown;
                }
                self.phase = Phase::Grid;
            }
            Phase::Done => bail!("{}: outcomes after the end", self.label),
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::engine::{Engine, fake::Fake};
    use crate::kit::{Kit, liberty::KitLibrary};
    use crate::netlist::{Kind, Netlist};
    use std::path::PathBuf;

    const CELL: &str = "sky130_fd_sc_hd__dfxtp_2";
    const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";

    fn bench() -> Bench {
        bench_of(CELL)
    }

    fn bench_of(cell: &str) -> Bench {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let netlist = Netlist::locate(&root, &kit, Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    fn run(formula: fn(f64, f64) -> f64) -> ArcTables {
        let bench = bench();
        let template = Arc::new(Template::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), "clock_to_q").unwrap());
        let arc = bench.cell.arcs[0].clone();
        let mut group = ClockToQ::new(&bench, template, &arc, vec![1e-11, 0.5e-9, 1.5e-9], vec![0.5e-15, 12e-15, 300e-15], 1e-11).unwrap();
        let fake = Fake::new(move |name, point| {
            let (slew, load) = (point.get("clk_slew"), point.get("load"));
            Some(match name {
                "cell_rise" => formula(slew, load),
                "cell_fall" => 2.8e-10 + 2e3 * load + 0.1 * slew,
                _ => 2e-11 + 5e3 * load,
            })
        });
        let scratch = std::env::temp_dir().join(format!("imsettle-refine-{}", std::process::id()));
        let mut engine = Engine::new(fake, 2, scratch, None);
        engine.run(&mut [&mut group]).unwrap();
        group.finish().unwrap()
    }

    #[test]
    fn a_bend_between_grid_points_adds_its_midpoint() {
        let tables = run(|slew, load| 3e-10 + 2e3 * load + 0.3 * (slew - 1.0e-9).abs());
        let slews = &tables.tables[0].1.index_1;
        assert_eq!(slews, &vec![1e-11, 0.5e-9, 1.0e-9, 1.5e-9]);
        assert_eq!(tables.added[0], vec![1.0e-9]);
        assert!(tables.centres.iter().filter(|c| c.last).all(|c| !c.miss()));
        assert!(tables.centres.iter().any(|c| !c.last && c.miss()));
    }

    #[test]
    fn refinement_stops_after_two_passes_an_axis() {
        // A step at 1.2 ns is too sharp for two halvings. The first pass adds 1.0 ns and the midpoints of
        // both loads, the second 1.25 ns and the four midpoints of the row above 1.0 ns, and the centre at
        // 1.125 ns still misses, which a third pass would have split.
        let tables = run(|slew, load| 3e-10 + 2e3 * load + if slew > 1.2e-9 { 2e-9 } else { 0.0 });
        let close = |found: &[f64], expected: &[f64]| found.len() == expected.len() && found.iter().zip(expected).all(|(a, b)| (a - b).abs() <= 1e-9 * b.abs());
        assert!(close(&tables.added[0], &[1.0e-9, 1.25e-9]), "{:?}", tables.added[0]);
        assert!(close(&tables.added[1], &[6.25e-15, 156e-15, 3.375e-15, 9.125e-15, 84e-15, 228e-15]), "{:?}", tables.added[1]);
        assert!(close(&tables.tables[0].1.index_1, &[1e-11, 0.5e-9, 1.0e-9, 1.25e-9, 1.5e-9]));
        assert_eq!(tables.tables[0].1.index_2.len(), 9);
        let missed: Vec<f64> = tables.centres.iter().filter(|c| c.last && c.miss()).map(|c| c.slew).collect();
        assert!(!missed.is_empty() && missed.iter().all(|slew| (slew - 1.125e-9).abs() < 1e-18), "{missed:?}");
    }

    #[test]
    fn a_straight_table_needs_no_refinement() {
        let tables = run(|slew, load| 3e-10 + 2e3 * load + 0.2 * slew);
        assert!(tables.added.iter().all(Vec::is_empty));
        assert_eq!(tables.centres.len(), 4 * 4);
    }

    #[test]
    fn centre_bound_is_five_percent_or_two_picoseconds() {
        let centre = |simulated: f64, interpolated: f64| Centre { slew: 0.0, load: 0.0, table: "t".into(), simulated, interpolated, bound: bound(simulated), last: true };
        // 5% of 100 ps is 5 ps
        assert!(!centre(100e-12, 104.99e-12).miss());
        assert!(centre(100e-12, 105.01e-12).miss());
        assert!(centre(100e-12, 94.99e-12).miss());
        // 2 ps rules below 40 ps
        assert!(!centre(20e-12, 21.99e-12).miss());
        assert!(centre(20e-12, 22.01e-12).miss());
        assert!(centre(20e-12, 17.99e-12).miss());
    }

    fn header(case: &str) -> Header {
        KitLibrary::read(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(case)).unwrap().header
    }

    #[test]
    fn a_missing_or_negative_result_fails() {
        let header = header("bad_tables.lib");
        let mut outcome: Outcome = TABLES.iter().map(|name| (name.to_string(), 1e-10)).collect();
        assert_eq!(four(&outcome, &header).unwrap(), [1e-10; 4]);
        outcome.insert("cell_fall".into(), -1e-12);
        assert!(four(&outcome, &header).is_err());
        outcome.remove("cell_fall");
        assert!(four(&outcome, &header).is_err());
    }

    // 30 to 70% thresholds at derate 0.5: a measured 0.1 ns edge is written as 0.2 ns, delays as measured.
    #[test]
    fn transitions_are_divided_by_the_derate() {
        let header = header("derated.lib");
        let outcome: Outcome =
            [("cell_rise", 0.3e-9), ("cell_fall", 0.25e-9), ("rise_transition", 0.1e-9), ("fall_transition", 0.15e-9)].into_iter().map(|(name, value)| (name.to_string(), value)).collect();
        let values = four(&outcome, &header).unwrap();
        assert_eq!(values[..2], [0.3e-9, 0.25e-9]);
        for (value, expected) in values[2..].iter().zip([0.2e-9, 0.3e-9]) {
            assert!((value - expected).abs() <= 1e-12 * expected, "{value}");
        }
    }

    // the clock ramp of slew index 0.4 ns is the full 0.5 ns swing of a 30 to 70% edge at derate 0.5
    #[test]
    fn clock_ramp_follows_the_derate() {
        let mut bench = bench();
        bench.header = header("derated.lib");
        let template = Arc::new(Template::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), "clock_to_q").unwrap());
        let arc = bench.cell.arcs[0].clone();
        let group = ClockToQ::new(&bench, template, &arc, vec![1e-11, 0.4e-9], vec![0.5e-15, 12e-15], 0.4e-9).unwrap();
        let point = group.point(0.4e-9, 0.5e-15);
        for name in ["clk_rise_ramp", "clk_fall_ramp", "data_rise_ramp", "data_fall_ramp"] {
            assert!((point.get(name) - 0.5e-9).abs() <= 1e-21, "{name} {}", point.get(name));
        }
    }

    // 20 to 80% rising and 30 to 70% falling at derate 0.5: 0.1 ns rises in 0.1 * 0.5 / 0.6 ns
    // and falls in 0.1 * 0.5 / 0.4 ns
    #[test]
    fn each_edge_takes_the_span_of_its_own_direction() {
        let close = |point: &Point, name: &str, expected: f64| assert!((point.get(name) - expected).abs() <= 1e-9 * expected, "{name} {:e}, not {expected:e}", point.get(name));
        let mut flop = bench();
        flop.header = header("unequal_spans.lib");
        let arc = flop.cell.arcs[0].clone();
        let point = ClockToQ::new(&flop, template("clock_to_q"), &arc, vec![1e-11, 0.2e-9], vec![0.5e-15, 12e-15], 0.1e-9).unwrap().point(0.2e-9, 0.5e-15);
        close(&point, "clk_rise_ramp", 0.2e-9 * 0.5 / 0.6);
        close(&point, "clk_fall_ramp", 0.2e-9 * 0.5 / 0.4);
        close(&point, "data_rise_ramp", 0.1e-9 * 0.5 / 0.6);
        close(&point, "data_fall_ramp", 0.1e-9 * 0.5 / 0.4);
        // each half period holds the longer clock ramp, 0.25 ns, and both data ramps
        close(&point, "period", 2.0 * (0.25e-9 + 1e-9 + 0.1e-9 * 0.5 / 0.6 + 0.1e-9 * 0.5 / 0.4 + 12e3 * 0.5e-15));

        let mut latch = bench_of(LATCH);
        latch.header = header("unequal_spans.lib");
        let arc = latch.cell.arcs[1].clone();
        let point = ClockToQ::new(&latch, template("data_to_q"), &arc, vec![1e-11, 0.2e-9], vec![0.5e-15, 12e-15], 0.1e-9).unwrap().point(0.2e-9, 0.5e-15);
        close(&point, "enable_ramp", 0.1e-9 * 0.5 / 0.6);
        close(&point, "data_rise_ramp", 0.2e-9 * 0.5 / 0.6);
        close(&point, "data_fall_ramp", 0.2e-9 * 0.5 / 0.4);
    }

    // TRANSPARENT LATCH
    fn template(name: &str) -> Arc<Template> {
        Arc::new(Template::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), name).unwrap())
    }

    #[test]
    fn each_arc_gets_its_own_bench() {
        let latch = bench_of(LATCH);
        assert_eq!(Drive::of(&latch.cell.arcs[0], &latch.function).unwrap(), Drive::ClockEdge);
        assert_eq!(Drive::of(&latch.cell.arcs[1], &latch.function).unwrap(), Drive::Transparent { enable: "GATE".into() });
        let flop = bench();
        assert_eq!(Drive::of(&flop.cell.arcs[0], &flop.function).unwrap().template(), "clock_to_q");
        let mut open = latch.cell.arcs[1].clone();
        open.held_high = None;
        assert!(Drive::of(&open, &latch.function).unwrap_err().to_string().contains("no enable held high"));
        open.timing_type = "falling_edge".into();
        assert!(Drive::of(&open, &latch.function).unwrap_err().to_string().contains("falling_edge"));
        let (grid, loads) = (vec![1e-11, 1.5e-9], vec![0.5e-15, 160e-15]);
        let error = ClockToQ::new(&latch, template("clock_to_q"), &latch.cell.arcs[1], grid.clone(), loads.clone(), 1e-11).err().unwrap().to_string();
        assert!(error.contains("runs on the data_to_q bench, not on clock_to_q"), "{error}");
        assert!(ClockToQ::new(&latch, template("data_to_q"), &latch.cell.arcs[0], grid, loads, 1e-11).is_err());
    }

    #[test]
    fn the_enable_opens_before_the_data_moves() {
        let latch = bench_of(LATCH);
        let group = ClockToQ::new(&latch, template("data_to_q"), &latch.cell.arcs[1], vec![1e-11, 1.5e-9], vec![0.5e-15, 160e-15], 1e-11).unwrap();
        assert_eq!(group.job(), "dlxtp_1/data_to_q_D_Q");
        let point = group.point(1.5e-9, 160e-15);
        let (fall_ramp, rise_ramp) = (point.get("data_fall_ramp"), point.get("data_rise_ramp"));
        assert!(point.get("start") + point.get("enable_ramp") < point.get("first"));
        assert!(point.get("first") + fall_ramp < point.get("second") && point.get("second") + rise_ramp < point.get("tstop"));
        // positive unate: the output falls at the first data edge, which is a fall
        assert_eq!((point.get("edge_fall"), point.get("edge_rise")), (point.get("first"), point.get("second")));
        let mut negative = latch.cell.arcs[1].clone();
        negative.positive = false;
        let inverted = ClockToQ::new(&latch, template("data_to_q"), &negative, vec![1e-11, 1.5e-9], vec![0.5e-15, 160e-15], 1e-11).unwrap().point(1.5e-9, 160e-15);
        assert_eq!((inverted.get("edge_fall"), inverted.get("edge_rise")), (point.get("second"), point.get("first")));
    }

    #[test]
    fn the_output_follows_the_data_and_the_enable_stays_high() {
        // 10% of 1.8 V is 0.18 V
        let drive = Drive::Transparent { enable: "GATE".into() };
        let outcome = |before: f64, lowest: f64| -> Outcome { [("q_before".to_string(), before), ("enable_low".to_string(), lowest)].into() };
        assert!(drive.followed(&outcome(1.621, 1.621), 1.8, true).is_ok());
        assert!(drive.followed(&outcome(1.619, 1.8), 1.8, true).unwrap_err().to_string().contains("did not follow"));
        assert!(drive.followed(&outcome(0.179, 1.8), 1.8, false).is_ok());
        assert!(drive.followed(&outcome(0.181, 1.8), 1.8, false).is_err());
        assert!(drive.followed(&outcome(1.8, 1.619), 1.8, true).unwrap_err().to_string().contains("GATE fell"));
        assert!(drive.followed(&[("q_before".to_string(), 1.8)].into(), 1.8, true).is_err());
        assert!(Drive::ClockEdge.followed(&Outcome::new(), 1.8, true).is_ok());
    }

    #[test]
    fn a_transparent_arc_refines_like_a_clock_arc() {
        let latch = bench_of(LATCH);
        let mut group = ClockToQ::new(&latch, template("data_to_q"), &latch.cell.arcs[1], vec![1e-11, 0.5e-9, 1.5e-9], vec![0.5e-15, 12e-15, 300e-15], 1e-11).unwrap();
        let fake = Fake::new(|name, point| {
            let (slew, load) = (point.get("data_slew"), point.get("load"));
            Some(match name {
                "cell_rise" => 3e-10 + 2e3 * load + 0.3 * (slew - 1.0e-9).abs(),
                "cell_fall" => 2.1e-10 + 2e3 * load + 0.1 * slew,
                "q_before" => 1.8,
                "enable_low" => 1.8,
                _ => 2e-11 + 5e3 * load,
            })
        });
        let scratch = std::env::temp_dir().join(format!("imsettle-transparent-{}", std::process::id()));
        Engine::new(fake, 2, scratch.clone(), None).run(&mut [&mut group]).unwrap();
        let tables = group.finish().unwrap();
        assert_eq!((tables.related_pin.as_str(), tables.timing_type.as_str()), ("D", "combinational"));
        assert_eq!(tables.added[0], vec![1.0e-9]);

        let mut stuck = ClockToQ::new(&latch, template("data_to_q"), &latch.cell.arcs[1], vec![1e-11, 1.5e-9], vec![0.5e-15, 300e-15], 1e-11).unwrap();
        let fake = Fake::new(|name, _| Some(if name == "q_before" { 0.0 } else if name == "enable_low" { 1.8 } else { 1e-10 }));
        let error = format!("{:#}", Engine::new(fake, 2, scratch, None).run(&mut [&mut stuck]).unwrap_err());
        assert!(error.contains("did not follow the data"), "{error}");
    }

    // CLEAR AND PRESET
    const RESET: &str = "sky130_fd_sc_hd__dfrtp_1";
    const SET: &str = "sky130_fd_sc_hd__dfsbp_1";

    fn arc_of<'a>(bench: &'a Bench, related_pin: &str, pin: &str) -> &'a CellArc {
        bench.cell.arcs.iter().find(|arc| arc.related_pin == related_pin && arc.pin == pin).unwrap()
    }

    fn asynchronous(bench: &Bench, related_pin: &str, pin: &str, slews: Vec<f64>, loads: Vec<f64>) -> ClockToQ {
        ClockToQ::new(bench, template("async_to_q"), arc_of(bench, related_pin, pin), slews, loads, 1e-11).unwrap()
    }

    fn setup_value(group: &ClockToQ, name: &str) -> String {
        group.setup.values[name].clone()
    }

    /// A delay that the clock high makes slower below 0.5 ns of pin slew and the clock low above it.
    fn crossing(high_slow_below: bool) -> Fake {
        Fake::new(move |name, point| {
            let (slew, load, high) = (point.get("pin_slew"), point.get("load"), point.get("clock_high") == 1.0);
            let slow = (slew < 0.5e-9) == high_slow_below;
            let extra = if slow == high { 5e-12 } else { 0.0 };
            Some(match name {
                "delay" => 2e-10 + 2e3 * load + 0.2 * slew + extra,
                "transition" => 3e-11 + 5e3 * load + if high { 1e-12 } else { 0.0 },
                "output_before" => 1.8,
                _ => return None,
            })
        })
    }

    #[test]
    fn the_slower_clock_level_is_picked_point_by_point_in_either_order() {
        assert_eq!(slower(&[1.0, 5.0], &[2.0, 4.0]).unwrap(), (vec![2.0, 5.0], vec![true, false]));
        assert_eq!(slower(&[2.0, 4.0], &[1.0, 5.0]).unwrap(), (vec![2.0, 5.0], vec![false, true]));
        // a tie goes to the clock low
        assert_eq!(slower(&[3.0], &[3.0]).unwrap(), (vec![3.0], vec![false]));
        assert!(slower(&[1.0, 2.0], &[1.0]).is_err());
        assert!(slower(&[], &[]).is_err());

        let bench = bench_of(RESET);
        let (slews, loads) = (vec![1e-11, 0.2e-9, 1.5e-9], vec![0.5e-15, 12e-15, 175e-15]);
        let scratch = std::env::temp_dir().join(format!("imsettle-async-levels-{}", std::process::id()));
        let mut found = Vec::new();
        for high_slow_below in [true, false] {
            let mut group = asynchronous(&bench, "RESET_B", "Q", slews.clone(), loads.clone());
            Engine::new(crossing(high_slow_below), 2, scratch.clone(), None).run(&mut [&mut group]).unwrap();
            found.push(group.finish().unwrap());
        }
        for (tables, high_slow_below) in found.iter().zip([true, false]) {
            assert_eq!(tables.tables.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["cell_fall", "fall_transition"]);
            let delay = &tables.tables[0].1;
            for (i, slew) in delay.index_1.iter().enumerate() {
                for (j, load) in delay.index_2.iter().enumerate() {
                    let expected = 2e-10 + 2e3 * load + 0.2 * slew + 5e-12;
                    assert!((delay.values[i][j] - expected).abs() < 1e-18, "{slew:e} {load:e}");
                    assert_eq!(tables.clock_levels[0].high[i][j], (*slew < 0.5e-9) == high_slow_below, "{slew:e} {load:e}");
                    // the transition is slower with the clock high at every point, whichever delay is
                    assert!(tables.clock_levels[1].high[i][j]);
                    let transition = bench.header.transition(3e-11 + 5e3 * load + 1e-12);
                    assert!((tables.tables[1].1.values[i][j] - transition).abs() < 1e-18, "{slew:e} {load:e}");
                }
            }
            assert_eq!(tables.clock_levels[0].clock, "CLK");
            assert_eq!(tables.clock_levels[0].count(), (if high_slow_below { 6 } else { 3 }, 9));
        }
        assert_eq!(found[0].tables[0].1, found[1].tables[0].1);
    }

    #[test]
    fn a_missing_or_garbled_result_or_an_output_at_the_wrong_level_fails() {
        let header = header("bad_tables.lib");
        let mut outcome: Outcome = [("delay", 2e-10), ("transition", 3e-11)].into_iter().map(|(name, value)| (name.to_string(), value)).collect();
        assert_eq!(asserted(&outcome, &header).unwrap(), [2e-10, 3e-11]);
        outcome.insert("transition".into(), f64::NAN);
        assert!(asserted(&outcome, &header).is_err());
        outcome.insert("transition".into(), -1e-12);
        assert!(asserted(&outcome, &header).is_err());
        outcome.remove("delay");
        assert!(asserted(&outcome, &header).unwrap_err().to_string().contains("no delay"));

        // 10% of 1.8 V is 0.18 V: a clear leaves its output high, a preset low
        let reset = bench_of(RESET);
        let clear = Drive::of(arc_of(&reset, "RESET_B", "Q"), &reset.function).unwrap();
        let set = bench_of(SET);
        let preset = Drive::of(arc_of(&set, "SET_B", "Q"), &set.function).unwrap();
        let before = |volts: f64| -> Outcome { [("output_before".to_string(), volts)].into() };
        assert!(clear.followed(&before(1.621), 1.8, true).is_ok());
        assert!(clear.followed(&before(1.619), 1.8, true).unwrap_err().to_string().contains("not at the high level that it must leave"));
        assert!(preset.followed(&before(0.179), 1.8, true).is_ok());
        assert!(preset.followed(&before(0.181), 1.8, true).unwrap_err().to_string().contains("not at the low level"));
        assert!(clear.followed(&Outcome::new(), 1.8, true).unwrap_err().to_string().contains("no output_before"));

        // a wrong level in the run with the clock high alone fails the point and names the run
        let scratch = std::env::temp_dir().join(format!("imsettle-async-wrong-{}", std::process::id()));
        let mut group = asynchronous(&reset, "RESET_B", "Q", vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15]);
        let fake = Fake::new(|name, point| Some(if name == "output_before" { if point.get("clock_high") == 1.0 { 0.9 } else { 1.8 } } else { 1e-10 }));
        let error = format!("{:#}", Engine::new(fake, 2, scratch.clone(), None).run(&mut [&mut group]).unwrap_err());
        assert!(error.contains("CLK high") && error.contains("lies at 0.900 V just before RESET_B asserts"), "{error}");
        let mut group = asynchronous(&reset, "RESET_B", "Q", vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15]);
        let fake = Fake::new(|name, point| Some(if name == "output_before" { 1.8 } else if name == "delay" && point.get("clock_high") == 0.0 { -1e-12 } else { 1e-10 }));
        let error = format!("{:#}", Engine::new(fake, 2, scratch.clone(), None).run(&mut [&mut group]).unwrap_err());
        assert!(error.contains("CLK low") && error.contains("not positive"), "{error}");
        let mut group = asynchronous(&reset, "RESET_B", "Q", vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15]);
        let fake = Fake::new(|name, _| if name == "transition" { None } else { Some(1.8) });
        let error = format!("{:#}", Engine::new(fake, 2, scratch, None).run(&mut [&mut group]).unwrap_err());
        assert!(error.contains("gave no transition"), "{error}");
    }

    #[test]
    fn an_asynchronous_arc_takes_the_tables_of_the_edge_it_makes() {
        let reset = bench_of(RESET);
        let set = bench_of(SET);
        let tables = |bench: &Bench, related_pin: &str, pin: &str| Drive::of(arc_of(bench, related_pin, pin), &bench.function).unwrap().tables();
        assert_eq!(tables(&reset, "RESET_B", "Q"), ["cell_fall", "fall_transition"]);
        assert_eq!(tables(&set, "SET_B", "Q"), ["cell_rise", "rise_transition"]);
        assert_eq!(tables(&set, "SET_B", "Q_N"), ["cell_fall", "fall_transition"]);
        assert_eq!(tables(&set, "CLK", "Q_N"), TABLES);
        assert_eq!(Drive::of(arc_of(&set, "SET_B", "Q"), &set.function).unwrap().template(), "async_to_q");

        // the edge comes from the function, and a timing_type that says otherwise is refused
        let mut wrong = arc_of(&reset, "RESET_B", "Q").clone();
        wrong.timing_type = "preset".into();
        assert!(Drive::of(&wrong, &reset.function).unwrap_err().to_string().contains("RESET_B asserted leaves Q low"));
        let mut wrong = arc_of(&set, "SET_B", "Q_N").clone();
        wrong.timing_type = "preset".into();
        assert!(Drive::of(&wrong, &set.function).unwrap_err().to_string().contains("SET_B asserted leaves Q_N low"));
        let mut wrong = arc_of(&set, "SET_B", "Q").clone();
        wrong.related_pin = "D".into();
        assert!(Drive::of(&wrong, &set.function).unwrap_err().to_string().contains("neither clears nor presets with D"));
        let error = ClockToQ::new(&set, template("clock_to_q"), arc_of(&set, "SET_B", "Q"), vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15], 1e-11).err().unwrap().to_string();
        assert!(error.contains("runs on the async_to_q bench"), "{error}");

        // the finished arcs hold those tables alone, with the clock level of each entry
        let scratch = std::env::temp_dir().join(format!("imsettle-async-edges-{}", std::process::id()));
        let fake = || {
            Fake::new(|name, point| {
                let load = point.get("load");
                Some(match name {
                    "delay" => 3e-10 + 2e3 * load,
                    "transition" => 3e-11 + 5e3 * load,
                    // the preset of Q leaves Q low, so this run's Q reads low before the edge
                    "output_before" => 0.0,
                    _ => return None,
                })
            })
        };
        let mut rising = asynchronous(&set, "SET_B", "Q", vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15]);
        Engine::new(fake(), 2, scratch.clone(), None).run(&mut [&mut rising]).unwrap();
        let found = rising.finish().unwrap();
        assert_eq!(found.tables.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["cell_rise", "rise_transition"]);
        assert_eq!(found.clock_levels.iter().map(|levels| levels.table.as_str()).collect::<Vec<_>>(), ["cell_rise", "rise_transition"]);
        assert_eq!((found.related_pin.as_str(), found.timing_type.as_str(), found.timing_sense.as_str()), ("SET_B", "preset", "negative_unate"));
        let mut falling = asynchronous(&set, "SET_B", "Q_N", vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15]);
        let error = format!("{:#}", Engine::new(fake(), 2, scratch, None).run(&mut [&mut falling]).unwrap_err());
        assert!(error.contains("not at the high level that it must leave"), "{error}");
    }

    #[test]
    fn every_clock_bench_holds_the_asynchronous_pin_idle_and_loads_the_other_output() {
        let set = bench_of(SET);
        let grid = (vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15]);
        let inverted = ClockToQ::new(&set, template("clock_to_q"), arc_of(&set, "CLK", "Q_N"), grid.0.clone(), grid.1.clone(), 1e-11).unwrap();
        assert_eq!(setup_value(&inverted, "side_sources"), "Vidle_SET_B SET_B 0 {vdd}");
        assert_eq!(setup_value(&inverted, "side_loads"), "Cside_Q Q 0 5e-16");
        assert_eq!(setup_value(&inverted, "output"), "Q_N");
        let point = inverted.point(1.5e-9, 175e-15);
        assert!(point.get("edge_rise") < point.get("edge_fall"));
        let reset = bench_of(RESET);
        let clock = ClockToQ::new(&reset, template("clock_to_q"), arc_of(&reset, "CLK", "Q"), grid.0.clone(), grid.1.clone(), 1e-11).unwrap();
        assert_eq!((setup_value(&clock, "side_sources").as_str(), setup_value(&clock, "side_loads").as_str()), ("Vidle_RESET_B RESET_B 0 {vdd}", ""));
        // the cells without an asynchronous pin keep their decks
        let flop = bench();
        let plain = ClockToQ::new(&flop, template("clock_to_q"), &flop.cell.arcs[0], grid.0.clone(), grid.1.clone(), 1e-11).unwrap();
        assert_eq!(setup_value(&plain, "side_sources"), "");
        let latch = bench_of(LATCH);
        let transparent = ClockToQ::new(&latch, template("data_to_q"), &latch.cell.arcs[1], grid.0, grid.1, 1e-11).unwrap();
        assert_eq!(setup_value(&transparent, "side_sources"), "");
        // a clear or preset bench drives its own pin and holds no other
        let clear = asynchronous(&set, "SET_B", "Q_N", vec![1e-11, 1.5e-9], vec![0.5e-15, 175e-15]);
        assert_eq!((setup_value(&clear, "side_sources").as_str(), setup_value(&clear, "side_loads").as_str()), ("", "Cside_Q Q 0 5e-16"));
    }

    // 20 to 80% rising and 30 to 70% falling at derate 0.5, 50% input and output thresholds of 1.8 V.
    // At pin slew 0.2 ns, clock slew 0.1 ns and 0.5 fF: the clock rises in 0.1 * 0.5 / 0.6 ns and
    // falls in 0.125 ns, a low-active pin falls in 0.2 * 0.5 / 0.4 = 0.25 ns, and the output settles
    // for 1 ns + 12e3 * 0.5 fF = 1.006 ns. The clock rises at 0.5 ns, rests from 0.5 + 0.08333 +
    // 1.006 = 1.58933 ns, and the pin asserts 2 ns after the clock's 0.125 ns fall, at 3.71433 ns.
    #[test]
    fn the_pin_asserts_after_the_clock_and_output_have_settled() {
        let close = |point: &Point, name: &str, expected: f64| assert!((point.get(name) - expected).abs() <= 1e-9 * expected, "{name} {:e}, not {expected:e}", point.get(name));
        let volts = |group: &ClockToQ, name: &str, expected: f64| {
            let value: f64 = setup_value(group, name).parse().unwrap();
            assert!((value - expected).abs() < 1e-12, "{name} {value}, not {expected}");
        };
        let mut reset = bench_of(RESET);
        reset.header = header("unequal_spans.lib");
        let clear = ClockToQ::new(&reset, template("async_to_q"), arc_of(&reset, "RESET_B", "Q"), vec![1e-11, 0.2e-9], vec![0.5e-15, 12e-15], 0.1e-9).unwrap();
        let requests = clear.requests(0.2e-9, 0.5e-15);
        assert_eq!(requests.iter().map(|request| request.point.get("clock_high")).collect::<Vec<_>>(), [0.0, 1.0]);
        for request in &requests {
            let point = &request.point;
            close(point, "clk_rise_ramp", 0.1e-9 * 0.5 / 0.6);
            close(point, "clk_fall_ramp", 0.125e-9);
            close(point, "pin_ramp", 0.25e-9);
            close(point, "capture", 0.5e-9);
            close(point, "rest", 0.5e-9 + 0.1e-9 * 0.5 / 0.6 + 1.006e-9);
            close(point, "assertion", 0.5e-9 + 0.1e-9 * 0.5 / 0.6 + 1.006e-9 + 0.125e-9 + 2e-9);
            close(point, "tstop", 0.5e-9 + 0.1e-9 * 0.5 / 0.6 + 1.006e-9 + 0.125e-9 + 2e-9 + 0.25e-9 + 1.006e-9);
            assert!(point.get("capture") + point.get("clk_rise_ramp") + 1e-9 < point.get("rest"));
            assert!(point.get("rest") + point.get("clk_fall_ramp") + 2e-9 <= point.get("assertion") * (1.0 + 1e-12));
        }
        assert_eq!(requests[0].point.params.iter().filter(|(name, _)| *name != "clock_high").collect::<Vec<_>>(), requests[1].point.params.iter().filter(|(name, _)| *name != "clock_high").collect::<Vec<_>>());
        // RESET_B falls from high, D high stores the 1 that it clears, and Q falls from 70% to 30%
        for (name, value) in [("pin", "RESET_B"), ("pin_edge", "fall"), ("pin_idle", "{vdd}"), ("pin_active", "0"), ("data", "D"), ("data_level", "{vdd}"), ("clock", "CLK"), ("output_edge", "fall")] {
            assert_eq!(setup_value(&clear, name), value, "{name}");
        }
        volts(&clear, "v_pin", 0.9);
        volts(&clear, "v_output", 0.9);
        volts(&clear, "v_transition_from", 1.26);
        volts(&clear, "v_transition_to", 0.54);

        // SET_B stores D low and raises Q from 20% to 80%
        let mut set = bench_of(SET);
        set.header = header("unequal_spans.lib");
        let preset = ClockToQ::new(&set, template("async_to_q"), arc_of(&set, "SET_B", "Q"), vec![1e-11, 0.2e-9], vec![0.5e-15, 12e-15], 0.1e-9).unwrap();
        for (name, value) in [("pin_edge", "fall"), ("data_level", "0"), ("output_edge", "rise")] {
            assert_eq!(setup_value(&preset, name), value, "{name}");
        }
        volts(&preset, "v_transition_from", 0.36);
        volts(&preset, "v_transition_to", 1.44);
        close(&preset.point(0.2e-9, 0.5e-15), "pin_ramp", 0.25e-9);

        // a pin asserted high rises with the span of a rising edge
        reset.function.asynchronous[0].active = true;
        let high = ClockToQ::new(&reset, template("async_to_q"), arc_of(&reset, "RESET_B", "Q"), vec![1e-11, 0.2e-9], vec![0.5e-15, 12e-15], 0.1e-9).unwrap();
        close(&high.point(0.2e-9, 0.5e-15), "pin_ramp", 0.2e-9 * 0.5 / 0.6);
        for (name, value) in [("pin_edge", "rise"), ("pin_idle", "0"), ("pin_active", "{vdd}")] {
            assert_eq!(setup_value(&high, name), value, "{name}");
        }
    }
}
