use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS, time_step, transition_estimate};
use crate::cell::Pulse;
use crate::deck::{Point, Setup, Template};
use crate::engine::{Group, Outcome, Request};
use crate::kit::Header;
use crate::search::{self, BAND, Criterion, Found, Judged, Search, Settings};
use crate::table::Table;

/// The failing end of every first bracket, far below any pulse that a latch could keep.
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

/// Bisection of the shortest high pulse of a latch's enable after which the output keeps the
/// data, for both levels that the data can store, at every slew of the enable.
pub struct PulseWidth {
    pub label: String,
    cell: String,
    pulse: Pulse,
    header: Header,
    template: Arc<Template>,
    setup: Arc<Setup>,
    slews: Vec<f64>,
    data_ramp: f64,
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
        let enable = cell.latch.as_ref().and_then(|latch| latch.enable.as_deref());
        if enable != Some(pulse.pin.as_str()) || pulse.level != "high" {
            bail!("{}: the pulse width is measured on the enable of a latch that is open high, and {} {} is not one", cell.name, pulse.pin, pulse.level);
        }
        if slews.is_empty() {
            bail!("{} {}: no slew to measure the pulse width at", cell.name, pulse.pin);
        }
        let setup = bench.setup(TABLE_OPTIONS, &[("enable", pulse.pin.clone()), ("data", pulse.data.clone()), ("output", pulse.output.clone())]);
        let mut group = PulseWidth {
            label: format!("{short} {} {} {}", pulse.pin, pulse.timing_type, pulse.level),
            cell: short,
            pulse: pulse.clone(),
            header: bench.header.clone(),
            template,
            setup,
            slews: slews.clone(),
            data_ramp: bench.ramp(data_slew, true),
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

    /// The shortest pulse, between its crossings, that reaches the full swing.
    fn swing(&self, slew: f64) -> f64 {
        let (rise_ramp, fall_ramp) = self.ramps(slew);
        let (rise_share, fall_share) = self.shares();
        rise_share * rise_ramp + (1.0 - fall_share) * fall_ramp
    }

    /// A first pulse stores the old level, the data then moves to the new one while the latch is
    /// closed, and the measured pulse follows. The data holds until the end.
    pub fn point(&self, width: f64, slew: f64, output_rising: bool) -> Point {
        let (rise_ramp, fall_ramp) = self.ramps(slew);
        let (rise_share, fall_share) = self.shares();
        let output_time = 12e3 * self.load;
        let first = 0.2e-9;
        let close = first + self.data_ramp + 1e-9 + output_time;
        let moved = close + self.data_ramp + 0.5e-9;
        let open = moved + self.data_ramp + 0.5e-9;
        let shape = shape(open, width, rise_ramp, fall_ramp, rise_share, fall_share);
        let read = shape.gone + SETTLE + output_time;
        let level = |high: bool| if high { 1.0 } else { 0.0 };
        Point::new(&[
            ("wanted", width),
            ("slew", slew),
            ("load", self.load),
            ("old", level(!output_rising)),
            ("new", level(output_rising)),
            ("data_ramp", self.data_ramp),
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

    /// Pass-fail of one outcome, once the deck shows the pulse asked for and the old level before it.
    pub fn judge(&self, width: f64, output_rising: bool, outcome: &Outcome) -> Result<Judged> {
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
        let measured = get("measured_width")?;
        if !((measured - width).abs() <= WIDTH_TOLERANCE) {
            bail!("the pulse measured {:.4} ps between its crossings, not the {:.4} ps asked", measured * 1e12, width * 1e12);
        }
        let before = get("q_before")?;
        if captured(before, !output_rising, self.vdd).ok() != Some(true) {
            bail!("{} lies at {before:.3} V before the pulse, so the first pulse did not store the old level", self.pulse.output);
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
        format!("{}/pulse_width_{}", self.cell, self.pulse.pin)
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

    const CELL: &str = "sky130_fd_sc_hd__dlxtp_1";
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

    fn bench(cell: &str) -> Bench {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = KitLibrary::read(&root.join("tests/cases/liberty/flop.lib")).unwrap().header;
        let netlist = Netlist::locate(&root, &kit, Kind::Extracted, cell).unwrap();
        let description = crate::cell::Cell::load(&root, cell).unwrap();
        Bench::new(corner, header, crate::models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap()
    }

    fn template() -> Arc<Template> {
        Arc::new(Template::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), "pulse_width").unwrap())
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

    fn run(bench: &Bench, stuck: bool) -> Result<PulseWidths> {
        let pulse = bench.cell.pulses[0].clone();
        let mut group = PulseWidth::new(bench, template(), &pulse, vec![0.01e-9, 0.5e-9], 0.01e-9, 1.3e-15)?;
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
        let scratch = std::env::temp_dir().join(format!("imsettle-pulse-{}", std::process::id()));
        let mut engine = Engine::new(fake, 2, scratch, None);
        engine.run(&mut [&mut group])?;
        group.finish()
    }

    #[test]
    fn each_slew_keeps_the_wider_of_its_two_edges() {
        let widths = run(&bench(CELL), false).unwrap();
        assert_eq!(widths.table.index_1, vec![0.01e-9, 0.5e-9]);
        assert!(widths.table.index_2.is_empty());
        for (row, expected) in widths.table.values.iter().zip([177e-12, 412e-12]) {
            assert!(row[0] >= expected && row[0] - expected < search::RESOLUTION, "{row:?}");
        }
        assert_eq!(widths.searches.len(), 4);
        for found in &widths.searches {
            assert!(found.failed < limit(found.slew, found.output_rising) && found.width - found.failed < search::RESOLUTION, "{found:?}");
        }
    }

    #[test]
    fn a_latch_that_never_takes_the_new_level_fails() {
        let error = format!("{:#}", run(&bench(CELL), true).unwrap_err());
        assert!(error.contains("no pass-fail bracket after 4 widenings"), "{error}");
    }

    #[test]
    fn only_the_enable_of_a_latch_has_a_pulse_width_here() {
        let latch = bench(CELL);
        let mut pulse = latch.cell.pulses[0].clone();
        pulse.level = "low".into();
        assert!(PulseWidth::new(&latch, template(), &pulse, vec![0.01e-9], 0.01e-9, 1.3e-15).is_err());
        let flop = bench("sky130_fd_sc_hd__dfxtp_2");
        pulse.level = "high".into();
        pulse.pin = "CLK".into();
        assert!(PulseWidth::new(&flop, template(), &pulse, vec![0.01e-9], 0.01e-9, 1.3e-15).is_err());
        pulse.pin = "GATE".into();
        assert!(PulseWidth::new(&latch, template(), &pulse, vec![], 0.01e-9, 1.3e-15).is_err());
    }

    fn outcome(pairs: &[(&str, f64)]) -> Outcome {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn a_wrong_pulse_or_a_missing_old_level_fails() {
        let latch = bench(CELL);
        let group = PulseWidth::new(&latch, template(), &latch.cell.pulses[0], vec![0.01e-9], 0.01e-9, 1.3e-15).unwrap();
        let good = [("measured_width", 200e-12), ("q_before", 0.0), ("q_end", 1.8), ("q_low", 1.7), ("q_high", 1.8)];
        assert!(group.judge(200e-12, true, &outcome(&good)).unwrap().captured);
        let mut wide = good;
        wide[0].1 = 200.02e-12;
        assert!(group.judge(200e-12, true, &outcome(&wide)).unwrap_err().to_string().contains("not the 200.0000 ps asked"));
        let mut unstored = good;
        unstored[1].1 = 1.8;
        assert!(group.judge(200e-12, true, &outcome(&unstored)).unwrap_err().to_string().contains("did not store the old level"));
        assert!(group.judge(200e-12, true, &outcome(&good[1..])).is_err());
    }
}
