use anyhow::{Context, Result, bail};
use std::sync::Arc;

use super::Bench;
use crate::cell::Constraint;
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::table::Table;

/// Tolerance, largest time step and resolution of the second bench.
pub const OPTIONS: &str = "reltol=1e-5";
pub const STEP: f64 = 1e-12;
pub const RESOLUTION: f64 = 0.01e-12;
/// The state-setting edges end at least this long before the tested edges.
pub const SETTLE: f64 = 3e-9;
/// Agreement asked of the second bench with the written table.
pub const BOUND: f64 = 2e-12;
/// Pushout allowed over the settled delay, and the band of the disturbance bound, as a share.
pub const PUSHOUT: f64 = 0.10;
pub const BAND: f64 = 0.10;
/// The settled reference lies this far beyond the pass-fail boundary, past both full ramps, and a
/// second one 1 ns further must agree within half a percent.
const REFERENCE: f64 = 300e-12;
const CONFIRM: f64 = 1e-9;
const FLAT: f64 = 0.005;
/// Pass-fail is bisected only to place the reference.
const COARSE: f64 = 1e-12;
/// The first bracket of a check point around the written value; pass-fail lies below it.
const BELOW: f64 = 60e-12;
const ABOVE: f64 = 20e-12;
const WIDENINGS: usize = 4;
const ROUNDS: usize = 80;
/// Room after the last tested edge before Q is read, and the span over which it is averaged.
const READ_AFTER: f64 = 2e-9;
const AVERAGE: f64 = 50e-12;
/// The clock edge of a check point is placed for a data edge that leads it by the written value, the
/// first bracket and this much more; only an offset beyond that, such as a settled reference, moves it.
const LEAD: f64 = 0.2e-9;

/// One legal level of every pin beside the clock and the constrained one, and for an asynchronous
/// pin the clock level while it asserts.
#[derive(Clone, Debug, PartialEq)]
pub struct SideState {
    pub name: String,
    pub levels: Vec<(String, bool)>,
    /// the clock is high (true) or low while the asynchronous pin asserts; None for a data pin
    pub assertion_clock: Option<bool>,
}

/// The side states of one constraint, those of the table's bench: every level of the other inputs
/// that lets the constrained pin decide the capture, from the cell's function, and for an
/// asynchronous pin each with the clock high and low while it asserts.
pub fn side_states(bench: &Bench, constraint: &Constraint) -> Result<Vec<SideState>> {
    Ok(super::constraint::states(bench, constraint)?
        .into_iter()
        .map(|state| SideState { name: state.name, levels: state.levels.into_iter().collect(), assertion_clock: state.assertion_clock })
        .collect())
}

/// What the second bench asks of the output after the tested edges.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Rule {
    /// the delay at most (1 + PUSHOUT) times the settled delay
    Pushout,
    /// the output within BAND of the supply of its rail throughout
    Disturbance,
}

/// The levels and edge times of one point.
#[derive(Clone, Debug, PartialEq)]
pub struct Events {
    /// a flop's state pulse
    pub pulse_on: f64,
    pub pulse_off: f64,
    /// the data pin's move to its prior level
    pub data_set: f64,
    /// start of the tested clock (enable) edge and of the data edge
    pub edge: f64,
    pub data_edge: f64,
    /// threshold crossings of both tested edges
    pub clock_crossing: f64,
    pub data_crossing: f64,
    /// a latch's move back after it closed
    pub data_back: f64,
    pub window: f64,
    pub stop: f64,
}

/// The bench of one constraint of one data edge.
pub struct SecondBench {
    pub label: String,
    job: String,
    setup_check: bool,
    rising: bool,
    latch: bool,
    pub rule: Rule,
    header: crate::kit::Header,
    vdd: f64,
    load: f64,
    /// first slews of the table, whose ramps the state-setting edges take
    first: (f64, f64),
    /// a flop's clock low before the tested edge, between threshold crossings, where it is shorter
    /// than the settling time
    pub clock_low: Option<f64>,
    /// the references are counted from this offset where the boundary lies below it, as in the table
    reference_from: f64,
    template: Arc<Template>,
    /// one a state, each with the output threshold of its passing edge
    setups: Vec<Arc<Setup>>,
    /// the output's level before the tested edges and after a pass, in each state
    outputs: Vec<(bool, bool)>,
    pub states: Vec<SideState>,
}

impl SecondBench {
    pub fn new(bench: &Bench, template: Arc<Template>, constraint: &Constraint, rising: bool, first: (f64, f64), load: f64, states: Vec<SideState>) -> Result<SecondBench> {
        if states.is_empty() {
            bail!("{} {}: no side state to search", bench.cell.name, constraint.timing_type);
        }
        let latch = bench.cell.latch.is_some();
        let setup_check = match constraint.timing_type.as_str() {
            "setup_rising" | "setup_falling" | "recovery_rising" => true,
            "hold_rising" | "hold_falling" | "removal_rising" => false,
            other => bail!("the second bench has no {other}"),
        };
        let rule = match constraint.criterion.as_str() {
            "pushout" => Rule::Pushout,
            "disturbance" => Rule::Disturbance,
            other => bail!("unknown criterion {other}"),
        };
        let thresholds = &bench.header.thresholds;
        let level = |pct: f64| number(bench.vdd() * pct / 100.0);
        let mut side_names: Vec<&String> = states.iter().flat_map(|state| state.levels.iter().map(|(pin, _)| pin)).collect();
        side_names.sort();
        side_names.dedup();
        let side_sources = side_names.iter().map(|pin| format!("Vside_{pin} {pin} 0 {{side_{pin}*vdd}}")).collect::<Vec<_>>().join("\n");
        let outputs: Vec<&str> = bench.cell.outputs().map(|pin| pin.name.as_str()).filter(|name| *name != constraint.output).collect();
        let side_loads = outputs.iter().map(|name| format!("Cside_{name} {name} 0 {}", number(load))).collect::<Vec<_>>().join("\n");
        let kind = super::constraint::Kind { timing_type: constraint.timing_type.clone(), rising, latch };
        let mut setups = Vec::new();
        let mut output_levels = Vec::new();
        for state in &states {
            let side: crate::function::Levels = state.levels.iter().cloned().collect();
            let context = || format!("{} {} {}, state {}", bench.cell.name, constraint.pin, kind.label(), state.name);
            let passing = super::constraint::target(&bench.function, constraint, &kind, &side).with_context(context)?;
            let before = standing(&bench.function, constraint, &kind, &side).with_context(context)?;
            let v_q = level(if passing { thresholds.output_rise } else { thresholds.output_fall });
            let values = [
                ("clock", constraint.related_pin.clone()),
                ("data", constraint.pin.clone()),
                ("output", constraint.output.clone()),
                ("side_sources", side_sources.clone()),
                ("side_loads", side_loads.clone()),
                ("v_q", v_q),
            ];
            setups.push(bench.setup(OPTIONS, &values));
            output_levels.push((before, passing));
        }
        Ok(SecondBench {
            label: format!("{} {}->{} {} {}", crate::kit::short_name(&bench.cell.name), constraint.related_pin, constraint.pin, constraint.timing_type, if rising { "rise" } else { "fall" }),
            job: format!("{}/second_{}_{}_{}_{}", crate::kit::short_name(&bench.cell.name), constraint.timing_type, constraint.related_pin, constraint.pin, if rising { "rise" } else { "fall" }),
            setup_check,
            rising,
            latch,
            rule,
            header: bench.header.clone(),
            vdd: bench.vdd(),
            load,
            first,
            clock_low: None,
            reference_from: kind.reference_from(),
            template,
            setups,
            outputs: output_levels,
            states,
        })
    }

    /// The bench with a flop's clock low for `low` before the tested edge. An assertion after the
    /// clock's fall cannot end the settling time before the tested edge, so only the states that
    /// assert while the clock is high are kept.
    pub fn with_clock_low(mut self, low: f64) -> Result<SecondBench> {
        if self.latch || !(low > 0.0) {
            bail!("{}: a clock low of {low:e} s applies to a flop alone", self.label);
        }
        let all = std::mem::take(&mut self.states).into_iter().zip(std::mem::take(&mut self.setups)).zip(std::mem::take(&mut self.outputs));
        for ((state, setup), output) in all.filter(|((state, _), _)| state.assertion_clock != Some(false)) {
            self.states.push(state);
            self.setups.push(setup);
            self.outputs.push(output);
        }
        self.clock_low = Some(low);
        Ok(self)
    }

    /// Levels of the constrained pin: at the operating point, before the tested edge, after it and,
    /// for a latch, once closed.
    fn levels(&self) -> (bool, bool, bool, bool) {
        let (prior, next) = (!self.rising, self.rising);
        let last = if self.latch && self.setup_check { prior } else { next };
        (!prior, prior, next, last)
    }

    /// Edge times of an offset, in the constraint's own sense, at one check point and in one state.
    /// The tested clock edge is placed once for the point, far enough out that a data edge leading it
    /// by `lead` still starts the settling time after the state-setting edges; a data edge that leads
    /// by more moves it.
    pub fn events(&self, state: usize, offset: f64, clock_slew: f64, data_slew: f64, lead: f64) -> Result<Events> {
        self.events_under(self.clock_low, state, offset, clock_slew, data_slew, lead)
    }

    /// The events of a point with the clock low for `clock_low` before the tested edge, or under the
    /// stated history where it is None.
    fn events_under(&self, clock_low: Option<f64>, state: usize, offset: f64, clock_slew: f64, data_slew: f64, lead: f64) -> Result<Events> {
        let assertion_clock = self.states.get(state).with_context(|| format!("{}: no state {state}", self.label))?.assertion_clock;
        let thresholds = &self.header.thresholds;
        let (clock_ramp, clock_share) = if self.latch {
            (self.header.ramp(clock_slew, false), 1.0 - thresholds.input_fall / 100.0)
        } else {
            (self.header.ramp(clock_slew, true), thresholds.input_rise / 100.0)
        };
        let data_ramp = self.header.ramp(data_slew, self.rising);
        let data_share = if self.rising { thresholds.input_rise / 100.0 } else { 1.0 - thresholds.input_fall / 100.0 };
        let set_rise = self.header.ramp(self.first.0, true);
        let set_fall = self.header.ramp(self.first.0, false);
        let set_data = self.header.ramp(self.first.1, !self.rising);
        let fall_share = 1.0 - thresholds.input_fall / 100.0;

        // STATE
        // A short-low clock keeps the pulse high until `low` before the tested edge, so a hold's data
        // move then comes while the clock is high. The pulse of a recovery or removal stores D with
        // the pin idle, and the pin asserts during the pulse or after it.
        let x = if self.setup_check { offset } else { -offset };
        let lead = lead.max(x).max(0.0);
        let tested = |settled: f64| settled + SETTLE + (clock_ramp * clock_share).max(lead + data_ramp * data_share);
        let start = 0.1e-9;
        let data_first = self.setup_check && assertion_clock.is_none();
        let (pulse_on, pulse_off, data_set, clock_crossing) = match (self.latch, clock_low, assertion_clock) {
            (true, _, _) => (0.0, 0.0, start, tested(start + set_data)),
            (false, None, Some(true)) => {
                let data_set = start + set_rise + 0.4e-9;
                let pulse_off = data_set + set_data + 0.3e-9;
                (start, pulse_off, data_set, tested(pulse_off + set_fall))
            }
            (false, None, _) if data_first => {
                let pulse_on = start + set_data + 0.4e-9;
                let pulse_off = pulse_on + set_rise + 0.6e-9;
                (pulse_on, pulse_off, start, tested(pulse_off + set_fall))
            }
            (false, None, _) => {
                let pulse_off = start + set_rise + 0.6e-9;
                let data_set = pulse_off + set_fall + 0.4e-9;
                (start, pulse_off, data_set, tested(data_set + set_data))
            }
            (false, Some(_), Some(false)) => bail!("{}: an assertion after the clock's fall cannot end {:.0} ns before the tested edge of a short low clock", self.label, SETTLE * 1e9),
            (false, Some(low), _) => {
                let (pulse_on, data_set) = if data_first { (start + set_data + 0.4e-9, start) } else { (start, start + set_rise + 0.4e-9) };
                let high_until = (pulse_on + set_rise + 0.6e-9).max(data_set + set_data + 0.3e-9);
                let crossing = tested(data_set + set_data).max(high_until + set_fall * fall_share + low);
                (pulse_on, crossing - low - set_fall * fall_share, data_set, crossing)
            }
        };

        // TESTED EDGES
        let data_crossing = clock_crossing - x;
        let edge = clock_crossing - clock_ramp * clock_share;
        let data_edge = data_crossing - data_ramp * data_share;
        let window = edge.min(data_edge);
        let tested_end = (edge + clock_ramp).max(data_edge + data_ramp);
        let data_back = tested_end + READ_AFTER;
        let stop = if self.latch { data_back + set_data + READ_AFTER } else { tested_end + READ_AFTER } + 12e3 * self.load;
        Ok(Events { pulse_on, pulse_off, data_set, edge, data_edge, clock_crossing, data_crossing, data_back, window, stop })
    }

    pub fn point(&self, offset: f64, clock_slew: f64, data_slew: f64, lead: f64, state: usize) -> Result<Point> {
        self.point_under(self.clock_low, offset, clock_slew, data_slew, lead, state)
    }

    /// A point of the settled reference. Under a short-low clock a data edge far before the clock
    /// meets a master that is still closed, so the reference would time the pulse and not the data;
    /// it is taken under the stated history instead, as the table's history takes the table's.
    pub fn reference_point(&self, offset: f64, clock_slew: f64, data_slew: f64, lead: f64, state: usize) -> Result<Point> {
        self.point_under(None, offset, clock_slew, data_slew, lead, state)
    }

    fn point_under(&self, clock_low: Option<f64>, offset: f64, clock_slew: f64, data_slew: f64, lead: f64, state: usize) -> Result<Point> {
        let events = self.events_under(clock_low, state, offset, clock_slew, data_slew, lead)?;
        let (dc_level, prior, next, last) = self.levels();
        let level = |high: bool| if high { 1.0 } else { 0.0 };
        let clock_ramp = if self.latch { self.header.ramp(clock_slew, false) } else { self.header.ramp(clock_slew, true) };
        let mut pairs = vec![
            ("offset", offset),
            ("clk_slew", clock_slew),
            ("data_slew", data_slew),
            ("clk_ramp", clock_ramp),
            ("data_ramp", self.header.ramp(data_slew, self.rising)),
            ("set_rise", self.header.ramp(self.first.0, true)),
            ("set_fall", self.header.ramp(self.first.0, false)),
            ("set_data", self.header.ramp(self.first.1, !self.rising)),
            ("load", self.load),
            ("dc_level", level(dc_level)),
            ("prior", level(prior)),
            ("next", level(next)),
            ("last", level(last)),
            ("pulse_on", events.pulse_on),
            ("pulse_off", events.pulse_off),
            ("data_set", events.data_set),
            ("edge", events.edge),
            ("data_edge", events.data_edge),
            ("data_back", events.data_back),
            ("window", events.window),
            ("average_from", events.stop - AVERAGE),
            ("tstop", events.stop),
            ("tstep", STEP),
        ];
        let side: Vec<(String, f64)> = self.states[state].levels.iter().map(|(pin, high)| (format!("side_{pin}"), level(*high))).collect();
        pairs.extend(side.iter().map(|(name, value)| (name.as_str(), *value)));
        Ok(Point::new(&pairs))
    }

    /// The verdict of one outcome: the output's rail, its delay from the tested data edge (a latch)
    /// or clock edge (a flop), and its extremes after the tested edges.
    pub fn judge(&self, state: usize, events: &Events, outcome: &Outcome) -> Result<Verdict> {
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("{}: no {name}", self.label));
        let (before, passing) = *self.outputs.get(state).with_context(|| format!("{}: no state {state}", self.label))?;
        let rail = |high: bool| if high { self.vdd } else { 0.0 };
        let near = |value: f64, high: bool| (value - rail(high)).abs() <= BAND * self.vdd;
        let start = get("q_before")?;
        if !near(start, before) {
            bail!("{}: the output stands at {start:.3} V before the tested edges, not at the level that the state-setting edges set", self.label);
        }
        let end = get("q_final")?;
        let captured = if near(end, passing) {
            true
        } else if near(end, !passing) {
            false
        } else {
            bail!("{}: the output ends at {end:.3} V, near neither rail", self.label);
        };
        let crossing = outcome.get("q_cross").copied();
        let delay = match (captured && before != passing, crossing) {
            (true, Some(time)) => Some(time - if self.latch { events.data_crossing } else { events.clock_crossing }),
            (true, None) => bail!("{}: the output moved to its new rail with no crossing after the tested edges", self.label),
            (false, _) => None,
        };
        let (low, high) = (get("q_min")?, get("q_max")?);
        let held = near(low, passing) && near(high, passing);
        Ok(Verdict { captured, delay, held })
    }

    pub fn request(&self, state: usize, point: Point) -> Request {
        Request { template: self.template.clone(), setup: self.setups[state].clone(), point, optional: vec!["q_cross".to_string()] }
    }

    /// The first bracket of a check point from the written value, and the lead that its clock edge
    /// is placed for.
    pub fn bracket(&self, written: f64) -> (f64, f64, f64) {
        let low = written - BELOW;
        let high = written + ABOVE;
        let lead = if self.setup_check { written.abs() + ABOVE + LEAD } else { (BELOW - written).max(0.0) + LEAD };
        (low, high, lead)
    }

    /// Reference offsets beyond a pass-fail boundary: both full ramps, then REFERENCE, then CONFIRM.
    fn references(&self, boundary: f64, clock_slew: f64, data_slew: f64) -> [f64; 2] {
        let ramps = self.header.ramp(clock_slew, !self.latch) + self.header.ramp(data_slew, self.rising);
        let first = boundary.max(self.reference_from) + ramps + REFERENCE;
        [first, first + CONFIRM]
    }
}

/// The output's level just before the tested edges. A latch follows the pin's prior level. A flop
/// holds what its pulse stored, the pin at its prior level for setup and at the other level for
/// hold, recovery and removal, unless the pin's prior level then forces a value, as an asserted
/// reset or set does.
pub fn standing(function: &crate::function::Function, constraint: &Constraint, kind: &super::constraint::Kind, side: &crate::function::Levels) -> Result<bool> {
    let prior = !kind.rising;
    let mut levels = side.clone();
    levels.insert(function.clock.clone(), true);
    levels.insert(constraint.pin.clone(), kind.levels().stored);
    let mut stored = function.captured(&levels, false)?;
    levels.insert(constraint.pin.clone(), prior);
    if let Some(forced) = function.forced(&levels)? {
        stored = forced;
    }
    function.output(&constraint.output, stored)
}

/// What one transient says.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Verdict {
    pub captured: bool,
    pub delay: Option<f64>,
    /// the output stayed within the band of its passing rail after the tested edges
    pub held: bool,
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Stage {
    Ends,
    PassFail,
    Reference,
    Second,
    Done,
}

/// Bisection of one check point and one side state: pass-fail coarsely, the settled reference, then
/// the table's rule to RESOLUTION. Under the disturbance rule the rule is bisected from the start.
pub struct PointSearch {
    rule: Rule,
    stage: Stage,
    low: f64,
    high: f64,
    widenings: usize,
    rounds: usize,
    settled: Option<f64>,
    points: Vec<(f64, Verdict)>,
    asked: Vec<f64>,
    references: Option<[f64; 2]>,
}

impl PointSearch {
    pub fn new(low: f64, high: f64, rule: Rule) -> Result<PointSearch> {
        if !(low < high) {
            bail!("a bracket needs low < high, not [{low:e}, {high:e}]");
        }
        Ok(PointSearch { rule, stage: Stage::Ends, low, high, widenings: 0, rounds: 0, settled: None, points: Vec::new(), asked: Vec::new(), references: None })
    }

    fn passes(&self, verdict: &Verdict) -> Result<bool> {
        Ok(match (self.stage, self.rule) {
            (Stage::Ends | Stage::PassFail, Rule::Pushout) => verdict.captured,
            (_, Rule::Disturbance) => verdict.captured && verdict.held,
            (_, Rule::Pushout) => {
                let settled = self.settled.context("pushout before the settled delay")?;
                match (verdict.captured, verdict.delay) {
                    (false, _) => false,
                    (true, Some(delay)) => delay <= (1.0 + PUSHOUT) * settled,
                    (true, None) => bail!("a capture without a delay"),
                }
            }
        })
    }

    /// The offsets to simulate next; `references` gives the reference offsets of a boundary.
    pub fn propose(&mut self, references: impl Fn(f64) -> [f64; 2]) -> Result<Vec<f64>> {
        let asked = match self.stage {
            Stage::Ends => [self.low, self.high].into_iter().filter(|offset| !self.points.iter().any(|(done, _)| done == offset)).collect(),
            Stage::PassFail | Stage::Second => vec![0.5 * (self.low + self.high)],
            Stage::Reference => {
                let pair = references(self.high);
                self.references = Some(pair);
                pair.to_vec()
            }
            Stage::Done => Vec::new(),
        };
        if !asked.is_empty() {
            self.rounds += 1;
            if self.rounds > ROUNDS {
                bail!("no result after {ROUNDS} rounds (bracket [{:e}, {:e}])", self.low, self.high);
            }
        }
        self.asked = asked.clone();
        Ok(asked)
    }

    pub fn asked(&self) -> &[f64] {
        &self.asked
    }

    /// The offsets asked last are the settled reference.
    pub fn referencing(&self) -> bool {
        self.stage == Stage::Reference
    }

    pub fn accept(&mut self, verdicts: Vec<Verdict>) -> Result<()> {
        if verdicts.len() != self.asked.len() {
            bail!("{} verdicts for {} offsets asked", verdicts.len(), self.asked.len());
        }
        let fresh: Vec<(f64, Verdict)> = self.asked.iter().copied().zip(verdicts).collect();
        self.points.extend(fresh.iter().cloned());
        match self.stage {
            Stage::Ends => {
                let verdict = |offset: f64| self.points.iter().find(|(done, _)| *done == offset).map(|(_, verdict)| *verdict);
                let (low, high) = (verdict(self.low).context("low end not simulated")?, verdict(self.high).context("high end not simulated")?);
                let (low_passes, high_passes) = (self.passes(&low)?, self.passes(&high)?);
                if !low_passes && high_passes {
                    self.stage = Stage::PassFail;
                    self.after_bisection();
                } else {
                    if self.widenings == WIDENINGS {
                        bail!("no bracket after {WIDENINGS} widenings: [{:e}, {:e}] with the low end {} and the high end {}", self.low, self.high, if low_passes { "passing" } else { "failing" }, if high_passes { "passing" } else { "failing" });
                    }
                    self.widenings += 1;
                    let width = self.high - self.low;
                    if low_passes {
                        self.low -= width;
                    }
                    if !high_passes {
                        self.high += width;
                    }
                }
            }
            Stage::PassFail | Stage::Second => {
                let (offset, verdict) = fresh[0];
                if self.passes(&verdict)? { self.high = offset } else { self.low = offset }
                self.after_bisection();
            }
            Stage::Reference => {
                let delays: Vec<f64> = fresh.iter().filter(|(_, verdict)| verdict.captured).filter_map(|(_, verdict)| verdict.delay).collect();
                let [first, second] = delays[..] else { bail!("the settled references at {:e} and {:e} s did not both capture with a delay", fresh[0].0, fresh[1].0) };
                if ((second - first) / first).abs() > FLAT {
                    bail!("the settled delay is not flat: {first:e} s against {second:e} s 1 ns further out");
                }
                self.settled = Some(first);
                self.stage = Stage::Second;
                self.second_bracket()?;
            }
            Stage::Done => bail!("verdicts after the search ended"),
        }
        Ok(())
    }

    fn after_bisection(&mut self) {
        let width = self.high - self.low;
        self.stage = match (self.stage, self.rule) {
            (Stage::PassFail, Rule::Pushout) if width < COARSE => Stage::Reference,
            (Stage::PassFail, Rule::Disturbance) | (Stage::Second, _) if width < RESOLUTION => Stage::Done,
            (stage, _) => stage,
        };
    }

    /// The pushout bracket from every point so far: the last offset that fails it below the first
    /// that passes.
    fn second_bracket(&mut self) -> Result<()> {
        let mut high = f64::INFINITY;
        for (offset, verdict) in &self.points {
            if self.passes(verdict)? {
                high = high.min(*offset);
            }
        }
        let mut low = f64::NEG_INFINITY;
        for (offset, verdict) in &self.points {
            if *offset < high && !self.passes(verdict)? {
                low = low.max(*offset);
            }
        }
        if !low.is_finite() || !high.is_finite() {
            bail!("no pushout bracket among {} points", self.points.len());
        }
        (self.low, self.high) = (low, high);
        self.after_bisection();
        Ok(())
    }

    pub fn done(&self) -> bool {
        self.stage == Stage::Done
    }

    /// The passing end of the final bracket.
    pub fn value(&self) -> Result<f64> {
        if !self.done() {
            bail!("the search has not ended");
        }
        Ok(self.high)
    }

    pub fn simulated(&self) -> usize {
        self.points.len()
    }
}

/// Where a written table is checked, with its value there: its corners, its middle grid point, a
/// point a third into its first interval on both axes and one two thirds into its last. A table
/// left out of the library is checked on its grid alone.
pub fn check_points(table: &Table, between: bool) -> Result<Vec<(String, f64, f64, f64)>> {
    let (first, second) = (&table.index_1, &table.index_2);
    let (n, m) = (first.len(), second.len());
    if n < 2 || m < 2 {
        bail!("a table of {n} by {m} slews has no interval to check");
    }
    let inside = |index: &[f64], k: usize, share: f64| index[k] + share * (index[k + 1] - index[k]);
    let mut places = vec![
        ("corner", first[0], second[0]),
        ("corner", first[0], second[m - 1]),
        ("corner", first[n - 1], second[0]),
        ("corner", first[n - 1], second[m - 1]),
        ("middle", first[n / 2], second[m / 2]),
    ];
    if between {
        places.push(("first interval", inside(first, 0, 1.0 / 3.0), inside(second, 0, 1.0 / 3.0)));
        places.push(("last interval", inside(first, n - 2, 2.0 / 3.0), inside(second, m - 2, 2.0 / 3.0)));
    }
    places.into_iter().map(|(place, clock_slew, data_slew)| Ok((place.to_string(), clock_slew, data_slew, table.at(clock_slew, data_slew)?))).collect()
}

/// One check point of a written table: every side state is searched and the worst is compared.
#[derive(Clone, Debug)]
pub struct CheckPoint {
    pub place: String,
    pub clock_slew: f64,
    pub data_slew: f64,
    pub written: f64,
    /// each state's value, in the order of the bench's states
    pub states: Vec<Option<f64>>,
}

impl CheckPoint {
    /// The largest value over every state; a state without a value leaves none.
    pub fn worst(&self) -> Option<f64> {
        let mut worst: Option<f64> = None;
        for value in &self.states {
            let value = (*value)?;
            if !value.is_finite() {
                return None;
            }
            worst = Some(worst.map_or(value, |most: f64| most.max(value)));
        }
        worst
    }

    /// Which state set the worst value.
    pub fn worst_state(&self) -> Option<usize> {
        let worst = self.worst()?;
        self.states.iter().position(|value| *value == Some(worst))
    }

}

struct Job {
    point: usize,
    state: usize,
    lead: f64,
    search: PointSearch,
}

/// The second bench over the check points of one written table.
pub struct SecondCheck {
    pub bench: SecondBench,
    pub points: Vec<CheckPoint>,
    jobs: Vec<Job>,
    counts: Vec<usize>,
}

impl SecondCheck {
    /// `places` holds each check point with its slews and the value to compare.
    pub fn new(bench: SecondBench, places: Vec<(String, f64, f64, f64)>) -> Result<SecondCheck> {
        let mut points = Vec::new();
        let mut jobs = Vec::new();
        for (place, clock_slew, data_slew, value) in places {
            let (low, high, lead) = bench.bracket(value);
            for state in 0..bench.states.len() {
                jobs.push(Job { point: points.len(), state, lead, search: PointSearch::new(low, high, bench.rule)? });
            }
            points.push(CheckPoint { place, clock_slew, data_slew, written: value, states: vec![None; bench.states.len()] });
        }
        Ok(SecondCheck { bench, points, jobs, counts: Vec::new() })
    }

    pub fn simulated(&self) -> usize {
        self.jobs.iter().map(|job| job.search.simulated()).sum()
    }
}

impl Group for SecondCheck {
    fn name(&self) -> String {
        format!("{} second bench", self.bench.label)
    }

    fn job(&self) -> String {
        match self.bench.clock_low {
            Some(low) => format!("{}_low_{:.0}ps", self.bench.job, low * 1e12),
            None => self.bench.job.clone(),
        }
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        self.counts.clear();
        let mut requests = Vec::new();
        for job in self.jobs.iter_mut() {
            let point = &self.points[job.point];
            let (clock_slew, data_slew) = (point.clock_slew, point.data_slew);
            let bench = &self.bench;
            let offsets = job.search.propose(|boundary| bench.references(boundary, clock_slew, data_slew)).with_context(|| format!("{} at {}", bench.label, point.place))?;
            self.counts.push(offsets.len());
            let referencing = job.search.referencing();
            for offset in offsets {
                let point = if referencing { bench.reference_point(offset, clock_slew, data_slew, job.lead, job.state)? } else { bench.point(offset, clock_slew, data_slew, job.lead, job.state)? };
                requests.push(bench.request(job.state, point));
            }
        }
        Ok(requests)
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        if outcomes.len() != self.counts.iter().sum::<usize>() {
            bail!("{} outcomes for {} points asked", outcomes.len(), self.counts.iter().sum::<usize>());
        }
        let mut rest = outcomes.iter();
        for (job, count) in self.jobs.iter_mut().zip(self.counts.clone()) {
            if count == 0 {
                continue;
            }
            let point = &mut self.points[job.point];
            let mut verdicts = Vec::new();
            let clock_low = if job.search.referencing() { None } else { self.bench.clock_low };
            for (offset, outcome) in job.search.asked().to_vec().into_iter().zip(rest.by_ref().take(count)) {
                let events = self.bench.events_under(clock_low, job.state, offset, point.clock_slew, point.data_slew, job.lead)?;
                verdicts.push(self.bench.judge(job.state, &events, outcome).with_context(|| format!("{} at {}, offset {offset:e} s", self.bench.label, point.place))?);
            }
            job.search.accept(verdicts).with_context(|| format!("{} at {}, state {}", self.bench.label, point.place, self.bench.states[job.state].name))?;
            if job.search.done() {
                point.states[job.state] = Some(job.search.value()?);
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::engine::fake::Fake;

    fn root() -> std::path::PathBuf {
        std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn bench(cell: &str) -> Bench {
        let root = root();
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    fn second(bench: &Bench, constraint: usize, rising: bool, states: Vec<SideState>) -> SecondBench {
        let name = if bench.cell.latch.is_some() { "second_constraint_latch" } else { "second_constraint" };
        let template = Arc::new(Template::load(&root(), name).unwrap());
        SecondBench::new(bench, template, &bench.cell.constraints[constraint], rising, (0.01e-9, 0.01e-9), 1.5e-15, states).unwrap()
    }

    fn one_state() -> Vec<SideState> {
        vec![SideState { name: "no side pins".into(), levels: vec![], assertion_clock: None }]
    }

    #[test]
    fn every_state_setting_edge_ends_three_nanoseconds_before_the_tested_edges() {
        let flop = bench("sky130_fd_sc_hd__dfxtp_2");
        let latch = bench("sky130_fd_sc_hd__dlxtp_1");
        for (bench, constraint) in [(&flop, 0), (&flop, 1), (&latch, 0), (&latch, 1)] {
            for rising in [true, false] {
                let second = second(bench, constraint, rising, one_state());
                for (clock_slew, data_slew) in [(0.01e-9, 0.01e-9), (1.5e-9, 0.01e-9), (0.01e-9, 1.5e-9), (1.5e-9, 1.5e-9)] {
                    for offset in [-300e-12, -20e-12, 0.0, 150e-12, 400e-12] {
                        let events = second.events(0, offset, clock_slew, data_slew, 500e-12).unwrap();
                        let set_data = second.header.ramp(0.01e-9, !rising);
                        let state_end = (events.data_set + set_data).max(if second.latch { 0.0 } else { events.pulse_off + second.header.ramp(0.01e-9, false) });
                        assert!(state_end + SETTLE <= events.window + 1e-21, "{} {rising} {offset:e}: {events:?}", second.label);
                        let x = if constraint == 0 { offset } else { -offset };
                        assert!((events.clock_crossing - events.data_crossing - x).abs() < 1e-21);
                        assert!(events.window <= events.edge.min(events.data_edge) && events.stop > events.edge.max(events.data_edge) + READ_AFTER);
                    }
                }
                // one clock edge for every offset that the point was placed for, a later one past it
                let [a, b, past] = [-20e-12, 150e-12, if constraint == 0 { 700e-12 } else { -700e-12 }].map(|offset| second.events(0, offset, 0.5e-9, 0.5e-9, 500e-12).unwrap().edge);
                assert_eq!(a, b);
                assert!(past > a);
            }
        }
    }

    #[test]
    fn a_short_low_clock_falls_its_width_before_the_tested_edge() {
        let flop = bench("sky130_fd_sc_hd__dfxtp_2");
        for constraint in [0, 1] {
            let second = second(&flop, constraint, true, one_state()).with_clock_low(0.5e-9).unwrap();
            let events = second.events(0, -30e-12, 0.01e-9, 0.01e-9, 1e-9).unwrap();
            let set_fall = second.header.ramp(0.01e-9, false);
            // the test library's clock crosses 49% on its fall
            let width = events.clock_crossing - (events.pulse_off + 0.51 * set_fall);
            assert!((width - 0.5e-9).abs() < 1e-21, "{width:e}");
            // the data pin settled 3 ns before, while the clock was still high
            assert!(events.data_set + second.header.ramp(0.01e-9, false) + SETTLE <= events.window + 1e-21 && events.data_set < events.pulse_off);
        }
        // its settled reference runs under the stated history, whose clock falls far earlier
        let stated = second(&flop, 0, true, one_state());
        let short = second(&flop, 0, true, one_state()).with_clock_low(0.5e-9).unwrap();
        let reference = short.reference_point(600e-12, 0.01e-9, 0.01e-9, 1e-9, 0).unwrap();
        assert_eq!(reference, stated.point(600e-12, 0.01e-9, 0.01e-9, 1e-9, 0).unwrap());
        assert_ne!(reference.get("pulse_off"), short.point(600e-12, 0.01e-9, 0.01e-9, 1e-9, 0).unwrap().get("pulse_off"));
        let latch = bench("sky130_fd_sc_hd__dlxtp_1");
        assert!(second(&latch, 1, true, one_state()).with_clock_low(0.5e-9).is_err());
        assert!(second(&flop, 1, true, one_state()).with_clock_low(0.0).is_err());
    }

    /// A closed-form flop under pushout: it captures from `boundary - 20 ps` on, 40 ps late until
    /// `boundary`.
    fn verdict(offset: f64, boundary: f64) -> Verdict {
        let captured = offset >= boundary - 20e-12;
        Verdict { captured, delay: captured.then_some(if offset >= boundary { 300e-12 } else { 340e-12 }), held: offset >= boundary + 5e-12 }
    }

    fn run(search: &mut PointSearch, boundary: f64, settled: f64) -> Result<f64> {
        while !search.done() {
            let asked = search.propose(|edge| [edge + 500e-12, edge + 1.5e-9])?;
            let verdicts = asked
                .iter()
                .map(|offset| {
                    let mut verdict = verdict(*offset, boundary);
                    if *offset > boundary + 1e-9 {
                        verdict.delay = Some(settled);
                    }
                    verdict
                })
                .collect();
            search.accept(verdicts)?;
        }
        search.value()
    }

    #[test]
    fn the_search_finds_each_rule_within_its_resolution_from_either_side() {
        // four widenings reach from 0 to 60 ps out to -900 ps and 960 ps
        assert!(run(&mut PointSearch::new(0.0, 60e-12, Rule::Pushout).unwrap(), 1000e-12, 300e-12).is_err());
        assert!(run(&mut PointSearch::new(0.0, 60e-12, Rule::Pushout).unwrap(), -900e-12, 300e-12).is_err());
        for boundary in [-800e-12, -150e-12, 35e-12, 80e-12, 400e-12] {
            let value = run(&mut PointSearch::new(0.0, 60e-12, Rule::Pushout).unwrap(), boundary, 300e-12).unwrap();
            assert!(value >= boundary && value - boundary < RESOLUTION, "{boundary:e}: {value:e}");
            let held = run(&mut PointSearch::new(0.0, 60e-12, Rule::Disturbance).unwrap(), boundary, 300e-12).unwrap();
            assert!(held >= boundary + 5e-12 && held - boundary - 5e-12 < RESOLUTION, "{boundary:e}: {held:e}");
        }
    }

    #[test]
    fn a_settled_delay_that_is_not_flat_fails_the_search() {
        let mut search = PointSearch::new(0.0, 60e-12, Rule::Pushout).unwrap();
        // the second reference reads 0.6% above the first
        let error = run(&mut search, 35e-12, 301.8e-12).unwrap_err();
        assert!(error.to_string().contains("not flat"), "{error}");
        let mut search = PointSearch::new(0.0, 60e-12, Rule::Pushout).unwrap();
        assert!(run(&mut search, 35e-12, 301.4e-12).is_ok());
    }

    #[test]
    fn the_worst_state_is_the_largest_in_either_order_and_a_missing_one_leaves_none() {
        let point = |states: Vec<Option<f64>>| CheckPoint { place: "corner".into(), clock_slew: 0.0, data_slew: 0.0, written: 0.0, states };
        assert_eq!(point(vec![Some(10e-12), Some(12e-12)]).worst(), Some(12e-12));
        assert_eq!(point(vec![Some(12e-12), Some(10e-12)]).worst(), Some(12e-12));
        assert_eq!(point(vec![Some(12e-12), Some(10e-12)]).worst_state(), Some(0));
        assert_eq!(point(vec![Some(-12e-12), Some(-10e-12)]).worst_state(), Some(1));
        assert_eq!(point(vec![Some(12e-12), None]).worst(), None);
        assert_eq!(point(vec![None, Some(12e-12)]).worst(), None);
        assert_eq!(point(vec![Some(f64::NAN), Some(12e-12)]).worst(), None);
    }

    #[test]
    fn check_points_lie_on_the_corners_and_off_the_grid_in_both_axes_and_the_last_interval() {
        // every corner differs, so a swapped axis or a wrong interval shows in the value
        let table = Table::new(vec![0.01e-9, 0.5e-9, 1.5e-9], vec![0.01e-9, 0.5e-9, 1.5e-9], vec![vec![10e-12, 20e-12, 40e-12], vec![-5e-12, 7e-12, 30e-12], vec![-60e-12, -20e-12, 3e-12]]).unwrap();
        let points = check_points(&table, true).unwrap();
        assert_eq!(points.len(), 7);
        let last = points.iter().find(|point| point.0 == "last interval").unwrap();
        let (clock, data) = (0.5e-9 + 2.0 / 3.0 * 1e-9, 0.5e-9 + 2.0 / 3.0 * 1e-9);
        assert!((last.1 - clock).abs() < 1e-21 && (last.2 - data).abs() < 1e-21);
        // bilinear by hand: (1/3)(1/3) of 7, (1/3)(2/3) of 30, (2/3)(1/3) of -20, (2/3)(2/3) of 3 ps
        let expected = (7.0 / 9.0 + 60.0 / 9.0 - 40.0 / 9.0 + 12.0 / 9.0) * 1e-12;
        assert!((last.3 - expected).abs() < 1e-18, "{:e} against {expected:e}", last.3);
        let first = points.iter().find(|point| point.0 == "first interval").unwrap();
        assert!(first.1 > 0.01e-9 && first.1 < 0.5e-9 && first.2 > 0.01e-9 && first.2 < 0.5e-9);
        assert_eq!(check_points(&table, false).unwrap().len(), 5);
        let flat = Table::new(vec![0.01e-9], vec![0.01e-9, 0.5e-9], vec![vec![1e-12, 2e-12]]).unwrap();
        assert!(check_points(&flat, true).is_err());
    }

    /// Two side states of a made-up pin SIDE whose boundaries cross along the clock slew: with SIDE
    /// low the setup is 50 ps at the shortest clock slew and 30 ps at the longest, with SIDE high the
    /// other way round.
    fn crossing(side: f64, clock_slew: f64) -> f64 {
        let share = clock_slew / 1.5e-9;
        if side < 0.5 { 50e-12 - 20e-12 * share } else { 30e-12 + 20e-12 * share }
    }

    fn fake_flop() -> Fake {
        Fake::new(|name, point| {
            let boundary = crossing(point.get("side_SIDE"), point.get("clk_slew"));
            let offset = point.get("offset");
            let captured = offset >= boundary - 20e-12;
            let crossing = point.get("edge") + 0.5 * point.get("clk_ramp") + if offset >= boundary { 300e-12 } else { 340e-12 };
            Some(match name {
                "q_before" | "q_min" => 0.0,
                "q_final" | "q_max" => if captured { 1.8 } else { 0.0 },
                "q_cross" if captured => crossing,
                _ => return None,
            })
        })
    }

    fn crossing_states() -> Vec<SideState> {
        vec![SideState { name: "SIDE low".into(), levels: vec![("SIDE".into(), false)], assertion_clock: None }, SideState { name: "SIDE high".into(), levels: vec![("SIDE".into(), true)], assertion_clock: None }]
    }

    fn check(written: &Table, name: &str) -> SecondCheck {
        let flop = bench("sky130_fd_sc_hd__dfxtp_2");
        let mut check = SecondCheck::new(second(&flop, 0, true, crossing_states()), check_points(written, true).unwrap()).unwrap();
        let scratch = std::env::temp_dir().join(format!("imsettle-second-{}-{name}", std::process::id()));
        crate::engine::Engine::new(fake_flop(), 2, scratch, None).run(&mut [&mut check]).unwrap();
        check
    }

    #[test]
    fn every_state_is_searched_and_the_worst_one_changes_between_check_points() {
        let slews = vec![0.01e-9, 1.5e-9];
        let table = |value: &dyn Fn(f64) -> f64| Table::new(slews.clone(), slews.clone(), slews.iter().map(|clock| vec![value(*clock); 2]).collect()).unwrap();
        let worst = table(&|clock| crossing(0.0, clock).max(crossing(1.0, clock)));
        let checked = check(&worst, "worst");
        let corners: Vec<&CheckPoint> = checked.points.iter().filter(|point| point.place == "corner").collect();
        assert_eq!(corners.len(), 4);
        for point in &corners {
            let expected = if point.clock_slew < 1e-9 { 0 } else { 1 };
            assert_eq!(point.worst_state(), Some(expected), "{point:?}");
            let found = point.worst().unwrap();
            assert!(found >= point.written && found - point.written < RESOLUTION, "{point:?}");
        }
        // a table written from SIDE low alone misses where SIDE high is worst, by 20 ps at the long clock slews
        let low_only = table(&|clock| crossing(0.0, clock));
        let checked = check(&low_only, "low");
        for point in checked.points.iter().filter(|point| point.place == "corner") {
            let miss = point.worst().unwrap() - point.written;
            if point.clock_slew < 1e-9 {
                assert!(miss.abs() < RESOLUTION, "{point:?}");
            } else {
                assert!(miss > BOUND && (miss - 20e-12).abs() < RESOLUTION, "{point:?}");
            }
        }
    }

    #[test]
    fn side_states_come_from_the_function_and_a_stored_value_is_refused() {
        let names = |bench: &Bench, index: usize| side_states(bench, &bench.cell.constraints[index]).unwrap().into_iter().map(|state| (state.name, state.levels)).collect::<Vec<_>>();
        let reset = bench("sky130_fd_sc_hd__dfrtp_1");
        assert_eq!(names(&reset, 0), vec![("RESET_B".to_string(), vec![("RESET_B".to_string(), true)])]);
        let asserted = |side: &str, level: bool| ["high", "low"].map(|clock| (format!("{side}, asserted with CLK {clock}"), vec![("D".to_string(), level)])).to_vec();
        assert_eq!(names(&reset, 2), asserted("D", true));
        assert_eq!(names(&bench("sky130_fd_sc_hd__dfsbp_1"), 3), asserted("!D", false));
        assert_eq!(names(&bench("sky130_fd_sc_hd__dfxtp_2"), 1), vec![("no side pins".to_string(), vec![])]);
        // an enable flop's next state reads the stored value, which the bench's pulse sets itself
        let mut enable = bench("sky130_fd_sc_hd__dfxtp_2");
        let mut cell = enable.cell.clone();
        cell.ff.as_mut().unwrap().next_state = Some("(D&DE) | (IQ&!DE)".into());
        cell.pins.push(crate::cell::PinRole { name: "DE".into(), direction: "input".into(), clock: false, function: None, role: "data".into() });
        enable.function = crate::function::Function::of(&cell).unwrap();
        let error = format!("{:#}", side_states(&enable, &cell.constraints[0]).unwrap_err());
        assert!(error.contains("fixes the stored value"), "{error}");
    }

    fn own_states(bench: &Bench, constraint: usize) -> Vec<SideState> {
        side_states(bench, &bench.cell.constraints[constraint]).unwrap()
    }

    #[test]
    fn the_output_levels_before_the_tested_edges_and_after_a_pass_come_from_the_function() {
        let cases = [
            ("dfrtp_1", 2, (false, true)),
            ("dfrtp_1", 3, (false, false)),
            ("dfsbp_1", 2, (true, false)),
            ("dfsbp_1", 3, (true, true)),
            ("dfxtp_2", 0, (false, true)),
            ("dfxtp_2", 1, (true, false)),
            ("dlxtp_1", 0, (false, true)),
            ("dlxtp_1", 1, (false, false)),
        ];
        for (cell, constraint, expected) in cases {
            let bench = bench(&crate::kit::full_name(cell));
            let second = second(&bench, constraint, true, own_states(&bench, constraint));
            // a recovery or removal has one state with the clock high at the assertion and one with it low
            let count = if bench.function.asynchronous_pin(&bench.cell.constraints[constraint].pin).is_some() { 2 } else { 1 };
            assert_eq!(second.outputs, vec![expected; count], "{cell} {}", bench.cell.constraints[constraint].timing_type);
        }
    }

    #[test]
    fn a_release_asserts_its_pin_during_the_pulse_or_after_it_three_nanoseconds_before_the_tested_edges() {
        for cell in ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfsbp_1"] {
            let bench = bench(cell);
            for constraint in [2, 3] {
                let second = second(&bench, constraint, true, own_states(&bench, constraint));
                let recovery = constraint == 2;
                assert_eq!(second.states.iter().map(|state| state.assertion_clock).collect::<Vec<_>>(), [Some(true), Some(false)]);
                let (set_rise, set_fall) = (second.header.ramp(0.01e-9, true), second.header.ramp(0.01e-9, false));
                for state in [0, 1] {
                    for (clock_slew, data_slew) in [(0.01e-9, 0.01e-9), (1.5e-9, 0.01e-9), (0.01e-9, 1.5e-9), (1.5e-9, 1.5e-9)] {
                        for offset in [-600e-12, -20e-12, 0.0, 150e-12, 400e-12] {
                            let events = second.events(state, offset, clock_slew, data_slew, 700e-12).unwrap();
                            let label = format!("{} {}, {offset:e}: {events:?}", second.label, second.states[state].name);
                            // the pulse stores D with the pin idle, and the pin asserts while the clock is high or once it has fallen
                            assert!(events.pulse_on + set_rise < events.data_set, "{label}");
                            if state == 0 {
                                assert!(events.data_set + set_fall < events.pulse_off, "{label}");
                            } else {
                                assert!(events.pulse_off + set_fall < events.data_set, "{label}");
                            }
                            let state_end = (events.data_set + set_fall).max(events.pulse_off + set_fall);
                            assert!(state_end + SETTLE <= events.window + 1e-21, "{label}");
                            let x = if recovery { offset } else { -offset };
                            assert!((events.clock_crossing - events.data_crossing - x).abs() < 1e-21, "{label}");
                            assert!(events.window <= events.edge.min(events.data_edge), "{label}");
                        }
                    }
                    let point = second.point(0.0, 0.01e-9, 0.01e-9, 500e-12, state).unwrap();
                    assert_eq!([point.get("dc_level"), point.get("prior"), point.get("next")], [1.0, 0.0, 1.0]);
                    assert_eq!(point.get("side_D"), if cell.ends_with("dfrtp_1") { 1.0 } else { 0.0 });
                }
                assert!(second.events(2, 0.0, 0.01e-9, 0.01e-9, 500e-12).is_err());
                // a recovery's reference is counted from the clock edge where the release trails it
                let ramps = second.header.ramp(0.01e-9, true) * 2.0;
                let [reference, _] = second.references(-200e-12, 0.01e-9, 0.01e-9);
                let expected = if recovery { ramps + REFERENCE } else { -200e-12 + ramps + REFERENCE };
                assert!((reference - expected).abs() < 1e-21, "{reference:e}");
            }
        }
    }

    #[test]
    fn a_short_low_clock_keeps_the_states_that_assert_while_the_clock_is_high() {
        let bench = bench("sky130_fd_sc_hd__dfrtp_1");
        for constraint in [2, 3] {
            let both = second(&bench, constraint, true, own_states(&bench, constraint));
            let low = both.events(1, 0.0, 0.01e-9, 0.01e-9, 500e-12).unwrap();
            let short = second(&bench, constraint, true, own_states(&bench, constraint)).with_clock_low(0.5e-9).unwrap();
            assert_eq!(short.states.iter().map(|state| state.name.as_str()).collect::<Vec<_>>(), ["D, asserted with CLK high"]);
            assert_eq!((short.setups.len(), short.outputs.len()), (1, 1));
            let events = short.events(0, 0.0, 0.01e-9, 0.01e-9, 500e-12).unwrap();
            // the pin asserts during the pulse, which ends 0.5 ns before the tested edge
            let set_fall = short.header.ramp(0.01e-9, false);
            assert!(events.data_set + set_fall + SETTLE <= events.window + 1e-21 && events.data_set < events.pulse_off, "{events:?}");
            assert!((events.clock_crossing - (events.pulse_off + 0.51 * set_fall) - 0.5e-9).abs() < 1e-21, "{events:?}");
            // without it the low state's assertion follows the pulse
            assert!(low.data_set > low.pulse_off);
            assert!(short.events(1, 0.0, 0.01e-9, 0.01e-9, 500e-12).is_err());
        }
    }

    /// A release whose recovery passes from 30 ps on, 40 ps late until 50 ps, and whose removal keeps
    /// Q from 30 ps on but lets it stray 0.3 V towards the other rail until 55 ps. Q stands at the
    /// forced level before the tested edges.
    fn fake_release(forced: bool, recovery: bool) -> Fake {
        Fake::new(move |name, point| {
            let offset = point.get("offset");
            let captured = offset >= 30e-12;
            let rail = |high: bool| if high { 1.8 } else { 0.0 };
            let passing = if recovery { !forced } else { forced };
            let end = if captured { rail(passing) } else { rail(!passing) };
            let stray = if !recovery && captured && offset < 55e-12 { 0.3 } else { 0.0 };
            let crossing = point.get("edge") + 0.5 * point.get("clk_ramp") + if offset >= 50e-12 { 300e-12 } else { 340e-12 };
            Some(match name {
                "q_before" => rail(forced),
                "q_final" => end,
                "q_min" if recovery || !captured => 0.0,
                "q_max" if recovery || !captured => 1.8,
                "q_min" => if forced { 1.8 - stray } else { 0.0 },
                "q_max" => if forced { 1.8 } else { stray },
                "q_cross" if recovery && captured => crossing,
                _ => return None,
            })
        })
    }

    #[test]
    fn the_second_bench_finds_recovery_and_removal_of_reset_and_set() {
        let slews = vec![0.01e-9, 1.5e-9];
        for (cell, forced) in [("sky130_fd_sc_hd__dfrtp_1", false), ("sky130_fd_sc_hd__dfsbp_1", true)] {
            let bench = bench(cell);
            for (constraint, expected) in [(2, 50e-12), (3, 55e-12)] {
                let written = Table::new(slews.clone(), slews.clone(), vec![vec![expected; 2]; 2]).unwrap();
                let mut check = SecondCheck::new(second(&bench, constraint, true, own_states(&bench, constraint)), check_points(&written, true).unwrap()).unwrap();
                let scratch = std::env::temp_dir().join(format!("imsettle-second-release-{}-{constraint}-{}", std::process::id(), forced));
                crate::engine::Engine::new(fake_release(forced, constraint == 2), 2, scratch, None).run(&mut [&mut check]).unwrap();
                for point in &check.points {
                    let found = point.worst().unwrap();
                    assert!(found >= expected && found - expected < RESOLUTION, "{cell} {constraint}: {point:?}");
                }
                // a bench that took Q for the other level before the tested edges stops
                let mut check = SecondCheck::new(second(&bench, constraint, true, own_states(&bench, constraint)), check_points(&written, false).unwrap()).unwrap();
                let scratch = std::env::temp_dir().join(format!("imsettle-second-release-other-{}-{constraint}-{}", std::process::id(), forced));
                let error = crate::engine::Engine::new(fake_release(!forced, constraint == 2), 2, scratch, None).run(&mut [&mut check]).unwrap_err();
                assert!(format!("{error:#}").contains("before the tested edges"), "{error:#}");
            }
        }
    }

    /// A removal that keeps Q at the forced level from `boundary - 20 ps` on and lets it stray 0.3 V
    /// until `boundary`. The boundary depends on whether the pin asserts after the pulse (the clock
    /// low) or during it, and on the clock slew.
    fn fake_removal(forced: bool, boundary: fn(bool, f64) -> f64) -> Fake {
        Fake::new(move |name, point| {
            let clock_low = point.get("data_set") > point.get("pulse_off");
            let edge = boundary(clock_low, point.get("clk_slew"));
            let offset = point.get("offset");
            let captured = offset >= edge - 20e-12;
            let rail = |high: bool| if high { 1.8 } else { 0.0 };
            let stray = if captured && offset < edge { 0.3 } else { 0.0 };
            Some(match name {
                "q_before" => rail(forced),
                "q_final" => if captured { rail(forced) } else { rail(!forced) },
                "q_min" if !captured => 0.0,
                "q_max" if !captured => 1.8,
                "q_min" => if forced { 1.8 - stray } else { 0.0 },
                "q_max" => if forced { 1.8 } else { stray },
                _ => return None,
            })
        })
    }

    /// Boundaries that cross along the clock slew: asserted with the clock low, 70 ps at no clock slew
    /// falling by 30 ps to 1.5 ns; with it high, 40 ps rising by 30 ps.
    fn low_worse_first(clock_low: bool, clock_slew: f64) -> f64 {
        let share = clock_slew / 1.5e-9;
        if clock_low { 70e-12 - 30e-12 * share } else { 40e-12 + 30e-12 * share }
    }

    fn high_worse_first(clock_low: bool, clock_slew: f64) -> f64 {
        low_worse_first(!clock_low, clock_slew)
    }

    #[test]
    fn a_removal_takes_the_worse_assertion_level_at_each_check_point_in_either_order() {
        let slews = vec![0.01e-9, 1.5e-9];
        for (cell, forced) in [("sky130_fd_sc_hd__dfrtp_1", false), ("sky130_fd_sc_hd__dfsbp_1", true)] {
            let bench = bench(cell);
            for (name, boundary) in [("low", low_worse_first as fn(bool, f64) -> f64), ("high", high_worse_first)] {
                let worst = |clock: f64| boundary(true, clock).max(boundary(false, clock));
                let written = Table::new(slews.clone(), slews.clone(), slews.iter().map(|clock| vec![worst(*clock); 2]).collect()).unwrap();
                let mut check = SecondCheck::new(second(&bench, 3, true, own_states(&bench, 3)), check_points(&written, true).unwrap()).unwrap();
                let scratch = std::env::temp_dir().join(format!("imsettle-second-removal-{}-{forced}-{name}", std::process::id()));
                crate::engine::Engine::new(fake_removal(forced, boundary), 2, scratch, None).run(&mut [&mut check]).unwrap();
                let mut states = Vec::new();
                for point in &check.points {
                    let expected = worst(point.clock_slew);
                    let found = point.worst().unwrap();
                    assert!(found >= expected && found - expected < RESOLUTION, "{cell} {name}: {point:?}");
                    // state 1 asserts with the clock low
                    let low_worse = boundary(true, point.clock_slew) > boundary(false, point.clock_slew);
                    assert_eq!(point.worst_state(), Some(if low_worse { 1 } else { 0 }), "{cell} {name}: {point:?}");
                    states.push(point.worst_state());
                }
                assert!(states.contains(&Some(0)) && states.contains(&Some(1)), "{cell} {name}: {states:?}");
            }
        }
    }
}
