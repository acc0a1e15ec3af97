use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS, time_step, transition_estimate};
use crate::cell::Pulse;
use crate::deck::{Point, Setup, Template};
use crate::engine::{Group, Outcome, Request};
use crate::kit::Header;
use crate::search::{self, BAND, Criterion, Found, Judged, Rounds, Search, Settings};
use crate::table::Table;

/// The failing end of every first bracket, far below any pulse that a latch or flop could keep.
pub const SHORTEST: f64 = 10e-12;
/// The passing end lies this far beyond a pulse that just reaches the full swing.
pub const BEYOND_SWING: f64 = 1e-9;
/// Room for the output after the pulse, before its level is read.
const SETTLE: f64 = 1.5e-9;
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

/// Liberty's table of a pulse level in a min_pulse_width group.
pub fn constraint_name(level: &str) -> Result<&'static str> {
    match level {
        "high" => Ok("rise_constraint"),
        "low" => Ok("fall_constraint"),
        other => bail!("a pulse is high or low, not {other}"),
    }
}

/// The template of a bench by the level of its pulse.
pub fn template_name(level: &str) -> Result<&'static str> {
    match level {
        "high" => Ok("pulse_width"),
        "low" => Ok("pulse_width_low"),
        other => bail!("a pulse is high or low, not {other}"),
    }
}

/// Pass-fail of one pulse. The output passes within 10% of the supply of the level that the pulse
/// had to store and fails within 10% of the level it held before. Anywhere else is an error.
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

/// One searched pulse: its slew, the output edge that it must make, and the search's result.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PulseSearch {
    pub slew: f64,
    pub output_rising: bool,
    /// the shortest pulse that passed, and the longest that failed
    pub width: f64,
    pub failed: f64,
    pub found: Found,
}

/// The min_pulse_width table of one pin on the kit's grid, with every search behind it.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PulseWidths {
    pub pin: String,
    pub timing_type: String,
    pub level: String,
    pub output: String,
    pub load: f64,
    /// index_1 the pin's slews; each value the larger of the two output edges
    pub table: Table,
    pub searches: Vec<PulseSearch>,
}

struct Job {
    slew: f64,
    output_rising: bool,
    search: Search,
}

/// Bisection of the shortest pulse after which the output keeps the data, for both levels that the
/// data can store, at every slew of the pulsed pin. The pin is the enable of a latch open high
/// (high pulse) or the clock of a rising-edge flop (high or low pulse).
pub struct PulseWidth {
    pub label: String,
    cell: String,
    pulse: Pulse,
    low: bool,
    header: Header,
    template: Arc<Template>,
    setup: Arc<Setup>,
    slews: Vec<f64>,
    data_slew: f64,
    load: f64,
    vdd: f64,
    jobs: Vec<Job>,
    counts: Vec<usize>,
}

impl PulseWidth {
    /// `data_slew` sets the data edge and the edges of the first pulse, which stores the old level.
    /// `load` is the output's.
    pub fn new(bench: &Bench, template: Arc<Template>, pulse: &Pulse, slews: Vec<f64>, data_slew: f64, load: f64) -> Result<PulseWidth> {
        let cell = &bench.cell;
        let short = crate::kit::short_name(&cell.name).to_string();
        let pin = Some(pulse.pin.as_str());
        // A flop's clocked_on that is the bare pin name stores on the rising edge.
        let measured = match (&cell.latch, &cell.ff) {
            (Some(latch), _) => latch.enable.as_deref() == pin && pulse.level == "high",
            (None, Some(ff)) => ff.clocked_on.as_deref() == pin,
            (None, None) => false,
        };
        if !measured {
            bail!("{}: the pulse width is measured high on the enable of a latch open high, or high and low on the clock of a rising-edge flop, and {} {} is neither", cell.name, pulse.pin, pulse.level);
        }
        let name = template_name(&pulse.level)?;
        if template.name != name {
            bail!("{} {} {}: the bench is {name}, not {}", cell.name, pulse.pin, pulse.level, template.name);
        }
        if slews.is_empty() {
            bail!("{} {}: no slew to measure the pulse width at", cell.name, pulse.pin);
        }
        let setup = bench.setup(TABLE_OPTIONS, &[("clock", pulse.pin.clone()), ("data", pulse.data.clone()), ("output", pulse.output.clone())]);
        let mut group = PulseWidth {
            label: format!("{short} {} {} {}", pulse.pin, pulse.timing_type, pulse.level),
            cell: short,
            pulse: pulse.clone(),
            low: pulse.level == "low",
            header: bench.header.clone(),
            template,
            setup,
            slews: slews.clone(),
            data_slew,
            load,
            vdd: bench.vdd(),
            jobs: Vec::new(),
            counts: Vec::new(),
        };
        for slew in slews {
            for output_rising in [true, false] {
                let settings = Settings { resolution: search::RESOLUTION, criterion: Criterion::PassFail, reference: 0.0 };
                let search = Search::new(SHORTEST, group.swing(slew) + BEYOND_SWING, settings)?;
                group.jobs.push(Job { slew, output_rising, search });
            }
        }
        Ok(group)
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

    /// A first rising edge stores the old level, the data then moves to the new one while the cell
    /// holds, and the measured pulse follows. The data holds until the end. Before a high pulse the
    /// first pulse has ended, so a latch is closed and a flop's master follows the data. Before a
    /// low pulse the clock has stayed high, so a flop's master is closed. The data rises where the
    /// output must.
    pub fn point(&self, width: f64, slew: f64, output_rising: bool) -> Point {
        let (rise_ramp, fall_ramp) = self.ramps(slew);
        let (rise_share, fall_share) = self.shares();
        let (set_rise, set_fall) = self.ramps(self.data_slew);
        let data_ramp = self.header.ramp(self.data_slew, output_rising);
        let output_time = 12e3 * self.load;
        let first = 0.2e-9;
        let stored = first + set_rise + 1e-9 + output_time;
        let moved = if self.low { stored } else { stored + set_fall + 0.5e-9 };
        let open = moved + data_ramp + 0.5e-9;
        let shape = if self.low { dip(open, width, fall_ramp, rise_ramp, fall_share, rise_share) } else { shape(open, width, rise_ramp, fall_ramp, rise_share, fall_share) };
        let read = shape.gone + SETTLE + output_time;
        let level = |high: bool| if high { 1.0 } else { 0.0 };
        let mut params = vec![
            ("wanted", width),
            ("slew", slew),
            ("load", self.load),
            ("old", level(!output_rising)),
            ("new", level(output_rising)),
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
        if !self.low {
            params.extend([("close", stored), ("set_fall", set_fall)]);
        }
        Point::new(&params)
    }

    /// Pass-fail of one outcome, once the deck shows the pulse asked for and the old level before it.
    pub fn judge(&self, width: f64, output_rising: bool, outcome: &Outcome) -> Result<Judged> {
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
        let measured = get("measured_width")?;
        if !((measured - width).abs() <= WIDTH_TOLERANCE) {
            bail!("the pulse measured {:.4} ps between its crossings, not the {:.4} ps asked", measured * 1e12, width * 1e12);
        }
        let before = get("q_before")?;
        if captured(before, !output_rising, self.vdd).ok() != Some(true) {
            bail!("{} lies at {before:.3} V before the pulse, so the first edge did not store the old level", self.pulse.output);
        }
        let end = get("q_end")?;
        let captured = captured(end, output_rising, self.vdd).with_context(|| format!("after a pulse of {:.4} ps", width * 1e12))?;
        Ok(Judged { offset: width, captured, delay: None, closing: None, low: get("q_low")?, high: get("q_high")? })
    }

    pub fn finish(&self) -> Result<PulseWidths> {
        let mut searches = Vec::new();
        for job in &self.jobs {
            let found = job.search.finish().with_context(|| format!("{}: slew {:e}, output {}", self.label, job.slew, if job.output_rising { "rising" } else { "falling" }))?;
            searches.push(PulseSearch { slew: job.slew, output_rising: job.output_rising, width: found.pass_fail, failed: job.search.bracket().0, found });
        }
        let values = self
            .slews
            .iter()
            .map(|slew| {
                let widths: Vec<f64> = searches.iter().filter(|found| found.slew == *slew).map(|found| found.width).collect();
                Ok(vec![search::worst(&widths)?])
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(PulseWidths {
            pin: self.pulse.pin.clone(),
            timing_type: self.pulse.timing_type.clone(),
            level: self.pulse.level.clone(),
            output: self.pulse.output.clone(),
            load: self.load,
            table: Table::new(self.slews.clone(), Vec::new(), values)?,
            searches,
        })
    }
}

impl Group for PulseWidth {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        format!("{}/pulse_width_{}_{}", self.cell, self.pulse.pin, self.pulse.level)
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        self.counts.clear();
        let mut requests = Vec::new();
        for index in 0..self.jobs.len() {
            let (slew, output_rising) = (self.jobs[index].slew, self.jobs[index].output_rising);
            let widths = self.jobs[index].search.propose().with_context(|| format!("{}: slew {slew:e}", self.label))?;
            self.counts.push(widths.len());
            for width in widths {
                requests.push(Request { template: self.template.clone(), setup: self.setup.clone(), point: self.point(width, slew, output_rising), optional: vec![] });
            }
        }
        Ok(requests)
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
            let (slew, output_rising) = (self.jobs[index].slew, self.jobs[index].output_rising);
            let asked = self.jobs[index].search.asked().to_vec();
            let judged = asked
                .iter()
                .zip(rest.by_ref().take(count))
                .map(|(width, outcome)| self.judge(*width, output_rising, outcome))
                .collect::<Result<Vec<_>>>()
                .with_context(|| format!("slew {slew:e}, output {}", if output_rising { "rising" } else { "falling" }))?;
            self.jobs[index].search.accept(judged).with_context(|| format!("slew {slew:e}"))?;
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

    const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
    const FLOP: &str = "sky130_fd_sc_hd__dfxtp_2";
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
        let netlist = Netlist::locate(&root, &kit, Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    fn template(level: &str) -> Arc<Template> {
        Arc::new(Template::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), template_name(level).unwrap()).unwrap())
    }

    fn group(bench: &Bench, pulse: &Pulse, slews: Vec<f64>) -> Result<PulseWidth> {
        PulseWidth::new(bench, template(&pulse.level), pulse, slews, 0.01e-9, 1.3e-15)
    }

    fn refused(result: Result<PulseWidth>) -> String {
        match result {
            Ok(group) => panic!("{} was accepted", group.label),
            Err(error) => error.to_string(),
        }
    }

    /// The shortest pulse that keeps each level, by slew; the rising output needs more at the
    /// first slew and the falling one at the second.
    fn limit(slew: f64, rising: bool) -> f64 {
        match (slew < 0.1e-9, rising) {
            (true, true) => 177e-12,
            (true, false) => 150e-12,
            (false, true) => 380e-12,
            (false, false) => 412e-12,
        }
    }

    fn run(bench: &Bench, pulse: &Pulse, stuck: bool) -> Result<PulseWidths> {
        let mut group = group(bench, pulse, vec![0.01e-9, 0.5e-9])?;
        let vdd = bench.vdd();
        let fake = Fake::new(move |name, point| {
            let (width, old, new) = (point.get("wanted"), point.get("old"), point.get("new"));
            let kept = width >= limit(point.get("slew"), new > 0.5);
            let end = if kept && !stuck { new } else { old } * vdd;
            Some(match name {
                "measured_width" => width,
                "q_before" => old * vdd,
                "q_end" | "q_low" | "q_high" => end,
                _ => return None,
            })
        });
        let scratch = std::env::temp_dir().join(format!("imsettle-pulse-{}-{}", std::process::id(), group.label.replace(' ', "-")));
        let mut engine = Engine::new(fake, 2, scratch, None);
        engine.run(&mut [&mut group])?;
        group.finish()
    }

    /// Every pulse of both cells: the latch's enable high, the flop's clock high and low.
    fn every_pulse() -> Vec<(Bench, Pulse)> {
        let mut all = Vec::new();
        for cell in [LATCH, FLOP] {
            for pulse in bench(cell).cell.pulses {
                all.push((bench(cell), pulse));
            }
        }
        assert_eq!(all.iter().map(|(_, pulse)| format!("{} {}", pulse.pin, pulse.level)).collect::<Vec<_>>(), ["GATE high", "CLK high", "CLK low"]);
        all
    }

    #[test]
    fn each_slew_keeps_the_wider_of_its_two_edges() {
        for (bench, pulse) in every_pulse() {
            let widths = run(&bench, &pulse, false).unwrap();
            assert_eq!((widths.pin.as_str(), widths.level.as_str()), (pulse.pin.as_str(), pulse.level.as_str()));
            assert_eq!(widths.table.index_1, vec![0.01e-9, 0.5e-9]);
            assert!(widths.table.index_2.is_empty());
            for (row, expected) in widths.table.values.iter().zip([177e-12, 412e-12]) {
                assert!(row[0] >= expected && row[0] - expected < search::RESOLUTION, "{} {}: {row:?}", pulse.pin, pulse.level);
            }
            assert_eq!(widths.searches.len(), 4);
            for found in &widths.searches {
                assert!(found.failed < limit(found.slew, found.output_rising) && found.width - found.failed < search::RESOLUTION, "{found:?}");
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
            let error = format!("{:#}", run(&bench, &pulse, true).unwrap_err());
            assert!(error.contains("no pass-fail bracket after 4 widenings"), "{} {}: {error}", pulse.pin, pulse.level);
        }
    }

    #[test]
    fn the_data_settles_before_the_measured_pulse() {
        for (bench, pulse) in every_pulse() {
            let group = group(&bench, &pulse, vec![0.01e-9]).unwrap();
            for (slew, rising) in [(0.01e-9, true), (1.5e-9, false)] {
                let point = group.point(200e-12, slew, rising);
                let at = |name: &str| point.get(name);
                let edge = if pulse.level == "high" { at("close") + at("set_fall") } else { at("first") + at("set_rise") };
                assert!(edge + 0.5e-9 <= at("move"), "{} {}: {point:?}", pulse.pin, pulse.level);
                assert!(at("move") + at("data_ramp") + 0.5e-9 <= at("open"), "{} {}: {point:?}", pulse.pin, pulse.level);
                assert!(at("open") < at("top") && at("top") < at("down") && at("down") < at("gone") && at("gone") < at("read") && at("read") < at("tstop"), "{point:?}");
                assert_eq!((at("old"), at("new")), if rising { (0.0, 1.0) } else { (1.0, 0.0) });
            }
        }
    }

    // 20 to 80% rising and 30 to 70% falling at derate 0.5: the first pulse and D have the 0.1 ns
    // slew index, the measured pulse 0.2 ns, and a 2 ns pulse reaches the far rail
    #[test]
    fn each_edge_takes_the_span_of_its_own_direction() {
        let spans = KitLibrary::read(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/unequal_spans.lib")).unwrap().header;
        for (mut bench, pulse) in every_pulse() {
            bench.header = spans.clone();
            let group = PulseWidth::new(&bench, template(&pulse.level), &pulse, vec![0.2e-9], 0.1e-9, 1.3e-15).unwrap();
            for rising in [true, false] {
                let point = group.point(2e-9, 0.2e-9, rising);
                let close = |value: f64, expected: f64, what: &str| assert!((value - expected).abs() <= 1e-9 * expected, "{} {} {what}: {value:e}, not {expected:e}", pulse.pin, pulse.level);
                close(point.get("set_rise"), 0.1e-9 * 0.5 / 0.6, "first rise");
                if pulse.level == "high" {
                    close(point.get("set_fall"), 0.1e-9 * 0.5 / 0.4, "first fall");
                }
                close(point.get("data_ramp"), 0.1e-9 * 0.5 / if rising { 0.6 } else { 0.4 }, "data");
                let (first, last) = (point.get("top") - point.get("open"), point.get("gone") - point.get("down"));
                let (rise, fall) = (0.2e-9 * 0.5 / 0.6, 0.2e-9 * 0.5 / 0.4);
                if pulse.level == "high" {
                    close(first, rise, "pulse rise");
                    close(last, fall, "pulse fall");
                } else {
                    close(first, fall, "pulse fall");
                    close(last, rise, "pulse rise");
                }
            }
        }
    }

    #[test]
    fn the_low_bench_fills_every_value() {
        let flop = bench(FLOP);
        let group = group(&flop, &flop.cell.pulses[1], vec![0.01e-9]).unwrap();
        let deck = crate::deck::render(&group.template, &group.setup, &[group.point(200e-12, 0.01e-9, true)]).unwrap();
        assert!(!deck.contains("{{"), "{deck}");
        assert!(deck.lines().any(|line| line.starts_with("Vclock CLK 0 pwl(0 0 {first} 0 {first+set_rise} {vdd} {open} {vdd}")), "{deck}");
        let values = &group.setup.values;
        assert!(deck.contains(&format!("trig v(CLK) val={} fall=1", values["v_in_fall"])) && deck.contains(&format!("targ v(CLK) val={} rise=1", values["v_in_rise"])), "{deck}");
    }

    #[test]
    fn a_pulse_is_measured_on_a_latch_enable_or_a_rising_flop_clock() {
        let latch = bench(LATCH);
        let mut pulse = latch.cell.pulses[0].clone();
        assert!(group(&latch, &pulse, vec![0.01e-9]).is_ok());
        assert!(refused(group(&latch, &pulse, vec![])).contains("no slew"));
        pulse.level = "low".into();
        assert!(refused(group(&latch, &pulse, vec![0.01e-9])).contains("GATE low is neither"));

        let mut flop = bench(FLOP);
        for pulse in &flop.cell.pulses {
            assert!(group(&flop, pulse, vec![0.01e-9]).is_ok(), "{} {}", pulse.pin, pulse.level);
        }
        let mut data = flop.cell.pulses[0].clone();
        data.pin = "D".into();
        assert!(refused(group(&flop, &data, vec![0.01e-9])).contains("D high is neither"));
        let low = flop.cell.pulses[1].clone();
        let error = refused(PulseWidth::new(&flop, template("high"), &low, vec![0.01e-9], 0.01e-9, 1.3e-15));
        assert!(error.contains("the bench is pulse_width_low, not pulse_width"), "{error}");
        flop.cell.ff.as_mut().unwrap().clocked_on = Some("!CLK".into());
        assert!(refused(group(&flop, &low, vec![0.01e-9])).contains("CLK low is neither"));
    }

    fn outcome(pairs: &[(&str, f64)]) -> Outcome {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn a_wrong_pulse_a_missing_old_level_or_a_garbled_end_fails() {
        for (bench, pulse) in every_pulse() {
            let group = group(&bench, &pulse, vec![0.01e-9]).unwrap();
            let good = [("measured_width", 200e-12), ("q_before", 0.0), ("q_end", 1.8), ("q_low", 1.7), ("q_high", 1.8)];
            assert!(group.judge(200e-12, true, &outcome(&good)).unwrap().captured);
            let mut short = good;
            short[2].1 = 0.01;
            assert!(!group.judge(200e-12, true, &outcome(&short)).unwrap().captured);
            let mut wide = good;
            wide[0].1 = 200.02e-12;
            assert!(group.judge(200e-12, true, &outcome(&wide)).unwrap_err().to_string().contains("not the 200.0000 ps asked"));
            let mut unstored = good;
            unstored[1].1 = 1.8;
            assert!(group.judge(200e-12, true, &outcome(&unstored)).unwrap_err().to_string().contains("did not store the old level"));
            assert!(group.judge(200e-12, true, &outcome(&good[1..])).is_err());
            let mut between = good;
            between[2].1 = 0.9;
            assert!(format!("{:#}", group.judge(200e-12, true, &outcome(&between)).unwrap_err()).contains("near neither rail"));
            between[2].1 = f64::NAN;
            assert!(group.judge(200e-12, true, &outcome(&between)).is_err());
            let missing: Vec<(&str, f64)> = good.iter().copied().filter(|(name, _)| *name != "q_end").collect();
            assert!(group.judge(200e-12, true, &outcome(&missing)).unwrap_err().to_string().contains("no q_end"));
        }
    }
}
