use anyhow::{Context, Result, bail};
use std::collections::BTreeMap;
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS, time_step, transition_estimate};
use crate::cell::Arc as CellArc;
use crate::deck::{Point, Setup, Template, number};
use crate::engine::{Group, Outcome, Request};
use crate::kit::Header;
use crate::results::{ArcTables, Centre};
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

/// What moves the output in the bench: a clock edge that carries the data, or the data itself
/// through a latch whose enable is held high.
#[derive(Clone, Debug, PartialEq)]
pub enum Drive {
    ClockEdge,
    Transparent { enable: String },
}

impl Drive {
    pub fn of(arc: &CellArc) -> Result<Drive> {
        match (arc.timing_type.as_str(), &arc.held_high) {
            ("rising_edge", None) => Ok(Drive::ClockEdge),
            ("combinational", Some(enable)) => Ok(Drive::Transparent { enable: enable.clone() }),
            ("combinational", None) => bail!("arc {} to {} is combinational with no enable held high, and only the transparent arc of a latch is measured", arc.related_pin, arc.pin),
            (other, _) => bail!("arc {} to {} has timing_type {other}, which has no bench here", arc.related_pin, arc.pin),
        }
    }

    /// Name of the bench template under templates/.
    pub fn template(&self) -> &'static str {
        match self {
            Drive::ClockEdge => "clock_to_q",
            Drive::Transparent { .. } => "data_to_q",
        }
    }

    /// Levels of a transparent bench: the output followed the data, which starts high, and the
    /// enable stayed within 10% of the supply of its rail while the data moved.
    pub fn followed(&self, outcome: &Outcome, vdd: f64, positive: bool) -> Result<()> {
        let Drive::Transparent { enable } = self else { return Ok(()) };
        let get = |name: &str| outcome.get(name).copied().with_context(|| format!("no {name}"));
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
}

/// One output arc on the kit's grid, refined where interpolation between grid points misses. The
/// arc is a clock edge's or, for a latch held open, the data pin's.
pub struct ClockToQ {
    pub label: String,
    cell: String,
    header: Header,
    arc: CellArc,
    drive: Drive,
    vdd: f64,
    slews: Vec<f64>,
    loads: Vec<f64>,
    added: [Vec<f64>; 2],
    passes: [usize; 2],
    values: BTreeMap<Key, [f64; 4]>,
    checked: BTreeMap<Key, Vec<Centre>>,
    asked: Vec<(f64, f64)>,
    phase: Phase,
    template: Arc<Template>,
    setup: Arc<Setup>,
    /// full swings, rising and falling, of the input that the table does not index: the data of a
    /// clock edge, the enable of a latch
    other_rise_ramp: f64,
    other_fall_ramp: f64,
    rise_ramp_per_slew: f64,
    fall_ramp_per_slew: f64,
}

impl ClockToQ {
    /// `data_slew` is the slew of the input that the table does not index: the data pin of a clock
    /// edge, or the enable of a transparent latch. The template must be the one that `Drive::template` names.
    pub fn new(bench: &Bench, template: Arc<Template>, arc: &CellArc, slews: Vec<f64>, loads: Vec<f64>, data_slew: f64) -> Result<ClockToQ> {
        if slews.len() < 2 || loads.len() < 2 {
            bail!("{} {}: the grid needs at least two slews and two loads", bench.cell.name, arc.pin);
        }
        let drive = Drive::of(arc).with_context(|| bench.cell.name.clone())?;
        if template.name != drive.template() {
            bail!("{} {} to {}: a {} arc runs on the {} bench, not on {}", bench.cell.name, arc.related_pin, arc.pin, arc.timing_type, drive.template(), template.name);
        }
        let others: Vec<&str> = bench.cell.outputs().map(|pin| pin.name.as_str()).filter(|name| *name != arc.pin).collect();
        let side_loads = others.iter().map(|name| format!("Cside_{name} {name} 0 {}", number(loads[0]))).collect::<Vec<_>>().join("\n");
        let setup = match &drive {
            Drive::ClockEdge => bench.setup(
                TABLE_OPTIONS,
                &[
                    ("clock", arc.related_pin.clone()),
                    ("data", arc.data.clone()),
                    ("output", arc.pin.clone()),
                    ("side_loads", side_loads),
                    ("side_sources", String::new()),
                ],
            ),
            Drive::Transparent { enable } => {
                // The data starts high, so a positive arc's output falls at the first data edge.
                let thresholds = &bench.header.thresholds;
                let level = |pct: f64| number(bench.vdd() * pct / 100.0);
                let (fall_edge, rise_edge) = if arc.positive { ("fall", "rise") } else { ("rise", "fall") };
                let trigger = |edge: &str| level(if edge == "rise" { thresholds.input_rise } else { thresholds.input_fall });
                bench.setup(
                    TABLE_OPTIONS,
                    &[
                        ("enable", enable.clone()),
                        ("data", arc.related_pin.clone()),
                        ("output", arc.pin.clone()),
                        ("side_loads", side_loads),
                        ("side_sources", String::new()),
                        ("data_edge_fall", fall_edge.to_string()),
                        ("data_edge_rise", rise_edge.to_string()),
                        ("v_data_fall", trigger(fall_edge)),
                        ("v_data_rise", trigger(rise_edge)),
                    ],
                )
            }
        };
        Ok(ClockToQ {
            label: format!("{} {}->{} {}", crate::kit::short_name(&bench.cell.name), arc.related_pin, arc.pin, arc.timing_type),
            cell: crate::kit::short_name(&bench.cell.name).to_string(),
            header: bench.header.clone(),
            arc: arc.clone(),
            drive,
            vdd: bench.vdd(),
            slews,
            loads,
            added: [Vec::new(), Vec::new()],
            passes: [0, 0],
            values: BTreeMap::new(),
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

    pub fn point(&self, slew: f64, load: f64) -> Point {
        match self.drive {
            Drive::ClockEdge => self.clock_point(slew, load),
            Drive::Transparent { .. } => self.data_point(slew, load),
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

    fn request(&self, slew: f64, load: f64) -> Request {
        Request { template: self.template.clone(), setup: self.setup.clone(), point: self.point(slew, load), optional: vec![] }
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
            .map(|slew| self.loads.iter().map(|load| self.values.get(&key(*slew, *load)).map(|four| four[which]).context("grid point not simulated")).collect())
            .collect::<Result<Vec<Vec<f64>>>>()?;
        Table::new(self.slews.clone(), self.loads.clone(), values)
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
        let tables = TABLES.iter().enumerate().map(|(which, name)| Ok((name.to_string(), self.table(which)?))).collect::<Result<Vec<_>>>()?;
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
pub fn judge(tables: &[Table], slew: f64, load: f64, simulated: &[f64; 4]) -> Result<Vec<Centre>> {
    tables
        .iter()
        .zip(TABLES)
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
                        return Ok(missing.into_iter().map(|(s, l)| self.request(s, l)).collect());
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
                    return Ok(self.asked.iter().map(|(s, l)| self.request(*s, *l)).collect());
                }
                Phase::Done => return Ok(vec![]),
            }
        }
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        match self.phase {
            Phase::Grid => {
                for ((slew, load), outcome) in self.asked.iter().zip(&outcomes) {
                    let values = four(outcome, &self.header).with_context(|| format!("slew {slew:e}, load {load:e}"))?;
                    self.drive.followed(outcome, self.vdd, self.arc.positive).with_context(|| format!("slew {slew:e}, load {load:e}"))?;
                    self.values.insert(key(*slew, *load), values);
                }
            }
            Phase::Centres => {
                let tables = (0..4).map(|which| self.table(which)).collect::<Result<Vec<_>>>()?;
                let cells = self.unchecked();
                let mut slew_points = Vec::new();
                let mut load_points = Vec::new();
                for ((i, j), outcome) in cells.iter().zip(&outcomes) {
                    let (slew, load) = self.centre(*i, *j);
                    let values = four(outcome, &self.header).with_context(|| format!("centre slew {slew:e}, load {load:e}"))?;
                    self.drive.followed(outcome, self.vdd, self.arc.positive).with_context(|| format!("centre slew {slew:e}, load {load:e}"))?;
                    let centres = judge(&tables, slew, load, &values)?;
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
        assert_eq!(Drive::of(&latch.cell.arcs[0]).unwrap(), Drive::ClockEdge);
        assert_eq!(Drive::of(&latch.cell.arcs[1]).unwrap(), Drive::Transparent { enable: "GATE".into() });
        assert_eq!(Drive::of(&bench().cell.arcs[0]).unwrap().template(), "clock_to_q");
        let mut open = latch.cell.arcs[1].clone();
        open.held_high = None;
        assert!(Drive::of(&open).unwrap_err().to_string().contains("no enable held high"));
        open.timing_type = "falling_edge".into();
        assert!(Drive::of(&open).unwrap_err().to_string().contains("falling_edge"));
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
}
