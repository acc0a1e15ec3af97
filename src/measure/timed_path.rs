use anyhow::{Context, Result, bail};
use std::sync::Arc;

use super::{Bench, TABLE_OPTIONS};
use crate::deck::{Point, Setup, Template};
use crate::engine::{Group, Outcome, Request};
use crate::paths::Arrival;

pub const FLOP: &str = "sky130_fd_sc_hd__dfxtp_2";
pub const LATCH: &str = "sky130_fd_sc_hd__dlxtp_1";
/// Port orders that templates/timed_path.sp writes for each instance.
const FLOP_PORTS: [&str; 7] = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"];
const LATCH_PORTS: [&str; 7] = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"];

/// Clock period of the bench and of the OpenSTA run. The arrivals do not depend on it as long as
/// every stage settles within a period, and 4 ns leaves room for the slow corner.
pub const PERIOD: f64 = 4e-9;

/// Position of the clock slew on the kit's slew axis of the dfxtp_2 clock arc (0.122 ns at tt).
/// The first entry, 10 ps, is sharper than any clock net delivers and hides the slew axis, while a
/// grid value lets both tools see exactly the same edge at the clock pins.
pub const CLOCK_SLEW_INDEX: usize = 3;

/// Largest time step. The output edges of the path take 20 ps or more, and the table benches
/// take a twentieth of the output edge.
pub const TIME_STEP: f64 = 1e-12;

const START: f64 = 0.5e-9;

/// Each measure of the bench, the pins whose arrival it gives and its edge. L1/Q and U3/D are one
/// net with an ideal wire.
const MEASURES: [(&str, &[&str], bool); 4] = [
    ("u2_d_rise", &["U2/D"], true),
    ("u2_d_fall", &["U2/D"], false),
    ("l1_q_rise", &["L1/Q", "U3/D"], true),
    ("l1_q_fall", &["L1/Q", "U3/D"], false),
];

/// Deck-wide values: those of the flop's bench, with the latch's netlist added.
pub fn setup(flop: &Bench, latch: &Bench) -> Result<Arc<Setup>> {
    for (bench, ports) in [(flop, &FLOP_PORTS[..]), (latch, &LATCH_PORTS[..])] {
        if bench.ports != ports {
            bail!("{}: {} has ports {}, and templates/timed_path.sp connects {}", bench.netlist.path.display(), bench.cell.name, bench.ports.join(" "), ports.join(" "));
        }
    }
    if flop.corner != latch.corner || flop.header.thresholds != latch.header.thresholds || flop.header.slew_derate_from_library != latch.header.slew_derate_from_library {
        bail!("the benches of {} and {} differ in corner, thresholds or slew derate", flop.cell.name, latch.cell.name);
    }
    let mut setup = (*flop.setup(TABLE_OPTIONS, &[("latch", latch.include.display().to_string())])).clone();
    setup.inputs.push(latch.include.clone());
    Ok(Arc::new(setup))
}

/// The arrivals of one transient. Each must be positive and come within a period of its edge.
pub fn arrivals(outcome: &Outcome, period: f64) -> Result<Vec<Arrival>> {
    let mut found = Vec::new();
    for (name, pins, rising) in MEASURES {
        let seconds = *outcome.get(name).with_context(|| format!("no {name}"))?;
        if !(seconds > 0.0 && seconds < period) {
            bail!("{name} is {seconds:e} s, not between zero and the period of {period:e} s");
        }
        found.extend(pins.iter().map(|pin| Arrival { pin: pin.to_string(), rising, seconds }));
    }
    Ok(found)
}

/// One transient of the path of tcl/paths.v, with a rising and a falling launch at each stage.
pub struct TimedPath {
    label: String,
    template: Arc<Template>,
    setup: Arc<Setup>,
    point: Point,
    found: Option<Vec<Arrival>>,
}

impl TimedPath {
    /// `clock_slew` is a table index, turned into the full ramp by the library's thresholds.
    pub fn new(flop: &Bench, template: Arc<Template>, setup: Arc<Setup>, clock_slew: f64) -> TimedPath {
        let (rise, fall) = (flop.ramp(clock_slew, true), flop.ramp(clock_slew, false));
        let edge = |number: f64| START + number * PERIOD;
        let point = Point::new(&[
            ("start", START),
            ("period", PERIOD),
            ("clk_rise_ramp", rise),
            ("clk_fall_ramp", fall),
            ("data_rise_ramp", rise),
            ("data_fall_ramp", fall),
            ("edge_1", edge(1.0)),
            ("edge_2", edge(2.0)),
            ("edge_3", edge(3.0)),
            ("tstop", edge(4.0)),
            ("tstep", TIME_STEP),
        ]);
        TimedPath { label: format!("timed paths at {}", flop.corner.name), template, setup, point, found: None }
    }

    pub fn finish(&self) -> Result<Vec<Arrival>> {
        self.found.clone().with_context(|| format!("{}: not measured", self.label))
    }
}

impl Group for TimedPath {
    fn name(&self) -> String {
        self.label.clone()
    }

    fn job(&self) -> String {
        "paths/timed_path".into()
    }

    fn propose(&mut self) -> Result<Vec<Request>> {
        Ok(Request::single(self.found.is_some(), &self.template, &self.setup, &self.point))
    }

    fn accept(&mut self, outcomes: Vec<Outcome>) -> Result<()> {
        let outcome = crate::engine::only(&outcomes)?;
        self.found = Some(arrivals(outcome, PERIOD).with_context(|| format!("point {}", self.point.key()))?);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outcome(pairs: &[(&str, f64)]) -> Outcome {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    const GOOD: [(&str, f64); 4] = [("u2_d_rise", 3.3e-10), ("u2_d_fall", 3.5e-10), ("l1_q_rise", 6.5e-10), ("l1_q_fall", 5.7e-10)];

    #[test]
    fn the_latch_output_gives_both_pins_of_its_net() {
        let found = arrivals(&outcome(&GOOD), PERIOD).unwrap();
        assert_eq!(found.len(), 6);
        let at = |pin: &str, rising: bool| found.iter().find(|arrival| arrival.pin == pin && arrival.rising == rising).unwrap().seconds;
        assert_eq!((at("U2/D", true), at("U2/D", false)), (3.3e-10, 3.5e-10));
        assert_eq!((at("L1/Q", true), at("U3/D", true)), (6.5e-10, 6.5e-10));
        assert_eq!((at("L1/Q", false), at("U3/D", false)), (5.7e-10, 5.7e-10));
    }

    #[test]
    fn a_missing_or_misplaced_arrival_fails() {
        for (index, name) in ["u2_d_rise", "u2_d_fall", "l1_q_rise", "l1_q_fall"].iter().enumerate() {
            let mut pairs = GOOD.to_vec();
            pairs.remove(index);
            assert!(arrivals(&outcome(&pairs), PERIOD).unwrap_err().to_string().contains(&format!("no {name}")));
        }
        for bad in [0.0, -1e-10, PERIOD, 1.5 * PERIOD, f64::NAN] {
            let mut pairs = GOOD.to_vec();
            pairs[2].1 = bad;
            assert!(arrivals(&outcome(&pairs), PERIOD).is_err(), "{bad}");
        }
    }

    // 20 to 80% rising and 30 to 70% falling at derate 0.5
    #[test]
    fn each_edge_takes_the_span_of_its_own_direction() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = crate::kit::Kit::from_env().expect("PDK_ROOT must name the kit");
        let corner = crate::corner::find(&root, "tt_025C_1v80").unwrap();
        let header = crate::kit::liberty::KitLibrary::read(&root.join("tests/cases/liberty/unequal_spans.lib")).unwrap().header;
        let netlist = crate::netlist::Netlist::locate(&root, &kit, crate::netlist::Kind::Extracted, FLOP).unwrap();
        let description = crate::cell::Cell::load(&root, FLOP).unwrap();
        let flop = Bench::new(corner, header, crate::device_models::lean(&kit, "tt").unwrap(), netlist, std::env::temp_dir(), description).unwrap();
        let template = Arc::new(Template::load(&root, "timed_path").unwrap());
        let setup = flop.setup(TABLE_OPTIONS, &[]);
        let path = TimedPath::new(&flop, template, setup, 0.1e-9);
        for (name, expected) in [("clk_rise_ramp", 0.1e-9 * 0.5 / 0.6), ("clk_fall_ramp", 0.1e-9 * 0.5 / 0.4), ("data_rise_ramp", 0.1e-9 * 0.5 / 0.6), ("data_fall_ramp", 0.1e-9 * 0.5 / 0.4)] {
            assert!((path.point.get(name) - expected).abs() <= 1e-9 * expected, "{name} {:e}, not {expected:e}", path.point.get(name));
        }
    }

    #[test]
    fn the_template_measures_what_the_bench_reads() {
        let template = Template::load(std::path::Path::new(env!("CARGO_MANIFEST_DIR")), "timed_path").unwrap();
        let names: Vec<&str> = MEASURES.iter().map(|(name, _, _)| *name).collect();
        assert_eq!(template.results(), names);
    }
}
