use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS, time_step, transition_estimate};
use crate::cell::Pulse;
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::function::{self, Function, Levels, SideState};
use crate::kit::Header;
use super::clock_to_q::{BOUND_PCT, BOUND_SECONDS};
use crate::search::{self, BAND, Criterion, Decision, Found, Judged, Reference, Rounds, Search, SecondSearch, Settings};
use crate::table::Table;

/// The failing end of every first bracket, far below any pulse that a latch or flop could keep.
pub const SHORTEST: f64 = 10e-12;
/// The passing end lies this far beyond a pulse that just reaches the full swing.
pub const BEYOND_SWING: f64 = 1e-9;
/// Room for the output after the pulse, before its level is read.
const SETTLE: f64 = 1.5e-9;
/// Rest after each state-setting edge ends, before the next edge starts.
const REST: f64 = 0.5e-9;
/// The pulse measured in the deck must be the one asked for within this.
pub const WIDTH_TOLERANCE: f64 = 0.01e-12;

/// Vertices of the measured pulse after its rising ramp starts at `open`. A pulse whose crossings
/// lie closer than its ramps allow never reaches the supply, and is then the triangle that both
/// ramps make. Its falling side gets a vertex halfway down, because ngspice warns about two
/// vertices at the same time.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub top: f64,
    pub top_share: f64,
    pub down: f64,
    pub down_share: f64,
    pub gone: f64,
}

/// The width runs from the rising crossing to the falling one, at the input thresholds given as
/// parts of the supply.
pub fn shape(open: f64, width: f64, rise_ramp: f64, fall_ramp: f64, rise_share: f64, fall_share: f64) -> Shape {
    let falls = open + rise_share * rise_ramp + width - (1.0 - fall_share) * fall_ramp;
    let gone = falls + fall_ramp;
    if falls > open + rise_ramp {
        return Shape { top: open + rise_ramp, top_share: 1.0, down: falls, down_share: 1.0, gone };
    }
    let top = (1.0 + open / rise_ramp + falls / fall_ramp) / (1.0 / rise_ramp + 1.0 / fall_ramp);
    let top_share = (top - open) / rise_ramp;
    Shape { top, top_share, down: 0.5 * (top + gone), down_share: 0.5 * top_share, gone }
}

/// A low pulse as the same shape in depths below the supply. Its falling crossing at `fall_share`
/// of the supply lies `1 - fall_share` deep, and its rising crossing `1 - rise_share` deep.
pub fn dip(open: f64, width: f64, fall_ramp: f64, rise_ramp: f64, fall_share: f64, rise_share: f64) -> Shape {
    shape(open, width, fall_ramp, rise_ramp, 1.0 - fall_share, 1.0 - rise_share)
}

/// The midpoint of each interval of a slew axis, rounded to 0.1 ps, where straight-line
/// interpolation strays furthest from a width that bends one way along the interval.
pub fn midpoints(slews: &[f64]) -> Result<Vec<f64>> {
    if slews.len() < 2 {
        bail!("a slew axis of {} entries has no interval", slews.len());
    }
    if slews.iter().any(|slew| !slew.is_finite()) || slews.windows(2).any(|pair| !(pair[0] < pair[1])) {
        bail!("the slews {slews:?} do not rise");
    }
    Ok(slews.windows(2).map(|pair| crate::kit::shift(crate::kit::shift(0.5 * (pair[0] + pair[1]), 13).round(), -13)).collect())
}

/// Liberty's table of a pulse level in a min_pulse_width group.
pub fn constraint_name(level: &str) -> Result<&'static str> {
    match level {
        "high" => Ok("rise_constraint"),
        "low" => Ok("fall_constraint"),
        other => bail!("a pulse is high or low, not {other}"),
    }
}

/// What the pulsed pin does in the storage group, which decides the bench.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// the enable of a latch open high, or the clock of a rising-edge flop, pulsed high or low
    Clock { low: bool },
    /// an asynchronous pin asserted low, pulsed low
    Asynchronous,
}

impl Kind {
    pub fn of(bench: &Bench, pulse: &Pulse) -> Result<Kind> {
        let cell = &bench.cell;
        if let Some(pin) = bench.function.asynchronous_pin(&pulse.pin) {
            if pin.active || pulse.level != "low" {
                bail!("{}: the pulse width of an asynchronous pin is measured low on a pin asserted low, and {} {} is not", cell.name, pulse.pin, pulse.level);
            }
            return Ok(Kind::Asynchronous);
        }
        let pin = Some(pulse.pin.as_str());
        // A flop's clocked_on that is the bare pin name stores on the rising edge.
        let measured = match (&cell.latch, &cell.ff) {
            (Some(latch), _) => latch.enable.as_deref() == pin && pulse.level == "high",
            (None, Some(ff)) => ff.clocked_on.as_deref() == pin,
            (None, None) => false,
        };
        if !measured {
            bail!("{}: the pulse width is measured high on the enable of a latch open high, high and low on the clock of a rising-edge flop, or low on an asynchronous pin, and {} {} is none of these", cell.name, pulse.pin, pulse.level);
        }
        Ok(Kind::Clock { low: pulse.level == "low" })
    }

    pub fn template(self) -> &'static str {
        match self {
            Kind::Clock { low: false } => "pulse_width",
            Kind::Clock { low: true } => "pulse_width_low",
            Kind::Asynchronous => "pulse_width_async",
        }
    }
}

/// The template of a pulse's bench.
pub fn template_name(bench: &Bench, pulse: &Pulse) -> Result<&'static str> {
    Ok(Kind::of(bench, pulse)?.template())
}

/// Pass-fail of one pulse. The output passes within 10% of the supply of the level that the pulse
/// must give it and fails within 10% of the level it held before. Anywhere else is an error.
pub fn captured(end: f64, target: bool, vdd: f64) -> Result<bool> {
    let rail = if target { vdd } else { 0.0 };
    if (end - rail).abs() <= BAND * vdd {
        Ok(true)
    } else if (end - (vdd - rail)).abs() <= BAND * vdd {
        Ok(false)
    } else {
        bail!("the output settles at {end:.3} V, near neither rail");
    }
}

/// How the bench drives one state of `function::pulse_states`.
#[derive(Clone, Debug, PartialEq)]
pub struct Setting {
    /// the state in Liberty's `when` form
    pub name: String,
    /// the data level that a first clock edge stores, and the data level through the pulse
    pub old: bool,
    pub new: bool,
    /// the clock level through the pulse of an asynchronous pin
    pub clock: Option<bool>,
    /// the output before the pulse, and after a pulse long enough
    pub before: bool,
    pub after: bool,
}

impl Setting {
    pub fn new(function: &Function, pulse: &Pulse, kind: Kind, state: &SideState) -> Result<Setting> {
        let name = state.describe(&function.state);
        let stored = state.stored.with_context(|| format!("the state {name} names no stored value"))?;
        let level = |pin: &str| state.levels.get(pin).copied().with_context(|| format!("the state {name} gives no level of {pin}"));
        let new = level(&pulse.data)?;
        let clock = match kind {
            Kind::Clock { .. } => None,
            Kind::Asynchronous => Some(level(&function.clock)?),
        };

        // The bench drives the pulsed pin, the clock and the data, and holds every asynchronous pin
        // besides them idle, so a state must leave the other pins there.
        let driven = [pulse.pin.as_str(), function.clock.as_str(), pulse.data.as_str()];
        let held: Levels = state.levels.iter().filter(|(pin, _)| !driven.contains(&pin.as_str())).map(|(pin, high)| (pin.clone(), *high)).collect();
        let idle = function::idle_levels(function, &driven);
        if held != idle {
            let text = |levels: &Levels| SideState { levels: levels.clone(), stored: None }.describe(&function.state);
            bail!("the state {name} sets {}, and the bench holds only the asynchronous pins idle ({})", text(&held), text(&idle));
        }

        // the data level whose clock edge, with the pulsed pin idle, stores the value whatever the
        // cell held before
        let asserted = function.asynchronous_pin(&pulse.pin).map(|pin| pin.active);
        let mut old = None;
        for data in [stored, !stored] {
            let mut storing = state.levels.clone();
            if let Some(active) = asserted {
                storing.insert(pulse.pin.clone(), !active);
            }
            storing.insert(function.clock.clone(), true);
            storing.insert(pulse.data.clone(), data);
            if function.captured(&storing, false)? == stored && function.captured(&storing, true)? == stored {
                old = Some(data);
                break;
            }
        }
        let old = old.with_context(|| format!("no level of {} lets a clock edge store the value of the state {name}", pulse.data))?;

        // an asynchronous pin asserted, or the capturing level that a clock pulse of either level brings
        let mut during = state.levels.clone();
        during.insert(pulse.pin.clone(), asserted.unwrap_or(true));
        let value = function.captured(&during, stored)?;
        if value == stored {
            bail!("a long pulse on {} keeps the stored value of the state {name}", pulse.pin);
        }
        Ok(Setting { name, old, new, clock, before: function.output(&pulse.output, stored)?, after: function.output(&pulse.output, value)? })
    }
}

/// One searched pulse: its slew, the state it ran in, the output edge that it must make, and the
/// search's result.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PulseSearch {
    pub slew: f64,
    pub state: String,
    pub output_rising: bool,
    /// the shortest pulse that passed, and the longest that failed
    pub width: f64,
    pub failed: f64,
    pub found: Found,
}

/// The min_pulse_width table of one pin on its final slews, the kit's and any added between them,
/// with every search and decided centre behind it.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PulseWidths {
    pub pin: String,
    pub timing_type: String,
    pub level: String,
    pub output: String,
    pub load: f64,
    /// index_1 the pin's slews; each value the largest over the states
    pub table: Table,
    /// the state of the largest width at each slew of index_1
    pub worst_states: Vec<String>,
    pub searches: Vec<PulseSearch>,
    /// slews added to the kit's where the centre of an interval missed
    pub added: Vec<f64>,
    /// every interval's centre that was decided, on the final axis and on those before it
    pub centres: Vec<PulseCentre>,
}

/// The midpoint of one interval of the slew axis: the table interpolated there, the bracket of
/// `centre_bracket` around it, and where the widest state's width lies against that bracket.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PulseCentre {
    /// the interval's ends on the axis when it was decided
    pub interval: [f64; 2],
    pub slew: f64,
    pub interpolated: f64,
    pub low: f64,
    pub high: f64,
    pub decision: Decision,
    /// the interval is one of the written table
    pub last: bool,
}

impl PulseCentre {
    pub fn miss(&self) -> bool {
        self.decision != Decision::Within
    }
}

/// Passes of refinement: each adds the midpoint of every interval whose centre missed.
pub const PASSES: usize = 3;

/// The bracket of the direct widths that an interpolated width lies within 5% or 2 ps of, as the
/// specification bounds the error against a direct run: the 5% is of the direct width, so the
/// bracket reaches 5% of its high end above and 5% of its low end below.
pub fn centre_bracket(interpolated: f64) -> Result<(f64, f64)> {
    if !(interpolated > 0.0 && interpolated.is_finite()) {
        bail!("an interpolated width of {interpolated:e} s");
    }
    let share = BOUND_PCT / 100.0;
    Ok(((interpolated - BOUND_SECONDS).min(interpolated / (1.0 + share)), (interpolated + BOUND_SECONDS).max(interpolated / (1.0 - share))))
}

/// The widest pulse over the states searched at one slew, and the state that needs it.
pub fn widest(searches: &[&PulseSearch]) -> Result<(f64, String)> {
    if let Some(search) = searches.iter().find(|search| !search.width.is_finite()) {
        bail!("the state {} gave a width of {}", search.state, search.width);
    }
    let widths: Vec<f64> = searches.iter().map(|search| search.width).collect();
    let worst = search::worst(&widths)?;
    let state = searches.iter().find(|search| search.width == worst).map(|search| search.state.clone()).context("no state gave the widest pulse")?;
    Ok((worst, state))
}

/// A width searched to the resolution at a slew of the axis, or an interval's centre decided at
/// the two ends of its bracket.
enum Work {
    Grid(Search),
    Centre { interval: [f64; 2], interpolated: f64, search: SecondSearch },
}

struct Job {
    slew: f64,
    setting: usize,
    work: Work,
}

impl Job {
    fn rounds(&mut self) -> &mut dyn Rounds {
        match &mut self.work {
            Work::Grid(search) => search,
            Work::Centre { search, .. } => search,
        }
    }
}

/// Bisection of the shortest pulse after which the output takes its new value, in every state that
/// `function::pulse_states` gives, at every slew of the pulsed pin. Refined, the group then decides
/// the centre of each interval of the slews in every state, adds the midpoint of each interval
/// whose centre misses, at most PASSES times, and decides the centres of the new intervals.
pub struct PulseWidth {
    pub label: String,
    cell: String,
    pulse: Pulse,
    kind: Kind,
    header: Header,
    template: Arc<Template>,
    setup: Arc<Setup>,
    slews: Vec<f64>,
    settings: Vec<Setting>,
    data_slew: f64,
    load: f64,
    vdd: f64,
    jobs: Vec<Job>,
    counts: Vec<usize>,
    refine: bool,
    passes: usize,
    added: Vec<f64>,
    searched: Vec<PulseSearch>,
    centres: Vec<PulseCentre>,
}

impl PulseWidth {
    /// `data_slew` sets the data edge and the clock edges that store the old value. `load` is on
    /// every output.
    pub fn new(bench: &Bench, template: Arc<Template>, pulse: &Pulse, slews: Vec<f64>, data_slew: f64, load: f64) -> Result<PulseWidth> {
        let cell = &bench.cell;
        let short = crate::kit::short_name(&cell.name).to_string();
        let kind = Kind::of(bench, pulse)?;
        if template.name != kind.template() {
            bail!("{} {} {}: the bench is {}, not {}", cell.name, pulse.pin, pulse.level, kind.template(), template.name);
        }
        if slews.is_empty() {
            bail!("{} {}: no slew to measure the pulse width at", cell.name, pulse.pin);
        }
        let function = &bench.function;
        let settings = function::pulse_states(function, pulse)
            .and_then(|states| states.iter().map(|state| Setting::new(function, pulse, kind, state)).collect::<Result<Vec<_>>>())
            .with_context(|| format!("{} {} {}", cell.name, pulse.pin, pulse.level))?;
        let others: Vec<&str> = cell.outputs().map(|pin| pin.name.as_str()).filter(|name| *name != pulse.output).collect();
        let side_loads = others.iter().map(|name| format!("Cside_{name} {name} 0 {}", number(load))).collect::<Vec<_>>().join("\n");
        let side_sources = bench.idle_sources(&[pulse.pin.as_str(), function.clock.as_str(), pulse.data.as_str()]);
        let setup = bench.setup(
            TABLE_OPTIONS,
            &[
                ("clock", function.clock.clone()),
                ("pin", pulse.pin.clone()),
                ("data", pulse.data.clone()),
                ("output", pulse.output.clone()),
                ("side_sources", side_sources),
                ("side_loads", side_loads),
            ],
        );
        let mut group = PulseWidth {
            label: format!("{short} {} {} {}", pulse.pin, pulse.timing_type, pulse.level),
            cell: short,
            pulse: pulse.clone(),
            kind,
            header: bench.header.clone(),
            template,
            setup,
            slews: slews.clone(),
            settings,
            data_slew,
            load,
            vdd: bench.vdd(),
            jobs: Vec::new(),
            counts: Vec::new(),
            refine: false,
            passes: 0,
            added: Vec::new(),
            searched: Vec::new(),
            centres: Vec::new(),
        };
        group.search_at(&slews)?;
        Ok(group)
    }

    /// The group that also checks the centre of every interval of its slews and refines them.
    pub fn refined(mut self) -> Result<PulseWidth> {
        midpoints(&self.slews).with_context(|| format!("{}: no interval to refine", self.label))?;
        self.refine = true;
        Ok(self)
    }

    const SETTINGS: Settings = Settings { resolution: search::RESOLUTION, criterion: Criterion::PassFail, reference: 0.0 };

    /// A search of every state at each slew.
    fn search_at(&mut self, slews: &[f64]) -> Result<()> {
        for &slew in slews {
            for setting in 0..self.settings.len() {
                let search = Search::new(SHORTEST, self.swing(slew) + BEYOND_SWING, Self::SETTINGS)?;
                self.jobs.push(Job { slew, setting, work: Work::Grid(search) });
            }
        }
        Ok(())
    }

    /// The widest state at each slew of the axis, and the state that needs it.
    fn widest_on_axis(&self) -> Result<(Table, Vec<String>)> {
        let mut values = Vec::new();
        let mut worst_states = Vec::new();
        for slew in &self.slews {
            let mine: Vec<&PulseSearch> = self.searched.iter().filter(|found| found.slew == *slew).collect();
            let (width, state) = widest(&mine).with_context(|| format!("{}: slew {slew:e}", self.label))?;
            values.push(vec![width]);
            worst_states.push(state);
        }
        Ok((Table::new(self.slews.clone(), Vec::new(), values)?, worst_states))
    }

    fn intervals(&self) -> Vec<[f64; 2]> {
        self.slews.windows(2).map(|pair| [pair[0], pair[1]]).collect()
    }

    /// Ends a wave whose searches have all finished and starts the next: after widths, the centres
    /// of the intervals not yet decided; after centres, the midpoints of the intervals that missed,
    /// while passes are left. False once nothing is left to simulate.
    fn next_wave(&mut self) -> Result<bool> {
        let mut decided: Vec<([f64; 2], f64, f64, Vec<Decision>)> = Vec::new();
        for job in std::mem::take(&mut self.jobs) {
            let setting = &self.settings[job.setting];
            let context = || format!("{}: slew {:e}, state {}", self.label, job.slew, setting.name);
            match job.work {
                Work::Grid(search) => {
                    let found = search.finish().with_context(context)?;
                    self.searched.push(PulseSearch { slew: job.slew, state: setting.name.clone(), output_rising: setting.after, width: found.pass_fail, failed: search.bracket().0, found });
                }
                Work::Centre { interval, interpolated, search } => {
                    let decision = search.finish().with_context(context)?.decision.with_context(|| format!("{}: no decision", context()))?;
                    match decided.iter_mut().find(|(known, _, _, _)| *known == interval) {
                        Some((_, _, _, decisions)) => decisions.push(decision),
                        None => decided.push((interval, job.slew, interpolated, vec![decision])),
                    }
                }
            }
        }
        if !self.refine {
            return Ok(false);
        }
        let mut missed = Vec::new();
        for (interval, slew, interpolated, decisions) in decided {
            let (low, high) = centre_bracket(interpolated)?;
            let decision = super::constraint::worst_decision(&decisions)?;
            let centre = PulseCentre { interval, slew, interpolated, low, high, decision, last: false };
            if centre.miss() {
                missed.push(centre.slew);
            }
            self.centres.push(centre);
        }
        if !missed.is_empty() {
            if self.passes == PASSES {
                return Ok(false);
            }
            self.passes += 1;
            self.added.extend(&missed);
            self.slews.extend(&missed);
            self.slews.sort_by(f64::total_cmp);
            self.search_at(&missed)?;
            return Ok(true);
        }
        let (table, _) = self.widest_on_axis()?;
        for (interval, slew) in self.intervals().into_iter().zip(midpoints(&self.slews)?) {
            if self.centres.iter().any(|centre| centre.interval == interval) {
                continue;
            }
            let interpolated = table.at(slew, 0.0)?;
            let (low, high) = centre_bracket(interpolated).with_context(|| format!("{}: centre at slew {slew:e}", self.label))?;
            for setting in 0..self.settings.len() {
                let search = SecondSearch::decide(low, high, Self::SETTINGS, Reference::None)?;
                self.jobs.push(Job { slew, setting, work: Work::Centre { interval, interpolated, search } });
            }
        }
        Ok(!self.jobs.is_empty())
    }

    /// The states searched at every slew, in the order of `function::pulse_states`.
    pub fn settings(&self) -> &[Setting] {
        &self.settings
    }

    fn ramps(&self, slew: f64) -> (f64, f64) {
        (self.header.ramp(slew, true), self.header.ramp(slew, false))
    }

    fn shares(&self) -> (f64, f64) {
        (self.header.thresholds.input_rise / 100.0, self.header.thresholds.input_fall / 100.0)
    }

    /// The shortest pulse, between its crossings, that reaches the full swing, high or low.
    fn swing(&self, slew: f64) -> f64 {
        let (rise_ramp, fall_ramp) = self.ramps(slew);
        let (rise_share, fall_share) = self.shares();
        rise_share * rise_ramp + (1.0 - fall_share) * fall_ramp
    }

    /// The deck values of one pulse in one state.
    pub fn point(&self, width: f64, slew: f64, setting: &Setting) -> Point {
        match self.kind {
            Kind::Clock { low } => self.clock_point(width, slew, setting, low),
            Kind::Asynchronous => self.asynchronous_point(width, slew, setting),
        }
    }

    /// A first rising edge stores the old level, the data then moves to the new one while the cell
    /// holds, and the measured pulse follows. The data holds until the end. Before a high pulse the
    /// first pulse has ended, so a latch is closed and a flop's master follows the data. Before a
    /// low pulse the clock has stayed high, so a flop's master is closed.
    fn clock_point(&self, width: f64, slew: f64, setting: &Setting, low: bool) -> Point {
        let (rise_ramp, fall_ramp) = self.ramps(slew);
        let (rise_share, fall_share) = self.shares();
        let (set_rise, set_fall) = self.ramps(self.data_slew);
        let data_ramp = self.header.ramp(self.data_slew, setting.new);
        let output_time = 12e3 * self.load;
        let first = 0.2e-9;
        let stored = first + set_rise + 1e-9 + output_time;
        let moved = if low { stored } else { stored + set_fall + REST };
        let open = moved + data_ramp + REST;
        let shape = if low { dip(open, width, fall_ramp, rise_ramp, fall_share, rise_share) } else { shape(open, width, rise_ramp, fall_ramp, rise_share, fall_share) };
        let read = shape.gone + SETTLE + output_time;
        let mut params = vec![
            ("wanted", width),
            ("slew", slew),
            ("load", self.load),
            ("old", level(setting.old)),
            ("new", level(setting.new)),
            ("set_rise", set_rise),
            ("data_ramp", data_ramp),
            ("first", first),
            ("move", moved),
            ("open", open),
            ("top", shape.top),
            ("top_share", shape.top_share),
            ("down", shape.down),
            ("down_share", shape.down_share),
            ("gone", shape.gone),
            ("read", read),
            ("tstop", read + 20e-12),
            ("tstep", time_step(transition_estimate(self.load).min(rise_ramp).min(fall_ramp))),
        ];
        if !low {
            params.extend([("close", stored), ("set_fall", set_fall)]);
        }
        Point::new(&params)
    }

    /// A first clock pulse stores the old level. The clock then stays high or falls, as the state
    /// has it, the data moves to its level, and the asynchronous pin dips after both have rested.
    fn asynchronous_point(&self, width: f64, slew: f64, setting: &Setting) -> Point {
        let (rise_ramp, fall_ramp) = self.ramps(slew);
        let (rise_share, fall_share) = self.shares();
        let (set_rise, set_fall) = self.ramps(self.data_slew);
        let data_ramp = self.header.ramp(self.data_slew, setting.new);
        let output_time = 12e3 * self.load;
        let first = 0.2e-9;
        let close = first + set_rise + 1e-9 + output_time;
        let moved = close + set_fall + REST;
        let open = moved + data_ramp + REST;
        let shape = dip(open, width, fall_ramp, rise_ramp, fall_share, rise_share);
        let read = shape.gone + SETTLE + output_time;
        Point::new(&[
            ("wanted", width),
            ("slew", slew),
            ("load", self.load),
            ("old", level(setting.old)),
            ("new", level(setting.new)),
            ("clock_end", level(setting.clock.unwrap_or(false))),
            ("set_rise", set_rise),
            ("set_fall", set_fall),
            ("data_ramp", data_ramp),
            ("first", first),
            ("close", close),
            ("move", moved),
            ("open", open),
            ("top", shape.top),
            ("top_share", shape.top_share),
            ("down", shape.down),
            ("down_share", shape.down_share),
            ("gone", shape.gone),
            ("read", read),
            ("tstop", read + 20e-12),
            ("tstep", time_step(transition_estimate(self.load).min(rise_ramp).min(fall_ramp))),
        ])
    }

    /// Pass-fail of one outcome, once the deck shows the pulse asked for and the old output level
    /// before it.
    pub fn judge(&self, width: f64, setting: &Setting, outcome: &Outcome) -> Result<Judged> {
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
        let measured = get("measured_width")?;
        if !((measured - width).abs() <= WIDTH_TOLERANCE) {
            bail!("the pulse measured {:.4} ps between its crossings, not the {:.4} ps asked", measured * 1e12, width * 1e12);
        }
        let before = get("q_before")?;
        if captured(before, setting.before, self.vdd).ok() != Some(true) {
            bail!("{} lies at {before:.3} V before the pulse, so the first edge did not store the old level", self.pulse.output);
        }
        let end = get("q_end")?;
        let captured = captured(end, setting.after, self.vdd).with_context(|| format!("after a pulse of {:.4} ps", width * 1e12))?;
        Ok(Judged { offset: width, captured, delay: None, closing: None, low: get("q_low")?, high: get("q_high")? })
    }

    pub fn finish(&self) -> Result<PulseWidths> {
        if !self.jobs.is_empty() {
            bail!("{}: the searches have not ended", self.label);
        }
        let (table, worst_states) = self.widest_on_axis()?;
        let intervals = self.intervals();
        let centres = self.centres.iter().map(|centre| PulseCentre { last: intervals.contains(&centre.interval), ..centre.clone() }).collect();
        Ok(PulseWidths {
            pin: self.pulse.pin.clone(),
            timing_type: self.pulse.timing_type.clone(),
            level: self.pulse.level.clone(),
            output: self.pulse.output.clone(),
            load: self.load,
            table,
            worst_states,
            searches: self.searched.clone(),
            added: self.added.clone(),
            centres,
        })
    }
}

fn level(high: bool) -> f64 {
    if high { 1.0 } else { 0.0 }
}

impl Group for PulseWidth {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        format!("{}/pulse_width_{}_{}", self.cell, self.pulse.pin, self.pulse.level)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        loop {
            self.counts.clear();
            let mut requests = Vec::new();
            for index in 0..self.jobs.len() {
                let (slew, setting) = (self.jobs[index].slew, self.jobs[index].setting);
                let widths = self.jobs[index].rounds().propose().with_context(|| format!("{}: slew {slew:e}, state {}", self.label, self.settings[setting].name))?;
                self.counts.push(widths.len());
                for width in widths {
                    requests.push(Request { template: self.template.clone(), setup: self.setup.clone(), point: self.point(width, slew, &self.settings[setting]), optional: vec![] });
                }
            }
            if !requests.is_empty() || !self.next_wave()? {
                return Ok(requests);
            }
        }
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        if outcomes.len() != self.counts.iter().sum::<usize>() {
            bail!("{} outcomes for {} points asked", outcomes.len(), self.counts.iter().sum::<usize>());
        }
        let mut rest = outcomes.iter();
        for (index, count) in self.counts.clone().into_iter().enumerate() {
            if count == 0 {
                continue;
            }
            let (slew, setting) = (self.jobs[index].slew, self.jobs[index].setting);
            let asked = self.jobs[index].rounds().asked().to_vec();
            let judged = asked
                .iter()
                .zip(rest.by_ref().take(count))
                .map(|(width, outcome)| self.judge(*width, &self.settings[setting], outcome))
                .collect::<Result<Vec<_>>>()
                .with_context(|| format!("slew {slew:e}, state {}", self.settings[setting].name))?;
            self.jobs[index].rounds().accept(judged).with_context(|| format!("slew {slew:e}"))?;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::engine::{Engine, fake::Fake};
    use crate::kit::{Kit, liberty::KitLibrary};
    use crate::netlist::{Kind as NetlistKind, Netlist};
    use std::path::PathBuf;
    use std::sync::Mutex;

    const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
    const FLOP: &str = "sky130_fd_sc_hd__dfxtp_2";
    const RESET: &str = "sky130_fd_sc_hd__dfrtp_1";
    const SET: &str = "sky130_fd_sc_hd__dfsbp_1";
    const VDD: f64 = 1.8;

    #[test]
    fn the_output_passes_within_ten_percent_of_its_new_rail() {
        // 10% of 1.8 V is 0.18 V
        assert!(captured(1.621, true, VDD).unwrap());
        assert!(captured(0.179, false, VDD).unwrap());
        assert!(!captured(0.179, true, VDD).unwrap());
        assert!(!captured(1.621, false, VDD).unwrap());
        assert!(captured(1.619, true, VDD).is_err());
        assert!(captured(0.181, true, VDD).is_err());
        assert!(captured(0.181, false, VDD).is_err());
        assert!(captured(f64::NAN, true, VDD).is_err());
    }

    /// Crossing times of the shape at the given shares, read off its straight sides.
    fn crossings(open: f64, shape: &Shape, rise_share: f64, fall_share: f64) -> (f64, f64) {
        let rising = open + (shape.top - open) * rise_share / shape.top_share;
        let falling = shape.gone - (shape.gone - shape.down) * fall_share / shape.down_share;
        (rising, falling)
    }

    #[test]
    fn each_interval_has_its_midpoint() {
        assert_eq!(midpoints(&[0.01e-9, 0.5e-9, 1.5e-9]).unwrap(), [0.255e-9, 1e-9]);
        assert!(midpoints(&[0.5e-9]).unwrap_err().to_string().contains("no interval"));
        assert!(midpoints(&[]).is_err());
        for garbled in [[0.5e-9, 0.01e-9, 1.5e-9], [0.01e-9, 0.5e-9, 0.5e-9], [0.01e-9, f64::NAN, 1.5e-9]] {
            assert!(midpoints(&garbled).unwrap_err().to_string().contains("do not rise"), "{garbled:?}");
        }
    }

    #[test]
    fn the_centre_bracket_holds_five_percent_of_the_direct_width_or_two_picoseconds() {
        // a direct width within 5% of itself or 2 ps of the interpolated one, the bound of verify
        let holds = |interpolated: f64, direct: f64| (direct - interpolated).abs() <= (0.05 * direct).max(2e-12) * (1.0 + 1e-12);
        for interpolated in [300e-12, 20e-12] {
            let (low, high) = centre_bracket(interpolated).unwrap();
            assert!(holds(interpolated, low) && holds(interpolated, high), "{interpolated:e}: [{low:e}, {high:e}]");
            assert!(!holds(interpolated, low - 0.01e-12) && !holds(interpolated, high + 0.01e-12), "{interpolated:e}: [{low:e}, {high:e}]");
        }
        // 300 ps is 5% over 285.71 ps and 5% under 315.79 ps; at 20 ps the 2 ps floor holds either way
        let (low, high) = centre_bracket(300e-12).unwrap();
        assert!((high - 300e-12 / 0.95).abs() < 1e-21 && (low - 300e-12 / 1.05).abs() < 1e-21, "[{low:e}, {high:e}]");
        let (low, high) = centre_bracket(20e-12).unwrap();
        assert!((low - 18e-12).abs() < 1e-24 && (high - 22e-12).abs() < 1e-24, "[{low:e}, {high:e}]");
        for garbled in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
            assert!(centre_bracket(garbled).is_err(), "{garbled}");
        }
    }

    /// A clock pulse of dfxtp_2 on the kit's three slews, refined, with each state's width from the
    /// slew alone: the state whose output rises follows `width`, and the other lies 100 ps under it,
    /// or the other way round.
    fn refined_run(rising_wider: bool, width: fn(f64) -> f64) -> (PulseWidths, Vec<Point>) {
        let flop = bench(FLOP);
        let pulse = flop.cell.pulses[0].clone();
        let group = group(&flop, &pulse, vec![0.01e-9, 0.5e-9, 1.5e-9]).unwrap().refined().unwrap();
        run_group(&flop, group, false, move |point| width(point.get("slew")) - if (outputs(point).1 > 0.5) == rising_wider { 0.0 } else { 100e-12 }).unwrap()
    }

    /// 150 ps rising to 450 ps at 0.6 ns and flat beyond: a straight line from 0.5 to 1.5 ns misses
    /// its midpoint by 25 ps, 5.9% of 425 ps, and so does each line across the knee until 0.625 ns.
    fn knee(slew: f64) -> f64 {
        150e-12 + 300e-12 * (slew / 0.6e-9).min(1.0)
    }

    #[test]
    fn a_bend_between_the_kits_slews_adds_midpoints_until_every_centre_holds() {
        for rising_wider in [true, false] {
            let (widths, _) = refined_run(rising_wider, knee);
            assert_eq!(widths.added, [1e-9, 0.75e-9, 0.625e-9], "{rising_wider}");
            assert_eq!(widths.table.index_1, [0.01e-9, 0.5e-9, 0.625e-9, 0.75e-9, 1e-9, 1.5e-9]);
            for (slew, row) in widths.table.index_1.iter().zip(&widths.table.values) {
                assert!(row[0] >= knee(*slew) && row[0] - knee(*slew) < search::RESOLUTION, "{slew:e}: {row:?}");
            }
            assert_eq!(widths.worst_states.len(), 6);
            assert!(widths.worst_states.iter().all(|state| state == if rising_wider { "D&!IQ" } else { "!D&IQ" }), "{:?}", widths.worst_states);
            // the centres of the five final intervals hold; the three that missed were split
            let last: Vec<&PulseCentre> = widths.centres.iter().filter(|centre| centre.last).collect();
            assert_eq!(last.len(), 5);
            assert!(last.iter().all(|centre| !centre.miss()), "{last:?}");
            let missed: Vec<f64> = widths.centres.iter().filter(|centre| centre.miss()).map(|centre| centre.slew).collect();
            assert_eq!(missed, [1e-9, 0.75e-9, 0.625e-9]);
            assert!(widths.centres.iter().filter(|centre| centre.miss()).all(|centre| !centre.last && centre.decision == Decision::Above));
        }
    }

    #[test]
    fn a_straight_width_needs_no_added_slew() {
        let (widths, points) = refined_run(true, |slew| 150e-12 + 200e-12 * slew / 1.5e-9);
        assert!(widths.added.is_empty());
        assert_eq!(widths.table.index_1, [0.01e-9, 0.5e-9, 1.5e-9]);
        assert_eq!(widths.centres.iter().map(|centre| (centre.slew, centre.last, centre.decision)).collect::<Vec<_>>(), [(0.255e-9, true, Decision::Within), (1e-9, true, Decision::Within)]);
        // each centre is two points in each of the two states
        assert_eq!(points.iter().filter(|point| [0.255e-9, 1e-9].contains(&point.get("slew"))).count(), 2 * 2 * 2);
    }

    #[test]
    fn refinement_stops_after_three_passes_with_the_miss_left_on_the_final_axis() {
        // a step of 300 ps at 0.6 ns is too sharp for three halvings
        let (widths, _) = refined_run(true, |slew| if slew < 0.6e-9 { 150e-12 } else { 450e-12 });
        assert_eq!(widths.added, [1e-9, 0.75e-9, 0.625e-9]);
        let last_misses: Vec<(f64, Decision)> = widths.centres.iter().filter(|centre| centre.last && centre.miss()).map(|centre| (centre.slew, centre.decision)).collect();
        assert_eq!(last_misses, [(0.5625e-9, Decision::Below)]);
    }

    #[test]
    fn an_unrefined_group_decides_no_centre_and_a_single_slew_cannot_be_refined() {
        let flop = bench(FLOP);
        let pulse = flop.cell.pulses[0].clone();
        let (widths, points) = run(&flop, &pulse, vec![0.5e-9, 1.5e-9], false, |point| knee(point.get("slew"))).unwrap();
        assert!(widths.centres.is_empty() && widths.added.is_empty());
        assert!(points.iter().all(|point| [0.5e-9, 1.5e-9].contains(&point.get("slew"))));
        assert!(refused(group(&flop, &pulse, vec![0.5e-9]).and_then(PulseWidth::refined)).contains("no interval to refine"));
    }

    #[test]
    fn a_pulse_is_as_wide_as_asked_with_or_without_its_full_swing() {
        let open = 2e-9;
        for (width, rise_ramp, fall_ramp) in [(300e-12, 16.7e-12, 16.7e-12), (100e-12, 2.5e-9, 2.5e-9), (1e-12, 0.8e-9, 0.8e-9), (2.5e-9, 2.5e-9, 2.5e-9)] {
            let shape = shape(open, width, rise_ramp, fall_ramp, 0.5, 0.5);
            assert!(open < shape.top && shape.top < shape.down && shape.down < shape.gone, "{width:e}: {shape:?}");
            let (rising, falling) = crossings(open, &shape, 0.5, 0.5);
            assert!((falling - rising - width).abs() < 1e-21, "{width:e}: {shape:?}");
        }
        // 100 ps on 2.5 ns ramps peaks at (2.5 + 0.1) / 5 of the supply
        let runt = shape(open, 100e-12, 2.5e-9, 2.5e-9, 0.5, 0.5);
        assert!((runt.top_share - 0.52).abs() < 1e-12 && (runt.down_share - 0.26).abs() < 1e-12, "{runt:?}");
        let full = shape(open, 300e-12, 16.7e-12, 16.7e-12, 0.5, 0.5);
        assert_eq!((full.top_share, full.down_share), (1.0, 1.0));
    }

    #[test]
    fn a_low_pulse_is_as_wide_as_asked_at_unequal_thresholds() {
        let open = 2e-9;
        // thresholds as parts of the supply, each order, and unequal ramps for a dip that stops short of ground
        for (fall_share, rise_share) in [(0.5, 0.5), (0.4, 0.6), (0.6, 0.4)] {
            for (width, fall_ramp, rise_ramp) in [(300e-12, 16.7e-12, 16.7e-12), (600e-12, 0.8e-9, 2.5e-9), (2.5e-9, 2.5e-9, 0.8e-9)] {
                let dip = dip(open, width, fall_ramp, rise_ramp, fall_share, rise_share);
                assert!(open < dip.top && dip.top < dip.down && dip.down < dip.gone, "{width:e}: {dip:?}");
                let falling = open + (dip.top - open) * (1.0 - fall_share) / dip.top_share;
                let rising = dip.gone - (dip.gone - dip.down) * (1.0 - rise_share) / dip.down_share;
                assert!(falling <= dip.top && dip.top <= rising, "{width:e}: the crossings {falling:e} and {rising:e} do not lie on the sides of {dip:?}");
                assert!((rising - falling - width).abs() < 1e-21, "{width:e} at {fall_share} and {rise_share}: {dip:?}");
            }
        }
        let runt = dip(open, 600e-12, 0.8e-9, 2.5e-9, 0.5, 0.5);
        assert!(runt.top_share < 1.0, "{runt:?}");
    }

    fn bench(cell: &str) -> Bench {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let netlist = Netlist::locate(&root, &kit, NetlistKind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    fn template(name: &str) -> Arc<Template> {
        Arc::new(Template::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), name).unwrap())
    }

    fn group(bench: &Bench, pulse: &Pulse, slews: Vec<f64>) -> Result<PulseWidth> {
        PulseWidth::new(bench, template(template_name(bench, pulse)?), pulse, slews, 0.01e-9, 1.3e-15)
    }

    fn refused(result: Result<PulseWidth>) -> String {
        match result {
            Ok(group) => panic!("{} was accepted", group.label),
            Err(error) => format!("{error:#}"),
        }
    }

    fn pulse_of(bench: &Bench, pin: &str, level: &str) -> Pulse {
        bench.cell.pulses.iter().find(|pulse| pulse.pin == pin && pulse.level == level).unwrap().clone()
    }

    /// The output before the pulse and after a long one, from the deck values: Q carries the data
    /// that the first edge stored, and takes the new data after a clock pulse or the other value
    /// after an asynchronous one.
    fn outputs(point: &Point) -> (f64, f64) {
        let old = point.get("old");
        if point.params.contains_key("clock_end") { (old, 1.0 - old) } else { (old, point.get("new")) }
    }

    /// The shortest pulse that keeps each level of a clock pulse, by slew; the rising output needs
    /// more at the first slew and the falling one at the second.
    fn limit(point: &Point) -> f64 {
        match (point.get("slew") < 0.1e-9, outputs(point).1 > 0.5) {
            (true, true) => 177e-12,
            (true, false) => 150e-12,
            (false, true) => 380e-12,
            (false, false) => 412e-12,
        }
    }

    /// Runs a group on the fake simulator, with the output stuck at its old level if asked, and
    /// gives its widths and every point simulated.
    fn run(bench: &Bench, pulse: &Pulse, slews: Vec<f64>, stuck: bool, limit: impl Fn(&Point) -> f64 + Send + Sync + 'static) -> Result<(PulseWidths, Vec<Point>)> {
        run_group(bench, group(bench, pulse, slews)?, stuck, limit)
    }

    fn run_group(bench: &Bench, mut group: PulseWidth, stuck: bool, limit: impl Fn(&Point) -> f64 + Send + Sync + 'static) -> Result<(PulseWidths, Vec<Point>)> {
        let vdd = bench.vdd();
        let points = Arc::new(Mutex::new(Vec::new()));
        let seen = points.clone();
        let fake = Fake::new(move |name, point| {
            if name == "measured_width" {
                seen.lock().unwrap().push(point.clone());
            }
            let (before, after) = outputs(point);
            let kept = point.get("wanted") >= limit(point);
            let end = if kept && !stuck { after } else { before } * vdd;
            Some(match name {
                "measured_width" => point.get("wanted"),
                "q_before" => before * vdd,
                "q_end" | "q_low" | "q_high" => end,
                _ => return None,
            })
        });
        let scratch = std::env::temp_dir().join(format!("imsettle-pulse-{}-{}", std::process::id(), group.label.replace(' ', "-")));
        let mut engine = Engine::new(fake, 2, scratch, None);
        engine.run(&mut [&mut group])?;
        let widths = group.finish()?;
        let points = points.lock().unwrap().clone();
        Ok((widths, points))
    }

    /// Every pulse of the latch and the plain flop: the latch's enable high, the flop's clock high and low.
    fn every_clock_pulse() -> Vec<(Bench, Pulse)> {
        let mut all = Vec::new();
        for cell in [LATCH, FLOP] {
            for pulse in bench(cell).cell.pulses {
                all.push((bench(cell), pulse));
            }
        }
        assert_eq!(all.iter().map(|(_, pulse)| format!("{} {}", pulse.pin, pulse.level)).collect::<Vec<_>>(), ["GATE high", "CLK high", "CLK low"]);
        all
    }

    /// Every pulse of the four cells.
    fn every_pulse() -> Vec<(Bench, Pulse)> {
        let mut all = Vec::new();
        for cell in [LATCH, FLOP, RESET, SET] {
            for pulse in bench(cell).cell.pulses {
                all.push((bench(cell), pulse));
            }
        }
        assert_eq!(all.len(), 9);
        all
    }

    #[test]
    fn each_slew_keeps_the_wider_of_the_two_stored_levels() {
        for (bench, pulse) in every_clock_pulse() {
            let (widths, _) = run(&bench, &pulse, vec![0.01e-9, 0.5e-9], false, limit).unwrap();
            assert_eq!((widths.pin.as_str(), widths.level.as_str()), (pulse.pin.as_str(), pulse.level.as_str()));
            assert_eq!(widths.table.index_1, vec![0.01e-9, 0.5e-9]);
            assert!(widths.table.index_2.is_empty());
            for (row, expected) in widths.table.values.iter().zip([177e-12, 412e-12]) {
                assert!(row[0] >= expected && row[0] - expected < search::RESOLUTION, "{} {}: {row:?}", pulse.pin, pulse.level);
            }
            // D rising into a Q that held 0 sets the first slew, D falling the second
            assert_eq!(widths.worst_states, ["D&!IQ", "!D&IQ"], "{} {}", pulse.pin, pulse.level);
            assert_eq!(widths.searches.len(), 4);
            for found in &widths.searches {
                let rising = found.state == "D&!IQ";
                assert_eq!(found.output_rising, rising);
                let expected = if found.slew < 0.1e-9 { if rising { 177e-12 } else { 150e-12 } } else if rising { 380e-12 } else { 412e-12 };
                assert!(found.failed < expected && found.width >= expected && found.width - found.failed < search::RESOLUTION, "{found:?}");
            }
        }
    }

    #[test]
    fn both_pulses_of_a_clock_run_together() {
        let flop = bench(FLOP);
        let mut high = group(&flop, &flop.cell.pulses[0], vec![0.01e-9]).unwrap();
        let mut low = group(&flop, &flop.cell.pulses[1], vec![0.01e-9]).unwrap();
        assert_ne!(high.job(), low.job());
        let fake = Fake::new(move |name, point| {
            let end = if point.get("wanted") >= 150e-12 { point.get("new") } else { point.get("old") } * VDD;
            Some(match name {
                "measured_width" => point.get("wanted"),
                "q_before" => point.get("old") * VDD,
                "q_end" | "q_low" | "q_high" => end,
                _ => return None,
            })
        });
        let scratch = std::env::temp_dir().join(format!("imsettle-pulse-{}-together", std::process::id()));
        Engine::new(fake, 2, scratch, None).run(&mut [&mut high, &mut low]).unwrap();
        for widths in [high.finish().unwrap(), low.finish().unwrap()] {
            assert!(widths.table.values[0][0] - 150e-12 < search::RESOLUTION, "{widths:?}");
        }
    }

    #[test]
    fn a_cell_that_never_takes_the_new_level_fails() {
        for (bench, pulse) in every_pulse() {
            let error = format!("{:#}", run(&bench, &pulse, vec![0.01e-9], true, limit).unwrap_err());
            assert!(error.contains("no pass-fail bracket after 4 widenings"), "{} {}: {error}", pulse.pin, pulse.level);
        }
    }

    #[test]
    fn the_states_of_every_pulse_come_from_the_function() {
        fn levels(group: &PulseWidth) -> Vec<(&str, bool, bool, Option<bool>, bool, bool)> {
            group.settings().iter().map(|setting| (setting.name.as_str(), setting.old, setting.new, setting.clock, setting.before, setting.after)).collect()
        }
        // the bench of the plain flop and the latch stores the old level and moves D to the other
        for (bench, pulse) in every_clock_pulse() {
            let group = group(&bench, &pulse, vec![0.01e-9]).unwrap();
            assert_eq!(levels(&group), [("!D&IQ", true, false, None, true, false), ("D&!IQ", false, true, None, false, true)], "{} {}", pulse.pin, pulse.level);
        }
        // a clock pulse of the reset and set flops runs with the asynchronous pin idle
        let reset = bench(RESET);
        for level in ["high", "low"] {
            let group = group(&reset, &pulse_of(&reset, "CLK", level), vec![0.01e-9]).unwrap();
            assert_eq!(levels(&group), [("!D&RESET_B&IQ", true, false, None, true, false), ("D&RESET_B&!IQ", false, true, None, false, true)]);
        }
        let set = bench(SET);
        let widths = group(&set, &pulse_of(&set, "CLK", "low"), vec![0.01e-9]).unwrap();
        assert_eq!(levels(&widths), [("!D&SET_B&IQ", true, false, None, true, false), ("D&SET_B&!IQ", false, true, None, false, true)]);
        // a reset pulse runs only where Q holds 1, at both clock levels and both data levels
        let widths = group(&reset, &pulse_of(&reset, "RESET_B", "low"), vec![0.01e-9]).unwrap();
        assert_eq!(
            levels(&widths),
            [
                ("!CLK&!D&IQ", true, false, Some(false), true, false),
                ("!CLK&D&IQ", true, true, Some(false), true, false),
                ("CLK&!D&IQ", true, false, Some(true), true, false),
                ("CLK&D&IQ", true, true, Some(true), true, false),
            ]
        );
        let widths = group(&set, &pulse_of(&set, "SET_B", "low"), vec![0.01e-9]).unwrap();
        assert_eq!(
            levels(&widths),
            [
                ("!CLK&!D&!IQ", false, false, Some(false), false, true),
                ("!CLK&D&!IQ", false, true, Some(false), false, true),
                ("CLK&!D&!IQ", false, false, Some(true), false, true),
                ("CLK&D&!IQ", false, true, Some(true), false, true),
            ]
        );
    }

    #[test]
    fn a_state_that_the_bench_cannot_drive_is_refused() {
        let reset = bench(RESET);
        let function = &reset.function;
        let clock = pulse_of(&reset, "CLK", "high");
        let state = |pairs: &[(&str, bool)], stored: Option<bool>| SideState { levels: pairs.iter().map(|(pin, high)| (pin.to_string(), *high)).collect(), stored };
        let refused = |pulse: &Pulse, kind: Kind, state: SideState| format!("{:#}", Setting::new(function, pulse, kind, &state).unwrap_err());
        let kind = Kind::Clock { low: false };
        assert!(Setting::new(function, &clock, kind, &state(&[("D", true), ("RESET_B", true)], Some(false))).is_ok());
        assert!(refused(&clock, kind, state(&[("D", true), ("RESET_B", false)], Some(false))).contains("sets !RESET_B, and the bench holds only the asynchronous pins idle (RESET_B)"));
        assert!(refused(&clock, kind, state(&[("D", true), ("RESET_B", true)], None)).contains("names no stored value"));
        assert!(refused(&clock, kind, state(&[("RESET_B", true)], Some(false))).contains("gives no level of D"));
        assert!(refused(&clock, kind, state(&[("D", true), ("RESET_B", true)], Some(true))).contains("keeps the stored value"));
        let asynchronous = pulse_of(&reset, "RESET_B", "low");
        assert!(refused(&asynchronous, Kind::Asynchronous, state(&[("D", true)], Some(true))).contains("gives no level of CLK"));
        assert!(refused(&asynchronous, Kind::Asynchronous, state(&[("CLK", true), ("D", true)], Some(false))).contains("keeps the stored value"));
    }

    fn search_at(slew: f64, state: &str, width: f64) -> PulseSearch {
        let found = Found { pass_fail: width, second: width, settled: None, simulated: 12, widenings: 0, rounds: 12 };
        PulseSearch { slew, state: state.into(), output_rising: false, width, failed: width - 0.05e-12, found }
    }

    #[test]
    fn the_widest_state_wins_in_either_order() {
        let narrow = search_at(0.01e-9, "!CLK&D&IQ", 180.7e-12);
        let wide = search_at(0.01e-9, "CLK&D&IQ", 402.3e-12);
        for pair in [[&narrow, &wide], [&wide, &narrow]] {
            assert_eq!(widest(&pair).unwrap(), (402.3e-12, "CLK&D&IQ".to_string()));
        }
        assert!(widest(&[]).is_err());
        let broken = search_at(0.01e-9, "CLK&!D&IQ", f64::NAN);
        for pair in [[&broken, &wide], [&wide, &broken]] {
            assert!(widest(&pair).unwrap_err().to_string().contains("the state CLK&!D&IQ gave a width of NaN"));
        }
    }

    /// The reset of dfrtp_1 in its four states at two slews, the clock-high states needing the
    /// longer pulse or the clock-low ones, and every point that reached the simulator.
    fn reset_run(high_longer: bool) -> (PulseWidths, Vec<Point>) {
        let reset = bench(RESET);
        let pulse = pulse_of(&reset, "RESET_B", "low");
        run(&reset, &pulse, vec![0.01e-9, 0.5e-9], false, move |point| {
            let slower = (point.get("clock_end") > 0.5) == high_longer;
            let base = if point.get("slew") < 0.1e-9 { 180e-12 } else { 300e-12 };
            base + if slower { 220e-12 } else { 0.0 } + if point.get("new") > 0.5 { 5e-12 } else { 0.0 }
        })
        .unwrap()
    }

    #[test]
    fn the_reset_pulse_writes_its_widest_state_in_either_order() {
        for (high_longer, first, second, state) in [(true, 405e-12, 525e-12, "CLK&D&IQ"), (false, 405e-12, 525e-12, "!CLK&D&IQ")] {
            let (widths, _) = reset_run(high_longer);
            assert_eq!(widths.searches.len(), 8);
            for (row, expected) in widths.table.values.iter().zip([first, second]) {
                assert!(row[0] >= expected && row[0] - expected < search::RESOLUTION, "{high_longer}: {row:?}");
            }
            assert_eq!(widths.worst_states, [state, state]);
            assert!(widths.searches.iter().all(|found| !found.output_rising));
        }
    }

    #[test]
    fn a_state_that_pulse_states_refuses_is_never_simulated() {
        // Q holding 0 before a reset, or 1 before a set, is no state of the search
        let (_, points) = reset_run(true);
        assert!(!points.is_empty());
        assert!(points.iter().all(|point| point.get("old") == 1.0), "a reset pulse ran on a stored 0");
        let mut states: Vec<(u8, u8)> = points.iter().map(|point| (point.get("clock_end") as u8, point.get("new") as u8)).collect();
        states.sort();
        states.dedup();
        assert_eq!(states, [(0, 0), (0, 1), (1, 0), (1, 1)]);

        let set = bench(SET);
        let (widths, points) = run(&set, &pulse_of(&set, "SET_B", "low"), vec![0.01e-9], false, |_| 190e-12).unwrap();
        assert!(points.iter().all(|point| point.get("old") == 0.0), "a set pulse ran on a stored 1");
        assert_eq!(widths.searches.len(), 4);
        assert!(widths.searches.iter().all(|found| found.output_rising));
    }

    #[test]
    fn the_data_settles_before_the_measured_pulse() {
        for (bench, pulse) in every_clock_pulse() {
            let group = group(&bench, &pulse, vec![0.01e-9]).unwrap();
            for (slew, setting) in [(0.01e-9, &group.settings()[1]), (1.5e-9, &group.settings()[0])] {
                let point = group.point(200e-12, slew, setting);
                let at = |name: &str| point.get(name);
                let edge = if pulse.level == "high" { at("close") + at("set_fall") } else { at("first") + at("set_rise") };
                assert!(edge + 0.5e-9 <= at("move"), "{} {}: {point:?}", pulse.pin, pulse.level);
                assert!(at("move") + at("data_ramp") + 0.5e-9 <= at("open"), "{} {}: {point:?}", pulse.pin, pulse.level);
                assert!(at("open") < at("top") && at("top") < at("down") && at("down") < at("gone") && at("gone") < at("read") && at("read") < at("tstop"), "{point:?}");
                assert_eq!((at("old"), at("new")), if setting.new { (0.0, 1.0) } else { (1.0, 0.0) });
            }
        }
    }

    #[test]
    fn an_asynchronous_pulse_follows_a_stored_value_and_a_settled_state() {
        for (cell, pin) in [(RESET, "RESET_B"), (SET, "SET_B")] {
            let bench = bench(cell);
            let group = group(&bench, &pulse_of(&bench, pin, "low"), vec![0.01e-9]).unwrap();
            for setting in group.settings() {
                for (slew, width) in [(0.01e-9, 200e-12), (1.5e-9, 3e-9)] {
                    let point = group.point(width, slew, setting);
                    let at = |name: &str| point.get(name);
                    // the first clock edge stores the old level, and D holds it until then
                    assert_eq!(at("old"), if setting.before { 1.0 } else { 0.0 }, "{}", setting.name);
                    assert!(at("first") > 0.0 && at("first") + at("set_rise") + 1e-9 <= at("close"), "{point:?}");
                    // the clock ends at the level of the state, and D moves after it has rested
                    assert_eq!(at("clock_end"), if setting.clock == Some(true) { 1.0 } else { 0.0 }, "{}", setting.name);
                    assert_eq!(at("new"), if setting.new { 1.0 } else { 0.0 });
                    assert!(at("close") + at("set_fall") + 0.5e-9 <= at("move"), "{point:?}");
                    assert!(at("move") + at("data_ramp") + 0.5e-9 <= at("open"), "{point:?}");
                    assert!(at("open") < at("top") && at("top") < at("down") && at("down") < at("gone") && at("gone") + 1.5e-9 <= at("read") && at("read") < at("tstop"), "{point:?}");
                    assert_eq!(at("wanted"), width);
                }
            }
        }
    }

    // 20 to 80% rising and 30 to 70% falling at derate 0.5: the first edges and D have the 0.1 ns
    // slew index, the measured pulse 0.2 ns, and a 2 ns pulse reaches the far rail
    #[test]
    fn each_edge_takes_the_span_of_its_own_direction() {
        let spans = KitLibrary::read(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/unequal_spans.lib")).unwrap().header;
        let (rise, fall) = (0.2e-9 * 0.5 / 0.6, 0.2e-9 * 0.5 / 0.4);
        for (mut bench, pulse) in every_pulse() {
            bench.header = spans.clone();
            let group = PulseWidth::new(&bench, template(template_name(&bench, &pulse).unwrap()), &pulse, vec![0.2e-9], 0.1e-9, 1.3e-15).unwrap();
            let asynchronous = group.kind == Kind::Asynchronous;
            for setting in group.settings() {
                let point = group.point(2e-9, 0.2e-9, setting);
                let what = format!("{} {} {}", pulse.pin, pulse.level, setting.name);
                let close = |value: f64, expected: f64, part: &str| assert!((value - expected).abs() <= 1e-9 * expected, "{what} {part}: {value:e}, not {expected:e}");
                close(point.get("set_rise"), 0.1e-9 * 0.5 / 0.6, "first rise");
                if pulse.level == "high" || asynchronous {
                    close(point.get("set_fall"), 0.1e-9 * 0.5 / 0.4, "first fall");
                }
                close(point.get("data_ramp"), 0.1e-9 * 0.5 / if setting.new { 0.6 } else { 0.4 }, "data");
                let (first, last) = (point.get("top") - point.get("open"), point.get("gone") - point.get("down"));
                if pulse.level == "high" {
                    close(first, rise, "pulse rise");
                    close(last, fall, "pulse fall");
                } else {
                    close(first, fall, "pulse fall");
                    close(last, rise, "pulse rise");
                }
                // the dip crosses 50% half its fall ramp after it opens, and 2 ns later on its way back
                if asynchronous {
                    let falling = point.get("open") + 0.5 * fall;
                    let rising = point.get("down") + 0.5 * rise;
                    close(rising - falling, 2e-9, "width");
                }
            }
        }
    }

    #[test]
    fn the_low_bench_fills_every_value() {
        let flop = bench(FLOP);
        let group = group(&flop, &flop.cell.pulses[1], vec![0.01e-9]).unwrap();
        let deck = crate::deck::render(&group.template, &group.setup, &[group.point(200e-12, 0.01e-9, &group.settings()[1])]).unwrap();
        assert!(!deck.contains("{{"), "{deck}");
        assert!(deck.lines().any(|line| line.starts_with("Vclock CLK 0 pwl(0 0 {first} 0 {first+set_rise} {vdd} {open} {vdd}")), "{deck}");
        let values = &group.setup.values;
        assert!(deck.contains(&format!("trig v(CLK) val={} fall=1", values["v_in_fall"])) && deck.contains(&format!("targ v(CLK) val={} rise=1", values["v_in_rise"])), "{deck}");
        assert!(!deck.contains("Vidle_") && !deck.contains("Cside_"), "{deck}");
    }

    #[test]
    fn every_bench_of_the_reset_and_set_flops_drives_each_input_and_loads_each_output() {
        for (cell, pin) in [(RESET, "RESET_B"), (SET, "SET_B")] {
            let bench = bench(cell);
            for pulse in bench.cell.pulses.clone() {
                let group = group(&bench, &pulse, vec![0.01e-9]).unwrap();
                let deck = crate::deck::render(&group.template, &group.setup, &[group.point(200e-12, 0.01e-9, &group.settings()[0])]).unwrap();
                assert!(!deck.contains("{{"), "{deck}");
                assert!(deck.lines().any(|line| line.starts_with("Vclock CLK 0 pwl(")) && deck.lines().any(|line| line.starts_with("Vdata D 0 pwl(")), "{deck}");
                if pulse.pin == pin {
                    assert!(deck.lines().any(|line| line == format!("Vpulse {pin} 0 pwl(0 {{vdd}} {{open}} {{vdd}} {{top}} {{(1-top_share)*vdd}} {{down}} {{(1-down_share)*vdd}} {{gone}} {{vdd}})")), "{deck}");
                    assert!(!deck.contains("Vidle_"), "{deck}");
                    let values = &group.setup.values;
                    assert!(deck.contains(&format!("trig v({pin}) val={} fall=1", values["v_in_fall"])) && deck.contains(&format!("targ v({pin}) val={} rise=1", values["v_in_rise"])), "{deck}");
                } else {
                    assert!(deck.lines().any(|line| line == format!("Vidle_{pin} {pin} 0 {{vdd}}")), "{deck}");
                }
                assert!(deck.lines().any(|line| line == "Cload Q 0 {load}"), "{deck}");
                assert_eq!(deck.lines().any(|line| line == "Cside_Q_N Q_N 0 1.3e-15"), cell == SET, "{deck}");
            }
        }
    }

    #[test]
    fn a_pulse_is_measured_on_a_latch_enable_a_rising_flop_clock_or_an_asynchronous_pin_asserted_low() {
        let latch = bench(LATCH);
        let mut pulse = latch.cell.pulses[0].clone();
        assert!(group(&latch, &pulse, vec![0.01e-9]).is_ok());
        assert!(refused(group(&latch, &pulse, vec![])).contains("no slew"));
        pulse.level = "low".into();
        assert!(refused(group(&latch, &pulse, vec![0.01e-9])).contains("GATE low is none of these"));

        let mut flop = bench(FLOP);
        for pulse in &flop.cell.pulses {
            assert!(group(&flop, pulse, vec![0.01e-9]).is_ok(), "{} {}", pulse.pin, pulse.level);
        }
        let mut data = flop.cell.pulses[0].clone();
        data.pin = "D".into();
        assert!(refused(group(&flop, &data, vec![0.01e-9])).contains("D high is none of these"));
        let low = flop.cell.pulses[1].clone();
        let error = refused(PulseWidth::new(&flop, template("pulse_width"), &low, vec![0.01e-9], 0.01e-9, 1.3e-15));
        assert!(error.contains("the bench is pulse_width_low, not pulse_width"), "{error}");
        flop.cell.ff.as_mut().unwrap().clocked_on = Some("!CLK".into());
        assert!(refused(group(&flop, &low, vec![0.01e-9])).contains("CLK low is none of these"));

        let reset = bench(RESET);
        let mut pulse = pulse_of(&reset, "RESET_B", "low");
        let error = refused(PulseWidth::new(&reset, template("pulse_width_low"), &pulse, vec![0.01e-9], 0.01e-9, 1.3e-15));
        assert!(error.contains("the bench is pulse_width_async, not pulse_width_low"), "{error}");
        pulse.level = "high".into();
        assert!(refused(group(&reset, &pulse, vec![0.01e-9])).contains("measured low on a pin asserted low, and RESET_B high is not"));
        // a reset asserted high, as a cell description could give it
        let mut high = bench(RESET);
        high.function.asynchronous[0].active = true;
        assert!(refused(group(&high, &pulse, vec![0.01e-9])).contains("RESET_B high is not"));
    }

    fn outcome(pairs: &[(&str, f64)]) -> Outcome {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn a_wrong_pulse_a_missing_old_level_or_a_garbled_end_fails() {
        for (bench, pulse) in every_pulse() {
            let group = group(&bench, &pulse, vec![0.01e-9]).unwrap();
            for setting in group.settings() {
                let what = format!("{} {} {}", pulse.pin, pulse.level, setting.name);
                // volts at the rail of a level, and moved a distance towards the middle
                let rail = |high: bool, inward: f64| if high { VDD - inward } else { inward };
                let good = [("measured_width", 200e-12), ("q_before", rail(setting.before, 0.0)), ("q_end", rail(setting.after, 0.0)), ("q_low", 0.0), ("q_high", VDD)];
                let judge = |values: &[(&str, f64)]| group.judge(200e-12, setting, &outcome(values));
                assert!(judge(&good).unwrap().captured, "{what}");
                // 10% of 1.8 V is 0.18 V: just inside and just past the band of each rail
                let mut end = good;
                end[2].1 = rail(setting.after, 0.179);
                assert!(judge(&end).unwrap().captured, "{what}");
                end[2].1 = rail(setting.after, 0.181);
                assert!(format!("{:#}", judge(&end).unwrap_err()).contains("near neither rail"), "{what}");
                end[2].1 = rail(setting.before, 0.179);
                assert!(!judge(&end).unwrap().captured, "{what}");
                end[2].1 = rail(setting.before, 0.181);
                assert!(judge(&end).is_err(), "{what}");
                end[2].1 = f64::NAN;
                assert!(judge(&end).is_err(), "{what}");

                let mut wide = good;
                wide[0].1 = 200.02e-12;
                assert!(judge(&wide).unwrap_err().to_string().contains("not the 200.0000 ps asked"), "{what}");
                let mut unstored = good;
                unstored[1].1 = rail(setting.after, 0.0);
                assert!(judge(&unstored).unwrap_err().to_string().contains("did not store the old level"), "{what}");
                unstored[1].1 = rail(setting.before, 0.181);
                assert!(judge(&unstored).is_err(), "{what}");
                for name in ["measured_width", "q_before", "q_end", "q_low", "q_high"] {
                    let missing: Vec<(&str, f64)> = good.iter().copied().filter(|(known, _)| *known != name).collect();
                    assert!(judge(&missing).unwrap_err().to_string().contains(&format!("no {name}")), "{what} {name}");
                }
            }
        }
    }
}
